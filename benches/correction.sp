correction: loop gain of the output common-mode correction and its charge still missing 18 ns into P2
.include $ROOT/cells/common_mode_correction.spice

* supplies and references
VDD vdd 0 {vdd}
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 10

* Phases timed as the clock driver's at 25 MS/s, with 150 ps edges. The block is in
* power-down until 10 ns. Four conversions, the last with P2 held for 200 ns. P1 ends
* at 35, 75, 115 and 155 ns, and the summing nodes take their sample 0.3 ns earlier.
VPDA pda_src 0 pwl(0 {vdd} 10n {vdd} 10.15n 0)
VPDAB pdab_src 0 pwl(0 0 10n 0 10.15n {vdd})
VP1 p1_src 0 pwl(0 0 21n 0 21.15n {vdd} 35n {vdd} 35.15n 0 61n 0 61.15n {vdd} 75n {vdd} 75.15n 0
+ 101n 0 101.15n {vdd} 115n {vdd} 115.15n 0 141n 0 141.15n {vdd} 155n {vdd} 155.15n 0)
VP1B p1b_src 0 pwl(0 {vdd} 21n {vdd} 21.15n 0 35n 0 35.15n {vdd} 61n {vdd} 61.15n 0 75n 0 75.15n {vdd}
+ 101n {vdd} 101.15n 0 115n 0 115.15n {vdd} 141n {vdd} 141.15n 0 155n 0 155.15n {vdd})
VP2 p2_src 0 pwl(0 0 40n 0 40.15n {vdd} 60.7n {vdd} 60.85n 0 80n 0 80.15n {vdd} 100.7n {vdd} 100.85n 0
+ 120n 0 120.15n {vdd} 140.7n {vdd} 140.85n 0 160n 0 160.15n {vdd} 360n {vdd} 360.15n 0)
VP2B p2b_src 0 pwl(0 {vdd} 40n {vdd} 40.15n 0 60.7n 0 60.85n {vdd} 80n {vdd} 80.15n 0 100.7n 0 100.85n {vdd}
+ 120n {vdd} 120.15n 0 140.7n 0 140.85n {vdd} 160n {vdd} 160.15n 0 360n 0 360.15n {vdd})

* about the output resistance of the clock driver's last stage
RPDA pda_src pda 200
RPDAB pdab_src pdab 200
RP1 p1_src p1 200
RP1B p1b_src p1b 200
RP2 p2_src p2 200
RP2B p2b_src p2b 200

* Outputs 25 mV below VCM in the first two conversions and 25 mV above it after, with a
* 300 mV residue, each through 1 kOhm, about the ring amplifier's closed-loop output
* resistance near its crossover. The step falls in P1, where the outputs are not sensed.
VCMERROR cm_error 0 pwl(0 -0.025 105n -0.025 105.5n 0.025)
BOUTP outp_src 0 v = {vcm} + v(cm_error) + 0.15
BOUTN outn_src 0 v = {vcm} + v(cm_error) - 0.15
ROUTP outp_src outp 1k
ROUTN outn_src outn 1k

* summing nodes held at VSS, where the auto-zero leaves them in P2
VSUMP sump 0 0
VSUMN sumn 0 0

XCM outp outn sump sumn vcm p1 p1b p2 p2b pda pdab vdd 0 common_mode_correction

* The MDAC's feedback capacitance, two of its MIM units, stepped by 0.5 V at 2 ns so that
* the loop gain is taken against the same corner of the same capacitor.
XCF1 cf_bottom cf_top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCF2 cf_bottom cf_top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
VCFTOP cf_top 0 0
VCFSTEP cf_bottom 0 pwl(0 0 2n 0 2.5n 0.5)

.option reltol=1e-4 method=gear

.control
set num_threads=1
save i(vsump) i(vsumn) i(vcftop) i(vdd) v(p1) v(p2) v(xcm.int) v(xcm.corr) v(xcm.gate)
tran 20p 362n 0 1n
write correction.raw
.endc
.end
