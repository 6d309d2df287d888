pilot-ring datasheet
====================

pilot-ring is the first stage of a 25 MS/s pipelined ADC, a hard macro on SKY130 1.8 V devices
for the burst-mode receive path of a passive-optical-network terminal. It samples a 1.2 Vpp
differential input, resolves it into seven levels with six comparators (a 2.5-bit stage with
redundancy) and hands the next stage a residue amplified by 4. The residue amplifier is a
pseudo-differential ring amplifier whose current-starved middle stage is released through an RC
network on its control gates during amplification (the dynamic deadzone). Each residue starts
with a small deadzone and high bandwidth and ends with a stable output stage, and it settles to
0.2 % within 18 ns of the 20 ns amplification phase. The stage sleeps between bursts and wakes
within four conversions, from a short sleep or straight after a power-up.

::

               +--------------------- MDAC (both halves) -------------------+
    INP/INN -->| CMOS sampling switches -> 8 MIM units a side -> summing     |--> OUTP/OUTN
       |       | reference switches (D1..D6, frozen in P2)   nodes -> ring   |    (next stage)
       |       | output CM correction (switched-capacitor integrator) amps   |
       |       +-------------^---------------------------------------^-------+
       |                     | D1..D6                                | control gates, RC, bias
       +--> 6 comparators (SC front end + StrongARM) <- reference ladder <- VREFP/VREFN
    CLK, PD, RESET_N -> clock gate and PD buffers -> control logic -> phase drivers

The residue is 4 Vin - D Vref, where Vref = VREFP - VREFN = 0.6 V and D = -3 .. +3 is the
decision (CODE - 3). The thresholds lie at +-75, +-225 and +-375 mV of differential input. The
back end accepts +-Vref of residue, so each threshold may move by 75 mV before a residue leaves
its range.

Ports
-----

============== ========= ==========================================================================
Port           Direction Description
============== ========= ==========================================================================
VDD, VSS       supply    1.71 to 1.89 V
VREFP, VREFN   input     1.2 and 0.6 V from the reference, through 10 ohm in every testbench
VCM            input     0.9 V, common mode of the input and the residue
INP, INN       input     input, 1.2 Vpp differential full scale, CM within VCM +-25 mV
OUTP, OUTN     output    residue, valid from 18 ns after P2 rises until P2 falls
CLK            input     8 times the sample rate (200 MHz at 25 MS/s), may run or stop in power-down
RESET_N        input     asynchronous reset, active low, which also keeps the analog powered down
PD             input     power-down request, asynchronous, acts in any phase
CODE2..CODE0   output    D + 3 of the last conversion, changes on the CLK edge that starts tick 5
READY          output    high from the third CODE after a release
AMP            output    high while the stage amplifies; the next stage samples as it falls
============== ========= ==========================================================================

Timing
------

The logic counts eight CLK ticks of 5 ns a conversion and drives every phase from a flop. The
clock driver turns the phase requests into non-overlapping switch phases with transistor delays.
The sketch is roughly to scale at tt (one character is about 0.8 ns).

::

   tick      |  0  |  1  |  2  |  3  |  4  |  5  |  6  |  7  |  0  |
   CLK       ‾‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾
   P1        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________/‾‾‾‾   sample
   P1E       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________/‾‾‾‾   bottom-plate sampling edge
   PQ        ____________________/‾‾‾‾\_______________________________   quantize
   P2        __________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______   amplify
   AMP       ________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________   the next stage samples as it falls
   OUTP-OUTN                                                ====         valid from 18 ns into P2 until P2 falls
   CODE      ==============================X==========================   changes on the edge that starts tick 5

Edges and delays at each corner, on the schematic clock driver with the logic in d_cosim, are in
Control logic and clock driver, section Results. The main ones:

- P1E falls 0.4 to 0.6 ns before P1 (bottom-plate sampling), after the CLK edge that ends tick 2.
- The phases never overlap by less than 0.37 ns at 10 % of VDD.
- P2 falls 1.6 to 2.4 ns after AMP, so the next stage has taken its sample 1.5 to 2.2 ns before
  this stage's output stage turns off (row handover).
- PD ends every phase within 1.5 ns, whatever the phase.

Operating conditions
--------------------

================================= ============================================================
Condition                         Range
================================= ============================================================
Supply                            1.71 to 1.89 V
Temperature                       -40 to 85 C
Reference                         VREFP 1.2 V, VREFN 0.6 V, VCM 0.9 V, through 10 ohm each
Input                             +-0.6 V differential, CM within VCM +-25 mV, 50 ohm a side
Clock                             200 MHz (8 ticks a conversion at 25 MS/s), 100 ps edges
Load                              the next stage's MDAC and comparator front ends (this stage's cells)
================================= ============================================================

No sample-and-hold stands ahead of the stage, so the input moves during all of P1. Its residue
meets 0.2 % of Vref (1.2 mV) if the input has been still since 9.63, 9.89, 9.96 and 9.45 ns
before the CLK edge that ends P1 at tt, ss_cold, ss_hot and ff_hot (row acquisition_time, 12 ns),
the shorter of the bench's two leads at every corner. A 1.125 V input step that ends 10 ns before
that edge leaves at most 0.197 mV at the residue, at ss_cold (row acquisition_error, 1.2 mV;
acquire, CI run of b7f39b8).

Performance
-----------

The table gives every row of the specification and of the project at every corner at which it is
judged. Corners are tt (1.8 V, 25 C), ss_cold (1.71 V, -40 C, high R and C), ss_hot (1.71 V, 85 C,
high R and C) and ff_hot (1.89 V, 85 C, low R and C). Rows with samples give the lowest and the
highest of the fixed-seed mismatch samples, or mean -+ 3 sigma for the thresholds. The margin is
the distance of the worst figure from the nearest limit, negative when missed. The netlist column
says what was simulated: transistors (every analog block as a schematic with estimated wire
loads, and the ring amplifiers extracted from their layout, capacitance only), the model, or the
logic. Rows that are not met stand in the project's list of open rows (signoff/pending) with
their reasons.

.. include:: datasheet_rows.rst

Power
-----

All figures are at tt with the stage converting at 25 MS/s. The analog part is the convert
bench's supply plus reference power on transistors, and the logic's part is the routed control
logic's power from the logic_flow bench (a gate-level simulation of the routed netlist at 200 MHz
with the kit's typical cells). In ngspice the logic runs in d_cosim and draws nothing, so the row
active_power holds the analog part alone, and the two are added here.

================================================= ======== ==============================
Part                                              Power    Run
================================================= ======== ==============================
Analog blocks and clock driver (row active_power) 1.338 mW convert, tt, CI run of b7f39b8
Control logic, routed                             0.143 mW logic_flow, CI run of b7f39b8
Stage with its logic                              1.481 mW sum, against the 1.5 mW row
================================================= ======== ==============================

The split by block is in Active power, section Power by block. In power-down every switch to the
input, the references and VCM opens, the bias, the ladder and the correction turn off (the deadzone
bias holding VDZN at VDD and VDZP at VSS), and CLK is stopped at the macro input, so only leakage
remains:

============================================= ======= ===============================
Part                                          Current Run
============================================= ======= ===============================
Analog blocks (row powerdown_current, ff_hot) 1.60 uA wake, ff_hot, CI run of b7f39b8
Control logic, leakage at ff, 1.95 V, 100 C   0.48 uA logic_flow, CI run of b7f39b8
Stage with its logic                          2.08 uA sum, against the 5 uA row
============================================= ======= ===============================

The kit has no logic view at 1.89 V and 85 C, so the logic's leakage is taken at the nearest
view above it. While RESET_N is held low the analog blocks sit in power-down too (row
reset_current, 1.555 uA at ff_hot).

Wake
----

A release of PD (or of RESET_N) passes in this order:

#. CLK passes the clock gate again, starting with a whole pulse.
#. The first CLK edge sets the first flop of the logic's two-flop synchronizer.
#. The second edge raises AWAKE. The deadzone bias, the ladder and the correction loop turn on,
   and the ring amplifiers' clamps let go.
#. The third edge starts tick 0. The first conversion's P1 auto-zeroes the ring amplifiers.

In power-down the deadzone bias holds VDZN at VDD and VDZP at VSS, the side on which the ring
amplifiers' starving devices are on. After the release each of its diodes pulls its node back to
its working level with many times its working current. After a sleep of any length, and after a
power-up, the bias therefore starts between its working levels and the on side, from where it
comes back fast. Two benches release PD
and convert residues of +600 mV and -600 mV in turn. The wake bench starts the whole stage from
the DC operating point of power-down. The wake_powerup bench powers it up in power-down, with the
supplies, references, input, RESET_N and PD ramped together from 0 V in 5 ns and no initial
condition, and releases PD 47 ns later. Each counts the conversions from the release to the first
residue after which every residue is within 0.2 % of its held value (cycles, CI run of b7f39b8):

================================ ===== ======= ====== ======
Bench (row)                      tt    ss_cold ss_hot ff_hot
================================ ===== ======= ====== ======
wake (wake)                      1.28  1.29    1.29   1.28
wake_powerup (wake_powerup, own) 1.28  1.29    2.29   1.28
================================ ===== ======= ====== ======

READY rises with the third CODE after the release, so in both benches a back end that waits for
READY never uses an unsettled residue at any of the four corners. At ss_cold the settled residues
of this input read up to 0.198 % in both benches, and a change of the solver's time steps alone
moved them by up to 0.05 % of themselves (Design notes, Wake from a power-up), so there the row
rests on the margin of the settling row.

.. image:: datasheet_wake.png

Using the model
---------------

The stage has a real-number SystemVerilog model (rtl/model/pilot_ring_model.sv, described in
Real-number model) that runs in Icarus Verilog around the unchanged control logic, so CODE,
READY and AMP come from the real RTL. Its figures come from a parameter file that block
simulations write at one corner: gain, the seven DAC levels with the offset, the six thresholds,
the memory of the previous input, the sampling instant, the moving-input error, a settling error
against the residue step, the input-referred noise (an estimate from .noise) and the errors of
the first four residues after a release. To make the file for a corner and run the model on your
own input:

::

   signoff sim signoff/pilot_ring.toml model_parameters --corner ss_hot
   # the file is build/signoff/pilot_ring.sim.model_parameters/spec/model_parameters/ss_hot/model.params

   from pathlib import Path
   from pilot_ring.model import run_model
   conversions = run_model(Path("model.params"), Path("build/mine"), [(0, 0.0), (2000, 0.5)], 40)

Each conversion gives the input at the sampling instant, D, CODE and the residue read 18 ns into
P2. The model agrees with the transistors within 0.139 mV on the 33-step ramp at tt (row
model_agreement), and within 2.62, 3.28, 1.02 and 0.956 mV at tt, ss_cold, ss_hot and ff_hot on
eight conversions of a 10.94 MHz, 0.58 V sine after three at zero (row model_sine_agreement,
3 mV, missed at ss_cold by 0.28 mV), both in the CI run of b7f39b8. It follows a moving input
through a sampling delay, a curvature term (the auto-zero loop's lag) and a delay that grows with
the square of the input (the sampling switches), which its block run takes from conversions of a
near-Nyquist sine at six phases (Real-number model).

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project in every CI run. It then
reruns the check that the fault names, which must pass on the design as committed and fail with
the patch. All four were caught in the CI run of b7f39b8.

========================= ============ =========================================== ====================
Fault                     Part         Slip                                        Caught by
========================= ============ =========================================== ====================
undelayed_p2              circuit      P2's gate takes the undelayed request, so   handover
                                       P2 falls too soon after AMP
mdac_unit_size            circuit      MDAC unit 5 of the P half drawn 8.76 um     sndr_typical (model)
                                       wide in place of 7.76 um
unreset_code              logic        CODE left out of the reset branch           logic_reset
open_deadzone_resistor    layout       the via2 of each R_dz riser left out        LVS, ring_amplifier
========================= ============ =========================================== ====================

The mis-sized unit moves the model's SNDR at tt from 58.4 dB to 45.1 dB. It is judged on the
row at tt alone (sndr_typical), which was added while the every-corner sndr row still missed at
ss_cold. The faulty P2 delay reads a handover of 0.65 to 0.94 ns over the corners.

Plots
-----

The plots are drawn by scripts/datasheet.py (``make datasheet``) from the run named in each
title.

.. image:: datasheet_settle.png

.. image:: datasheet_ramp.png

.. image:: datasheet_thresholds.png

.. image:: datasheet_spectrum.png

.. image:: ring_amplifier_layout.png

The last picture is one ring amplifier half as drawn by layout/ring_amplifier.tcl (80.1 by
22.7 um), with no DRC error and a matching LVS in the ring_amplifier configuration of the same
CI run, whose extracted capacitances every transistor figure above includes.
