convert: whole stage with its logic, a 9-step ramp, a step at a threshold and a near-Nyquist sine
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

* Power-down is left at 10 ns and reset at 20 ns. With CLK at 200 MHz the logic starts
* tick 0 on the third edge after that, at 32.5 ns.
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* input: 3 conversions at zero, 9 steps of (k + 0.5) 1.2/9 - 0.6 V, which visit every
* decision segment, one step at +75.001 mV, then 16 conversions of a full-scale sine at
* 175/16 MHz, seven cycles. Steps change 25 ns into the conversion before (about 4 ns into its P2),
* clear of the sampling edge.
VRAMP ramp 0 pwl(0n 0 137.5n 0 138.5n -0.5333333 177.5n -0.5333333 178.5n -0.4 217.5n -0.4
+ 218.5n -0.2666667 257.5n -0.2666667 258.5n -0.1333333 297.5n -0.1333333 298.5n 0 337.5n 0
+ 338.5n 0.1333333 377.5n 0.1333333 378.5n 0.2666667 417.5n 0.2666667 418.5n 0.4 457.5n 0.4
+ 458.5n 0.5333333 497.5n 0.5333333 498.5n 0.075001 537.5n 0.075001 538.5n 0)
VSINE sine 0 sin(0 0.6 10.9375meg 538.5n)
BINP inp_src 0 v = {vcm} + (v(ramp) + v(sine)) / 2
BINN inn_src 0 v = {vcm} - (v(ramp) + v(sine)) / 2
RINP inp_src inp 50
RINN inn_src inn 50

XDUT inp inn outp outn vrefp vrefn vcm clk reset_n pd code0 code1 code2 ready amp vdd 0
+ pilot_ring
* the next stage has its own supply and references, so none of its current is counted with
* this stage
VDDNEXT vdd_next 0 {vdd}
VREFPNEXT vrefp_next_src 0 {vrefp}
VREFNNEXT vrefn_next_src 0 {vrefn}
VCMNEXT vcm_next_src 0 {vcm}
RREFPNEXT vrefp_next_src vrefp_next 10
RREFNNEXT vrefn_next_src vrefn_next 10
RCMNEXT vcm_next_src vcm_next 10
XNEXT outp outn vcm_next vrefp_next vrefn_next amp vdd_next 0 next_stage

* The outputs float in power-down and until the first P2, so they start at VCM. Without
* this the operating point of the whole stage with its next stage failed at ss_cold.
.ic v(outp)={vcm} v(outn)={vcm}

.option klu

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the XSPICE logic. At 3 this run costs 40 % less, and the
* sine error at tt moved from 0.577 to 0.518 mV, against 0.592 mV at reltol=1e-4.
set xtrtol=3
save v(outp) v(outn) v(inp) v(inn) v(xdut.p2) v(xdut.p1e) v(xnext.early) v(xdut.d1) v(xdut.d2) v(xdut.d3)
+ v(xdut.d4) v(xdut.d5) v(xdut.d6) v(code0) v(code1) v(code2) i(vdd) i(vrefps) i(vrefns) i(vcms)
+ v(xdut.pq) v(xdut.xcmp4.xp) v(xdut.xcmp4.xn)
tran 200p 1200n
write convert.raw
.endc
.end
