settle40: residue steps of 1.2 V and 0.59 V with amplification held for 200 ns, 40 MS/s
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
* Clock at 320 MHz, tick 0 of the first conversion on the edge at 26.5625 ns. CLK is held
* low for 200 ns after the edge that starts P2 of conversions 3, 5, 7 and 9.
VCLKRUN clk_run 0 pulse(0 {vdd} 1.5625n 100p 100p 1.4625n 3.125n)
VGATE gate 0 pwl(0 1 115n 1 115.1n 0 315n 0 315.1n 1 365n 1 365.1n 0 565n 0 565.1n 1
+ 615n 1 615.1n 0 815n 0 815.1n 1 865n 1 865.1n 0)
BCLK clk_src 0 v = v(clk_run) * v(gate)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* Residues -600 twice, while the deadzone bias recovers from power-down (the wake bench
* covers that time), then -600, +600 (held), +600, -600 (held), -296, +296 (held), +296,
* -296 (held) mV.
* Inputs change 6 ns into P2 of the conversion before, decisions 3 ns into P1.
VSTEP step 0 pwl(0 -0.6 95.5n -0.6 96.5n 0.6 345.5n 0.6 346.5n -0.6 570.5n -0.6 571.5n -0.074
+ 595.5n -0.074 596.5n 0.074 845.5n 0.074 846.5n -0.074)
BINP inp_src 0 v = {vcm} + v(step) / 2
BINN inn_src 0 v = {vcm} - v(step) / 2
RINP inp_src inp 50
RINN inn_src inn 50
VDLOW dlow_src 0 pwl(0 0 104.5n 0 104.6n {vdd} 354.5n {vdd} 354.6n 0 579.5n 0 579.6n {vdd})
VDHIGH dhigh_src 0 pwl(0 0 104.5n 0 104.6n {vdd} 354.5n {vdd} 354.6n 0)
RDLOW dlow_src dlow 50
RDHIGH dhigh_src dhigh 50

XSTAGE inp inn outp outn vrefp vrefn vcm clk reset_n pd dlow dlow dlow dhigh dhigh dhigh amp
+ vdd vdda 0 residue_stage
XNEXT outp outn vcm vrefp vrefn amp vdd 0 next_stage

* The outputs float until the first P2, so they start at VCM.
.ic v(outp)={vcm} v(outn)={vcm}
.option reltol=1e-4 klu

.control
set num_threads=1
* trtol and the step in the holds as in the settle bench
set xtrtol=7
save v(outp) v(outn) v(xnext.early) v(xstage.p2) v(xstage.vdzn) v(xstage.vdzp) v(xstage.xampp.ctrln)
+ v(xstage.xampp.ctrlp) v(xstage.xampn.ctrln) v(xstage.xampn.ctrlp) i(vamp)
tran 200p 1070n 0 1n
write settle40.raw
.endc
.end
