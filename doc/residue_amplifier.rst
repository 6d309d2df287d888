Residue amplifier
=================

The residue amplifier is a pseudo-differential pair of ring amplifiers around the gain-of-4
flip-around MDAC. Each half has an auto-zeroed input inverter behind a 1 pF offset capacitor, an
NMOS-starved inverter driving the output PMOS and a PMOS-starved inverter driving the output NMOS,
and an inverter output stage. The control gates of the starving devices are pulled to the off rails
during auto-zero and power-down, precharged to the high-bandwidth rails in PQ and released through
R_dz toward VDZN and VDZP in P2. The amplifier therefore starts P2 with a small deadzone and ends it
with a small settled output current, where the loop is a plain dominant-pole loop.

The input inverter (4.5 um a side) is loaded by a diode-connected copy of itself at 0.42 of its
width (1.88 um). That is the resistor-loaded first stage of Ring Amplifier Design Techniques for
High-Precision and High-Speed Amplification (section 3.4): it holds the first stage's gain to
roughly the width ratio at every corner, so its pole stays well above the crossover at ss_cold,
where the bare inverter's trip current falls to about 9 uA. The loop's DC gain comes from the
output stage instead, whose devices are 0.3 um long. The diode's foot opens in power-down, when
the gate sits at VSS.

The deadzone bias starts from a self-biased copy of the input inverter. A PMOS copy of the middle
stage's pull-up feeds the NMOS diode that makes VDZN, and an NMOS copy of its pull-down feeds the
PMOS diode that makes VDZP. The starving devices are 7.1 times these diodes (28.56/0.5 and
57.12/0.5 um), so at the settled bias they sit in triode and act as source resistors under the
middle stage's pull-down and pull-up. Those are 1.5 times as wide as the copies of the bias (3 um
against 2 um), so PGATE settles low and NGATE high and the two output devices overlap by a few
microamperes. Each diode sits on 2 pF of MIM capacitance
that stays connected in power-down. C_dz is the starving gate alone, so each P2 dumps as little
charge as possible into VDZN and VDZP. In power-down a 1 um PMOS holds VDZN at VDD and a 1 um
NMOS holds VDZP at VSS, the side on which both starving devices are on, so that after the release
each diode pulls its node back with many times its working current. Left floating, the two nodes
sat at VSS and VDD after a power-up, and the copy currents took about 200 ns to bring them back at
ss_cold (Design notes, Wake from a power-up).

The port list carries PQB and PDA but not PQ and PDAB, so each ring amplifier makes these two with
its own minimum inverters.

Offset capacitor Coff has its met3 bottom plate on IN, the summing node, which is driven. Its met4
top plate faces the floating gate, which therefore sees little substrate capacitance.

MDAC switches
-------------

The summing nodes reset to VSS through a 48 um NMOS in P1 (P1E). The level is free, because the
auto-zero stores whatever the node holds, and at VSS the NMOS has full gate drive at every corner.
A half-size dummy on P1EB takes back its channel charge. The switch is wider than its settling
needs because a moving input's current drops across it (see Auto-zero at speed).

Each input switch is a CMOS pair (5/10 um a unit, 10/20 um for the feedback pair) in wells tied to
the signal side while it is on and to the rails while it is off. A permanent tie would forward-bias
a well junction whenever the bottom plate sits at a reference far from the input. The NMOS gates
of each side do not take P1. They take GATEP or GATEN from a bootstrap (mdac_bootstrap), which
charges a 0.4 pF capacitor to VDD outside P1 and in P1 stacks it on the input, so the gate sits
about 0.7 VDD above the signal at every level. The PMOS keep P1B and conduct near the top of the
range only. The same lifted gates drive the six comparators' input NMOS, so that the MDAC and the
sub-ADC sample through the same kind of switch.

We need the bootstrap because a plain pair leaves a hole near mid-rail at ss_cold, where at 1.71 V
and -40 C the NMOS and the PMOS are both near threshold for a signal near 0.9 V. The old unit
switch (10/20 um, gates on P1 and P1B) read 150 ohm at 0.6 V and 1.97 kOhm at 1.0 V there. Its
tracking delay then moved by about 0.2 ns with the level, and a moving input was sampled with an
error that is odd in the input and grows with frequency (49 dB on the near-Nyquist sine). No width
of plain switch closes that hole, because the junction and well capacitance grow with it.

The bootstrap's devices never see more than VDD across two terminals. Its pass PMOS and the
charging PMOS sit in an n-well on the capacitor's top plate, the gate is cleared through two NMOS
in series whose upper gate is at VDD, and the PMOS that turns the pass device on is driven from the
bottom plate, so its gate sees VDD and no more. At the end of P1 the clear and ground devices
overpower the pass and follower devices, and the gate is below its input about 0.4 ns after P1E.

R_on of one unit switch from DC operating-point runs (schematic, kit models), the NMOS gate at the
input plus 0.7 VDD, against the plain pair it replaced:

.. list-table::
   :header-rows: 1

   * - Switch
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Unit input, worst over 0.6 to 1.2 V
     - 236 Ohm
     - 255 Ohm
     - 330 Ohm
     - 261 Ohm
   * - Unit input, spread over 0.6 to 1.2 V
     - 177 to 236 Ohm
     - 206 to 255 Ohm
     - 228 to 330 Ohm
     - 181 to 261 Ohm
   * - Plain pair of 10/20 um (before), worst
     - 382 Ohm
     - 1.97 kOhm
     - 449 Ohm
     - 225 Ohm
   * - Feedback, worst
     - 87 Ohm
     - 467 Ohm
     - 102 Ohm
     - 50 Ohm

The first cut's 8/16 um transmission gates read 1.35 kOhm at tt and 36.9 kOhm at ss_cold.

Sampling instant
----------------

The MDAC takes its sample when the summing-node NMOS opens on P1E's fall, and the comparators take
theirs when their top-plate PMOS opens on P1EB's rise. The comparators' front end tracks through
two switches in series, so its effective instant lies further ahead of the edge than the MDAC's.
P1EB therefore rises one driver stage after P1E falls, while both still start P1 together. The
convert bench fits each instant on the near-Nyquist sine as an offset from the P1E edge. The
comparators' input NMOS share the MDAC's bootstrapped gates (MDAC switches), so the two instants
move together over the corners. Figures from the convert bench in the CI run of 2026-12-22 on
commit b7f39b8, with the ring amplifiers extracted from their layout and the other blocks as
schematics:

.. list-table::
   :header-rows: 1

   * - Corner
     - MDAC
     - Comparators
     - Skew (limit +-0.1 ns)
   * - tt
     - -0.03 ns
     - -0.03 ns
     - 0.00 ns
   * - ss_cold
     - -0.05 ns
     - -0.05 ns
     - 0.00 ns
   * - ss_hot
     - -0.05 ns
     - -0.04 ns
     - -0.01 ns
   * - ff_hot
     - -0.03 ns
     - -0.01 ns
     - -0.02 ns

Auto-zero at speed
------------------

In P1 the input's current through the sampling capacitors (1 pF a side) drops across the
summing-node switch, and the gate follows the summing node through Coff, behind the auto-zero
loop's resistance: the AZ switch in series with the diode-loaded inverter. What the gate holds
when AZ opens is stored on Coff. Both steps are a quadrature lag, so their product is in phase
with the input, grows as f squared and reads as a gain that differs between the near-Nyquist sine
and the slow ramp. A wider auto-zero switch cuts the lag, but its capacitance on FIRST and GATE
slowed settling at ss_cold, so it stays at 2/4 um. A wider summing-node switch cuts the drop in
proportion. With the old plain input switches it cost more at tt than it saved, because their
hole added an in-phase term of the other sign there. With the bootstrapped switches that term is
gone, and the summing-node switch is 48 um (see the design notes).

The autozero bench (benches/autozero.sp) holds the MDAC, both ring amplifiers, the deadzone bias,
the correction and the next stage in P1 as static levels, and prints the differential gate per
volt of differential input at 10.9375 MHz (gate_inphase_per_v, gate_quadrature_per_v), the
in-phase part at half that frequency, and the summing node's quadrature part. No row reads it.
Figures from ``signoff sim`` runs on 2026-12-21, ring amplifiers extracted:

.. list-table::
   :header-rows: 1

   * - Design
     - In phase, ss_hot
     - In phase, tt
   * - AZ switch 2/4 um, summing switch 16 um (1f8a74d)
     - -9.30e-4
     - -3.01e-4
   * - AZ switch 6/12 um (88e243c, not kept)
     - -4.95e-4
     - -1.80e-4
   * - AZ switch 6/12 um, summing switch 32 um (54d8cc7, not kept)
     - -2.47e-4
     - -0.90e-4

Convert prints the sine's own fit beside the row: sine_gain_error_pct and sine_fit_offset_ns are
the gain and sampling instant of a fit of gain, DAC step and offset on the sine's residues alone,
and sine_fit_error_mv is its worst deviation. A gain that differs from ramp_gain_error_pct is the
term above. A large sine_fit_error_mv means that the sine misses for a reason that no linear fit
holds, as at ss_cold.

Loop
----

The loop bench (benches/loop.sp) holds both ring amplifiers, the deadzone bias, the MDAC in its P2
state, the correction and the next stage's sampling network, with the phases as static levels. It
breaks the P half's loop at its output with Tian's probe, two AC runs that break no DC path. The
floating nodes of P2 get their DC level through 1 GOhm: each gate to its own output, which puts the
output near 0.8 V, and each summing node to VSS. A short transient replays the precharge and release
of the control gates, and the AC is repeated with the control gates forced to the levels they reach
8 ns into P2.

Figures from ``signoff sim signoff/ring_amplifier.toml loop`` at each corner on 2026-12-20 (the
ring amplifier of commit 20f56a7, extracted from its layout, with the feedback-well ties of commit
f7c69b1 and the other blocks as schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover
     - Phase margin
     - Crossover 8 ns into P2
     - Phase margin 8 ns into P2
     - Loop gain at 1 MHz
     - Loop gain at 10 kHz
   * - tt
     - 173 MHz
     - 88.3 degrees
     - 198 MHz
     - 87.5 degrees
     - 42.3 dB
     - 47.9 dB
   * - ss_cold
     - 89.7 MHz
     - 63.8 degrees
     - 137 MHz
     - 52.0 degrees
     - 35.9 dB
     - 50.2 dB
   * - ss_hot
     - 199 MHz
     - 82.7 degrees
     - 234 MHz
     - 79.5 degrees
     - 42.7 dB
     - 48.7 dB
   * - ff_hot
     - 194 MHz
     - 88.0 degrees
     - 203 MHz
     - 87.9 degrees
     - 41.9 dB
     - 44.6 dB

The plan asked for at least 100 MHz and 65 degrees at the settled bias at every corner. ss_cold
still falls short of both (89.7 MHz, 63.8 degrees), against 56.6 MHz and 52.9 degrees before the
output stage and the starving devices changed. The row loop_margin asks 45 degrees at the settled
bias at every corner. The loop gain at 10 kHz, where the sweep starts, stands for its DC gain.

With fixed-seed mismatch at ss_hot (seeds 1 to 4, the same bench run by hand with the kit's
mismatch switched on, before the feedback-well ties) the crossover spreads from 119 to 227 MHz at
80 to 91 degrees, against 201 MHz without mismatch.

Operating point
---------------

From the same loop bench on the schematic, before the MDAC's switches changed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input inverter trip current
     - Settled output current
   * - tt
     - 84 uA
     - 6.3 uA
   * - ss_cold
     - 9.3 uA
     - 1.5 uA
   * - ss_hot
     - 58 uA
     - 3.4 uA
   * - ff_hot
     - 226 uA
     - 18.5 uA

Both ring amplifiers draw about 280 uA at tt averaged over a conversion (an estimate from a 300 ns
transient of the settle circuit), against an estimated 190 uA in the first cut.

Output common-mode correction
-----------------------------

Nothing in the pseudo-differential pair holds the output common mode in P2. It follows the charge that the
summing nodes carry into P2, and left alone it sits about 100 mV below VCM (0.79 to 0.81 V at tt,
ss_cold and ff_hot in the settle bench with the correction held still). An input CM 25 mV off
VCM moves it by another 100 mV, because all eight units of a side sample the input and only Cf
gives it back. cells/common_mode_correction.spice returns that charge in every conversion with a
switched-capacitor integrator shared by both halves:

.. list-table::
   :header-rows: 1

   * - Phase
     - Sense capacitors (62.5 fF each)
     - Correction capacitors (node CORR, 125 fF to each summing node)
     - Integrator
   * - P1
     - both plates on VCM
     - on INT, while the summing nodes are held at VSS
     - recharges CORR, with extra tail current
   * - PQ
     - floating
     - floating, after the summing nodes have taken their sample
     - idle
   * - P2
     - OUTP and OUTN onto GATE
     - on VCM
     - integrates the output CM
   * - power-down
     - floating
     - floating
     - off, GATE shorted to INT

In P2 the sense capacitors put the output CM error e on GATE, and INT falls by 2 Csense/Cint e
= 2e. CORR holds INT from the sampling edge on, and its step to VCM at the start of P2 puts
Ccorr (VCM - INT) on each summing node, which moves the output by (INT - VCM) Ccorr/Cf. With
Ccorr/Cf = 0.5 the error comes back as -e in the next conversion, a loop gain of 1.0 by the
capacitor ratios. For example, an output CM 20 mV low lifts INT by 40 mV, and the next P2 starts
20 mV higher.

The step comes from VCM through a 32/64 um switch (about 2 ns at ss_cold), so the correction is
complete long before the 18 ns read and does not move the output after it. How fast the
integrator is only decides how much of its update reaches CORR by the sampling edge, which
lowers the loop gain at a slow corner but moves no residue. The integrator is an NMOS pair with
VCM on its other input and a PMOS mirror, so GATE rests at VCM and the sense capacitors need no
replica. Its tail is twice a reference set by a res_high_po resistor, and in P1 six times the
reference more is switched in, because CORR's 250 fF come back to INT from VCM there, up to
100 fC a conversion.

After power-down, GATE and INT wake together near VSS, and lifting GATE to VCM charges GATE's
own capacitance through Cint. The first sample therefore finds INT 0.1 to 0.3 V above VCM,
and the first correction lifts the output by 40 to 130 mV, against the stage's own 100 mV
below VCM.

Figures from ``signoff sim signoff/pilot_ring.toml correction`` at each corner on 2026-12-21
(commit b8c8f9e, the bench's phases through 200 ohm, schematic).
The bench holds the block alone with its phases from sources through 200 ohm, its
outputs 25 mV below and then above VCM through 1 kOhm, and its summing nodes at VSS. The gain
is the change of the correction at the output between conversions over the sensed error, against
two of the MDAC's MIM units stepped in the same run. The offset is the output CM at which the
loop would rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain (row 0.3 to 1.2)
     - Missing at 18 ns (row 0.25 %)
     - Offset
     - Bias, still
     - Supply, average
   * - tt
     - 0.919
     - 0.0000 %
     - -7.5 mV
     - 7.1 uA
     - 14.4 uA
   * - ss_cold
     - 0.882
     - 0.0014 %
     - -5.6 mV
     - 5.8 uA
     - 11.5 uA
   * - ss_hot
     - 0.685
     - 0.0000 %
     - -5.5 mV
     - 5.9 uA
     - 12.6 uA
   * - ff_hot
     - 0.876
     - 0.0000 %
     - -4.0 mV
     - 8.8 uA
     - 17.5 uA

The still bias is the reference and the tail (3.8 uA of tail at ss_cold). The average over a
conversion adds the P1 tail and the charge for CORR. The self-biased inverter that this
replaced drew 7.9 uA on average at tt in the same bench and missed both rows: 25 % missing at
ss_cold, 5.3 % at ss_hot and 2.3 % at tt, and a loop gain of 1.28 at tt and 1.22 at ff_hot.

The correction-loop bench (benches/cmloop.sp, outside CI) runs the residue path with its logic
for 25 conversions of a still 100 mV input and steps the input CM to +25 mV at conversion 7,
back at 13 and to -25 mV at 19, each step moving the uncorrected output CM by about 100 mV. In
the table, cm_gain is the part of that move that the next conversion removes, cm_error the worst
output CM error four and five conversions after the step, and residue_shift the worst move of
the residue over the six conversions after it against the residue before the steps (the last
two of the six in parentheses). Figures from ``signoff sim sweeps/long.toml cmloop --corner
NAME --out build/cmloop.NAME`` on 2026-12-21 (commit 18506b0, ring amplifiers extracted, every
other block a schematic), each run about 11 to 12 CPU minutes:

.. list-table::
   :header-rows: 1

   * - Corner
     - cm_gain, +25 / -25 mV
     - cm_error, +25 / -25 mV
     - residue_shift, +25 mV
     - residue_shift, -25 mV
   * - tt
     - 0.915 / 0.879
     - 12.3 / 7.3 mV
     - -0.015 (-0.015) mV
     - 0.026 (0.021) mV
   * - ss_cold
     - 0.578 / 0.773
     - 10.7 / -8.0 mV
     - -0.190 (0.119) mV
     - 0.563 (0.096) mV
   * - ss_hot
     - 0.773 / 0.712
     - 13.1 / 6.6 mV
     - 0.034 (0.026) mV
     - -0.021 (-0.017) mV
   * - ff_hot
     - 0.964 / 0.942
     - 21.2 / 15.6 mV
     - -0.022 (-0.001) mV
     - -0.045 (-0.017) mV

At ss_cold the next conversion removes 58 % and 77 % of the move, against a loop gain of 0.88
in the correction bench, whose outputs stand still. Here the outputs are still moving when the
sense capacitors take them, and the output CM takes four to five conversions to come within
10 mV.
Elsewhere the output CM rests 10 to 21 mV above VCM at the read (9.9 mV at tt, 10.2 mV at
ss_hot and 18.4 mV at ff_hot with the input CM at VCM), because the loop holds the CM that the
sense capacitors take as P2 falls, and the outputs fall by that much between the read and the
end of P2. Every corner stays within the plan's 25 mV.

The same bench on the self-biased inverter that this replaced (commit 9f9f042, same day) read
a cm_gain of 0.953 and cm_error of -15.3 and -20.0 mV at tt, and 0.992 with -34.2 and -40.1 mV
at ff_hot, where its rest point was outside the 25 mV.

Results
-------

The settle, gain, mismatch and acquire benches hold the residue path (benches/residue_stage.spice)
or the whole stage with the next stage's sampling network as the load. Their figures at every
corner are in the README, from the CI run named there.

The noise figures of the noise bench are estimates from .noise, in a fixture that holds the MDAC
network as plain capacitors. The auto-zero term dominates, and the stretch row (120 uV) needs
larger Coff and sampling capacitors than this design has.
