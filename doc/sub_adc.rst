Sub-ADC: comparators and reference ladder
=========================================

The sub-ADC is six comparator slices on a resistor ladder. Slice k compares the
input difference (INP - INN) with its tap difference (REFP - REFN) and sets its
decision D high when the input is above. The slices are identical, and only
their tap pairs differ.

Reference ladder
----------------

The ladder is a string of sixteen 1 kOhm res_high_po units (1.41 um wide) from
VREFP to VREFN, grouped 3-2-2-2-2-2-3, so the taps sit 37.5 mV, 112.5 mV and
187.5 mV either side of the reference midpoint and 37.5 uA flows at a 0.6 V
reference. Using one unit everywhere keeps the tap ratios free of the resistor
heads.

A PMOS switch (160 um) at the top and an NMOS switch (48 um) at the bottom open
the string in power-down (PDA high). At tt they measure about 60 and 30 ohm, and
the two end units are shortened by these values plus the 10 ohm of the
reference source, so only the spread of the switches over corners compresses
the taps.

=====  ======  =========================  ========================
Tap    Volts   Slice using it as REFP     Slice using it as REFN
=====  ======  =========================  ========================
TAP1   0.7125  1 (-375 mV)                6 (+375 mV)
TAP2   0.7875  2 (-225 mV)                5 (+225 mV)
TAP3   0.8625  3 (-75 mV)                 4 (+75 mV)
TAP4   0.9375  4 (+75 mV)                 3 (-75 mV)
TAP5   1.0125  5 (+225 mV)                2 (-225 mV)
TAP6   1.0875  6 (+375 mV)                1 (-375 mV)
=====  ======  =========================  ========================

Comparator slice
----------------

Each side of the slice has two 50 fF MIM capacitors whose top plates form the
StrongARM gate (XP or XN). On the P side one capacitor samples INP and the other
samples REFN; on the N side they sample INN and REFP.

=========  ===================================================================
Phase      What the slice does
=========  ===================================================================
P1         Bottom plates track the input and the tap pair, top plates are held
           at VDD, the StrongARM is precharged, and the output latch is
           transparent, so D reads 0.
P1E falls  The top plates open. This is the sampling instant, as in the MDAC.
P1 falls   The bottom plates leave the input and the taps and are pulled to
           ground.
PQ         The StrongARM fires 0.2 to 0.3 ns after PQ rises (a local inverter
           chain gives the bottom plates time to reach ground), and D follows
           its decision.
PQ falls   The output latch holds D through P2 and the gap before the next P1.
           A slice whose StrongARM output has not fallen by then reads 0.
=========  ===================================================================

When the bottom plates drop to ground, each gate falls by the sum of its two
sampled voltages times C/(2C + Cp). The two sums differ by
(INP - INN) - (REFP - REFN), which is what the StrongARM sees. At the threshold
both sums are equal, so the gate parasitic Cp and its nonlinearity cancel, and
the input common mode drops out. The gates end near 0.9 V, which also sets the
StrongARM's input common mode.

Because the gates sit near 0.9 V rather than near VDD, the input pair runs at a
high gm/Id, and a threshold shift of the NMOS cross pair refers to the input at
only about a quarter of its own value. The input pair then carries nearly all
the offset, and it is sized for that (12 um by 0.35 um each).

The output latch is a tristate inverter that is enabled in P1 and in PQ,
followed by a keeper that is enabled only when both are low. The StrongARM
output on the other side drives an exact copy of that tristate, so both
outputs see the same load.

The CMOS switches have a high-resistance hole near mid-rail on this kit. A unit
transmission gate measures 7.6 kOhm um at 0.9 V at tt, and 150 to 260 kOhm um
between 0.9 and 0.95 V at ss_cold. Each sampling switch's PMOS therefore sits in
its own well tied to its source side, which brings the PMOS to 75 kOhm um at
0.95 V at ss_cold. Each sampling NMOS sits in a p-well over deep n-well that two
small NMOS tie to its source side during P1 and to VSS outside it. A fixed tie
would forward-bias the drain once the bottom plates go to ground. Without these
wells the slice's sampling time constant was 0.95 ns at 0.9 V at ss_cold, by an
estimate from operating-point R_on, against the MDAC's 0.16 ns. The input NMOS of
every slice take the MDAC's bootstrapped gates (GATEP and GATEN, Residue amplifier,
MDAC switches), which sit about 0.7 VDD above the input while P1 is high, so the
slice's input time constant follows the MDAC's at every level and corner. The tap
side samples still levels and keeps P1. No switch in the slice has to settle near
mid-rail between P1 and the StrongARM firing.

No device draws static current. In power-down every phase is low, the StrongARM
stays precharged with its tail off, and the ladder is open at both ends.

Testbench
---------

The threshold testbench (benches/threshold.sp) holds the ladder and six slices,
each drawn as its own instance so that each gets its own mismatch draw. Each
slice has its own differential input source with 50 ohm per side, the
reference comes through 10 ohm per side, and the phases are pulses with
100 ps edges at the times of the conversion timing table. Each decision is
loaded with 10 fF for the MDAC's switch logic and its route.

A trial is one conversion from the operating point, read 0.1 ns before PQ
falls, while the output latch is transparent. All six thresholds are bisected
at once at the input common mode VCM, over +-32 mV (four sigma of the slices'
mismatch) to 2 mV in five trials, so each threshold is known to +-1 mV. A
search that ends at an edge of its span runs again over +-128 mV in seven
trials. A nominal run (``--samples 0``) bisects to 0.5 mV in seven trials, and
then again at VCM - 25 mV and VCM + 25 mV, over +-2 mV around the first result
to 0.25 mV. A mismatch sample skips these two
searches, because the threshold rows read only the figures at VCM, and this
halves the testbench's share of CI. The inputs are changed with ``alter`` on
the sources, which keeps the mismatch draw and avoids re-reading the models on
every trial (``reset`` re-reads them and costs about 3 s a trial).

=================  ===========================================================
Figure             Meaning
=================  ===========================================================
error_k_mv         Threshold of slice k at VCM minus its ideal value
                   (2k - 7)(VREFP - VREFN)/8, with its sign
shift_k_mv         Larger of the threshold moves from VCM to VCM - 25 mV and
                   to VCM + 25 mV, with its sign (nominal runs only)
decision_ns        Longest delay from PQ rising to D rising over the six
                   slices, at the last input above each threshold (within
                   2 mV)
tap_recovery_ns    Time from P1 rising until every tap stays within 1 mV of
                   its value 15 ns into the conversion, to one time step
                   (up to 1 ns)
=================  ===========================================================

A transient with the default tolerance and 100 ps steps gave wrong decisions
with 30 mV across the gates, so the testbench sets ``reltol=1e-4``. The
decisions then agree with a 10 ps run. The largest time step is 1 ns, which
leaves the thresholds of two mismatch samples at tt exactly as with 200 ps
steps and costs two thirds of the time. Loosening ``chgtol`` to 1e-13 moved the
same thresholds by up to 2 mV, so it stays at its default. A mismatch sample
takes about 12 s on an idle core, 20 s with eight runs sharing 8 cores.

Results
-------

All figures are from the schematic. The error rows come from the threshold
testbench in the ``signoff run`` of the CI run of 2026-12-21 on commit
f4c49d5, with 30 samples at each corner seeded by signoff, and the rows marked
nominal from ``make threshold-shift`` on the same testbench. The supply, ladder, power-down and time-constant rows
come from scratch decks built around the same cells, which are not part of
the project.

============================================  ======  =======  ======  ======
Figure                                        tt      ss_cold  ss_hot  ff_hot
============================================  ======  =======  ======  ======
Worst mean - 3 sigma of error_k_mv            -26.7   -25.2    -25.3   -30.2
Worst mean + 3 sigma of error_k_mv            27.3    23.9     26.1    31.4
Largest sigma of error_k_mv                   9.0     7.8      8.5     10.3
Largest shift_k_mv magnitude, nominal         0.4     0.4      0.4     0.1
Largest decision_ns, nominal                  0.84    1.47     1.16    0.63
tap_recovery_ns, nominal                      12.9    14.0     14.3    12.3
Supply current per slice (uA)                 6.6
Ladder current from VREFP (uA)                42
Power-down current, ladder and slices (uA)                             0.023
Input time constant at mid-scale (ns)         0.11    1.26
Input time constant at full scale (ns)        0.06    0.10
============================================  ======  =======  ======  ======

The shift is bisected to 0.5 mV at each common mode, so its figure carries
about 0.5 mV of resolution. The supply current is the average over the third
of three conversions with every input 20 mV above its threshold. The ladder
draws 4.5 uA more than its 37.5 uA, which is the charge of the tap plates. The
power-down current is taken 2 us into power-down with every phase low. The
input time constant is the phase of the charge on the input capacitors against
the input pins, from an .ac run with P1 and P1E held high.

With the input bisected to within 10 nV of the threshold of slice 4 at ss_cold,
the StrongARM was still undecided 1.4 ns after PQ rose and decided before PQ
fell, and D stayed steady through P2. A slice that stays undecided to the end
of PQ could not be reached in simulation, so the path that reads it as 0 has
not been exercised.

Open points
-----------

Tap recovery
   The taps come back within 1 mV only about 14 ns after P1 rises, against the
   5 ns that the plan asks for. Every P1 recharges the twelve tap plates from
   ground, and the slowest RC mode of the loaded 16 kOhm string is about 2 ns.
   The taps are within 1 mV at the sampling instant, and the threshold figures
   include what is left. Decoupling capacitors on the taps would make this
   worse, because the charge drawn every conversion would then shift the taps
   by its average current times the tap resistance (about 2 uA and several
   millivolts per tap).

Sampling time constant
   From the input pins to the charge on the input capacitors, an .ac run gives
   0.11 ns at mid-scale and 0.06 ns at full scale at tt, but 1.26 ns at
   mid-scale at ss_cold, because of the switch hole. That was with plain gates.
   Both the MDAC and the slices now sample the input through NMOS on the same
   bootstrapped gates, and the convert bench reads the two instants on the
   near-Nyquist sine (row sampling_skew).
