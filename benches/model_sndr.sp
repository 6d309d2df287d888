model sndr: whole stage with its logic on a near-Nyquist sine after the wake, as one transient
.include @header@
.include @netlist@
.include $ROOT/cells/pilot_ring.spice
.include $ROOT/cells/control_logic.spice
.include $ROOT/benches/next_stage.spice

* supply and references
VDD vdd 0 {vdd}
VREFPS vrefp_src 0 {vrefp}
VREFNS vrefn_src 0 {vrefn}
VCMS vcm_src 0 {vcm}
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10
RCM vcm_src vcm 10

* Power-down is left at 10 ns and reset at 20 ns, tick 0 on the edge at 32.5 ns.
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

VSINE sine 0 pwl(@input@)
BINP inp_src 0 v = {vcm} + v(sine) / 2
BINN inn_src 0 v = {vcm} - v(sine) / 2
RINP inp_src inp 50
RINN inn_src inn 50

XDUT inp inn outp outn vrefp vrefn vcm clk reset_n pd code0 code1 code2 ready amp vdd 0
+ pilot_ring
VDDNEXT vdd_next 0 {vdd}
XNEXT outp outn vcm vrefp vrefn amp vdd_next 0 next_stage

* The outputs float in power-down and until the first P2, so they start at VCM. Without
* this the operating point of the whole stage with its next stage failed at ss_cold.
.ic v(outp)={vcm} v(outn)={vcm}

.option klu

.control
set num_threads=1
* As in convert. Against a run at reltol=1e-4 with xtrtol=7 the residues moved by up to
* 0.28 mV at tt, and the run cost a quarter less.
set xtrtol=3
save v(outp) v(outn) v(inp) v(inn) v(xdut.p2) v(xdut.p1e) v(xdut.d1) v(xdut.d2) v(xdut.d3)
+ v(xdut.d4) v(xdut.d5) v(xdut.d6) v(code0) v(code1) v(code2)
tran 200p @stop@
write model_sndr.raw
.endc
.end
