Design review
=============

The plan was read by reviewers who had only the specification, the plan and the
locked limits. Each finding below was worked out by reading and by calculation from
the kit's device data, without simulation. The first nine came from the first reading
and were folded into the plan before any circuit was drawn. The four marked R2 came
from a second reading of the plan and were checked against the circuits as built. The
rows marked C record where the first cut departs from the reviewed plan. The rows
marked RV come from a reading of the first cut's netlists, benches and notes. Their
switch figures come from operating-point runs of the kit's devices, and RV-6 and RV-7
from whole-stage transient runs of the first cut at tt, ss_hot and ff_hot. RV-8 and RV-9
come from a reading of the drawn stage, with short transients of single blocks on the kit's
models. RV-10 to RV-12 come from a reading of the built stage, with runs of the settle and loop
benches and of copies of them at ss_cold.

The last column names the run or test that covers each finding. Where that run
belongs to a part that is not built yet, it says so, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Slewing for 6 ns plus a 85 MHz, 60 degree loop reaches 0.2 % only after 19 to
       20 ns, and an R_dz C_dz of 5 ns leaves the control gates 70 to 80 mV off their
       bias at 18 ns.
     - The settled-bias response must reach 0.2 % within 12 ns (crossover at least
       100 MHz, phase margin at least 65 degrees), and R_dz C_dz is about 1.5 ns.
     - ``settle`` at every corner prints error_pct and the control-gate error 8 ns into
       P2 (vcn_error_mv, vcp_error_mv). It runs on the schematic until the ring
       amplifier is drawn.
   * - DR-2
     - high
     - A 10 uA deadzone bias with 5 to 24 pF of decoupling needs 5 to 23 conversions
       to recover from a long sleep, and a wake bench that starts 300 ns into power-down
       hides it.
     - 40 uA branches with about 2 pF that stays connected in power-down.
     - ``wake`` starts from the power-down operating point. ``settle`` prints the bias
       ripple (bias_ripple_mv).
   * - DR-3
     - high
     - Taking PD only at a conversion boundary leaves the logic clocked in power-down,
       about 160 uA against the 5 uA row, and d_cosim draws no current to show it.
     - PD acts at once through the clock driver, stops CLK with a static gate and holds
       the logic in reset; release passes a two-flop synchronizer.
     - ``wake`` raises PD in mid-P2, runs CLK for 100 ns in power-down and then stops
       it (pd_current_clocked_ua and pd_current_ua). ``logic_flow`` reports the routed
       logic's active power at tt (143 uW) and its leakage at ff (0.48 uA), stated beside
       both power rows in the README and the datasheet.
   * - DR-4
     - high
     - Comparator offset grows as overdrive falls at ss_cold, yet threshold rows judged
       at tt alone would not show it, and ramp-based threshold searches cost hours.
     - Threshold rows at all four corners. The bench bisects each slice to 1 mV in
       one-conversion trials.
     - ``threshold`` at every corner with 30 samples.
   * - DR-5
     - medium
     - A near-Nyquist full-scale tone asks for residue steps of 1.2 V, twice the step
       the first settle bench used.
     - ``settle`` steps -600 to +600 mV and back as well as -296 to +296 mV and back.
       Slew current at least 300 uA.
     - ``settle`` at every corner.
   * - DR-6
     - medium
     - A comparator that decides late moves a reference switch up to 1 ns into P2 and
       lets CODE disagree with the residue.
     - Decisions are frozen at the end of PQ, an undecided comparator reads 0, and
       CODE is registered from the same frozen bits.
     - ``convert`` holds a step at +75.001 mV and counts every conversion whose bits
       change during P2 or whose CODE differs from its bits as bad.
   * - DR-7
     - medium
     - Comparators sampling at P1E while the MDAC lags by its R_on C see up to 94 mV
       of input movement at 47 mV/ns.
     - Each comparator samples through its own switch at P1E with a time constant
       matched to the MDAC's within 0.1 ns.
     - ``convert`` ends with 15 conversions of a full-scale sine at 175/16 MHz.
   * - DR-8
     - medium
     - A StrongARM weighing INP and INN against taps at 0.9 V moves its outer threshold
       by 25 to 70 mV for a 50 mV input CM error.
     - A switched-capacitor front end samples the input and its tap pair, so the latch
       sees their difference at a fixed common mode.
     - ``threshold`` prints each threshold's shift for an input CM of VCM +-25 mV.
   * - DR-9
     - medium
     - Opening the auto-zero switch freezes kT/C on Coff every conversion, a term the
       P2 .noise cannot see.
     - The noise budget carries the auto-zero term at 85 C, with Coff about 1 pF.
     - ``noise`` prints the P2 and auto-zero terms. ``model_sndr`` draws the model's
       noise with the rms of the same estimate at each corner.
   * - R2-1
     - medium
     - The auto-zero switch opened 0.3 ns after P1E. Until it opens, the input
       inverter holds the far plate of Coff, so charge still flows from the moving
       input into the summing node and the MDAC samples at the auto-zero edge, up to
       14 mV after the comparators at 47 mV/ns.
     - AZ now falls 0.2 ns before P1E, and the input switches (P1) open 0.3 ns after
       P1E, so the summing-node switch takes the sample.
     - ``clock`` prints the edge order. ``convert``'s sine segment counts the
       conversions it would spoil.
   * - R2-2
     - medium
     - No port marked P2 or said when CODE and READY change, so the next stage could
       not know when OUTP is valid, and a load that connects mid-P2 is a step the
       settling budget leaves out.
     - AMP is a flop-driven copy of P2. CODE changes on the edge that starts tick 5
       and READY rises with the third CODE after release. The benches clock the next
       stage's sampling network from AMP, so it samples for the whole of P2.
     - ``settle``, ``convert`` and ``wake`` load OUTP and OUTN with the next stage
       clocked by AMP.
   * - R2-3
     - medium
     - With a constant input each P2 of the wake bench starts near the same residue,
       so a still-weak amplifier meets 0.2 % although it would miss a full step.
     - ``wake`` alternates residues of +600 and -600 mV and compares each with the
       settled residue of the same polarity, held late in the run.
     - ``wake`` at every corner.
   * - R2-4
     - medium
     - Counting residues lets a fourth good residue pass at 4.2 cycles after release.
     - ``wake`` reports the time from PD release to the read point of the first
       residue after which all meet the settling row, in cycles of 40 ns, unrounded.
       With tick 0 on the third edge after release the third residue must meet the row.
     - ``wake`` at every corner (figure cycles).
   * - C-1
     - closed
     - The plan's deadzone bias (resistor-fed diodes at 40 uA a branch) did not track
       the input inverter, whose trip current moves from 6.4 uA at ss_cold to 135 uA at
       ff_hot, so the settled output current ran from 10.6 uA (no phase margin) to
       0.2 uA.
     - The bias is a self-biased copy of the input inverter feeding the two diodes,
       with 2 pF on each node, and the second cut keeps it. Its recovery after a long
       sleep rests on the replica's current, which is slowest at the ss corners.
     - ``loop`` prints the settled loop at every corner, and ``wake`` starts from the
       power-down operating point at every corner.
   * - C-2
     - closed
     - CMOS switches at mid-rail nearly open at ss_cold (37.5 kOhm for an 8/16 um unit
       input switch at 0.95 V), so the MDAC's input R_on C is 4.7 ns against the
       0.3 ns target, and the ring amplifier's input inverter carries 6.4 uA, which
       leaves its loop 32 degrees of margin.
     - Not bootstrapped switches, which would have changed the plan. The summing nodes
       reset to VSS through an NMOS, and the input, feedback and comparator sampling
       switches sit in wells that follow their signal side while on (worst unit input
       R_on C 0.25 ns at ss_cold). The input inverter is 4.5 um a side with a
       diode-connected load that holds its gain near 5 at every corner.
     - ``loop``, ``settle``, ``gain`` and ``convert`` at ss_cold.
   * - RV-1
     - high
     - AMP and P2 ended within a gate delay of each other, while the next stage opened
       its switches about 1.3 ns after AMP, so the feedback switches dumped their charge
       onto OUTP and OUTN while the next stage still tracked them (about 6 mV).
     - P2 falls only when L2 and a copy of it through four 0.5 um inverters have both
       fallen, so P2 and the output stage's turn-off come 1.6 to 2.4 ns after AMP. The
       bench's next stage opens its summing-node switches first, as this stage does.
     - ``clock`` prints AMP fall, the next stage's sampling edge and P2's fall at every
       corner, and the row handover holds P2 at least 1 ns past the next stage's edge.
       ``settle`` and ``convert`` read the residue at the next stage's edge as well
       (handover_change_pct, and the range check in ``convert``).
   * - RV-2
     - high
     - The settled output current rests on the balance of the middle-stage devices
       against their copies in the shared bias, which tracks the corner but not
       mismatch, so a die 1 sigma off could miss the settling row.
     - The starving devices keep L = 0.5 um and are drawn in one group in the layout.
       Whether that is enough is measured, not argued.
     - ``mismatch`` with fixed seeds at tt and ss_hot, rows settling_mismatch and
       gain_mismatch (every sample must hold).
   * - RV-3
     - high
     - Every mid-rail CMOS switch, the feedback switch in series with Cf too, is nearly
       open at ss_cold, which puts a 22 to 46 MHz pole inside the loop.
     - See C-2. The feedback switch is 32/96 um in its own switched wells, and the
       feedback network's lowest pole is 3.1 GHz at ss_cold.
     - ``loop`` carries the MDAC's real switches at every corner.
   * - RV-4
     - medium
     - The whole 1 pF of tracking current flows through the summing-node switch, so the
       MDAC sampled 0.5 to 1 ns after the input while the comparators took about 0.1 ns.
     - The summing-node NMOS to VSS reads 43 to 62 ohm, and the comparators' sampling
       NMOS got switched p-wells, because without them their time constant was 0.95 ns
       at ss_cold. The MDAC still sampled 0.12 to 0.21 ns after the comparators, so P1EB
       now rises one driver stage after P1E falls.
     - ``convert`` fits both sampling instants on the near-Nyquist sine and prints the
       skew (row sampling_skew, 0.1 ns). Convert's sine runs without comparator
       mismatch seeds.
   * - RV-5
     - low
     - The gain bench read conversions 3 and 4 after release, alternated +-70 mV, and never
       applied the input CM range. The correction loop's comment gave a gain of 0.5.
       Coff's bottom plate was on the floating gate node.
     - ``gain`` reads two unrelated inputs in every decision segment after four wake
       conversions, with the input CM at +25 mV and then -25 mV. The comment says 1.0.
       Coff is turned, and the layout puts its bottom plate on IN.
     - ``gain`` at every corner. The extracted ring amplifier in every bench.
   * - RV-6
     - high
     - The settled residue remembered 3.1 % of the previous input at ss_hot.
     - The summing node came back slowly through its mid-rail switch and the auto-zeroed
       gate followed it. The summing nodes now reset to VSS through an NMOS with full
       gate drive.
     - ``gain`` fits its fourteen unrelated inputs with and without a memory term and
       prints the worst deviation (row memory, 1.2 mV) and the memory coefficient.
       ``memory`` (22 inputs, outside CI) does the same on the residue path.
   * - RV-7
     - high
     - A moving input during P1 left the residue off by up to 127 mV at tt when it
       settled 5 ns before the edge, and the sine's residues were off by up to 15 mV.
     - Stronger auto-zero switch (2/4 um) and input stage. Not enough: the sine's
       residues still miss their fit.
     - ``acquire`` steps the input at two leads before the edge at every corner (rows
       acquisition_time, 12 ns, and acquisition_error, 1.2 mV).
       ``convert`` prints the sine's worst deviation from the ramp's fit at the best-fit
       sampling instant at every corner (row sine_accuracy, 1.2 mV).
   * - RV-8
     - high
     - The correction integrator, an inverter self-biased at its trip point, drew 0.30 uA
       at ss_cold and drove the correction capacitors in P2, so 56 % of the correction was
       still missing at the 18 ns read and the output CM moved by about 10 mV after it.
     - The correction capacitors hold the integrator's output through P1 and step to VCM
       at the start of P2, and the sense capacitors integrate the output CM in P2. The
       integrator is an NMOS pair against VCM whose tail, set by a res_high_po reference,
       is 3.8 uA or more at every corner. A settle run with the old correction held still
       put 0.47 of the 2.39 % at ss_cold on it, so settling still misses there from the
       ring amplifier's own creep.
     - ``correction`` at every corner (rows correction_gain, 0.3 to 1.2, and
       correction_settling, 0.25 %). ``cmloop`` outside CI. settle, gain, wake and the
       crossed corners rerun at ss_cold (design notes, section Common-mode correction and
       the whole stage).
   * - RV-9
     - medium
     - RESET_N reached only the logic. In reset with PD low, or after PD release with CLK
       stopped, no phase was asserted and the ring amplifiers' gates floated with their
       input inverters conducting: 0.93 mA at tt and 1.2 mA at ff_hot for the stage.
     - The logic's AWAKE output, high once the release is through its synchronizer, holds
       the analog in power-down until then, and reset stops CLK at the macro input as PD
       does.
     - ``reset`` at ff_hot (row reset_current, 5 uA), in reset with CLK running and after
       PD release with CLK stopped. ``wake`` at every corner.
   * - RV-10
     - high
     - The benches' next stage returned its summing nodes to VCM through a CMOS switch
       (7.5 kOhm at ss_cold) and kept fixed bodies on its input switches. At ss_cold its
       1 pF charged through that switch for tens of ns into every P2, and the held residue
       followed it (settle 2.21 % at 18 ns). The ss_cold attempts before it, and RV-8, aimed
       at causes that were not there.
     - The next stage is built from the stage's own cells (MDAC with its well ties and
       summing-node NMOS, six comparator front ends, ladder), with only its phases made from
       AMP. Its well ties showed a slow tail, so every MDAC well tie now has the two devices
       that finish the well's swing (design notes, section The stage on its real load).
     - Every bench on the new load, in CI: settle, loop, gain, wake, convert, acquire,
       mismatch (now at ss_cold too) and the model benches at every corner. ``make crossed``
       outside CI.
   * - RV-11
     - medium
     - sine_accuracy missed at ss_hot (3.89 mV against 1.2 mV) on a linear term. The
       auto-zeroed gate follows the moving summing node through Coff, and the auto-zero loop
       lags, so the stage's gain at the sine's frequency differs from its gain on a ramp.
     - The autozero bench shows the term on the new load: -9.30e-4 per volt in phase at
       10.94 MHz at ss_hot and -3.01e-4 at tt. With each AZ switch shorted it falls to
       -2.72e-4, so the AZ switch is about 70 % of the loop's resistance. Two changes were
       tried and neither kept (design notes, section Residue amplifier): a 6/12 um AZ switch
       (ss_hot 2.11 mV, but settling at ss_cold 0.340 to 0.441 %) and that switch with 32 um
       summing-node switches (ss_hot 1.03 mV, but tt 2.24 mV). The row stays pending.
       convert prints the sine's own fitted gain beside the row.
     - ``convert`` at every corner (row sine_accuracy, figure sine_gain_error_pct).
       ``autozero`` at every corner, for the record.
   * - RV-12
     - medium
     - The model's settling table read the held residue 55 ns into P2, while at ss_cold it
       still moved by 1.2 to 1.4 mV after that, and its block run used the stale next stage
       of RV-10. The model also took its sampling instant from a still input, so on a
       near-Nyquist sine its residues were up to 6 mV off the transistors'.
     - model_parameters holds each held conversion for 110 ns and reads it 125 ns into P2,
       five of the slowest time constant at ss_cold on the new load (23 to 26 ns), and prints
       how far the held value moved before the read. The sampling delay and a curvature term
       for the auto-zero lag come from four conversions of a 12.43 MHz sine in the block run.
       model_match adds six conversions of a 10.94 MHz sine beside the ramp.
     - ``model_sndr`` at every corner (rows sndr, sndr_typical and model_sine_agreement, own,
       3 mV), ``model_match`` at tt (row model_agreement).
   * - RV-13
     - high
     - Input switches' mid-rail hole: sine 48.5 dB at ss_cold, unseen by the model.
     - Bootstrapped NMOS gates, shared with comparators; model term for level-dependent delay.
     - ``convert`` (row sndr_transistors), ``model_sndr``, every corner.
   * - RV-14
     - high
     - After a power-up in power-down VDZN and VDZP sat at VSS and VDD: 13.3 conversions to wake
       at ss_cold.
     - Power-down holds VDZN at VDD and VDZP at VSS.
     - ``wake_powerup``, every corner (own row).
