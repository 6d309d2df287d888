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
* starts P2 of conversions 2 and 3.
VCLKRUN clk_run 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
VGATE gate 0 pwl(0 1 95n 1 95.1n 0 195n 0 195.1n 1 235n 1 235.1n 0 335n 0 335.1n 1)
BCLK clk_src 0 v = v(clk_run) * v(gate)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* Residues -600, +600 (held), -600 (held), then inputs of -70 and +70 mV with D = 0.
* Decisions change 5 ns into P1 of their conversion.
VSTEP step 0 pwl(0 -0.6 57.5n -0.6 58.5n 0.6 150n 0.6 151n -0.6 290n -0.6 291n -0.07
+ 377.5n -0.07 378.5n 0.07)
BINP inp_src 0 v = {vcm} + v(step) / 2
BINN inn_src 0 v = {vcm} - v(step) / 2
RINP inp_src inp 50
RINN inn_src inn 50
VDLOW dlow_src 0 pwl(0 0 77.5n 0 77.6n {vdd} 217.5n {vdd} 217.6n 0 357.5n 0 357.6n {vdd})
VDHIGH dhigh_src 0 pwl(0 0 77.5n 0 77.6n {vdd} 217.5n {vdd} 217.6n 0)
RDLOW dlow_src dlow 50
RDHIGH dhigh_src dhigh 50

XSTAGE inp inn outp outn vrefp vrefn vcm clk reset_n pd dlow dhigh amp vdd vdda 0 residue_stage
XNEXT outp outn vcm vrefp vrefn amp vdd 0 next_stage

* The outputs float until the first P2, so they start at VCM.
.ic v(outp)={vcm} v(outn)={vcm}
.option reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xstage.p2) v(xstage.p1e)
tran 20p 440n
write mismatch.raw
.endc
.end
