gain: two unrelated inputs in every decision segment after the wake, input CM at +25 and -25 mV
.include $ROOT/cells/control_logic.spice
.include $ROOT/benches/next_stage.spice
.include $ROOT/benches/residue_stage.spice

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

* Power-down is left at 10 ns and reset at 20 ns, tick 0 on the edge at 32.5 ns.
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* Four conversions at zero for the wake, then two inputs in every decision segment,
* its centre -30 and +30 mV, in an order that jumps across the full scale so that
* consecutive inputs are unrelated. Inputs change 25 ns into the conversion before.
* The input CM is 25 mV high for the wake and the first seven, 25 mV low for the rest.
VSTEP step 0 pwl(0n 0 177.5n 0 178.5n -0.5175 217.5n -0.5175 218.5n 0.27 257.5n 0.27
+ 258.5n -0.18 297.5n -0.18 298.5n 0.4575 337.5n 0.4575 338.5n -0.33 377.5n -0.33 378.5n -0.03
+ 417.5n -0.03 418.5n 0.12 457.5n 0.12 458.5n 0.18 497.5n 0.18 498.5n -0.27 537.5n -0.27
+ 538.5n 0.5175 577.5n 0.5175 578.5n 0.03 617.5n 0.03 618.5n -0.4575 657.5n -0.4575 658.5n 0.33
+ 697.5n 0.33 698.5n -0.12)
VCMOFF cm_offset 0 pwl(0 0.025 457.5n 0.025 458.5n -0.025)
BINP inp_src 0 v = {vcm} + v(cm_offset) + v(step) / 2
BINN inn_src 0 v = {vcm} + v(cm_offset) - v(step) / 2
RINP inp_src inp 50
RINN inn_src inn 50

* Each conversion's decisions, thermometer coded, 5 ns into its P1: D = 0 for the wake,
* then the segments of the inputs above.
VD1 d1_src 0 pwl(0 {vdd} 197.5n {vdd} 197.6n 0 237.5n 0 237.6n {vdd} 637.5n {vdd} 637.6n 0
+ 677.5n 0 677.6n {vdd})
VD2 d2_src 0 pwl(0 {vdd} 197.5n {vdd} 197.6n 0 237.5n 0 237.6n {vdd} 357.5n {vdd} 357.6n 0
+ 397.5n 0 397.6n {vdd} 517.5n {vdd} 517.6n 0 557.5n 0 557.6n {vdd} 637.5n {vdd} 637.6n 0
+ 677.5n 0 677.6n {vdd})
VD3 d3_src 0 pwl(0 {vdd} 197.5n {vdd} 197.6n 0 237.5n 0 237.6n {vdd} 277.5n {vdd} 277.6n 0
+ 317.5n 0 317.6n {vdd} 357.5n {vdd} 357.6n 0 397.5n 0 397.6n {vdd} 517.5n {vdd} 517.6n 0
+ 557.5n 0 557.6n {vdd} 637.5n {vdd} 637.6n 0 677.5n 0 677.6n {vdd} 717.5n {vdd} 717.6n 0)
VD4 d4_src 0 pwl(0 0 237.5n 0 237.6n {vdd} 277.5n {vdd} 277.6n 0 317.5n 0 317.6n {vdd}
+ 357.5n {vdd} 357.6n 0 437.5n 0 437.6n {vdd} 517.5n {vdd} 517.6n 0 557.5n 0 557.6n {vdd}
+ 597.5n {vdd} 597.6n 0 677.5n 0 677.6n {vdd} 717.5n {vdd} 717.6n 0)
VD5 d5_src 0 pwl(0 0 237.5n 0 237.6n {vdd} 277.5n {vdd} 277.6n 0 317.5n 0 317.6n {vdd}
+ 357.5n {vdd} 357.6n 0 557.5n 0 557.6n {vdd} 597.5n {vdd} 597.6n 0 677.5n 0 677.6n {vdd}
+ 717.5n {vdd} 717.6n 0)
VD6 d6_src 0 pwl(0 0 317.5n 0 317.6n {vdd} 357.5n {vdd} 357.6n 0 557.5n 0 557.6n {vdd}
+ 597.5n {vdd} 597.6n 0)
RD1 d1_src d1 50
RD2 d2_src d2 50
RD3 d3_src d3 50
RD4 d4_src d4 50
RD5 d5_src d5 50
RD6 d6_src d6 50

XSTAGE inp inn outp outn vrefp vrefn vcm clk reset_n pd d1 d2 d3 d4 d5 d6 amp vdd vdda 0
+ residue_stage
XNEXT outp outn vcm vrefp vrefn amp vdd 0 next_stage

* The outputs float until the first P2, so they start at VCM.
.ic v(outp)={vcm} v(outn)={vcm}

.option klu

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the XSPICE logic. At 2, with the default reltol, the
* figures stay within 0.01 % and 0.03 mV of a run at reltol=1e-4 and trtol 7.
set xtrtol=2
save v(outp) v(outn) v(inp) v(inn) v(xstage.p2) v(xstage.p1e) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(xstage.code0) v(xstage.code1) v(xstage.code2)
tran 200p 760n
write gain.raw
.endc
.end
