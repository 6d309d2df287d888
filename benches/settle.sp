settle: residue steps of 1.2 V and 0.59 V with amplification held for 200 ns, 25 MS/s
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
* Clock at 200 MHz, tick 0 of the first conversion on the edge at 32.5 ns. CLK is held
* low for 200 ns after the edge that starts P2 of conversions 3, 5, 7 and 9.
VCLKRUN clk_run 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
VGATE gate 0 pwl(0 1 175n 1 175.1n 0 375n 0 375.1n 1 455n 1 455.1n 0 655n 0 655.1n 1
+ 735n 1 735.1n 0 935n 0 935.1n 1 1015n 1 1015.1n 0)
BCLK clk_src 0 v = v(clk_run) * v(gate)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* Residues -600 twice, while the deadzone bias recovers from power-down (the wake bench
* covers that time), then -600, +600 (held), +600, -600 (held), -296, +296 (held), +296,
* -296 (held) mV.
* Inputs change about 4 ns into P2 of the conversion before, decisions 5 ns into P1.
VSTEP step 0 pwl(0 -0.6 137.5n -0.6 138.5n 0.6 417.5n 0.6 418.5n -0.6 657.5n -0.6 658.5n -0.074
+ 697.5n -0.074 698.5n 0.074 977.5n 0.074 978.5n -0.074)
BINP inp_src 0 v = {vcm} + v(step) / 2
BINN inn_src 0 v = {vcm} - v(step) / 2
RINP inp_src inp 50
RINN inn_src inn 50
VDLOW dlow_src 0 pwl(0 0 157.5n 0 157.6n {vdd} 437.5n {vdd} 437.6n 0 677.5n 0 677.6n {vdd})
VDHIGH dhigh_src 0 pwl(0 0 157.5n 0 157.6n {vdd} 437.5n {vdd} 437.6n 0)
RDLOW dlow_src dlow 50
RDHIGH dhigh_src dhigh 50

XSTAGE inp inn outp outn vrefp vrefn vcm clk reset_n pd dlow dlow dlow dhigh dhigh dhigh amp
+ vdd vdda 0 residue_stage
XNEXT outp outn vcm vrefp vrefn amp vdd 0 next_stage

* The outputs float until the first P2, so they start at VCM.
.ic v(outp)={vcm} v(outn)={vcm}

* The tolerance must stay at 1e-4, because the default moved error_pct by 0.4 % at ss_cold.
.option reltol=1e-4 klu

.control
set num_threads=1
* Any XSPICE device makes ngspice cut trtol from 7 to 1. Putting it back, and letting the
* step grow to 1 ns in the holds, takes 44 % off the run at ss_cold and moved error_pct
* and ringing_pct there by 0.2 % and 0.1 % of themselves.
set xtrtol=7
save v(outp) v(outn) v(xnext.early) v(xstage.p2) v(xstage.vdzn) v(xstage.vdzp) v(xstage.xampp.ctrln)
+ v(xstage.xampp.ctrlp) v(xstage.xampn.ctrln) v(xstage.xampn.ctrlp) i(vamp)
tran 200p 1220n 0 1n
write settle.raw
.endc
.end
