autozero: input to the auto-zeroed gates in P1, per volt of differential input
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/deadzone_bias.spice
.include $ROOT/cells/common_mode_correction.spice
.include $ROOT/benches/next_stage.spice

* supplies and references
VDD vdd 0 {vdd}
VREFPS vrefp_src 0 {vrefp}
VREFNS vrefn_src 0 {vrefn}
VCMS vcm_src 0 {vcm}
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10
RCM vcm_src vcm 10

* P1 as static levels, the amplifiers in auto-zero
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP1E p1e 0 {vdd}
VP1EB p1eb 0 0
VAZ az 0 {vdd}
VAZB azb 0 0
VPQB pqb 0 {vdd}
VPDA pda 0 0
VPDAB pdab 0 {vdd}
VP2 p2 0 0
VP2B p2b 0 {vdd}
VAMP amp 0 0
VDLOW dlow 0 {vdd}
VDHIGH dhigh 0 0

* differential input from the convert bench's 50 ohm sources
VINP inp_src 0 dc {vcm} ac 0.5
VINN inn_src 0 dc {vcm} ac 0.5 180
RINP inp_src inp 50
RINN inn_src inn 50

XMDAC inp inn vrefp vrefn sump sumn outp outn dlow dlow dlow dhigh dhigh dhigh
+ p1 p1b p1e p1eb p2 p2b gatep gaten vdd 0 mdac
XAMPP sump outp vdzn vdzp az azb pqb p2 p2b pda vdd 0 ring_amplifier
XAMPN sumn outn vdzn vdzp az azb pqb p2 p2b pda vdd 0 ring_amplifier
XBIAS vdzn vdzp pda pdab vdd 0 deadzone_bias
XCM outp outn sump sumn vcm p1 p1b p2 p2b pda pdab vdd 0 common_mode_correction
XNEXT outp outn vcm vrefp vrefn amp vdd 0 next_stage

* estimated wiring, as in the residue stage
CWSUMP sump 0 5f
CWSUMN sumn 0 5f
CWOUTP outp 0 20f
CWOUTN outn 0 20f
CWVDZN vdzn 0 10f
CWVDZP vdzp 0 10f

* The outputs float in P1, with both output devices held off, so they get a DC level here.
RDCP outp vcm 1g
RDCN outn vcm 1g

.option reltol=1e-4

.control
set num_threads=1
save v(xampp.gate) v(xampn.gate) v(sump) v(sumn)
op
print v(xampp.gate) v(xampn.gate) v(sump)

* the sine's frequency and half of it, where a lag of the loop reads a quarter
ac lin 1 10.9375meg 10.9375meg
let gate = v(xampp.gate) - v(xampn.gate)
let sum = v(sump) - v(sumn)
let gate_inphase_per_v = real(gate)
let gate_quadrature_per_v = imag(gate)
let sum_quadrature_per_v = imag(sum)
echo gate_inphase_per_v = $&gate_inphase_per_v
echo gate_quadrature_per_v = $&gate_quadrature_per_v
echo sum_quadrature_per_v = $&sum_quadrature_per_v

ac lin 1 5.46875meg 5.46875meg
let gate = v(xampp.gate) - v(xampn.gate)
let gate_inphase_half_per_v = real(gate)
echo gate_inphase_half_per_v = $&gate_inphase_half_per_v
.endc
.end
