mismatch: one 1.2 V residue step pair and a D = 0 gain pair, short holds, one mismatch sample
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

* The stage starts in power-down, left at 10 ns. Clock at 200 MHz, tick 0 of the first
* conversion on the edge at 32.5 ns. CLK is held low for 100 ns after the edge that
* starts P2 of conversions 4 and 5.
VCLKRUN clk_run 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
VGATE gate 0 pwl(0 1 175n 1 175.1n 0 275n 0 275.1n 1 315n 1 315.1n 0 415n 0 415.1n 1)
BCLK clk_src 0 v = v(clk_run) * v(gate)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* Residues -600 three times while the deadzone bias recovers from power-down, +600 (held),
* -600 (held), then inputs of -70 and +70 mV with D = 0.
* Decisions change 5 ns into P1 of their conversion.
VSTEP step 0 pwl(0 -0.6 137.5n -0.6 138.5n 0.6 230n 0.6 231n -0.6 370n -0.6 371n -0.07
+ 457.5n -0.07 458.5n 0.07)
BINP inp_src 0 v = {vcm} + v(step) / 2
BINN inn_src 0 v = {vcm} - v(step) / 2
RINP inp_src inp 50
RINN inn_src inn 50
VDLOW dlow_src 0 pwl(0 0 157.5n 0 157.6n {vdd} 297.5n {vdd} 297.6n 0 437.5n 0 437.6n {vdd})
VDHIGH dhigh_src 0 pwl(0 0 157.5n 0 157.6n {vdd} 297.5n {vdd} 297.6n 0)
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
* Any XSPICE device makes ngspice cut trtol from 7 to 1. Putting it back, and letting the
* step grow to 1 ns in the holds, takes 47 % off the run at ss_hot and moved error_pct
* and gain_error_pct there by 0.5 % and 0.2 % of themselves.
set xtrtol=7
save v(outp) v(outn) v(inp) v(inn) v(xstage.p2) v(xstage.p1e)
tran 200p 520n 0 1n
write mismatch.raw
.endc
.end
