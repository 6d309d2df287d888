Design notes
============

Every design failure met on the way, with its cause and the fix now in the design.
Figures come from the schematic in ``signoff sim`` runs unless a note says
otherwise.

Residue amplifier
-----------------

The first cut oscillated. Its input inverter had 0.3 um channels and a gain of 65, so its pole sat
near 90 MHz, and the settled bias left both output devices below 1 nA. The loop fell into a limit
cycle near 200 MHz and the settle bench read 865% of ringing at tt. We moved the input inverter to
minimum length (gain 13, pole near 530 MHz at tt), gave the output stage about 1 uA at the settled
bias and set the starving widths from the AC loop check at that bias.

A deadzone bias made of resistor-fed diodes did not track. The trip current of the input inverter
moves from 6.4 uA at ss_cold to 135 uA at ff_hot, while a resistor-fed bias moves little. Because
the middle stage's pull-up is a copy of the input inverter and its pull-down is the starved copy of
the bias, their balance moved with the corner. The settled output current went from 1 uA at tt to
10.6 uA at ss_cold (no phase margin left) and 0.2 uA at ff_hot (crossover 15 MHz). The bias now
starts from the self-biased replica described above, so the starved currents follow the pull-up and
pull-down that they balance, and the settled output current stays between 0.43 and 3.6 uA over the
four corners.

The output hold switches fought the middle stage in PQ. With the control gates precharged to the
high-bandwidth rails, the middle stage drove the output gates hard while the hold switches held them
at the rails, so the output moved to a rail during PQ and the supply carried a crowbar current. A
switch gated by P2 now opens each middle-stage pull path outside P2. The bias diodes carry scaled
copies of these switches so that the settled current is unchanged.

R_dz C_dz was first too slow at ss_hot. Most of C_dz is the gate of the starving device (about
36 fF on VCN and 70 fF on VCP), so an 18 kOhm R_dz left VCN 17 mV from VDZN 8 ns into P2 at ss_hot.
R_dz is now about 13 kOhm on VCN and 15 kOhm on VCP, with a 19 fF MIM capacitor on each gate.

CMOS switches at mid-rail do not close at ss_cold. At 1.71 V and -40 C the NMOS and the PMOS of a
transmission gate are both near threshold for a signal near 0.9 V, so a unit input switch of
8/16 um reads 37.5 kOhm at 0.95 V (4.7 ns with 125 fF) against 1.3 kOhm at tt. The same holds for
the summing-node switches at VCM and for the auto-zero switch. The input R_on C target of 0.3 ns is
met at tt, ss_hot and ff_hot and missed at ss_cold. CMOS switches of any practical width cannot meet
it there, so we propose bootstrapped input and summing-node switches. They change the architecture
and need a design review.

The ring amplifier does not settle at ss_cold. The input inverter carries 6.4 uA at its trip point,
so its pole falls to 94 MHz and the settled loop keeps 32 degrees of margin. In the transient the
amplifier enters a limit cycle near 200 MHz after the high-bandwidth start and stays in it. Narrower
starving devices that lower the settled crossover to 39 MHz (49 degrees) did not end the limit cycle
in a short ss_cold run, so the cut keeps the tt sizing. A fix needs an input stage whose current
holds up at ss_cold, such as a biased input stage, or an input inverter sized for ss_cold at several
times the power at tt. Neither was tried.

The second cut of the ring amplifier came from the AC loop check (benches/loop.sp) at ss_cold.
The first cut's input stage had a gain of 15.7 there with its pole at 56 MHz, a gain-bandwidth of
only about 880 MHz, and much of the load on FIRST was Miller capacitance from the middle stage. A
wider input inverter alone (6 um) reached only 52 degrees. Narrower middle-stage devices, to cut
that Miller load, collapsed the settled output current to 4 nA, because the balance against the
bias replica rests on them. What worked is the resistor-loaded first stage of the reference
thesis (Ring Amplifier Design Techniques for High-Precision and High-Speed Amplification, section
3.4), with the resistor drawn as a diode-connected copy of the inverter at a sixth of its width.
It holds the first-stage gain near 5 at every corner and puts its pole at 210 MHz at ss_cold. The
starving devices went from 2.2 to 2.85 times the bias diodes to bring the crossover back up.

The control gates were still 107 to 144 mV off their bias 8 ns into P2 at ss_cold, because the
switch between VCN and R_dz passes 0.8 to 1.2 V and was nearly open there, and because VDZN is
kicked by both precharged gates each P2. The switches are now wider and the C_dz capacitors are
gone, so C_dz is the starving gate alone. A 4 pF bias decoupling brought VCN within 10 mV but
slowed the bias's recovery from power-down (VDZP took about 150 ns to come down from VDD at tt),
so the 2 pF stays. The first conversions after power-down still see VDZP far from its level at
ss_hot and ss_cold, which the wake row covers, and the settle and mismatch benches now give the
bias two conversions before their held ones.

The settled residue remembered the previous input (memory, up to 3.1 % at ss_hot). At the start
of P1 the bottom plates jump from their P2 levels to the new input, which kicks the summing node
in proportion to the input step. The summing-node switch was a transmission gate at VCM, in the
high-resistance hole of mid-rail CMOS, so the node came back slowly, and the auto-zeroed gate
followed it through Coff. When AZ opened, node and gate were still about 6.5 mV apart per volt of
input step at ss_hot, and that was stored on Coff. The summing nodes now reset to VSS through an
NMOS with full gate drive (47 ohm at tt, 43 ohm at ss_cold), with a half-size dummy on P1EB to
take back its channel charge. The same probe then reads 0.04 mV per volt. The auto-zero stores
whatever level the node holds, so the level is free.

CMOS switches at mid-rail do not close at ss_cold, and widening alone does not fix them. The
input and feedback switches now sit in wells of their own (p-wells over deep n-well for the
NMOS) that follow the switch's signal side while it is on and go to the rails while it is off. A
fixed tie is not safe, because a bottom plate at VREFP next to an input at 0.6 V forward-biased
the well junction by 0.6 V (25 uA at 85 C). The unit input switch's worst R_on C at ss_cold is
0.25 ns (4.7 ns in the first cut), and the feedback network's pole is 3.1 GHz at ss_cold. The
comparators' sampling NMOS got the same switched p-wells, because without them their time
constant at ss_cold was 0.95 ns against the MDAC's 0.16 ns at 0.9 V. The correction loop's
minimum switches read about 1.2 MOhm at 0.9 V at ss_cold, so they are now 4/8 um (sense) and
16/32 um (correction).

In the CI run of the second cut the gain row misses at ss_cold (-1.70 %) and ff_hot
(-1.59 %). The error follows the finite loop gain: the loop bench reads 34.1 dB at 1 MHz at
ss_cold, 35.7 dB at ff_hot and 39.4 dB at tt, and 1/T is 2.0 %, 1.6 % and 1.1 %, against
measured errors of 1.70 %, 1.59 % and 0.86 %. The diode load that made the loop stable at ss_cold
holds the first stage's gain near 5, so the loop lost about 10 dB of DC gain. Settling misses at
ss_cold (2.11 %), where the settled crossover is 56.6 MHz. The same bench on the first MDAC gave
114 MHz there, so the larger feedback switches and their well capacitance on the output cost half
the bandwidth. Both need another pass on the ring amplifier: more gain in the middle or output
stage, or a smaller diode load, with the crossover brought back above 100 MHz at ss_cold.

The third cut moved the loop's DC gain from the first stage to the output stage. The diode load of
the input inverter went from a sixth to 0.42 of its width (1.88 um), the output devices from
0.15 um to 0.3 um (4.5 and 1.5 um wide), and the starving devices from 2.85 to 7.1 times the bias
diodes, where they sit in triode. The loop bench on the extracted layout (run of
``signoff/ring_amplifier.toml`` on 2026-12-20, commit 20f56a7) gave 91.7 MHz and 62.7 degrees at
ss_cold, against 56.6 MHz and 52.9 degrees before, and 44.6 to 50.2 dB of loop gain at 10 kHz over
the four corners. The same bench, run by hand at ss_hot with the kit's mismatch and seeds 1 to 4,
spread the crossover over 119 to 227 MHz.

The third cut still missed settling at ss_cold: 2.28 % at 18 ns and 0.63 % of ringing (settle
bench, ``signoff sim`` with the ring amplifier extracted, same commit). The held residue did not
ring. It crept by 6 mV over about 100 ns while the output common mode rose by 57 mV. A DC run of
the loop bench with the control gates at their 8 ns levels moved the amplifier's gate by only
1.4 mV, so the deadzone bias explains little of it. The feedback switches' wells do.
Their tie pulls the n-well down to the output through a PMOS and the p-well up through an NMOS,
and at ss_cold each of these goes into weak inversion as its well nears an output at the far end
of the range. A transient of the tie alone at ss_cold left the n-well 216 mV above a 0.63 V output
19 ns after P2 rose and still 100 mV above it at 196 ns, and the p-well 148 mV below a 1.23 V
output at 19 ns. The wells reach the outputs through the 96 um and 32 um switches' junctions on
both sides of Cf. An NMOS now pulls each n-well and a PMOS each p-well to the output in P2, and
the same transient puts both wells within 5 mV of the output by 5 ns.
The two devices sit beside the output ties in cells/mdac.spice rather than in mdac_well_tie itself,
so the input switches' ties, which swing their wells over the same range in P1, still have one
device a well. Whether those wells creep at ss_cold has not been checked, and moving the devices
into the tie cell changes the input path, so it waits for a run of its own.

The well ties were not the main cause. With them (commit f7c69b1) the settle bench at ss_cold read
2.23 % and 0.60 % of ringing, against 2.28 % and 0.63 % without, and the held residue crept as
before. The creep follows the deadzone bias instead. Each P2 kicks VDZN up by about 45 mV
(bias_ripple_mv 48), and it comes back with a time constant near 40 ns at ss_cold (0.733 V at
18 ns, 0.7015 V at 195 ns in the held P2). Over the same time the output common mode rises by
57 mV and the supply current of the ring amplifiers falls from 77 to 60 uA, so the amplifier's
offset moves with the bias and the halves, at 0.63 V and 1.23 V, follow it by different amounts.
The loop bench, an AC run at one fixed bias, cannot show it. The starving gates of the
third cut are 2.5 times larger than before, and so is the charge that each P2 dumps into the bias.
What is left to try is a smaller kick or a faster bias: narrower starving devices with the
crossover recovered elsewhere, or more decoupling on VDZN and VDZP (which slows the wake).

Twice the current in both bias branches (copies, diodes and their switches doubled, so VDZN and
VDZP keep their levels) made ss_cold worse: 2.89 % at 18 ns and 0.97 % of ringing (settle bench,
ring amplifier extracted), with the kick only down from 48 to 42 mV. The change was not kept. With
the well ties, the gain bench at ss_cold read -0.64 % (-1.70 % before the third cut), and its
memory figure 4.0 mV.

More decoupling on VDZN and VDZP did not help either. With 4 pF and 8 pF in place of 2 pF (settle
bench at ss_cold, ring amplifier extracted, runs of 2026-12-20 on the merged design) the kick fell
from 48 to 32 mV with 4 pF, but the bias took several conversions to charge after power-up, so the
first held step read 9.1 % and 13.0 %, and the later steps read 2.5 % and 2.1 % (4 pF) and 2.9 %
and 2.2 % (8 pF), against 2.23 % and 1.77 % with 2 pF. The change was not kept.

A look at the held P2 of the 2 pF run shows what the creep is. From 18 ns to 100 ns into the held
P2 at 734.7 ns the output common mode rises from 0.885 to 0.928 V while the difference grows from
290.0 to 296.6 mV, and VDZN falls from 0.732 to 0.704 V with CTRLN following it. Both halves move
the same way, by about 9 mV at their inputs, and by 1.3 mV against each other, so the amplifier's
trip point moves with its middle stage's state. With the first stage's gain held near 2.4 for
bandwidth, a small change in the middle stage reaches the input almost undivided. The settling row
at ss_cold stays missed with 2.23 % as its best figure, after the four attempts above.

The sine row missed at ss_hot on a gain error at speed. While the input moves in P1, its current
through the sampling capacitors drops across the summing-node switch, and the auto-zeroed gate
follows the summing node through Coff, lagging by the auto-zero loop (the AZ switch in series with
the diode-loaded inverter). Whatever the gate is off its trip point when AZ opens is stored on
Coff, so the gain on the sine differs from the gain on a slow ramp, and a foreground calibration
cannot remove the difference. The autozero bench (benches/autozero.sp) holds the MDAC, the
summing-node switches, the correction and both ring amplifiers in P1 as static levels and reads
the differential gate per volt of differential input at 10.9375 MHz. On the design of 1f8a74d
(``signoff sim`` runs of 2026-12-21, ring amplifiers extracted) it read -9.30e-4 in phase and
2.07e-4 in quadrature at ss_hot, -3.01e-4 in phase at tt, and -2.40e-4 at ss_hot at half the
frequency, a quarter, as the product of two lags gives. Copies of the ss_hot deck run by hand read
-2.72e-4 with 1 mOhm across each AZ switch and -2.9e-8 with 1 mOhm from each summing node to VSS,
so the AZ switch was about 70 % of the loop's resistance there (62 % at tt). Convert on the same
design read a sine error of 4.144 mV at ss_hot, a ramp gain error of -0.197 % and a gain error of
-0.099 % on the sine's own fit, whose worst deviation was 1.462 mV. At tt it read 0.699 mV, and
at ss_cold 11.545 mV with 9.861 mV left against the sine's own fit, so the miss at ss_cold is not
this linear term.

The first attempt made the AZ switch three times as wide (6/12 um, in eight fingers, commit
88e243c). It adds no current. The autozero bench read -4.95e-4 at ss_hot and -1.80e-4 at tt, and
convert at ss_hot a sine error of 2.112 mV (ramp gain error -0.381 %, sine's own gain error
-0.228 %, 1.027 mV against its own fit). The extra capacitance on FIRST and GATE took the settled
crossover at ss_cold from 54.2 to 51.7 MHz and the margin from 67.4 to 66.6 degrees (loop bench,
``signoff run signoff/ring_amplifier.toml``, which passed).
Six 2 um PMOS fingers in one generated device gave Magic's "no room for contacts" and a failed
DRC, so the switch is drawn in eight fingers of 1.5 um (PMOS) and 0.75 um (NMOS).

The second attempt kept that switch and doubled the summing-node NMOS and its dummy (32 and 16 um,
commit 54d8cc7), which halves the drop that the gate follows. The same width alone had read
1.46 mV at ss_hot and the 48 um switch 2.87 mV at tt in the attempts above, so tt is the corner
to watch. The autozero bench read -2.47e-4 at ss_hot and -0.90e-4 at tt. Convert at ss_hot read a
sine error of 1.030 mV (ramp gain error -0.376 %, sine's own gain error -0.279 %, 1.008 mV
against its own fit), within the row, and at ss_cold 9.165 mV (11.545 mV before, 8.711 mV against
its own fit), still missed for the reason above. The loop bench through
``signoff run signoff/ring_amplifier.toml`` (which passed) read 50.4 MHz and 66.6 degrees at
ss_cold, 131 MHz and 72.4 degrees at ss_hot. At tt, however, convert read a sine error of
2.239 mV against 0.699 mV before (ramp gain error -0.457 %, sine's own gain error -0.300 %,
1.158 mV against its own fit), as with the wider switch alone, and the settle bench at ss_cold
read 0.547 % and 0.0188 % of ringing, against 0.340 % and 0.0177 % on the design of 1f8a74d
(same day). The summing-node switch went back to 16 and 8 um (commit 8ece7e4).

The first attempt alone then went through settle at ss_cold, which read 0.441 % and 0.0185 % of
ringing against 0.340 % and 0.0177 % before. The settling row already missed there, and the
wider AZ switch made the miss worse, so the ring amplifier went back to the 2/4 um switch as
well. The design is that of 1f8a74d again, whose ``signoff run signoff/ring_amplifier.toml``
passed with 54.2 MHz and 67.4 degrees at ss_cold. sine_accuracy stays missed at ss_hot
(4.144 mV) and ss_cold (11.545 mV) after two recorded attempts here, and the best sine figure at
ss_hot, 2.112 mV with the 6/12 um switch, costs 0.10 % of settling at ss_cold. Convert at ff_hot
was not run on any of these designs, convert at tt with the 6/12 um switch alone was stopped
unfinished after 28 minutes of CPU, and settle ran only at ss_cold. A faster loop that adds no
capacitance on FIRST, or more transconductance during AZ, needs current in P1, where the active
power row leaves about 19 uW at tt (convert read 1.3384 mW on the design of 1f8a74d).
The post script of the base runs at ss_hot and tt was run by hand on their raw files.

Layout
------

The ring amplifier is drawn by layout/ring_amplifier.tcl with the kit's Magic device
generators. The generator's ``w`` is the width of one finger, so passing the total width first
drew 8.8 um fingers. Tcl's ``3/2`` is 1, which shorted OUT to VSS through li until the
arithmetic was made floating point. The MIM capacitor needs 1.34 um to unrelated met3 (capm.11)
and its bottom plates 1.2 um between them (capm.2b), so the via islands sit 1.4 um from it, and
our own vias stay clear of the generator's via3 array, where they made non-rectangular via3
shapes. Magic exits with 0 after a script error, so ``make layout`` checks that the GDS exists.

Sub-ADC
-------

Ladder taps compressed by 2%
   The first end switches (40 um PMOS, 16 um NMOS) measured 236 and 94 ohm,
   because a PMOS with 1.2 V on its source is weak on this kit. The outer
   threshold moved by 8 mV. The switches were enlarged and the end units
   shortened by the switch and source resistance.

Bottom-plate shorts too slow
   The first front end shorted the two input plates together and the two tap
   plates together in PQ. A transmission gate at 0.9 V measured 3.4 kOhm at
   tt, so the shorts were still moving when the StrongARM fired 0.1 ns later,
   and the threshold moved by up to 20 mV with the input common mode. Pairing
   INP with REFP helped at tt, but at ss_cold the short sat in the switch hole
   and the move grew to 30 mV. The plates are now pulled to ground, and the
   StrongARM clock is delayed locally.

Floating tail
   With the tail floating before PQ, the input pair's channel followed the
   floating gates while the bottom plates moved and left a gate error that
   decayed over about 1 ns. The tail is now precharged with the other nodes.

Unequal StrongARM output loads
   The output latch loaded one StrongARM output and a plain inverter loaded the
   other, which gave a systematic -4 mV. The dummy is now an exact copy.

Latch offset with the gates near VDD
   With the gates reset to VDD and kept there, a threshold shift of the NMOS
   cross pair referred to the input at 1.6 to 2.5 times its value, and the
   threshold spread was 12 to 36 mV (sigma) at tt. Pulling the bottom plates to
   ground brings the gates to about 0.9 V, and the cross pair now refers at
   0.15 to 0.3.

Tap kick at ss_cold
   With 100 fF sampling capacitors, the twelve tap plates recharged from ground
   every P1 held the inner taps more than 1 mV low until the sampling instant
   at ss_cold, and the inner thresholds moved by 15 mV toward zero with no
   mismatch at all. Halving the capacitors brought this to 1.5 mV.

Slow decisions at ss_cold
   The first low-offset StrongARM took 2.5 to 3 ns at ss_cold. The input pair
   was made shorter and wider at the same area, the tail stronger, and the
   cross pairs shorter, which brought the worst decision to 1.8 ns.

Leakage in power-down
   The first cut drew 1.8 uA at ff_hot in power-down. The dummy's inverter had
   a floating input, and the 0.15 um static gates leaked about 30 nA/um. The
   dummy inverter was removed and the gates that hold a state were given
   0.25 um, which brings the ladder and six slices to 23 nA.

Control logic and clock driver
------------------------------

vlnggen names the library after its first ``.v`` source. Our sources are ``.sv``, so it
wrote a bare ``.so`` that ``ls`` does not show. The Makefile renames it.

The shim that vlnggen compiles keeps its last outputs in a static array. Two d_cosim
instances of the same library would share it, so a deck must hold one control_logic.

With a 5 ps step, which divides the 5 ns clock period exactly, the clock bench stopped
at 27.5 ns, on a CLK edge, with "Timestep too small". It runs with 6 ps, 10 ps and 20 ps
steps, and with 5 ps and a 20 ps maximum step. The same deck with L1 from a source in
place of the logic runs with 5 ps, so the failure needs d_cosim. The bench uses 10 ps.
The cause was not isolated, and a larger deck with d_cosim may meet it again.

In Icarus a reset held low from time zero makes no falling edge, so the asynchronous
clear never fires and every output stays unknown until the first clock edge. The
testbench starts RESET_N unknown and drives it low 0.5 ns later, which the flops see as
a falling edge.

The first delay pair (L of 0.35 um and 0.8 um) held P1E 0.28 ns and P1 0.85 ns after AZ
at tt. With 0.25 um and 0.52 um they give 0.20 ns and 0.52 ns.

P2 ended too early for the next stage. AMP and the phase request L2 fell on the same CLK
edge, P2 fell a few gate delays later, and the first bench's next stage opened its switches
about 1.3 ns after AMP, so our feedback switches dumped their charge on OUTP and OUTN while the
next stage still tracked them. P2 now falls only when L2 and a copy of it through four
0.5 um inverters have both fallen. The clock bench puts P2's fall 1.6 to 2.4 ns after AMP and
starts it 1.5 to 2.2 ns after the next stage's sampling edge over the four corners. The cost
is about 1 ns less of P1.

The MDAC sampled 0.12 to 0.21 ns after the comparators (convert, skew_ns, CI run with the ring
amplifiers extracted). Both open on the same edge pair, the MDAC's summing-node NMOS on P1E and the
comparators' top-plate PMOS on P1EB, but the comparators' front end tracks the input through its
top-plate switch as well as its input switch, so its effective instant lies further ahead of
the edge. P1EB now rises one stage after P1E falls (a NAND of p1e_n with a late copy), and still
falls with P1E at the start of P1. The convert runs of this change (ring amplifiers extracted,
every other block a schematic) put the skew at -0.02 to -0.03 ns at every corner (the instants
are tabled in the residue amplifier document, section Sampling instant). The same runs read the
sine's error as 0.657 mV at tt, 12.4 mV at ss_cold, 2.58 mV at ss_hot and 0.638 mV at ff_hot.

The clock bench at tt keeps the phase order (AZ, P1E, P1, PQ falls and rises as before), gives
P1EB a 135 ps rise that ends 0.17 ns after P1E's mid-point, and still starts P2's fall 1.73 ns
after the next stage's sampling edge (handover row, 1 ns). The instants are the best-fit offsets
from the P1E edge. At ss_cold the ramp itself is off its
own fit by 3.28 mV and its gain by -2.61 %, because the residue does not settle there (settle
misses at ss_cold), so the sine's miss there is mostly the settling miss. The sine's error went
down at tt (1.08 to 0.657 mV) and ss_hot (3.36 to 2.58 mV) and up at ff_hot (0.23 to 0.638 mV)
against the CI run before the change. At ss_hot the ramp fits within 0.168 mV and the stage
settles, so what is left there comes from the moving input itself (finding RV-7 of the design review).

The acquire bench steps the input by 1.125 V with a 1 ns ramp at two leads before the clock edge
that ends P1, and compares each residue with that of an input still for all of P1. The post
script measures each real lead from the P1E edge. Runs of ``signoff sim signoff/pilot_ring.toml
acquire`` on 2026-12-20 (ring amplifiers extracted, every other block a schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Error, longer lead
     - Error, shorter lead
     - acquisition_ns (limit 12 ns)
   * - tt
     - 0.035 mV at 11.61 ns
     - 0.099 mV at 9.61 ns
     - 9.61
   * - ss_cold
     - 1.64 mV at 11.88 ns
     - 3.00 mV at 9.88 ns
     - 12.98 (missed)
   * - ss_hot
     - 0.099 mV at 11.94 ns
     - 1.48 mV at 9.94 ns
     - 11.94
   * - ff_hot
     - 0.013 mV at 11.43 ns
     - 0.002 mV at 9.43 ns
     - 9.43

The figure is the shortest tested lead that holds the residue within 1.2 mV, so at tt and ff_hot
the real acquisition time is shorter still. When no lead holds, the figure is the length of the
sampling phase (12.98 ns at ss_cold). At ss_cold the stage does not settle and rings in a held
P2, so its error there holds the settling miss as well. At ss_hot the error grows from 0.1 mV to
1.5 mV between the two leads. The summing node follows the input ramp through its 62 Ohm switch
(about 35 mV for the 1 ns ramp), the auto-zeroed gate follows it through Coff, and the auto-zero
loop is slowest at the slow corners. The same tail is the likely cause of the sine's 2.58 mV at
ss_hot. A wider summing-node switch would cut the kick in proportion, at the cost of P1E's load
and a larger dummy, and a faster auto-zero loop is the ring amplifier's part.

We tried the wider switch once in the acquire bench, with the summing-node NMOS at 32 um and its
dummy at 16 um (not committed). At ss_hot the error at the shorter lead fell from 1.48 to
0.72 mV (9.96 ns lead), so the acquisition time there went from 11.94 to 9.96 ns. At ss_cold the
error at the longer lead rose from 1.64 to 2.66 mV, which we read as the ring amplifier's ringing
there rather than the switch. The change has not been through settle, gain or convert (its
charge injection moves the output CM and may move the gain), so it is not in the design yet, and
its effect on the sine at ss_hot is not measured.

The wider switch then went through convert, at ss_hot and tt, together with the ring amplifier of
the third cut with its well ties (runs of ``signoff sim signoff/pilot_ring.toml convert`` on
2026-12-20, ring amplifiers extracted, not committed). The sine's error against the ramp's fit:

.. list-table::
   :header-rows: 1

   * - Summing-node switch and dummy
     - ss_hot
     - tt
     - skew_ns at ss_hot, tt
   * - 16 and 8 um (the design)
     - 4.11 mV
     - 0.58 mV
     - -0.03, -0.02
   * - 32 and 16 um
     - 1.46 mV
     - not run
     - -0.01
   * - 48 and 24 um
     - 1.11 mV
     - 2.87 mV
     - 0.00, 0.00
   * - 64 and 32 um
     - 1.49 mV
     - 3.36 mV
     - 0.01, 0.01

A wider switch cuts the kick at ss_hot, but at tt its larger channel charge and dummy leave more
of the moving input in the residue, and no width met the row at both corners. The design keeps
16 and 8 um, and sine_accuracy stays missed at ss_hot and ss_cold after these three attempts.
What is left is the auto-zero loop, whose slow recovery at the slow corners lets the gate follow
the summing node's kick through Coff.

The analog floated while the logic was held. RESET_N reached only the logic, and with
RESET_N low and PD low, or after PD fell with CLK stopped, no phase was asserted. The
auto-zero switches and the gate clamps were open, the ring amplifiers' gates and control
gates floated, and the diode-loaded input inverters conducted. The reset bench
(benches/reset.sp) holds the whole stage in each state for 200 ns and averages the supply
plus reference current over the last 100 ns. The logic now has an output AWAKE, the
synchronizer's second flop, and the clock driver makes PDA and PDAB from PD or not AWAKE,
so the analog stays in power-down until the release has passed the synchronizer.

That left 31.2 uA at ff_hot in reset with CLK running, in spikes on every CLK edge. The
clock driver's clock path was toggling into a held logic, and in silicon the logic's own
clock tree would add to it. The clock stop (the first NAND, the latch and the clock gate)
now takes PD or not RESET_N, so the clock stops in reset as it does in power-down. The
phase gates and PDL still take PD alone.

Runs of ``signoff sim signoff/pilot_ring.toml reset`` on 2026-12-21 (ring amplifiers
extracted, every other block a schematic), before on commit 9f9f042 and after
uncommitted, in uA:

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - In reset, CLK running
     - PD released, CLK stopped
   * - before
     - ff_hot
     - 1199
     - 1169
   * - before
     - tt
     - 932
     - 904
   * - AWAKE alone
     - ff_hot
     - 31.2
     - 1.05
   * - AWAKE and clock stop
     - ff_hot
     - 1.13
     - 1.05
   * - AWAKE and clock stop
     - tt
     - 0.082
     - 0.011

The bias, the ladder and the correction loop now start one tick before tick 0, which in
the wake bench is 5 ns instead of 11.5 ns ahead of it. Runs of ``signoff sim
signoff/pilot_ring.toml wake`` on the same day (ring amplifiers extracted, every other block
a schematic, after uncommitted) give 1.284 cycles at tt, 2.294 at ss_hot and 1.280 at
ff_hot, against 1.28, 2.29 and 1.28 in the CI run of f4c49d5, and 1.309 uA in power-down at
ff_hot against 1.30. The first residue at tt is 0.180 % off its held value, against
0.139 % before the change (wake at tt on 9f9f042, same day), still inside the settling row.
The clock bench at tt gives the same phase figures before and after within 0.1 ps, and at
the four corners the same handover figures as the CI run (1.73, 2.13, 2.19 and 1.47 ns).
P2 falls 1.13 ns after PD in P2 at tt, against 1.31 ns before, because pd_i no longer
drives the latch and the clock gate.
On the residue path, where the analog now starts after RESET_N rather than PD, acquire at
tt gives 9.61 ns and 0.060 mV (CI 9.61 ns and 0.053 mV) and settle at ss_hot 0.0202 % (CI
0.0202 %), from runs of the same day. Gain, mismatch, settle40, convert and the two long
benches were not run on this change.

P1B rises too slowly on its real load. The clock bench drives 400 fF on P1B, but in a copy
of the power testbench (2026-12-21, uncommitted, ring amplifiers extracted and every other
block a schematic) the switches on P1B draw as much charge as 573 fF. Most of that gate
width is in the PMOS sampling switches of the MDAC and the comparators. There P1B rises in
233 ps at tt and 288 ps at ss_cold, against 152 and 186 ps in the clock bench and the 200 ps
target, while every other phase edge stays under 170 ps. The loads on PQ, P1E and P2 are
lighter than the bench's. This is not fixed yet. P1B's final stage would need about 1.5
times its PMOS width, about 8 uW more at tt by estimate, and the clock bench's loads should
first follow the measured ones (Active power, section What the currents are made of).

Halving the whole CLK path (the CLK NAND, its inverter, the clock gate's NAND and the CLKG
inverter) saved 22.5 uW at tt, but CLKG then followed CLK 41 ps later, and the acquire bench,
which steps the input at fixed times from CLK, read 11.97 ns at ss_hot against the row's 12 ns
(11.94 ns before). The CLK NAND and its inverter went back to the unit width. The clock gate and
CLKG stay halved, which saves 12.2 uW (power bench at tt) and reads 11.92 ns at ss_hot (acquire
bench, commit 7c99239, 2026-12-21, ring amplifiers extracted).

The first run of the OpenROAD flow missed setup at the slow corner by 2.17 ns. Yosys mapped
the count of ones onto the kit's full-adder cells, through the flow's default adder map, and
each adder took about 1 ns at ss, 1.60 V and 100 C. The decisions also had a 3 ns input delay.
The flow now leaves the count to abc as plain gates, and the input delay is 2 ns, because the
decisions freeze when PQ falls about 1 ns after the edge that starts tick 4. The slow corner
then kept 0.49 ns of setup slack (flow runs in a scratch folder, 2026-12-21).

The logic drew 248 uW at tt (logic_flow bench at commit 455d3da), against the 173 uW that the
active power row leaves it. OpenSTA's report_power split it into 138 uW in the 14 flops, 57 uW
in the combinational cells and 53 uW in a clock tree of three clkbuf_2. Each flop took about
8 uW of internal power on its clock pin whether it loaded or not, and only six of them change
in a running conversion. With the flow's own clkbuf_8 tree it had been 287 uW. The activity is
the stage's own (200 MHz, eight ticks a conversion, decisions reset low in P1 and set in PQ, as
the comparators' output latches do), and the phase requests' 10 fF matches one inverter of the
clock driver with its wire, so neither was changed. AWAKE drives about 50 fF of power-down gates
in the clock driver and now has that load in the SDC.

The attempts, each a logic_flow bench run on 2026-12-21 (the first four in scratch copies with
10 fF on AWAKE, the last as committed):

#. Clusters of up to 30 sinks and 200 um in TritonCTS: 248.45 uW, the same tree. Its H-tree
   puts a root buffer and two leaf buffers on any net of more than one sink.
#. Yosys's clockgate pass on the unchanged RTL: 306 uW. It made four clock gates, one of them
   on the tick counter with the synchronizer's output as its enable, which is high whenever the
   logic runs. TritonCTS then built a tree on every gated net and balanced them with delay
   buffers, 22 clock buffers in all.
#. RTL with one enable a group (the synchronizer held once the logic runs, the run flag taken
   from the phase requests, CODE, the count and READY on one enable) and the clockgate pass:
   229.4 uW. The flops fell to 72 uW, but the clock tree rose to 113 uW in separate trees for
   the clock gates and the flops, three delay buffers and a dummy load.
#. The same with no delay buffers, no dummy load and large clusters in CTS_ARGS: 222.5 uW.
#. One clkbuf_2 put on CLK before CTS, with CTS limited to clk, which TritonCTS then skips:
   150.0 uW, slacks 0.601 and 0.180 ns (slow) and 2.069 and 0.158 ns (fast).
#. The same with buf_1 as port buffers in place of the delay cell clkdlybuf4s15_1: 143.2 uW,
   slacks 0.724 and 0.360 ns (slow) and 2.081 and 0.194 ns (fast), leakage 481 nA. Kept.

The RTL change keeps every output on every cycle. A Yosys miter of the old and new RTL (async2sync,
SAT induction from the cleared state, uncommitted) proved them equal, and the gate-level
simulation of the routed netlist gives the same outputs as the old netlist at every 0.5 ns over
its 28 conversions. The logic bench reads failures = 0 and unknown_outputs = 0. Convert at tt
(signoff sim, same day) gives the same figures with the new RTL as with the old one in a copy
of commit 9aa0f6d, to every printed digit: 0 bad conversions, 1.3269 mW, sine error 0.468 mV,
sine rms 0.297 mV, ramp gain error -0.406 %, skew -0.02 ns. What is left is
mostly the five flops that load on every edge (64 uW) and the clock root that reaches them
(22 uW).

Icarus 13 compiles a ``case`` on a string variable and then prints "VVP ERROR: %cmp/u
operand width mismatch" at every pass while the run goes on and ends normally. The logic
bench's phase order first used strings and ran this way. It now uses an enumeration, and the
runner fails on any vvp error line. Icarus also would not bind a string parameter of the
testbench to the model's PARAMETERS, so the parameter file's path comes in a define.

The clock bench drove fixed capacitors that the switches had outgrown, so it now runs the whole
stage (cells/pilot_ring.spice with its logic in d_cosim, inputs at VCM, the next stage on AMP)
over the same 185 ns and reads the phases inside it. With the former 10 ps step the tt run did
not finish within the bench's 8 minutes. A copy of the deck at tt (2026-12-21, commit 620dd70)
gave every figure within 2 ps with 100 ps steps as with 10 ps, in 226 s of CPU against 524 s,
so the bench uses 100 ps. The four ``signoff sim`` runs on commit 6c73c0e took 218 s (tt),
217 s (ss_cold), 223 s (ss_hot) and 223 s (ff_hot) of CPU, while up to five other runs shared
the machine. The former bench took 223 s at tt with the new next stage (commit 1f8a74d).

On the real loads P1B rose in 237 ps at tt (a copy of the generated deck run with ngspice) and
291 ps at ss_cold (``signoff sim``), both on commit 620dd70 with the ring amplifiers extracted.
Every other edge stayed under 170 ps. A copy at tt in which an ideal inverter of p1_n (a
behavioural source) drove the final stage's gates in place of its pre-driver still rose in
237 ps, so the final PMOS alone set the edge. The attempts, each a copy of the bench deck on the
same day, P1B's rise and P1's fall at ss_cold:

.. list-table::
   :header-rows: 1

   * - Final PMOS and its gate
     - P1B rise (ps)
     - P1 fall (ps)
   * - 72 um at 0.25 um, pre-driver p1b_1 (as before)
     - 291
     - 116
   * - 115 um at 0.25 um, p1b_1's NMOS doubled
     - 209
     - 178
   * - 86 um at 0.15 um
     - 170
     - 194
   * - 72 um at 0.15 um
     - 193
     - 186
   * - 86 um at 0.15 um, P1B held until p1_2 rises
     - 131
     - 108
   * - 72 um at 0.15 um, P1B held until p1_2 rises (taken, then reverted)
     - 148
     - 108

A faster P1B slowed P1's fall, because P1B rose a stage ahead of P1's fall. It turned on the
comparators' bottom-plate switches and the well rails of the comparators and the MDAC while
the input switches on P1 still conducted, so P1 then had to pull down the channels of switches
whose sources were being grounded. Holding P1B's rise until p1_2 has risen (a NAND of p1_n and
p1_2, with a wide NMOS stack) took P1's fall back to 108 ps with the same final stage, which
isolates the order of the two edges as the cause. That design had the final PMOS at
0.15 um, the only such device in the driver. It conducts in power-down and reset, where P1B is
high, so it adds no leakage. P1 then fell 40 to 60 ps and rose about 60 ps later than before,
because p1_n and p1_2 carry the NAND's gates. P1E and the handover did not move. The ``signoff
sim`` runs of commit 6c73c0e put the worst edge at 138 ps (tt), 167 ps (ss_cold), 175 ps
(ss_hot, P1B's fall) and 146 ps (ff_hot), and the handover at 1.69, 2.07, 2.13 and 1.43 ns
(Control logic and clock driver, section Results).

The P1B change left acquire at ss_hot at 11.93 ns and 0.09 mV (``signoff sim`` on commit 6c73c0e,
against 11.93 ns and 0.093 mV on 620dd70), and the driver's own power over one conversion of the
clock bench at tt at 354.0 against 353.6 uW. Convert at tt read the same rows (skew -0.02 ns, sine
error 0.709 against 0.699 mV, no bad conversion), but 10.9 uW more power (1.3493 against
1.3384 mW) and an output CM error of 18.56 against 10.49 mV. Neither move is traced yet (Active
power, section Room to trim). The comparators' bottom plates reached ground 0.33 ns before PQ
rose at tt, against 0.48 ns before (copies of the clock bench), which still left them over
0.5 ns before the StrongARM fires. With the fault of tests/faults/undelayed_p2.patch the new bench
reads a handover of 0.81 ns at tt (a copy of the deck), so the row still catches it.

The faster P1B did not stay. In the CI run that followed it (2026-12-21, commit 64d39a0, stopped
once its settle runs had ended), settle at ss_cold read 0.211 % against the row's 0.2 %, where
commit e51ca2b had read 0.146 %. The same generated deck with the clock driver of commit 1f8a74d
put back read 0.146 % (ngspice with signoff's start-up file, same day), so the change of P1B
alone moved it. The likely path is the output common mode, which the convert run at tt above
shows 8 mV further off with the faster P1B, and which the correction brings back during P2. A
binding row outweighs the plan's edge target, so the driver is back to its former P1B, and its
slow rise (237 ps at tt, 291 ps at ss_cold) stands in signoff/pending as clock_bench_loads. A
P1B that is fast without moving the correction's switches needs that path traced first.

Common-mode correction and the whole stage
------------------------------------------

The bench's next stage was a copy of this stage's MDAC and six comparator slices, about 400
transistors that cost more than half of every whole-stage run. It is now lumped: on each side
the eight input switches and units, the summing-node switch and the six comparator front ends
are one device each with m, which loads OUTP and OUTN as the separate devices do. Like this
stage it lets go of its summing nodes before its input switches, so it holds the residue of its
early edge. A 100 ns slice of convert at tt took 3.4 minutes with the old load, 2.1 minutes with
the lumped one and 1.5 minutes with no next stage at all. The lumped load went stale as the stage
changed, and it has since been replaced (section The stage on its real load).

In the first lumped load the late phase came out inverted, so its input switches were open
while this stage amplified and OUTP and OUTN carried about 1.3 pF less. The first-cut ring
amplifier then rang without end in a held P2 at tt (mismatch bench, 113 % at 18 ns). With the
phase mended the same bench reads 0.091 %. The ring amplifier is only stable with its load in
place, so every loop check carries the next stage.

The common-mode correction first ran as positive feedback. Its sense capacitors
hold the output CM against the replica's trip voltage in P2 and then dump onto the
integrator's gate in P1, which raises the integrator output by 2 Csense/Cint times
the CM error. The correction capacitors were first stepped from the integrator down
to VCM in P2, which raises the output by the same sign, so the integrator ran to the
supply and held the output CM at 1.37 V. OUTP then sat within 0.3 V of VDD, and the
settle bench read 0.38 % at 18 ns from the slow tail of the output PMOS. The
correction capacitors now step from VCM up to the integrator in P2, and the output
CM settles at 0.91 V at tt (settle bench).

The integrator's gate has no DC path outside power-down, so a bench that started
with PD low left it wherever the operating point put it, at a rail in practice.
The stage clears the integrator in power-down, and the settle, gain and convert
benches now start in power-down and leave it at 10 ns, as the chip starts.

The stage drew 6.8 uA in power-down at ff_hot (wake bench), against the 5 uA row.
A deck with each block on its own supply in its power-down state put 5.3 uA of it
in the clock driver, whose 126 logic devices were 0.15 um long and each hold VDD
across one off device. At L = 0.25 um (widths times 1.6) the clock driver leaks
1.1 nA in the same deck, and its worst edge is 187 ps at ss_cold (clock bench). The
same deck showed that the wake bench fed its next-stage load from the stage's own
supply (0.55 uA), so convert and wake now give the next stage a source of its own.
The slower clock-driver edges moved the switch timing enough to shift the gain at tt
from -0.14 % to +0.20 % and at ss_hot from +0.84 % to +1.20 %, which leaves 0.3 % of
margin at ss_hot. We have not yet traced which edge the gain follows.

With CLK running in power-down the stage drew 5.8 uA at tt (wake bench), because
the clock gate's latch and buffers still toggled. The clock input is now a NAND
with the inverted PD, so nothing inside toggles while PD is high. The power-down
row takes the worse of the clocked and the stopped figures.

The first convert run counted 2 bad conversions of 49 at tt, both in the sine
segment near a zero crossing, with residues 30 mV off their ideal. The MDAC tracks
the input through its R_on C of about 0.17 ns at tt, and at 41 mV/ns that is 7.5 mV
at the input. The fault was in our check, which compared every residue with the
input at the P1E edge. The check of the residue against its ideal value now applies
to the static steps, and the sine's residues are judged by range, bubbles, frozen
bits and CODE. Its conversions are all good at tt.

The next convert run still counted 2 bad conversions at tt, the peaks of the sine.
The sine is at exactly full scale, so its peaks (599.8 mV) have an ideal residue of
599.2 mV, and the stage gave 601.1 mV, 1.1 mV beyond the back end's 600 mV. A stage
that meets the gain row can exceed Vref at a full-scale peak by up to 1.5 % of the
residue, so a plain +-Vref bound contradicts the gain row. The range check now
allows exactly that gain error and nothing else, and the count against plain Vref
is printed for the record (beyond_vref). At ss_hot the peaks reach 633 mV, beyond
that allowance, and the row stays missed there.

The gain bench first read -2.06 % at tt. The sampling switches kick the input pins
through the 50 ohm source as they open, and the bench read the input at that edge
(71.38 mV against the 70 mV applied). The input is now read 1 ns before the edge,
and the same run gives -0.14 %.

The whole stage runs slowly in ngspice: the convert bench (2.16 us of the whole
circuit with its next stage, about 1,200 transistors) takes 25 minutes at tt. KLU
was slower still on a 100 ns slice, and most of the time is device evaluation
(9,200 Newton iterations for 2,500 time points in that slice). The convert and
wake benches print every computed point with a 200 ps print step and have a
60-minute allowance.

The 40 MS/s settling was first measured at 0.0028 % at tt in a bench that drove the
phases from ideal sources and had no correction loop. On the full residue circuit
(clock driver, logic and correction, as in settle) the same figure is 0.244 % at
11.25 ns, which misses the stretch row. The correction's 125 fF on each summing node
and the real next stage slow the last part of the settling (settle at tt reads
0.088 % at 18 ns on the same circuit in the CI run, against 0.001 % in the first
bench).

The correction's integrator was an inverter self-biased at its trip point, which drew 0.30 uA
at ss_cold, and it drove the correction capacitors in P2. At ss_cold the correction was still
arriving long after the read. To see how much of the held residue's creep it made, we ran the
settle bench at ss_cold on 2026-12-21 (ring amplifiers extracted, every other block a
schematic) on commit 9f9f042 and on a copy with the integrator's switch to the correction
capacitors opened, so that nothing moves in P2 and nothing is corrected. The held P2 at
734.7 ns read:

==========================  =========  ========  ======================  ========================
Circuit                     error_pct  ringing   output CM, 18..100 ns   difference, 18..100 ns
==========================  =========  ========  ======================  ========================
as committed                2.392 %    0.647 %   0.879 to 0.932 V        287.83 to 294.80 mV
correction held still       1.927 %    0.504 %   0.799 to 0.797 V        289.26 to 294.87 mV
==========================  =========  ========  ======================  ========================

The late correction made about 1.4 mV of the 7 mV creep and 0.47 of the 2.39 %, and the rest
belongs to the ring amplifier. The copy also showed the stage's own output CM offset, which
the correction returns every conversion: 0.809 V at tt, 0.800 V at ss_cold and 0.793 V at
ff_hot (same copy, settle bench).

The correction is now a step from VCM at the start of P2 (residue amplifier document, section
Output common-mode correction). The first integrator for it, a five-transistor amplifier with a
fixed tail of 12 uA at tt, gave a loop gain per conversion of 0.81, 0.86, 0.56 and 0.77 at tt,
ss_cold, ss_hot and ff_hot (correction bench), and with half that tail 0.43, 0.52, 0.26 and
0.43. At the start of P1 the correction capacitors, still at VCM, share charge with INT and pull
INT and GATE down by about 0.2 V, and an amplifier of this kind recovers only at its tail
current, so too little of the update reached CORR by the sampling edge. The tail is now twice
the reference, with six times the reference added in P1 alone, which gives 0.70 to 0.92 for
14.4 uA of average supply current at tt, against 15 uA drawn still with the fixed tail. The old
inverter, kept with the phases swapped, read about 0.2 at ss_cold against 0.8 to 0.9 at the
other corners (an early version of the correction bench), and an inverter ten times wider, for
3 uA at ss_cold, would draw about ten times its 16 uA at ff_hot.

The correction bench, which the rows correction_gain and correction_settling read, holds the
block alone. On the old inverter at ss_cold it reads 25 % of the correction still missing at
18 ns, against the 56 % of finding RV-8 of the design review, whose outputs stood 200 mV above
VCM instead of 25 mV.

Two faults of the correction bench were met on the way. Its first charge figures were off by
several femtocoulombs in the held P2, because the trapezoidal rule leaves the capacitor
currents ringing from point to point, and ngspice now integrates with Gear there. Its first
loop gain took the step of one CM error alone and so counted the integrator's offset (-3 to
-7 mV) as part of the gain. The error now steps from -25 to +25 mV and the gain comes from the
change of the step.

With the new correction (commit 18506b0, settle at ss_cold, run of 2026-12-21) the held P2 at
734.7 ns keeps its output CM within 2.4 mV of 0.891 V from 18 to 100 ns, while the difference
still creeps from 288.43 to 294.92 mV. The bench reads 2.211 % and 0.483 % of ringing, so the
settling and stability rows stay missed at ss_cold by the ring amplifier's own creep. Runs of
the same day on the same commit read 0.003427 % and 9.2e-05 % at tt in settle (0.0158 % and
9.3e-05 % in the CI run of f4c49d5), and -0.903 % of gain error and 2.976 mV of deviation at
ss_cold in gain (-0.59 % and 3.37 mV), where the residue has not settled by the read. Settle
read 0.009026 % at ss_hot and 0.004066 % at ff_hot (0.0202 % and 0.00349 %), and the loop
bench 87.8 and 65.3 degrees of phase margin at tt and ss_cold (88.3 and 63.8). Convert at tt
counted no bad conversion and drew 1.3424 mW (1.33 mW), about the 12 uW that the correction now adds,
and wake at ff_hot read 1.28 cycles and 1.2506 uA in power-down (1.30 uA).

The same held P2 of the merged design (settle at ss_cold on 2026-12-21, with the reset changes
of section Control logic and clock driver, ring amplifiers extracted) shows what is left. CORR
sits on VCM for the whole of P2, and the output CM stays between 0.891 and 0.888 V from 18 to
195 ns. The difference creeps from 288.43 mV at 18 ns to 293.52 mV at 50 ns and 294.92 mV at
100 ns, and in the same time VDZN falls from 0.731 to 0.712 and 0.704 V, with CTRLN following it
within 1 mV, while VDZP rises from 0.525 to 0.536 V. The held step of the other sign (at
454.7 ns) creeps from 599.68 to 605.05 mV with the same VDZN. So the creep now follows the
deadzone bias alone, as it comes back from the kick of each P2 with a time constant of about
35 ns at ss_cold, and moves the ring amplifier's trip point through its middle stage. Settling
reads 2.211 % and stability 0.483 % there, gain -0.886 % (the plain fit's gain -1.109 %) and
memory 2.895 mV (gain bench, same day).

Wake at ss_cold on the merged design reads residues 19.98 % and 27.06 % off for the first two
conversions and 0.77 to 1.41 % for the six after (0.88 to 2.99 % before), so no residue meets
the settling row. The first two are further off than before for two reasons. The analog now
leaves power-down with AWAKE, 5 ns ahead of tick 0 instead of 11.5 ns, so the bias has less time,
and the first correction after power-down comes from an integrator that woke near VSS, which
lifts the output by 40 to 130 mV (section Output common-mode correction of the residue amplifier
document). At tt a run on commit fbbc3bb read the first residue 0.206 % off, so wake read
2.284 cycles (1.28 before), while the CI run of commit 11d1795, with the clock gate trimmed, read
it 0.124 % off and 1.285 cycles. The first residue at tt therefore sits close to the settling row,
and wake there may read either figure, both within the row's four. ss_hot reads 2.294 cycles
(2.29) in both.

The gain bench prints the plain fit's gain (a Vin + b D + c) beside the fit with a memory term
that the gain row judges, because the gain at the read depends on the input sequence while the
residue still moves. In the CI run of commit 11d1795 they read -0.414 % and -0.426 % at tt,
-1.090 % and -0.853 % at ss_cold, -0.473 % and -0.320 % at ss_hot and -0.621 % and -0.627 % at
ff_hot. They differ by 0.24 % at the most (ss_cold), so nowhere by more than 0.5 %.

The acquisition error at ss_cold rose from 0.431 mV (CI run of f4c49d5) to 1.178 mV in the CI run
of commit 11d1795, against the row's 1.2 mV. The acquire bench compares conversions 4 and 5 with
conversions 2 and 3, which start about 100 ns after power-down ends, and at ss_cold the new
correction is still bringing the output CM in there (loop gain 0.58 to 0.77 a conversion in the
correction-loop bench, from a first correction 40 to 130 mV off). A scratch copy of the bench with
the input still for all of P1 in every conversion (signoff sim at ss_cold, 2026-12-21, uncommitted,
ring amplifiers extracted) read conversion 4 0.541 mV off and conversion 5 0.102 mV off their
references. So about half of the figure is the correction's wake, not acquisition. The row is met,
but with 0.02 mV to spare at ss_cold. Reference conversions later after wake would measure
acquisition alone, at the cost of two more conversions a run. That change has not been made.

The stage on its real load
--------------------------

The benches' next stage was a lumped copy of an older sampling network. Its summing nodes went
back to VCM through a 16/32 um CMOS switch, which reads 414 ohm at tt, 835 ohm at ss_hot and
7.5 kOhm at ss_cold, and its input switches had fixed bodies, while the stage itself had moved
to an NMOS reset to VSS and to switch wells that follow the signal. At ss_cold the next stage's
1 pF then charged through 7.5 kOhm for tens of ns into every P2, and the ring amplifier, at
about 1 mV of residue per uA of load current, followed it. That is the creep of 5 to 6.5 mV in
the direction of every step that the notes above chase at ss_cold (settle 2.21 % at 18 ns and
0.483 % of ringing in the CI run of db2b33b). With VDZN and VDZP held by ideal sources the same
bench read worse (3.13 %), so the deadzone bias was never its cause.

The next stage (benches/next_stage.spice) is now built from the stage's own cells: the whole
mdac cell with its well ties, summing-node NMOS and dummy, six comparator front ends (the
sampling network of the comparator, now a subcircuit of its own in cells/comparator.spice), and
the input pair's gate on each top plate. The front ends' reference sides sample VREFP and VREFN.
With a reference_ladder's taps there instead, the transient operating point hung at ss_cold in
the wake bench and in two of three samples of the mismatch bench, and the taps load only the
references, not OUTP and OUTN. That took the hang out of the wake bench, but in the CI run of
commit cceab7a the second mismatch sample at ss_cold still spent most of the bench's 16 minutes
in its transient operating point before it ran, so that bench's time-out has little margin there. The whole-stage benches also start their floating outputs at VCM,
as the residue-path benches did already, because the wake bench's operating point failed there
without it. Only its phases are
made in the bench, from AMP, with the order of this stage's clock driver. Its comparators are not
clocked, so its decisions stay at the lowest code and its MDAC parks every unit on one reference
in P2. For alternating full-scale residues that is the step a real next stage brings. convert,
wake and reset give it a supply and references of its own, so that none of its current is
counted with this stage. Every bench
costs about 1.5 to 1.9 times the CPU time it did (settle at tt: 247 s on the lumped load, 372 s
on this one, same machine).

On the new load the settle bench first read 0.055 % at tt and 0.315 % at ss_cold (signoff sim on
2026-12-21 with whole comparators in the next stage, before commit 1f8a74d, ring amplifiers
extracted). The held
residue now had a tail of about 0.2 mV at tt. A scratch copy with ideal switches in the next
stage's well ties read 0.128 % at ss_cold, so the tail came from those ties. Their wells are tied
to OUTP and OUTN while the next stage samples, and its p-well was still 31 mV below a 1.05 V
output 18 ns into P2 at ss_cold, because its NMOS tie has 0.66 V of gate drive there and nothing
else pulled it up. The fix is the one that the feedback ties already had: an NMOS that pulls the
n-well down to the signal and a PMOS that pulls the p-well up. It is now part of mdac_well_tie,
so the input ties of this stage and of the next have it too. Each of the two sits in the other
well, which follows the signal while the tie is on, because with its body on a rail the PMOS was
still in weak inversion near 1.05 V. The runs, each settle at ss_cold unless named:

=================================================  =========  ==================================
Next stage's input well ties                       error_pct  note
=================================================  =========  ==================================
two devices a tie (as before)                      0.315 %    tt 0.055 %
ideal switches (scratch, isolating)                0.128 %
finishing devices, bodies on the rails             0.340 %    tt 0.0031 %
finishing devices in the opposite wells            0.353 %    tt 0.0024 %, p-well 9 mV off at 18 ns
the same, four times as wide (scratch)             0.408 %    not kept
the same, eight times as wide (scratch)            0.423 %    not kept
opposite wells, SAMPLEB ahead of SAMPLE (scratch)  0.196 %    the load now in every bench
the same, ``signoff sim`` on commit e51ca2b        0.146 %
the same, CI run of commit cceab7a                 0.146 %    tt 0.0023 %, ss_hot 0.012 %
=================================================  =========  ==================================

Wider finishing devices made it worse, and the wells were close to the output by the read, so
the rest of the error is not the wells' creep. The residue at ss_cold differs from the isolating
run in the first 6 ns of P2. The next stage's SAMPLE rises about 1 ns before P2, while the ring
amplifiers' outputs are still off, and its ties swing 150 fF of well a side from the rails
toward the output through devices that do not switch at once. The NMOS tie of the p-well turns
on with SAMPLE while its rail NMOS is still on until SAMPLEB falls, so with SAMPLEB one stage
behind SAMPLE, as the first phase chain had it, OUTP and OUTN were pulled down to about 0.5 V
before P2 and the ring amplifiers took about 1.5 ns longer to slew back. This stage's clock
driver makes P1B one inverter ahead of P1, and the bench's chain now does the same. By the
circuit the overlap then moves to the n-well side, and the settle bench reads 0.196 % at
ss_cold. That leaves almost no margin, and a
tie whose rail devices open before its signal devices close in both orders would take the kick
out. It needs a phase that neither P1 nor P1B gives, so it waits for the MDAC's layout, where
its well ties are drawn.

The scratch runs above used ngspice without signoff's start-up file, so they read a little
differently from the ``signoff sim`` and CI runs of the same deck (0.196 against 0.146 %).

With settling met at ss_cold, the rows settling_mismatch and gain_mismatch now run there too. In
the CI run of commit cceab7a the three fixed-seed samples read 0.731 % and 0.279 % of settling
error in samples 1 and 3 and 0.394 % in sample 2, whose transient operating point took most of the bench's 16 minutes (gain -0.91 to -1.13 %, within its row). The nominal 0.146 %
leaves little room for mismatch, and which devices' mismatch takes it over has not been
isolated. The memory row at ss_cold (2.24 mV against 1.2 mV) and the wake row there (7.29
cycles) come from the same tail: after the gain bench's larger steps and the wake bench's
negative full-scale residues the residue is still 0.1 to 0.3 % short at the read.

Of the earlier changes made for ss_cold, the third cut of the ring amplifier (loop gain in the
output stage) stays, because the gain row and the loop margin at ss_cold rest on it. The
finishing devices of the feedback ties stay, now in every tie. The correction of RV-8 stays,
because the correction rows rest on it and it is complete at the read. Twice the bias current and
more decoupling on VDZN and VDZP were never kept, and stay out.

Input switches on a fast sine
-----------------------------

The near-Nyquist sine read 48.5 dB of SNDR at ss_cold through an ideal 8-bit back end (convert,
``signoff sim`` of 2026-12-22 on the design of b464e0b with convert's sine at 16 conversions, ring
amplifiers extracted, other blocks as schematics), against 61.6 dB at tt, 63.2 dB at ss_hot and
62.0 dB at ff_hot. The model read 59.3 dB at ss_cold, because its block run could not see the
error (Real-number model, below). The sine_phases bench (sweeps/long.toml) read 47.6 dB at ss_cold on
model_sndr's 12.43 MHz sine.

The cause is the MDAC's input transmission gates. A DC sweep of one unit switch (10/20 um, wells on
the signal) reads 150 ohm at 0.6 V and 1.97 kOhm at 1.0 V at ss_cold, so each unit's tracking delay
moves by about 0.2 ns with its level. A scratch bench of the MDAC alone, with ideal phases of 150 ps
edges and a 64-conversion sine of 12.11 MHz and 0.58 V, reads the bottom plates at each P1E edge.
It gives 50.9 dB at ss_cold and 82.6 dB at tt. With the input switches and their wells two, three,
four and six times as wide it reads 55.1, 56.4, 57.5 and 60.3 dB at ss_cold, because their
junction and well capacitance grow with them. With the NMOS gates driven ideally to the input plus
0.75 VDD it reads 84.2 dB, and with the transistor bootstrap now in the design 85.0 dB (87.2 dB at
tt). These scratch runs used ngspice directly, not signoff, and are not committed.

The first bootstrap (0.5 pF, switches kept at 10/20 um, comparators on P1) read 61.7 dB in convert
at ss_cold, but the sampling skew moved to +0.10 ns, because the MDAC's delay fell by about 0.13 ns
and the comparators' did not. The comparators' input NMOS now share the lifted gates, the unit
switches are 5/10 um (feedback pair 10/20 um) and the bootstrap holds 0.4 pF. That read 58.9 dB and
a skew of -0.04 ns at ss_cold.

At tt the sine then read 1.33 mV against the ramp's fit (row sine_accuracy, 0.60 mV before).
Fitted again with the gain alone free it leaves 0.40 mV, so the miss is a gain at speed of about
0.05 %. Each of these isolating runs of convert at tt kept that miss: ideal bootstraps in the next
stage (1.37 mV) and in both stages (1.40 mV), 250 fF of load added back on P1 and P1B (1.35 mV),
the comparators' input NMOS back on P1 (1.67 mV), the old switch widths with 0.5 pF (1.44 mV), and
the unit PMOS at 5 um (1.23 mV) or at the minimum (1.64 mV). In the transient the summing nodes'
part in phase with the input at the sampling edge fell from 0.70 to 0.25 mV per volt, and the
auto-zeroed gates' from -0.39 to -0.31 mV per volt, while the autozero bench's small-signal figures
did not move. The old switches' hole, a large-signal effect, had been offsetting the auto-zero
loop's lag at tt, which is why a wider summing-node switch hurt tt before (Residue amplifier,
above). Without the hole a wider summing-node switch helps: 24, 32 and 48 um read 1.39, 1.25 and
0.85 mV at tt. At 48 um the settle bench reads 0.179 % at ss_cold (0.146 % before) and the loop
margin there 79.0 degrees, so the switch is now 48 um with a 24 um dummy.

With the bootstrap's pass and follower devices at 4 um, its clear and ground devices fought them
for about a stage at the end of P1, and the next stage's copy drew that charge from OUTP and OUTN.
The output CM at the 18 ns read moved from 5 to 11 mV at tt. The pass and follower devices are now
2 um and the clear and ground devices 8 and 4 um, which put the CM back at 5 mV and cut the active
power at tt from 1.349 to 1.338 mW (convert, before the CI run).

At ff_hot the bootstrap costs linearity that was not run down. convert there reads a sine error of
1.22 mV with the first 0.4 pF bootstrap, 1.55 mV with the 48 um summing switch and 1.52 mV with the
stronger clear (0.61 mV on the plain switches), and the ramp's worst deviation rises from 0.015 to
0.18 mV. The gain bench's deviation there reads 0.155 mV with the bootstrap and the old summing
switch and 0.247 mV with the 48 um one (0.046 mV before, memory row 1.2 mV). The bootstrapped
gates fall below their inputs 0.4 ns after P1E and P2 rises 5.2 ns later, so the switches are not
still on when the references connect. With ideal bootstraps in the next stage the ramp deviation
halves (0.162 mV), so part of it is the next stage's bootstrap drawing its capacitor's charge from
OUTP and OUTN early in P2. The row sine_accuracy therefore now misses at ff_hot as well as at
ss_cold and ss_hot, while tt meets it.

With the bootstrap in the design the wake bench's operating point in power-down failed at tt:
gmin and source stepping both failed, and the transient operating point had not finished after 40
minutes in the CI run of c20313d, nor after 25 minutes in a run of the operating point alone.
ss_cold converged by source stepping.
Holding the input at VCM at the start did not help. A 1 Tohm shunt from every node to ground
(``rshunt``) lets it converge at once, and the bench ran in under 5 minutes; the node that floats
was not isolated. With the shunt, ss_cold converges by gmin stepping and wakes in 3.29 cycles, where
the state that source stepping had found woke in 6.29 (wake, ``signoff sim`` of 2026-12-22, both on
the design of c20313d), so the residues of the first conversions depend on the power-down state that
the operating point picks. tt reads 1.28, ss_hot 2.29 and ff_hot 1.28 cycles, and the power-down
current at ff_hot 1.397 uA with the shunt's share in it.

In the CI run of 2026-12-22 on commit df56dc1 the transistor SNDR (row sndr_transistors, convert's
10.94 MHz sine) reads 62.1, 64.7, 60.5 and 60.8 dB at tt, ss_cold, ss_hot and ff_hot, and the
model's sndr row 58.4, 58.8, 59.0 and 58.1 dB. On model_sndr's 12.43 MHz, 0.58 V sine the
sine_phases bench reads 61.5, 58.0, 63.0 and 60.1 dB (``signoff sim sweeps/long.toml sine_phases``
at each corner on the same design, after the CI run). model_sine_agreement still misses at ss_cold,
3.04 mV against 3 mV, and stays in the pending list.

Wake from a power-up
--------------------

The wake bench starts from the DC operating point of power-down, where VDZN and VDZP floated and
the solver placed them near their working levels (1.00 and 1.23 V at tt). After a real power-up in
power-down they sat at VSS and VDD instead: nothing drove them in power-down, and each kept what
its 2 pF held, VDZN's to VSS and VDZP's to VDD. That leaves both starving devices nearly off, and
after the release the copy currents charged the two nodes with about 7 to 11 uA, which took about
200 ns at ss_cold. The bench wake_powerup ramps the supplies, references, input, RESET_N and PD
from 0 V in 5 ns with PD high and releases PD 47 ns later. On commit 7b9aec9 it read 13.29 cycles
at ss_cold, against 4: residues 1 to 4 were 29, 17, 22 and 12 % off, with VDZN at 0.012 V and
VDZP at 1.68 V at the release and at 0.376 and 1.146 V 100 ns later, and residue 7 read 0.203 %
while VDZP was still about 20 mV above its running level. tt read 2.28, ss_hot 2.29 and ff_hot
1.28 cycles (``signoff sim`` of wake_powerup at each corner, 2026-12-22).

To isolate the cause, a copy of the same deck at ss_cold held VDZN and VDZP with ideal sources at
their held levels (0.7015 and 0.5366 V) while PD was high and let go with the release. It read
2.29 cycles, residue 1 0.27 % off and every later one within 0.19 %, so the bias's starting level
alone made the miss. Three repairs were tried at ss_cold in copies of the deck, each with its
devices placed beside the stage:

#. Transmission gates (1 um a side) from VDZN and VDZP to VCM in power-down. With 0.8 V of gate
   drive on each side at ss_cold they brought VDZN only to 0.76 V and VDZP to 1.17 V in the 47 ns
   before the release, and the stage woke in 6.29 cycles (residues 1 to 3 up to 1.23 % off,
   residue 5 0.203 %).
#. VDZN to VCM as in 1 and VDZP to VSS through a 1 um NMOS. Residues 1 to 4 were within 0.16 %,
   but residue 5 read 0.201 %, so this too woke in 6.29 cycles. At ss_cold the settled residues
   of this input read 0.17 to 0.20 %, so there the row rests on the settling margin.
#. VDZN to VDD through a 1 um PMOS and VDZP to VSS through a 1 um NMOS, the side on which both
   starving devices are on. From there each diode pulls its node back with many times its working
   current, and VDZN and VDZP were at 0.72 and 0.53 V 100 ns after the release. It woke in 1.29
   cycles, residue 1 0.068 % off.

The third is kept, in cells/deadzone_bias.spice. The power-down operating point now holds the two
nodes too, so wake and wake_powerup start the bias from the same levels. ``signoff sim`` of
2026-12-22 with it: wake_powerup reads 1.29 cycles at tt, 1.29 at ss_cold, 2.29 at ss_hot
(residue 1 0.296 % off) and 1.28 at ff_hot, wake 1.29, 1.29, 1.29 and 1.28, settle at ss_cold
0.177 %, and the power-down current at ff_hot 1.60 uA, 0.20 uA more than in the CI run of
df56dc1. Which devices carry that increase was not isolated.

In the CI run of 2026-12-22 on commit b7f39b8 every row that was met still is, and wake and
wake_powerup read the figures above. Figures of benches that start in power-down moved:
sndr_transistors at tt from 62.1 to 60.8 dB, model_sine_agreement at tt from 1.56 to 2.62 mV and
at ss_cold from 3.04 to 3.28 mV (still pending), acquisition_error at ss_hot from 0.01 to
0.143 mV, and the model's fitted curvature and level-dependent delay at ss_cold and ss_hot
(Real-number model, Figures). That the bias's starting level moved them rests on those benches
starting in power-down; no run has isolated it. The mismatch samples changed too, since two more
devices in the netlist give each device other values for the same seeds.

The two wake benches now take their clock and input from one file, benches/wake_drive.spice,
which wake_powerup shifts by 31 ns with a source delay instead of times written 31 ns later. The
waveforms are the same. wake read the same residues as in the CI run of b7f39b8 at ss_cold and
tt, but wake_powerup at ss_cold read residues 1 to 8 0.058, 0.081, 0.187, 0.194, 0.131, 0.1999,
0.188 and 0.159 % off, against 0.020, 0.066, 0.140, 0.198, 0.141, 0.141, 0.190 and 0.183 % there,
and still 1.29 cycles (``signoff sim`` of wake and wake_powerup at ss_cold and tt, 2026-12-23).
So the solver's time steps alone move this bench's residues at ss_cold by up to 0.05 % of
themselves, and the settled ones lie within that scatter of the 0.2 % row.

Real-number model
-----------------

Icarus Verilog 13 cannot hand a string parameter on from a parameter of the parent. Passing the
model's ``PARAMETERS`` from a testbench parameter, or by ``defparam``, stopped elaboration with
"Unable to bind variable", while a literal string worked. The model's testbench therefore takes
the file name as a macro (``-DMODEL_PARAMETERS="..."``), which reaches the model as a literal. Any
other testbench around the model must do the same or write the literal.

The SNDR row is not met at ss_cold with the settling that the settle bench reads there. Before
the block simulations existed, a hand-written ss_cold parameter file (the figures of the CI run of
11d1795, with the settling error proportional to the residue step) gave 51.2 dB in model_sndr,
against 60.4 dB from the tt file. The near-Nyquist sine makes a large residue step in most
conversions, so the 2.21 % settling error lands in nearly every sample. Copies with 1.0 % and
1.2 % read 56.4 and 55.4 dB. No fix is in the model, since the error is the stage's own, and the
row waits on the settling fix at ss_cold (Real-number model, section SNDR with an ideal back end).

With the block simulations in place (CI run of 2026-12-21 on commit db2b33b, ring amplifiers
extracted, other blocks as schematics) the row reads 60.1 dB at tt, 54.2 dB at ss_cold, 60.3 dB at
ss_hot and 59.4 dB at ff_hot. At ss_cold the parameter bench finds a settling error of +4.6 and
-4.8 mV at the read for residue steps of -1.2 and +1.2 V (against the value 55 ns into a held P2,
so the creep that continues past that instant is not in it), a memory of -0.50 % of the previous
input and wake errors of -5.5, -12.6, -1.9 and -1.7 mV, so ss_cold misses for the reasons the
settling, memory and wake rows miss there.

The model is compared with the transistors on the 33-step ramp alone (model_match), where every
input is still through P1. To see what the model leaves out on a moving input, we fitted the
near-Nyquist sine residues of the convert runs of the CI run of 11d1795 (a script run by hand on
the raw files, not committed) against the ramp's fit, as convert does, and then against one more
term at a time. At ss_hot the 2.65 mV rms of sine error falls to 0.68 mV rms once a gain term on
the sampled input is added (4.006 in place of 4.000 for the sine), and to 0.71 mV with a term in
D alone. A gain term on the input is linear in the signal and costs no SNDR, so the part that the
model misses there is about 0.7 mV rms at the residue (0.17 mV at the input), which would move
the ss_hot figure from 60.3 to about 59.5 dB. At ss_cold the same fit leaves 4.6 to 5.9 mV rms,
1.2 to 1.5 mV at the input, which would put the true SNDR there near 50 dB rather than the
model's 54.2 dB. At tt and ff_hot the sine error is 0.30 and 0.40 mV rms before any extra term.

On the next stage built from the stage's own cells (commit 1f8a74d), model_sndr read 58.16 dB at
tt and 57.16 dB at ss_cold with the benches as they were (``signoff sim`` on 2026-12-21 at
commit 1f8a74d, ring amplifiers extracted, other blocks as schematics). The residue-path
transient took 423 s of CPU at tt, so the model_parameters bench, which ran out of its 8 minutes
at tt, now has 20.

The held value of the settling table was read 55 ns into the held P2, and at ss_cold on the old
next stage the residue still moved by 1.2 to 1.4 mV after that. A scratch copy of the
residue-path transient with 260 ns holds at ss_cold (2026-12-21, 1f8a74d with the new
schedule, 607 s of CPU) shows two kinds of tail on the new load. After the +-0.6 and +-1.2 V
residue steps of the first three held conversions the residue is within 5 uV of its final value
from 50 ns on. After the -0.6 V step and the near-zero step of the last two it decays with a time
constant of 23 to 26 ns: 1.00 mV off at 18 ns, 0.151 mV at 55 ns, 0.054 mV at 80 ns, 0.025 mV at
100 ns and 0.011 mV at 120 ns. The read at 55 ns therefore made those table entries about 15 %
small. The holds are now 110 ns and the read comes at 125 ns, five time constants into P2, and
the bench prints the largest change of a held residue over the 25 ns before the read
(held_drift_mv). It reads -0.013 mV at ss_cold and -0.0001 mV at tt (runs below), which puts the
residue within about 10 uV of its final value at the read. The longer holds cost little, because
CLK is now written out with no edges in the holds, where ngspice then takes 1 ns steps.

The sampling delay came from one conversion on a 25 mV/ns ramp. A near-Nyquist sine moves faster
and also shows the auto-zero loop's lag, a gain term that grows with frequency and that a still
input or a slow ramp never shows. The residue-path transient now ends with four conversions of the model_sndr sine, 90 degrees of phase
apart, in place of the ramp, and the delay and the new curvature_ns2 term are fitted to them
(Real-number model, Block simulations). A first cut gave the sine as PWL points every 0.1 ns, and
each point cut ngspice's step, so the four conversions took 8,000 of the run's 18,800 time points
(590 s of CPU a corner). A smooth behavioural source (a sine with a PWL phase) was then slower
still and was stopped after 18 CPU minutes, for a cause not found. PWL points every 0.25 ns keep
the sine within 30 uV of the true one, and the fit reads the same points. In the first cut the two
conversions at 150 and 330 degrees were both left 1.15 mV low at tt after the fit, an error even in
the input that no term of the model carries, while with 0.25 ns points the fit leaves 0.035 mV.
Most likely this is a numerical difference of the two runs (default reltol), not a property of
the stage, but it was not run down.

With the new holds and the sine (``signoff sim`` model_sndr runs of 2026-12-21 with
the benches of d848876) the row reads 58.55 dB at tt, 57.30 dB at ss_cold, 58.89 dB at ss_hot and
57.71 dB at ff_hot, so ss_cold now meets 56 dB on the new load. The sine moved the sampling delay
from -1.492 to -1.485 ns at tt and from -1.544 to -1.581 ns at ss_cold, and the curvature term
reads -0.353 ns^2 at tt, -3.14 ns^2 at ss_cold and -1.18 ns^2 at ss_hot (Real-number model,
Figures). The residue-path transient now takes 480 to 530 s of CPU against 394 to 423 s before,
because the sine conversions take about twice the time points of a still one.

The model_match bench at tt (``signoff sim`` of 2026-12-21, the benches of d848876) ran out of its
30 minutes: the block simulations took 533 s of CPU and the whole-stage transient of 42
conversions had not finished in the 20 minutes left. The bench now has 60 minutes. The transient
alone, rerun from the same deck with ``ngspice -b``, took 1,637 s of CPU and gives 0.407 mV
largest and 0.271 mV rms over the ramp (model_agreement, 3 mV) and 2.661 mV and 1.798 mV over the
six sine conversions (model_sine_agreement, 3 mV), every decision equal. The sine differences
follow the slope, so the whole stage samples about 17 ps earlier than the residue path from which
the delay comes. The row is met with little margin, and that delay is the term to follow if it
moves.

At ss_cold the wake terms are not repeatable: wake_1_v read -55.0 mV and -2.5 mV, and wake_2_v
-1.0 and -18.1 mV, in two runs whose circuits and inputs are the same up to the fourth
conversion, one with CLK made as a gated pulse and one written out. At tt the same two runs
agree to a microvolt. model_sndr leaves the first eight conversions out, so its figure does not depend on
them.

Stretch rows
------------

The noise bench at tt (``signoff sim`` on 2026-12-21, ring amplifier extracted) splits the
216.7 uV estimate into the auto-zero term (157.3 uV), the amplification phase (116.1 uV), the
sampling kT/C of 1 pF a side (90.7 uV) and the next stage (22.7 uV). Each of the first three is
near or above 120 uV on its own or in pairs, so the stretch row needs all three cut by about
half. For kT/C terms that takes four times the capacitance (Coff and the sampling units near 4 pF
a side), and for the amplification term about four times the input inverter's transconductance
at the same bandwidth into four times the load. The ring amplifiers already take 693 uW of the
1.5 mW row, and the stage with its logic stands at about 1.47 mW (Active power), so no copy was
simulated: the row stays missed at 195 to 235 uV over the corners, and we record it as out of
reach within the power row. The 40 MS/s settling row is met at tt with 0.118 % (CI run of
11d1795), so nothing was changed for it.

CI time
-------

The full ``signoff run`` of 2026-12-20 took 81 minutes on 8 cores and about 616 minutes of runs,
against the 30 minutes and 200 CPU minutes that CI aims at. We timed single runs with
``/usr/bin/time`` while up to five other ngspice runs shared the machine, so the figures below are
CPU minutes of one run, not wall time.

A whole-stage run costs about 60 ms of CPU per time point, and ngspice takes about 1,000 points
per conversion (gain at tt: 20,455 points for 760 ns in 20.4 minutes, convert: 31,329 points for
1,160 ns in 31.3 minutes). The average step is under 40 ps, well below the 200 ps that the decks
allow, so the cost follows the number of clocked conversions rather than the print step.

The threshold bench now starts each bisection on a narrower span and widens it only when the
threshold lies outside, runs 16 trials in place of 24, searches the common-mode shift over +-2 mV
and ends each trial before PQ falls. Its thresholds and shifts at tt are those of the earlier
bench. One sample now takes 1.0 minute at tt, so the 120 runs of the threshold rows still need
about 120 minutes.

The settle, settle40 and mismatch benches ran with 20 ps steps. With 200 ps steps settle reads
0.02411 % at tt (11.2 minutes) and 2.122 % at ss_cold (11.6 minutes), against 0.0241 % and 2.11 %
in the CI run with 20 ps steps. Settle40 reads 0.05615 % at tt in 11.9 minutes, against 0.0561 %
in the CI run. The tolerance must stay at ``reltol=1e-4``, because the default moved error_pct by
0.4 % at ss_cold and the residue offset of a mismatch sample by 23 mV. A mismatch sample takes 7.9
minutes at tt (18,670 points for 520 ns), so its eight runs cost about 63 minutes.

We then let the step follow the waveform in the held phases, with a largest step of 1 ns in settle
and wake. It saved little and moved figures. Settle at tt read 0.02408 % in 9.9 minutes, but at
ss_cold it read 2.172 % in 12.0 minutes against 2.122 % in 11.6 minutes with 200 ps steps (26,147
points against 29,258, so each point cost more). Wake at tt took 12.2 minutes against 12.7, with
the same 2.284 cycles, and its clocked power-down current moved from 0.084 to 0.108 uA. Both
benches keep 200 ps.

Convert and gain were not shortened. Every conversion they run is read by a row: gain needs its
four wake conversions (the fourth is the predecessor in the memory fit) and the fourteen unrelated
inputs of the memory row, and convert needs its three wake conversions, the nine ramp steps, the
step at a threshold and the fifteen sine conversions that the sine and skew rows fit against the
ramp. Splitting convert would not save CPU time, because the sine is judged against the ramp's fit
and would need the ramp in its own run. Only fewer time points per conversion or fewer conversions
of whole-stage simulation can bring CI near its aim, so the CI time is still open.

The matrix solver was the next lever. ngspice used Sparse 1.3 in every bench. The settle deck of
the CI run (20 ps steps, tt) took 1,345 s of CPU with Sparse and 1,045 s with ``.option klu``, and
read error_pct 0.024114 % and 0.024112 %, ringing_pct 0.006705 % and 0.006704 %. Every whole-stage
bench (settle, settle40, mismatch, gain, wake, convert, acquire) now uses KLU.

The truncation-error tolerance was the lever that was left. ngspice cuts ``trtol`` from 7 to 1 in
any circuit that holds an XSPICE device, here the d_cosim logic and its bridges, and only the
control variable ``xtrtol`` puts it back. The table compares single runs with ``set xtrtol=7``
against the CI run of 720ed8e (trtol 1). CPU seconds are from ``/usr/bin/time`` with up to seven
other runs sharing the machine, and the CI run's are wall seconds of eight runs on 8 cores.

=========================  ================================  =======================  ==========
Run                        Figures, CI run                   Figures, xtrtol=7        CPU s
=========================  ================================  =======================  ==========
settle, tt                 0.015893 %, ringing 9.3e-05 %     0.015853 %, 9.3e-05 %    480 / 250
settle, ss_cold, 1 ns      2.3976 %, ringing 0.64755 %       2.3935 %, 0.64696 %      493 / 276
mismatch, ss_hot, 1 ns     0.052933 %, gain -0.6011 %        0.052658 %, -0.5997 %    320 / 170
acquire, tt                error 0.061 mV, 9.61 ns           0.053 mV, 9.61 ns        280 / 139
wake, ff_hot, 1 ns         1.279 cycles, 1.2456 uA           1.280 cycles, 1.3042 uA  450 / 210
gain, tt                   -0.4527 %, deviation 0.290 mV     -0.5046 %, 0.987 mV      728 / 430
convert, tt                sine 0.577 mV, skew -0.02 ns      1.487 mV, -0.02 ns       1160 / 641
=========================  ================================  =======================  ==========

"1 ns" marks runs that also let the step grow to 1 ns, which only helps where the waveform is
flat (the holds and power-down). The residue-path benches run at ``reltol=1e-4`` and keep their
figures, so settle, settle40, mismatch and acquire now set ``xtrtol=7``, and settle, settle40 and
mismatch take steps of up to 1 ns. Wake does both, and its power-down current rose by 4.7 %
against a limit that it meets by a factor of almost four. Gain and convert run at the default
``reltol=1e-3``, where ``xtrtol=7`` moved the memory and sine figures by more than half their
limit. The CI run's figures there are close to converged: gain at ``reltol=1e-4`` read -0.4544 %
and 0.289 mV, and convert at ``reltol=1e-4`` with ``xtrtol=7`` read a sine error of 0.592 mV.
Between the two, ``xtrtol=2`` keeps convert at tt within 0.02 mV of those runs (sine 0.575 mV,
ramp deviation 0.147 mV) for two thirds of the CPU time, while ``xtrtol=3`` moved the sine to
0.518 mV. At ff_hot 2 moved the sine error from 0.650 to 0.587 mV and left the other figures
within 0.4 mV of common mode and 0.002 % of gain. The CI run of dfb69f4, with convert at 2, took
28.5 minutes on 8 cores and 206 CPU minutes, so convert now sets 3 and the two mismatch rows run
three samples in place of four. The fourth sample of that run read 0.020 % and -0.6148 % at tt
and 0.032 % and -0.7353 % at ss_hot, the worst gain_mismatch figure of the run. Convert at 3 costs
a tenth less again, and its sine error is about 0.06 mV below the tighter runs at tt, which is the
accuracy that we give up. The CI run of f4c49d5 then took 25 minutes on 8 cores and 180 CPU
minutes, within the aim (README, section CI time). Loosening ``chgtol`` to 1e-13 is no way out either, because it blurs
the charge that the sampling switches move: it shifted gain's residues by up to 0.14 mV, the
sine error from 0.58 to 1.05 mV and the comparators' thresholds by up to 2 mV.

The gain bench now holds the residue path instead of the whole stage, with its decisions driven
by the bench as in settle, and the residue path gained the reference ladder, so that the
references carry its 42 uA through their 10 ohm as in the stage. At tt it reads -0.4364 % and
0.211 mV against -0.4527 % and 0.290 mV on the whole stage, and the DAC step error -0.512 %
against -0.504 %. What it leaves out is the comparators' sampling network on the input pins, and
the convert bench keeps that in every row it reads. The run costs about half as much. It then
went from ``reltol=1e-4`` with ``xtrtol=7`` to the default reltol with ``xtrtol=2``, which read
-0.4432 % and 0.204 mV at tt and -0.6199 % and 0.088 mV at ff_hot, against -0.4364 % and 0.211 mV
and -0.6215 % and 0.066 mV, for about a sixth less time.

The threshold bench bisects only at VCM in a mismatch sample, since the threshold rows read
nothing else, and leaves the common-mode searches to nominal runs (``make threshold-shift``). Its
trials take steps of up to 1 ns, which left the thresholds of two samples at tt unchanged, and
it bisects to 2 mV in five trials in place of 1 mV in six, which moved those twelve thresholds by
0.5 mV each, against a sigma of about 8 mV. A sample takes about 12 s alone, against 45 s before.

The model_match transient (36 whole-stage conversions) took 646 s of CPU at tt with
``reltol=1e-4`` and ``xtrtol=7``, against the 6 minutes planned for it, and 489 s with convert's
default tolerance and ``xtrtol=3``. The 33 residues of the two runs differ by 0.28 mV at the most
(scratch runs of 2026-12-21, ring amplifiers extracted), so the bench uses convert's settings. A
whole-stage conversion costs about 14 to 18 s of CPU here, not 10, and the bench cannot drop
conversions, so it stays near 8 minutes. The residue-path transient of the model's parameters
cost 124 to 206 s of CPU per corner at ``reltol=1e-4`` and ``xtrtol=7``. At the default reltol
and ``xtrtol=3``, as in convert, it took 72 s at tt in a ``signoff sim`` run with the levels
within 0.1 mV, the gain within 0.007 % and the settling table within 1 uV of the tighter run, so
the deck uses those settings. In the CI run of commit db2b33b it took 88 to 106 s a corner, with
eight runs sharing the machine.
