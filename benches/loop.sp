loop: residue loop gain of one ring amplifier half in P2, Tian's probe at its output
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/deadzone_bias.spice
.include $ROOT/cells/common_mode_correction.spice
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

* P2 as static levels: D = 0, inputs at VCM
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP1E p1e 0 0
VP1EB p1eb 0 {vdd}
VAZ az 0 0
VAZB azb 0 {vdd}
VPDA pda 0 0
VPDAB pdab 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0
VDLOW dlow 0 {vdd}
VDHIGH dhigh 0 0
VINP inp 0 {vcm}
VINN inn 0 {vcm}

* The amplifiers' own P2 and precharge come from separate sources, so a short transient can
* replay the precharge and release of the control gates while the MDAC stays in P2.
VAP2 ap2 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd})
VAP2B ap2b 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
VAPQB apqb 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 5.9n 0 6n {vdd})

XMDAC inp inn vrefp vrefn sump sumn outp outn dlow dlow dlow dhigh dhigh dhigh
+ p1 p1b p1e p1eb p2 p2b gatep gaten vdd 0 mdac
XAMPP sump ampoutp vdzn vdzp az azb apqb ap2 ap2b pda vdda 0 ring_amplifier
XAMPN sumn outn vdzn vdzp az azb apqb ap2 ap2b pda vdda 0 ring_amplifier
XBIAS vdzn vdzp pda pdab vdd 0 deadzone_bias
XCM outp outn sump sumn vcm p1 p1b p2 p2b pda pdab vdd 0 common_mode_correction
XNEXT outp outn vcm vrefp vrefn vdd vdd 0 next_stage

* estimated wiring, as in the residue stage
CWSUMP sump 0 5f
CWSUMN sumn 0 5f
CWOUTP outp 0 20f
CWOUTN outn 0 20f
CWVDZN vdzn 0 10f
CWVDZP vdzp 0 10f

* Tian's probe between the P half's output and its load
VPROBE outp ampoutp dc 0 ac 0
IPROBE 0 ampoutp dc 0 ac 0

* DC levels of the floating P2 nodes
* In P2 the loop is closed through capacitors only, so these 1 GOhm paths give the operating
* point its one DC feedback: each gate follows its own output, which holds the gate at the
* trip point and the output near it (about 0.8 V, inside the residue range). ngspice names the
* gate net xampp.gate once the cell is flattened, so the resistor reaches it from here. From
* 10 kHz, where the sweep starts, Coff is below 16 MOhm, so they load the loop by under 2 %.
RDCP xampp.gate outp 1g
RDCN xampn.gate outn 1g
* The summing nodes hold VSS, where P1 left them.
RSUMP sump 0 1g
RSUMN sumn 0 1g

* control-gate override for the 8 ns point, open until the deck closes it
VFORCEN forcen 0 0
VFORCEP forcep 0 0
RFORCEN forcen vdzn 1e15
RFORCEP forcep vdzp 1e15

.option reltol=1e-4

.control
set num_threads=1
save v(xampp.ctrln) v(xampp.ctrlp) v(vdzn) v(vdzp) v(ampoutp) v(outp) i(vprobe)

* control gates 8 ns after the release at 6.1 ns
tran 10p 14.2n
let vcn8 = 0
let vcp8 = 0
meas tran vcn8 find v(xampp.ctrln) at=14.1n
meas tran vcp8 find v(xampp.ctrlp) at=14.1n
if vcn8 eq 0 or vcp8 eq 0
  echo loop: a control-gate measure failed
  quit 1
end
set gate_n = $&vcn8
set gate_p = $&vcp8

* settled bias
op
print v(outp) v(xampp.ctrln) v(xampp.ctrlp) v(vdzn) v(vdzp)

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10k 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 10g
let va1 = ac1.v(ampoutp)
let vb1 = ac1.v(outp)
let ib1 = -ac1.i(vprobe)
let ia1 = ac1.i(vprobe)
let va2 = ac2.v(ampoutp)
let vb2 = ac2.v(outp)
let ib2 = -ac2.i(vprobe)
let ia2 = 1 + ac2.i(vprobe)
let loop = (ia2*va1 - ia1*va2 - ib1*vb2 + ib2*vb1) / (ia1*vb2 - ia2*vb1 + 2*(ib1*vb2 - ib2*vb1) + ib2*va1 - ib1*va2)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
let crossover = 0
let phase = 999
let gain = 0
let gain_dc = 0
meas ac crossover when loopdb=0 fall=1
meas ac phase find loopdeg at=crossover
meas ac gain find loopdb at=1meg
meas ac gain_dc find loopdb at=10k
if crossover eq 0 or phase eq 999 or gain eq 0 or gain_dc eq 0
  echo loop: a settled-bias measure failed
  quit 1
end
let crossover_mhz = crossover / 1e6
let phase_margin_deg = 180 + phase
echo crossover_mhz = $&crossover_mhz
echo phase_margin_deg = $&phase_margin_deg
echo loop_gain_1mhz_db = $&gain
echo loop_gain_dc_db = $&gain_dc

* the same at the control-gate levels of 8 ns into P2, forced through the bias nets
alter vforcen dc = $gate_n
alter vforcep dc = $gate_p
alter rforcen = 1
alter rforcep = 1
op
print v(xampp.ctrln) v(xampp.ctrlp)
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10k 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 10g
let va1 = ac3.v(ampoutp)
let vb1 = ac3.v(outp)
let ib1 = -ac3.i(vprobe)
let ia1 = ac3.i(vprobe)
let va2 = ac4.v(ampoutp)
let vb2 = ac4.v(outp)
let ib2 = -ac4.i(vprobe)
let ia2 = 1 + ac4.i(vprobe)
let loop = (ia2*va1 - ia1*va2 - ib1*vb2 + ib2*vb1) / (ia1*vb2 - ia2*vb1 + 2*(ib1*vb2 - ib2*vb1) + ib2*va1 - ib1*va2)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
let crossover_8ns = 0
let phase_8ns = 999
let gain_8ns = 0
let gain_dc_8ns = 0
meas ac crossover_8ns when loopdb=0 fall=1
meas ac phase_8ns find loopdeg at=crossover_8ns
meas ac gain_8ns find loopdb at=1meg
meas ac gain_dc_8ns find loopdb at=10k
if crossover_8ns eq 0 or phase_8ns eq 999 or gain_8ns eq 0 or gain_dc_8ns eq 0
  echo loop: an 8 ns measure failed
  quit 1
end
let crossover_8ns_mhz = crossover_8ns / 1e6
let phase_margin_8ns_deg = 180 + phase_8ns
echo crossover_8ns_mhz = $&crossover_8ns_mhz
echo phase_margin_8ns_deg = $&phase_margin_8ns_deg
echo loop_gain_1mhz_8ns_db = $&gain_8ns
echo loop_gain_dc_8ns_db = $&gain_dc_8ns
.endc
.end
