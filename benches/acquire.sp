acquire: residue against the time the input has been still before the sampling edge, 25 MS/s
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

* The stage starts in power-down, left at 10 ns.
* Clock at 200 MHz, tick 0 of the first conversion on the edge at 32.5 ns, P1 ending at 47.5 + 40 k ns.
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* Inputs alternate between +562.5 and -562.5 mV (residues +450 and -450 mV with D = +3 and -3).
* Conversions 0 to 3 get their input 4 ns into the P2 before, so it is still during all of P1,
* and 2 and 3 are the references. Conversion 4 gets its input 10 ns before the clock edge that
* ends P1 and conversion 5 8 ns before, each with a 1 ns ramp. The sampling edge comes later by
* the logic and driver delay, so the post script measures each real lead from it.
VSTEP step 0 pwl(0n 0.5625 57.5n 0.5625 58.5n -0.5625 97.5n -0.5625 98.5n 0.5625
+ 137.5n 0.5625 138.5n -0.5625 196.5n -0.5625 197.5n 0.5625 238.5n 0.5625 239.5n -0.5625)
BINP inp_src 0 v = {vcm} + v(step) / 2
BINN inn_src 0 v = {vcm} - v(step) / 2
RINP inp_src inp 50
RINN inn_src inn 50

* decisions follow the input's sign, changed 5 ns into P1
VDEC dec_src 0 pwl(0 {vdd} 77.5n {vdd} 77.6n 0 117.5n 0 117.6n {vdd} 157.5n {vdd} 157.6n 0
+ 197.5n 0 197.6n {vdd} 237.5n {vdd} 237.6n 0)
RDLOW dec_src dlow 50
RDHIGH dec_src dhigh 50

XSTAGE inp inn outp outn vrefp vrefn vcm clk reset_n pd dlow dlow dlow dhigh dhigh dhigh amp
+ vdd vdda 0 residue_stage
XNEXT outp outn vcm vrefp vrefn amp vdd 0 next_stage

* The outputs float until the first P2, so they start at VCM.
.ic v(outp)={vcm} v(outn)={vcm}
.option reltol=1e-4 klu

.control
set num_threads=1
* Any XSPICE device makes ngspice cut trtol from 7 to 1. Putting it back halves the run
* and moved error_mv by 8 uV at tt.
set xtrtol=7
save v(outp) v(outn) v(inp) v(inn) v(xstage.p1) v(xstage.p1e) v(xstage.p2)
tran 200p 275n
write acquire.raw
.endc
.end
