gain: two unrelated inputs in every decision segment after the wake, input CM at +25 and -25 mV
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

XDUT inp inn outp outn vrefp vrefn vcm clk reset_n pd code0 code1 code2 ready amp vdd 0
+ pilot_ring
VDDNEXT vdd_next 0 {vdd}
XNEXT outp outn vcm vrefp vrefn amp vdd_next 0 next_stage

.option klu

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.p2) v(xdut.p1e) v(xdut.d1) v(xdut.d2) v(xdut.d3)
+ v(xdut.d4) v(xdut.d5) v(xdut.d6) v(code0) v(code1) v(code2)
tran 200p 760n
write gain.raw
.endc
.end
