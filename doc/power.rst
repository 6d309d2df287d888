Active power
============

The stage draws its active power from VDD and from the three references. The row active_power
holds the sum at tt while the stage converts at 25 MS/s, and the logic's flops will draw from the
same VDD on silicon. In ngspice the logic runs in d_cosim and draws nothing, so its share comes
later from the OpenROAD flow's power report and must fit in what the analog blocks leave.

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

The figures come from the power testbench at tt on 2026-12-21, uncommitted (the design of commit
9f9f042, unchanged since f4c49d5). The ring amplifiers were extracted from their layout
(capacitance only) and every other block was a schematic. The run took 7.6 CPU minutes. The
budgets are those of pilot-ring architecture, section Budgets.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
     - Budget (uW)
     - Over budget (uW)
   * - Ring amplifiers, both halves
     - 687.0
     - 430
     - 257
   * - Deadzone bias
     - 117.3
     - 144
     - -27
   * - Common-mode correction (VDD 15.2, VCM 1.0)
     - 16.2
     - 70
     - -54
   * - Comparators, all six
     - 70.2
     - 60
     - 10
   * - Clock driver
     - 364.9
     - 70 (with the MDAC's VDD)
     - 327
   * - MDAC decode and well ties (VDD)
     - 31.9
     -
     -
   * - Reference ladder (string 22.7, comparators' tap charge 14.1)
     - 36.8
     - 23
     - 14
   * - MDAC reference charge
     - 2.8
     - 20 (with the next stage's share)
     - -18
   * - Next stage's reference share
     - -0.4
     -
     -
   * - Logic (d_cosim)
     - 0
     -
     -
   * - Sum
     - 1326.6
     - 817
     - 510

The sum is 1.3266 mW. A convert run at tt from the same worktree on the same day read
1.3267 mW, and the CI run of 2026-12-21 on commit f4c49d5 read 1.33 mW. The zero-volt sources and
the split supplies leave the circuit as it was, so we put the 0.1 uW down to the time steps, which
differ slightly between the two netlists (21,450 against 21,421 points).

The stage is over the budgeted 0.82 mW by 0.51 mW (62 %). Nearly all of it is in two lines: the
ring amplifiers (257 uW) and the clock driver with the switches it drives (327 uW). The
comparators and the ladder are over by 10 and 14 uW, and the bias, the correction and the
reference charge are together 98 uW under. The row's 1.5 mW leaves 173 uW for the logic, against
the 0.2 mW budgeted for it.

What the currents are made of
-----------------------------

The power testbench also prints each block's power drawn while P2 is high (P2 is high for 51.3 %
of the window), the ladder's power in P2 and the clock driver's power in the half periods of CLK
that hold no phase edge. The gate loads below are estimates from the netlists, with about
8.3 fF/um2 of gate area and 0.5 fF/um of overlap, plus the estimated wire loads.

The ring amplifiers draw 443.6 uW of their 687.0 uW in P2, so the pair takes about 480 uA on
average while P2 is high and 280 uA outside it. Outside P2 only the input inverters and their diode
loads conduct, held near their trip point by the auto-zero. In P2 each half's
middle stage (its two starved inverters) adds about 100 uA, with the slewing at the start of P2 on
top.

The deadzone bias draws a steady 65 uA in its replica and its two diode branches. The correction
draws about 8.5 uA in its integrator and the replica of it, and 1.0 uW from VCM.

The comparators draw 69.8 of their 70.2 uW outside P2, when the StrongARMs fire in PQ and are
precharged as PQ ends, and in their latch clock buffers. That is about 6.5 uA a slice.

The ladder's string draws 22.7 uW in P2, when no slice takes charge from the taps. The other
14.1 uW is the charge of the slices' reference plates, which every P1 takes from the taps after
they were held at ground.

The clock driver draws 51.6 uW at 200 MHz in its CLK buffers, clock gate and CLKG driver. The
other 313 uW comes with the phase edges, once a conversion each way. The switches put about
3.2 pF on the phases:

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

At C V^2 f these 3.2 pF take about 260 uW, and the drivers' own stages and their crossover
current the other 53 uW or so. The budget's 70 uW for the clock driver and the switches would allow
about 0.86 pF in all, so that line cannot be met by trimming the driver.

The MDAC draws 31.9 uW from VDD, almost all outside P2. Each switch well returns to VDD when its
switch opens (the input wells as P1 falls, the feedback wells as P2 falls) and swings back to the
signal when it closes, so every conversion recharges the n-wells' estimated 85 and 55 fF and the
junctions of the PMOS switches in them from VDD. The decode gates add a little. The layout will
replace the estimated well capacitance. The unit capacitors' reference charge is 2.8 uW. The next
stage takes 9.9 uW from the references outside P2 and returns 10.3 uW while it samples in P2.

Room to trim
------------

The ring amplifiers are not redesigned now, so their 257 uW stays. The clock driver's line cannot
reach its budget, as shown above. The candidates below leave the ring amplifier alone. None has
been simulated, and the savings are estimates from the figures above.

.. list-table::
   :header-rows: 1

   * - Change
     - Saving (uW)
     - Rows that could move
   * - CLK NAND, its inverter, the clock gate's NAND and the CLKG inverter at half width
     - 20 to 25
     - handover, wake and the logic's timing. CLKG must still drive the logic's clock tree,
       whose load comes with the flow
   * - Phase pre-drivers resized to cut crossover current, after a clock driver testbench with
       the stages on separate sources has measured the 53 uW
     - 10 to 25
     - handover, sampling_skew, acquisition_time, settling
   * - Comparators' sampling switches (4/12 um) and their well ties at half width, with the P1
       and P1B drivers scaled to match
     - about 45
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

The clock gate is the least risky of these. With it and the pre-drivers the stage would save about
30 to 50 uW, more than the 27 uW that the logic needs if it draws the budgeted 0.2 mW. The
comparators' switches give more but put the skew row at risk at ss_cold.

The deadzone bias is under its budget, but its VDZN and VDZP branches at half width (with their
diodes halved too, so that VDZN and VDZP stay where they are) would save about 40 uW, if the
replica takes about 19 uA of the 65 uA (its size against the input inverter's 84 uA). The bias
then recovers twice as slowly from each P2's kick and charges its 2 pF more slowly after
power-down, which bears on settling at ss_cold (open today) and on wake.
