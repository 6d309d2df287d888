Active power
============

The stage draws its active power from VDD and from the three references. The row active_power
holds the sum at tt while the stage converts at 25 MS/s, and the logic's flops will draw from the
same VDD on silicon. In ngspice the logic runs in d_cosim and draws nothing, so its share comes
from the OpenROAD flow's power report and must fit in what the analog blocks leave.

The power testbench (benches/power.sp) runs the stimulus of the convert testbench on the whole
stage, wired as in cells/pilot_ring.spice with the same estimated wire loads, but with each block
on a supply source of its own. Zero-volt sources on the reference pins split the reference current
between the ladder, the MDAC, the common-mode correction and the next stage, which keeps its own
VDD source as in convert. The comparators take their reference charge through the ladder's taps,
so it is counted in the ladder's share. Every figure is an average over the same 25 conversions
(1000 ns) as convert's power_mw. The testbench is too long for CI and runs from the long
configuration:

::

   signoff sim sweeps/long.toml power --corner tt

Power by block
--------------

The figures come from the power testbench at tt on 2026-12-21, on the design of commit 7c99239
(the correction delivered from VCM, the analog held down in reset, and the clock gate and CLKG
inverter at half width, as described in Room to trim). The ring amplifiers were extracted from
their layout (capacitance only) and every other block was a schematic. The budgets are those of
pilot-ring architecture, section Budgets.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
     - Budget (uW)
     - Over budget (uW)
   * - Ring amplifiers, both halves
     - 692.9
     - 430
     - 263
   * - Deadzone bias
     - 117.4
     - 144
     - -27
   * - Common-mode correction (VDD 24.7, VCM -1.6)
     - 23.1
     - 70
     - -47
   * - Comparators, all six
     - 70.2
     - 60
     - 10
   * - Clock driver
     - 352.7
     - 70 (with the MDAC's VDD)
     - 314
   * - MDAC decode and well ties (VDD)
     - 31.8
     -
     -
   * - Reference ladder (string 22.7, comparators' tap charge 13.9)
     - 36.6
     - 23
     - 14
   * - MDAC reference charge
     - 3.1
     - 20 (with the next stage's share)
     - -17
   * - Next stage's reference share
     - -0.8
     -
     -
   * - Logic (d_cosim)
     - 0
     -
     -
   * - Sum
     - 1327.0
     - 817
     - 510

On the design of commit 9f9f042 the same testbench read 1.3266 mW, and the CI run of 2026-12-21
on commit f4c49d5 read 1.33 mW in convert. Against 9f9f042 the clock driver draws 12.2 uW less,
and the correction 6.9 uW more, because its integrator now has a tail of its own with more
current in P1 (Residue amplifier, section Output common-mode correction). The ring amplifiers
draw 5.9 uW more and the MDAC 3.0 uW more, which we have not traced. The sum is unchanged.

The stage is over the budgeted 0.82 mW by 0.51 mW (62 %). Nearly all of it is in two lines: the
ring amplifiers (263 uW) and the clock driver with the switches it drives (314 uW). The
comparators and the ladder are over by 10 and 14 uW, and the bias, the correction and the
reference charge are together 91 uW under. The row's 1.5 mW leaves 173 uW for the logic, against
the 0.2 mW budgeted for it. The routed logic draws 143 uW at tt (logic_flow bench, Control logic
and clock driver, section Place and route), so the stage and its logic come to about 1.47 mW.

What the currents are made of
-----------------------------

The power testbench also prints each block's power drawn while P2 is high (P2 is high for 51.4 %
of the window), the ladder's power in P2 and the clock driver's power in the half periods of CLK
that hold no phase edge.

The ring amplifiers draw 446.4 uW of their 692.9 uW in P2, so the pair takes about 480 uA on
average while P2 is high and 280 uA outside it. Outside P2 only the input inverters and their diode
loads conduct, held near their trip point by the auto-zero. In P2 each half's
middle stage (its two starved inverters) adds about 100 uA, with the slewing at the start of P2 on
top.

The deadzone bias draws a steady 65 uA in its replica and its two diode branches. The correction
draws about 13.7 uA from VDD on average in its reference, its tail and the tail's extra current
in P1, and returns 1.6 uW to VCM.

The comparators draw 69.8 of their 70.2 uW outside P2, when the StrongARMs fire in PQ and are
precharged as PQ ends, and in their latch clock buffers. That is about 6.5 uA a slice.

The ladder's string draws 22.7 uW in P2, when no slice takes charge from the taps. The other
14.1 uW is the charge of the slices' reference plates, which every P1 takes from the taps after
they were held at ground.

The clock driver draws 352.7 uW. We split it by stage in a copy of the power testbench
(uncommitted, same day) on the design with the whole CLK path at half width, which drew
342.4 uW (Room to trim), in which every PMOS of the driver that meets VDD takes its
current through a zero-volt source of its own. A stage's figure is what its PMOS draw, so it holds
the charge of the stage's output node (the next stage's gates, its own drains, the wire) and any
crossover current. The CLK path is the CLK NAND, its inverter and the clock gate's NAND, with the
CLKG inverter as its final stage.

.. list-table::
   :header-rows: 1

   * - Chain
     - Gates and first stages (uW)
     - Pre-drivers (uW)
     - Final stages (uW)
     - Sum (uW)
   * - CLK path
     - 23.4
     -
     - 4.0
     - 27.5
   * - P1 and P1B
     - 9.1
     - 32.3
     - 82.3
     - 123.7
   * - P2 and P2B, with P2's fall delay
     - 12.9
     - 26.5
     - 49.0
     - 88.4
   * - P1E and P1EB
     - 10.7
     - 14.4
     - 17.0
     - 42.0
   * - PQ and PQB
     - 7.0
     - 13.4
     - 13.9
     - 34.3
   * - AZ and AZB
     - 1.9
     - 3.6
     - 7.7
     - 13.2
   * - Phase requests, sample gate, P1E and P1 delays
     - 13.4
     -
     -
     - 13.4
   * - Sum
     - 78.3
     - 90.2
     - 173.9
     - 342.4

The CLK path's 27.5 uW agrees with the testbench's own estimate from the half periods without a
phase edge (27.8 uW). Before any trim, the same copy on commit 7fa3c2a gave 50.0 uW in the CLK path
(13.2 in the NAND, 12.6 in the inverter, 17.8 in the clock gate and 6.4 in CLKG), and the phase
chains drew the same as with the trim. On the committed design, with the CLK NAND and its inverter
back at the unit width, the testbench's own estimate of the CLK path reads 37.8 uW.

The phases' final stages carry the switches' gate charge, the wire loads and their own drains
and overlap. The clock testbench then drove fixed capacitors, so there the final stages' own
share was their power less C V^2 f of the load, 43 uW in all. That leaves about 127 uW for the switches and
wires, which is 1.56 pF at C V^2 f. Per phase, the load that draws the same charge is:

.. list-table::
   :header-rows: 1

   * - Phase
     - Measured load (fF)
     - Former clock testbench (fF)
   * - P1, P1B
     - 253, 573
     - 400, 400
   * - P2, P2B
     - 187, 253
     - 300, 300
   * - P1E, P1EB
     - 57, 77
     - 150, 150
   * - PQ, PQB
     - 32, 57
     - 150, 150
   * - AZ, AZB
     - 37, 38
     - 30, 30

The gate-area estimate from the netlists (about 8.3 fF/um2 of gate area and 0.5 fF/um of
overlap, plus the estimated wire loads) put about 3.2 pF on the phases:

.. list-table::
   :header-rows: 1

   * - Load on the phases
     - Gate load (fF)
     - Of it on P1 and P1B (fF)
   * - MDAC switches
     - 1484
     - 866
   * - Comparators' switches and latches
     - 1052
     - 909
   * - Common-mode correction switches
     - 335
     - 84
   * - Ring amplifiers
     - 124
     - 0
   * - Estimated wire loads
     - 220
     - 60

It counts the whole gate area over the whole swing, while a switch's channel forms only over the
part of the swing beyond its threshold from the signal, so the switches draw about half that
charge. The drivers' own stages therefore take the larger share: 90 uW in the pre-drivers, nearly
all of it the final stages' gates, 43 uW in the final stages' drains and 55 uW in the gates, first
stages and delays. Crossover current is small. A copy of the clock testbench with every device's
rail on its own source, integrating each PMOS's current while its output falls and each NMOS's
while it rises, puts it at about 12 uW in the whole driver before the trim and 7 uW in the phase
chains, close to that method's resolution.

The switches and wires alone take 127 uW, so the budget's 70 uW for the clock driver and the
switches cannot be met by trimming the driver.

The MDAC draws 31.8 uW from VDD, almost all outside P2. Each switch well returns to VDD when its
switch opens (the input wells as P1 falls, the feedback wells as P2 falls) and swings back to the
signal when it closes, so every conversion recharges the n-wells' estimated 85 and 55 fF and the
junctions of the PMOS switches in them from VDD. The decode gates add a little. The layout will
replace the estimated well capacitance. The unit capacitors' reference charge is 3.1 uW. The next
stage returns 10.9 uW to the references while it samples in P2 and takes a little more than that
outside P2 (9.9 and 10.3 uW on the design of commit 9f9f042).

Room to trim
------------

The ring amplifiers are not redesigned now, so their 263 uW over budget stays. The clock driver's line cannot
reach its budget, as shown above.

The clock path has been trimmed. The clock gate's NAND and the CLKG inverter are at half their
former width, because they drive only CLKG, which on silicon is one cell input at the root of the
logic's clock tree. A first trim halved the CLK NAND and its inverter too, and the clock driver went
from 364.9 to 342.4 uW (power testbench at tt, same day, before on commit 7fa3c2a and after
uncommitted). The smaller gates delayed CLKG by 41 ps more at tt (0.30 ns after CLK on rising
edges, in the clock testbench with its 10 fF on CLKG), and every phase moves with CLKG. No edge or
delay between phases in the clock testbench moved by more than 0.3 ps at any of the four corners
(Control logic and clock driver, section Results), but row acquisition_time did move. Its
testbench steps the input at fixed times from CLK and reports the time from the input's last
move to the actual sampling edge, so the same inputs read as still for longer before the edge:

.. list-table::
   :header-rows: 1

   * - Acquire testbench, 10 ns lead
     - acquisition_ns before
     - acquisition_ns, whole CLK path halved
     - acquisition_ns, as committed
   * - ss_hot
     - 11.94
     - 11.97
     - 11.92
   * - ss_cold
     - 11.88
     - 11.93
     - not run

The row's limit is 12 ns, so the whole trim took 0.03 ns of its margin at ss_hot. The CLK NAND and
its inverter are therefore back at the unit width, which holds CLKG's delay at 0.26 ns. The clock
driver now draws 352.7 uW (power testbench at tt, commit 7c99239), 12.2 uW less than before the
trim. The runs before are of commit 7fa3c2a, the whole trim uncommitted, and the committed design
of commit 7c99239, all of 2026-12-21.

The phase pre-drivers were not resized. The measurement above leaves them almost no crossover
current to cut, and a lower fan-out would only add gate charge.

P1B's final PMOS was resized once for the switches' own gates and then put back, because the
faster P1B moved settling at ss_cold over its row (Design notes, Control logic and clock driver).
At 72 um and 0.15 um it had less gate than the 72 um at 0.25 um that the driver keeps, which paid
for the NAND that held P1B's rise, so the driver's power did not move. In copies of the clock
testbench at tt with the driver on a supply of its own, it drew 353.6 uW over one conversion
before the change and 354.0 uW after (2026-12-21, commits 620dd70 and 6c73c0e, schematic with the
ring amplifiers extracted). Convert at tt (``signoff sim``, same day) read 1.3493 mW on commit
6c73c0e against 1.3384 mW on commit 620dd70, so the stage draws 10.9 uW more elsewhere. The same
runs put the output CM error at 18.56 against 10.49 mV, with every row of convert unchanged
(skew -0.02 ns, sine error 0.709 against 0.699 mV, no bad conversion). We have not traced the
two. The likely place is the correction's P1 switches, whose PMOS now open with their NMOS
rather than ahead of them. The power testbench was not run on this change, and the design no
longer has it.

Halving PQ's and PQB's pre-drivers and final stages took 10.6 uW off the driver in the same copy
(343.4 uW), and PQ and PQB then rose in 109 and 120 ps at tt. PQ also rose 48 ps sooner after P1,
because its pre-driver no longer carried a stage sized for 150 fF. With the faster P1B the
comparators' bottom plates reached ground 0.33 ns before PQ at tt, against 0.48 ns with the
driver as it is, and
the StrongARM fires 0.2 to 0.3 ns after PQ, so the trim would take a further part of that
margin, which only convert's decisions would show. It is not in the design, because it has been
through neither convert nor the slow corners.

The candidates below leave the ring amplifier alone. None has been simulated, and the savings are
estimates from the figures above.

.. list-table::
   :header-rows: 1

   * - Change
     - Saving (uW)
     - Rows that could move
   * - P1E and P1EB final stages and pre-drivers at half width
     - about 10
     - sampling_skew and acquisition_time, which read the P1E and P1EB edges. On the switches'
       own gates these phases rise and fall in 66 to 110 ps at every corner (clock testbench)
   * - Comparators' sampling switches (4/12 um) and their well ties at half width, with the P1
       and P1B drivers scaled to match
     - about 45 on the gate-area estimate, nearer 25 on the measured loads
     - sampling_skew, because the slices' input time constant was set to track the MDAC's
       (1.26 ns at mid-scale at ss_cold in Sub-ADC: comparators and reference ladder, section
       Results), and threshold_1..6
   * - Ladder units of 2 kOhm instead of 1 kOhm
     - about 11
     - threshold_1..6, because the taps recover from the slices' kick twice as slowly, and
       tap_recovery_ns reads 14.3 ns at ss_hot already (Sub-ADC: comparators and reference ladder,
       section Results)
   * - Correction switches XTCI and XTCV at wn = 8 instead of 16
     - about 7
     - settling and gain at ss_cold, because the correction charge reaches the summing nodes
       more slowly (4.6 ns at ss_cold by the cell's own estimate)

With the clock gate trimmed and the correction's own tail added, the row's 1.5 mW leaves the
logic 173 uW, 27 uW short of the 0.2 mW budgeted for it. The routed logic draws 143 uW, so the
trims above are not needed for the row. The PQ and P1E stages would still be the first to take if
the logic grows.

The deadzone bias is under its budget, but its VDZN and VDZP branches at half width (with their
diodes halved too, so that VDZN and VDZP stay where they are) would save about 40 uW, if the
replica takes about 19 uA of the 65 uA (its size against the input inverter's 84 uA). The bias
then recovers twice as slowly from each P2's kick and charges its 2 pF more slowly after
power-down, which bears on settling at ss_cold (open today) and on wake.
