power: the convert bench's stimulus on the whole stage with each block on its own supply
.include $ROOT/cells/control_logic.spice
.include $ROOT/benches/next_stage.spice

* block supplies
VAMP vdd_amp 0 {vdd}
VBIAS vdd_bias 0 {vdd}
VCORR vdd_corr 0 {vdd}
VCMP vdd_cmp 0 {vdd}
VLADDER vdd_ladder 0 {vdd}
VCLOCK vdd_clock 0 {vdd}
VMDAC vdd_mdac 0 {vdd}
VLOGIC vdd_logic 0 {vdd}

* references, as in convert
VREFPS vrefp_src 0 {vrefp}
VREFNS vrefn_src 0 {vrefn}
VCMS vcm_src 0 {vcm}
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10
RCM vcm_src vcm 10

* Zero-volt sources split the reference currents by block. The comparators take
* theirs through the ladder's taps.
VLADDERP vrefp vrefp_ladder 0
VLADDERN vrefn vrefn_ladder 0
VMDACP vrefp vrefp_mdac 0
VMDACN vrefn vrefn_mdac 0
VCORRCM vcm vcm_corr 0
VNEXTP vrefp vrefp_next 0
VNEXTN vrefn vrefn_next 0
VNEXTCM vcm vcm_next 0

* clock, reset and power-down, as in convert
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* input, as in convert
VRAMP ramp 0 pwl(0n 0 137.5n 0 138.5n -0.5333333 177.5n -0.5333333 178.5n -0.4 217.5n -0.4
+ 218.5n -0.2666667 257.5n -0.2666667 258.5n -0.1333333 297.5n -0.1333333 298.5n 0 337.5n 0
+ 338.5n 0.1333333 377.5n 0.1333333 378.5n 0.2666667 417.5n 0.2666667 418.5n 0.4 457.5n 0.4
+ 458.5n 0.5333333 497.5n 0.5333333 498.5n 0.075001 537.5n 0.075001 538.5n 0)
VSINE sine 0 sin(0 0.6 10.9375meg 538.5n)
BINP inp_src 0 v = {vcm} + (v(ramp) + v(sine)) / 2
BINN inn_src 0 v = {vcm} - (v(ramp) + v(sine)) / 2
RINP inp_src inp 50
RINN inn_src inn 50

* clocks, power-down and logic
XCLOCK clk pd reset_n l1 lq l2 awake clkg pdl az azb p1 p1b p1e p1eb pq pqb p2 p2b pda pdab vdd_clock 0
+ clock_driver
XLOGIC clkg reset_n pdl d1 d2 d3 d4 d5 d6 l1 lq l2 code0 code1 code2 ready amp awake vdd_logic 0
+ control_logic

* sub-ADC
XLADDER vrefp_ladder vrefn_ladder tap1 tap2 tap3 tap4 tap5 tap6 pda pdab vdd_ladder 0
+ reference_ladder
XCMP1 inp inn tap1 tap6 p1 p1b p1e p1eb pq pqb gatep gaten d1 vdd_cmp 0 comparator
XCMP2 inp inn tap2 tap5 p1 p1b p1e p1eb pq pqb gatep gaten d2 vdd_cmp 0 comparator
XCMP3 inp inn tap3 tap4 p1 p1b p1e p1eb pq pqb gatep gaten d3 vdd_cmp 0 comparator
XCMP4 inp inn tap4 tap3 p1 p1b p1e p1eb pq pqb gatep gaten d4 vdd_cmp 0 comparator
XCMP5 inp inn tap5 tap2 p1 p1b p1e p1eb pq pqb gatep gaten d5 vdd_cmp 0 comparator
XCMP6 inp inn tap6 tap1 p1 p1b p1e p1eb pq pqb gatep gaten d6 vdd_cmp 0 comparator

* residue amplifier
XMDAC inp inn vrefp_mdac vrefn_mdac sump sumn outp outn d1 d2 d3 d4 d5 d6 p1 p1b p1e p1eb p2 p2b
+ gatep gaten vdd_mdac 0 mdac
XBIAS vdzn vdzp pda pdab vdd_bias 0 deadzone_bias
XAMPP sump outp vdzn vdzp az azb pqb p2 p2b pda vdd_amp 0 ring_amplifier
XAMPN sumn outn vdzn vdzp az azb pqb p2 p2b pda vdd_amp 0 ring_amplifier
XCM outp outn sump sumn vcm_corr p1 p1b p2 p2b pda pdab vdd_corr 0 common_mode_correction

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
CWAWAKE awake 0 10f
CWSUMP sump 0 5f
CWSUMN sumn 0 5f
CWOUTP outp 0 20f
CWOUTN outn 0 20f
CWVDZN vdzn 0 10f
CWVDZP vdzp 0 10f
CWD1 d1 0 5f
CWD2 d2 0 5f
CWD3 d3 0 5f
CWD4 d4 0 5f
CWD5 d5 0 5f
CWD6 d6 0 5f

* next stage on its own supply, as in convert
VDDNEXT vdd_next 0 {vdd}
XNEXT outp outn vcm_next vrefp_next vrefn_next amp vdd_next 0 next_stage

.option klu

.control
set num_threads=1
* trtol 3 under the XSPICE logic, as in convert
set xtrtol=3
save v(outp) v(outn) v(inp) v(inn) v(p2) v(p1e) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(code0) v(code1) v(code2)
+ i(vamp) i(vbias) i(vcorr) i(vcmp) i(vladder) i(vclock) i(vmdac) i(vlogic)
+ i(vrefps) i(vrefns) i(vcms) i(vladderp) i(vladdern) i(vmdacp) i(vmdacn) i(vcorrcm)
+ i(vnextp) i(vnextn) i(vnextcm)
tran 200p 1160n
write power.raw
.endc
.end
