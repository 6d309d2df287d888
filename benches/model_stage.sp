model stage: residue path with forced decisions and the comparators as load, from power-down release through the model's parameter conversions
.include @header@
.include @netlist@
.include $ROOT/cells/control_logic.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/benches/model_residue_stage.spice

* supplies, the ring amplifiers on their own source
VDD vdd 0 {vdd}
VAMP vdda 0 {vdd}

* references
VREFPS vrefp_src 0 {vrefp}
VREFNS vrefn_src 0 {vrefn}
VCMS vcm_src 0 {vcm}
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10
RCM vcm_src vcm 10

* Power-down is left at 10 ns and reset at 20 ns, tick 0 on the edge at 32.5 ns. CLK stays low
* in the P2s that give the settling table.
VCLK clk_src 0 pwl(@clock@)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

VSTEP step 0 pwl(@input@)
BINP inp_src 0 v = {vcm} + v(step) / 2
BINN inn_src 0 v = {vcm} - v(step) / 2
RINP inp_src inp 50
RINN inn_src inn 50

* decisions, thermometer coded, changed 5 ns into each P1
VD1 d1_src 0 pwl(@d1@)
VD2 d2_src 0 pwl(@d2@)
VD3 d3_src 0 pwl(@d3@)
VD4 d4_src 0 pwl(@d4@)
VD5 d5_src 0 pwl(@d5@)
VD6 d6_src 0 pwl(@d6@)
RD1 d1_src d1 50
RD2 d2_src d2 50
RD3 d3_src d3 50
RD4 d4_src d4 50
RD5 d5_src d5 50
RD6 d6_src d6 50

XSTAGE inp inn outp outn vrefp vrefn vcm clk reset_n pd d1 d2 d3 d4 d5 d6 amp vdd vdda 0
+ model_residue_stage
XNEXT outp outn vcm vrefp vrefn amp vdd 0 next_stage

* The outputs float until the first P2, so they start at VCM.
.ic v(outp)={vcm} v(outn)={vcm}

.option klu

.control
set num_threads=1
* As in convert, at the default reltol. Against a run at reltol=1e-4 with xtrtol=7 the levels
* moved by up to 0.1 mV, the gain by 0.007 % and the settling table by 1 uV, in 72 s of CPU
* in place of 188 s at tt. The step may grow to 1 ns in the holds.
set xtrtol=3
save v(outp) v(outn) v(inp) v(inn) v(xstage.p2) v(xstage.p1e) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(xstage.code0) v(xstage.code1) v(xstage.code2)
tran 200p @stop@ 0 1n
write model_stage.raw
.endc
.end
