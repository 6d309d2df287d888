sine_phases: whole stage with its logic, the convert ramp, then 16 phases of the model_sndr sine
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

* Power-down is left at 10 ns and reset at 20 ns. With CLK at 200 MHz the logic starts
* tick 0 on the third edge after that, at 32.5 ns.
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RPD pd_src pd 50

* input: the ramp of the convert bench, then 16 conversions of the 12.43 MHz, 0.58 V sine
* that model_sndr converts. A coherent record at that frequency needs 1024 conversions, so
* each conversion here takes the sine at its own phase, 11.25 + 202.5 k degrees at the
* edge that ends its tick 2. Consecutive samples then lie nearly opposite, as they do in the
* long record, and the 16 phases fill one cycle 22.5 degrees apart. Each jump of phase
* comes 25 ns into the conversion before, in its P2, and through the conversion's own P1
* the input is the sine itself.
VRAMP ramp 0 pwl(0n 0 137.5n 0 138.5n -0.5333333 177.5n -0.5333333 178.5n -0.4 217.5n -0.4
+ 218.5n -0.2666667 257.5n -0.2666667 258.5n -0.1333333 297.5n -0.1333333 298.5n 0 337.5n 0
+ 338.5n 0.1333333 377.5n 0.1333333 378.5n 0.2666667 417.5n 0.2666667 418.5n 0.4 457.5n 0.4
+ 458.5n 0.5333333 497.5n 0.5333333 498.5n 0.075001 537.5n 0.075001 538.5n 0)
VON on 0 pwl(0 0 537.5n 0 538.5n 1)
VPHASE phase 0 pwl(0 -44.113836 538.5n -44.113836 577.5n -44.113836 578.5n -43.702729
+ 617.5n -43.702729 618.5n -43.291622 657.5n -43.291622 658.5n -42.880515 697.5n -42.880515
+ 698.5n -42.469409 737.5n -42.469409 738.5n -42.058302 777.5n -42.058302
+ 778.5n -41.647195 817.5n -41.647195 818.5n -41.236088 857.5n -41.236088
+ 858.5n -40.824981 897.5n -40.824981 898.5n -40.413874 937.5n -40.413874
+ 938.5n -40.002767 977.5n -40.002767 978.5n -39.591661 1017.5n -39.591661
+ 1018.5n -39.180554 1057.5n -39.180554 1058.5n -38.769447 1097.5n -38.769447
+ 1098.5n -38.358340 1137.5n -38.358340 1138.5n -37.947233)
BSINE sine 0 v = 0.58 * v(on) * sin(2 * pi * 12.4267578125e6 * time + v(phase))
BINP inp_src 0 v = {vcm} + (v(ramp) + v(sine)) / 2
BINN inn_src 0 v = {vcm} - (v(ramp) + v(sine)) / 2
RINP inp_src inp 50
RINN inn_src inn 50

XDUT inp inn outp outn vrefp vrefn vcm clk reset_n pd code0 code1 code2 ready amp vdd 0
+ pilot_ring
* the next stage has its own supply and references, so none of its current is counted with
* this stage
VDDNEXT vdd_next 0 {vdd}
VREFPNEXT vrefp_next_src 0 {vrefp}
VREFNNEXT vrefn_next_src 0 {vrefn}
VCMNEXT vcm_next_src 0 {vcm}
RREFPNEXT vrefp_next_src vrefp_next 10
RREFNNEXT vrefn_next_src vrefn_next 10
RCMNEXT vcm_next_src vcm_next 10
XNEXT outp outn vcm_next vrefp_next vrefn_next amp vdd_next 0 next_stage

* The outputs float in power-down and until the first P2, so they start at VCM. Without
* this the operating point of the whole stage with its next stage failed at ss_cold.
.ic v(outp)={vcm} v(outn)={vcm}

.option klu

.control
set num_threads=1
* as in convert
set xtrtol=3
save v(outp) v(outn) v(inp) v(inn) v(xdut.p2) v(xdut.p1e) v(xnext.early) v(xdut.d1) v(xdut.d2) v(xdut.d3)
+ v(xdut.d4) v(xdut.d5) v(xdut.d6) v(code0) v(code1) v(code2) i(vdd) i(vrefps) i(vrefns) i(vcms)
+ v(xdut.pq) v(xdut.xcmp4.xp) v(xdut.xcmp4.xn)
tran 200p 1200n
write sine_phases.raw
.endc
.end
