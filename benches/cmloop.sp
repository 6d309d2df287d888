cmloop: output common mode of the correction loop for input CM steps of +-25 mV, 25 MS/s
.include $ROOT/cells/control_logic.spice
.include $ROOT/benches/next_stage.spice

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
* Clock at 200 MHz, tick 0 of the first conversion on the edge at 32.5 ns.
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* inputs
* A still differential input of 100 mV (D = +1). Its CM steps to +25 mV at conversion 7, back
* at 13 and to -25 mV at 19, each change about 4 ns into P2 of the conversion before.
VCMSTEP cm_step 0 pwl(0 0 297.5n 0 298.5n 0.025 537.5n 0.025 538.5n 0 777.5n 0 778.5n -0.025)
BINP inp_src 0 v = {vcm} + v(cm_step) + 0.05
BINN inn_src 0 v = {vcm} + v(cm_step) - 0.05
RINP inp_src inp 50
RINN inn_src inn 50

* decisions
VDHIGH dhigh_src 0 {vdd}
VDLOW dlow_src 0 0
RD1 dhigh_src d1 50
RD2 dhigh_src d2 50
RD3 dhigh_src d3 50
RD4 dhigh_src d4 50
RD5 dlow_src d5 50
RD6 dlow_src d6 50

* residue path, wired as in the top level
XLOGIC clkg reset_n pdl d1 d2 d3 d4 d5 d6 l1 lq l2 code0 code1 code2 ready amp awake vdd 0
+ control_logic
XCLOCK clk pd reset_n l1 lq l2 awake clkg pdl az azb p1 p1b p1e p1eb pq pqb p2 p2b pda pdab vdd 0
+ clock_driver
XMDAC inp inn vrefp vrefn sump sumn outp outn d1 d2 d3 d4 d5 d6 p1 p1b p1e p1eb p2 p2b
+ gatep gaten vdd 0 mdac
XBIAS vdzn vdzp pda pdab vdd 0 deadzone_bias
XAMPP sump outp vdzn vdzp az azb pqb p2 p2b pda vdda 0 ring_amplifier
XAMPN sumn outn vdzn vdzp az azb pqb p2 p2b pda vdda 0 ring_amplifier
XCM outp outn sump sumn vcm p1 p1b p2 p2b pda pdab vdd 0 common_mode_correction
XNEXT outp outn vcm vrefp vrefn amp vdd 0 next_stage

* estimated wire loads, as in the top level
CWP1 p1 0 30f
CWP1B p1b 0 30f
CWP1E p1e 0 20f
CWP1EB p1eb 0 20f
CWAZ az 0 10f
CWAZB azb 0 10f
CWPQ pq 0 20f
CWPQB pqb 0 20f
CWP2 p2 0 30f
CWP2B p2b 0 30f
CWSUMP sump 0 5f
CWSUMN sumn 0 5f
CWOUTP outp 0 20f
CWOUTN outn 0 20f
CWVDZN vdzn 0 10f
CWVDZP vdzp 0 10f

* The outputs float until the first P2, so they start at VCM.
.ic v(outp)={vcm} v(outn)={vcm}
.option reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(p1e) v(p2) v(xcm.int)
tran 100p 1035n
write cmloop.raw
.endc
.end
