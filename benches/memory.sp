memory: residues of 22 unrelated inputs over the full scale, 25 MS/s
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
* Drawn once from numpy's default_rng(3), uniform over +-0.58 V and rounded to 1 mV. Each
* changes about 4 ns into P2 of the conversion before, so it is still for all of its P1.
VSTEP step 0 pwl(0 -0.481 57.5n -0.481 58.5n -0.305 97.5n -0.305 98.5n 0.349 137.5n 0.349 138.5n 0.095
+ 177.5n 0.095 178.5n -0.471 217.5n -0.471 218.5n -0.078 257.5n -0.078 258.5n -0.024 297.5n
+ -0.024 298.5n -0.395 337.5n -0.395 338.5n 0.272 377.5n 0.272 378.5n -0.448 417.5n -0.448
+ 418.5n -0.126 457.5n -0.126 458.5n 0.019 497.5n 0.019 498.5n -0.08 537.5n -0.08 538.5n
+ 0.101 577.5n 0.101 578.5n 0.276 617.5n 0.276 618.5n 0.529 657.5n 0.529 658.5n -0.25 697.5n
+ -0.25 698.5n 0.172 737.5n 0.172 738.5n 0.228 777.5n 0.228 778.5n -0.24 817.5n -0.24 818.5n
+ -0.578 857.5n -0.578 858.5n 0.549)
BINP inp_src 0 v = {vcm} + v(step) / 2
BINN inn_src 0 v = {vcm} - v(step) / 2
RINP inp_src inp 50
RINN inn_src inn 50

* decisions
* The same sequence 20 ns later, 5 ns into P1 of its own conversion, against the ideal
* thresholds. The decode gates the reference switches with P2, so a change in P1 is safe.
VDSTEP dstep 0 pwl(0 -0.481 77.5n -0.481 78.5n -0.305 117.5n -0.305 118.5n 0.349 157.5n 0.349 158.5n 0.095
+ 197.5n 0.095 198.5n -0.471 237.5n -0.471 238.5n -0.078 277.5n -0.078 278.5n -0.024 317.5n
+ -0.024 318.5n -0.395 357.5n -0.395 358.5n 0.272 397.5n 0.272 398.5n -0.448 437.5n -0.448
+ 438.5n -0.126 477.5n -0.126 478.5n 0.019 517.5n 0.019 518.5n -0.08 557.5n -0.08 558.5n
+ 0.101 597.5n 0.101 598.5n 0.276 637.5n 0.276 638.5n 0.529 677.5n 0.529 678.5n -0.25 717.5n
+ -0.25 718.5n 0.172 757.5n 0.172 758.5n 0.228 797.5n 0.228 798.5n -0.24 837.5n -0.24 838.5n
+ -0.578 877.5n -0.578 878.5n 0.549)
BD1 d1_src 0 v = {vdd} / 2 * (1 + tanh((v(dstep) + 0.375) / 0.02))
BD2 d2_src 0 v = {vdd} / 2 * (1 + tanh((v(dstep) + 0.225) / 0.02))
BD3 d3_src 0 v = {vdd} / 2 * (1 + tanh((v(dstep) + 0.075) / 0.02))
BD4 d4_src 0 v = {vdd} / 2 * (1 + tanh((v(dstep) - 0.075) / 0.02))
BD5 d5_src 0 v = {vdd} / 2 * (1 + tanh((v(dstep) - 0.225) / 0.02))
BD6 d6_src 0 v = {vdd} / 2 * (1 + tanh((v(dstep) - 0.375) / 0.02))
RD1 d1_src d1 50
RD2 d2_src d2 50
RD3 d3_src d3 50
RD4 d4_src d4 50
RD5 d5_src d5 50
RD6 d6_src d6 50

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
save v(outp) v(outn) v(inp) v(inn) v(p1e) v(p2) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
tran 100p 915n
write memory.raw
.endc
.end
