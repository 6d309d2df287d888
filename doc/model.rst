Real-number model
=================

The model (rtl/model/pilot_ring_model.sv) is the stage in SystemVerilog with real numbers, built
around the unchanged control logic, so CODE, READY, AMP and AWAKE come from the real RTL. It runs
in Icarus Verilog 13 (``iverilog -g2012``). Every figure it uses comes from a parameter file that
block simulations write at one corner, and the model only supplies the ideal structure: six
thresholds, seven segments and a residue read 18 ns into P2.

Each conversion is computed on the CLK edge that ends tick 2, where the logic drops its sample
request. The model reads vin at the sampling instant (that edge less ``sample_delay_ns``) and adds
a Gaussian draw of ``noise_uv`` rms from a seeded generator. The sum (vs) gives the thermometer
decisions and D. The residue, which appears at the start of P2, is

::

   residue = gain vs + level[D] + memory vs_previous + acquisition_per_v (vs - vin(t - 10 ns))
             + curvature_ns2 (vin(t) - 2 vin(t - 2 ns) + vin(t - 4 ns)) / (2 ns)^2
             - gain delay_square_ns_v2 vs^2 (3 vin(t) - 4 vin(t - 2 ns) + vin(t - 4 ns)) / (4 ns)
             + settling error(residue step) + wake_k

where t is the sampling instant, the residue step is the settled residue less the previous
conversion's settled residue, and wake_k applies to the first four conversions after every release
of PD or RESET_N.

The curvature term carries the auto-zero loop's lag on a moving input. The loop follows the input
through Coff with a lag, and the part of its error that is in phase with the input grows as the
square of the frequency, which is what a term in the input's second derivative gives. On a sine of
frequency f the term is close to -curvature_ns2 (2 pi f)^2 vin, a gain change that a still input
or a ramp never shows. At the 12.43 MHz of model_sndr, (2 pi f)^2 is 6.10e-3 per ns^2. The
block simulations give -0.353 ns^2 at tt and -3.14 ns^2 at ss_cold (Figures), which add 0.22 %
and 1.9 % of the input to the residue, or 0.054 % and 0.48 % of the stage gain. The part of the
lag in quadrature is a delay and sits in ``sample_delay_ns``.

The delay term carries the sampling switches. The MDAC samples through CMOS pairs, and where
both devices are weak (ss_cold) a pair's on-resistance peaks near mid-rail, so each side tracks
with a delay that depends on its own level. The two sides move in opposite directions, so the
odd part of that dependence cancels and the differential sampling instant lies
``sample_delay_ns + delay_square_ns_v2 vs^2`` before the edge. On a moving input the extra
delay takes gain delay_square_ns_v2 vs^2 times the slope off the residue, an error that is odd in
the input and grows with frequency. The model takes the slope from the values that it already
reads, by the one-sided three-point difference at t, t - 2 ns and t - 4 ns. As an example,
0.5 ns/V^2 on the 0.58 V, 12.43 MHz sine of model_sndr moves the instant by up to 0.17 ns and
the residue by up to 11.7 mV. The decisions come through the comparators' own switches, so they
are still taken on vs.

In reset or power-down the residue is 0.0 and the decisions are 0, and the previous input and
residue count as zero after each release. Note that the noise is the input-referred estimate from
``.noise`` (sampling kT/C, auto-zero and amplification), not a simulated noise.

Parameter file
--------------

One ``name value`` pair a line, ``#`` starting a comment line. Every name must be there exactly
once, and the model stops with ``$fatal`` on a missing, repeated, unknown or garbled entry.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - gain
     - residue volts per differential input volt (about 4)
   * - level_1 .. level_7
     - intercept of each segment's residue line for D = -3 .. +3, ideally -0.6 D V
   * - memory
     - residue per volt of the previous conversion's input
   * - sample_delay_ns
     - sampling instant, in ns before the CLK edge that ends tick 2
   * - acquisition_per_v
     - residue error per volt of input change over the 10 ns before the sampling instant
   * - curvature_ns2
     - residue error per V/ns^2 of the input's second difference over the 4 ns before the
       sampling instant
   * - delay_square_ns_v2
     - added sampling delay per V^2 of vs, in ns/V^2 (positive is earlier)
   * - threshold_1_v .. threshold_6_v
     - comparator thresholds with the corner's systematic offsets
   * - settle_points
     - number N of settling points, 3 to 8
   * - settle_step_K_v, settle_error_K_v
     - residue step and the error at the 18 ns read (read less held value), K = 1 .. N
   * - noise_uv
     - input-referred rms noise from ``.noise``
   * - wake_1_v .. wake_4_v
     - residue error of the first four conversions after a release

The settling table may come in any order of step. The model interpolates linearly in the step and
holds the end values beyond the table.

Reading the input
-----------------

A real port carries no slope, so the model reads vin as a staircase, taking the last value given
at or before the instant it needs. A driver that wants a continuous waveform must therefore give
vin at the instants that the model reads. The runner (``run_model`` in python/pilot_ring/model.py,
with benches/model_tb.sv) does this. It takes a list of (time_ns, volts) points, linear between
points, and adds an update on the 1 ps grid at each sampling instant and at 2, 4 and 10 ns before
it, so the model reads the waveform's own value there. A 1,032-conversion sine with points every 0.1 ns runs
in about 3 s. A testbench that sets vin once a conversion, away from the sampling edge, needs none
of this.

The runner uses the timing of the whole-stage benches: CLK rises at 2.5 + 5 k ns, PD falls at
10 ns and RESET_N rises at 20 ns, so conversion n samples on the edge at 47.5 + 40 n ns. It prints
one line a conversion at the end of its P2 (index, vin at the sampling instant, D, CODE, residue)
and raises on a compile error, a ``$fatal``, a garbled line or a short run. A second power-down
can be asked for with ``sleep=(from_ns, until_ns)``.

Block simulations
-----------------

benches/model_parameters.py writes the parameter file at the corner that signoff sets. It runs
three decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the ring amplifiers are the
ones extracted from the layout and every other block is its schematic:

- benches/model_stage.sp, one transient of the residue path (benches/residue_stage.spice, with
  the logic, the clock driver, the bias, the ladder and the correction, loaded by the next stage's
  sampling network) with the decisions forced by the bench. It starts from power-down and gives
  four conversions at zero input for the wake terms, eleven conversions with unrelated inputs in
  every segment, five of them with P2 held 110 ns longer, an input step that ends 10 ns before
  the edge that ends P1, and four conversions of the model_sndr sine (12.43 MHz, 0.58 V), each
  at its own phase (60, 150, 240 and 330 degrees at the edge) and with the decision of the
  sine's value there.
- benches/threshold.sp, the threshold testbench with no mismatch, cut to its search at VCM.
- benches/noise.sp, the ``.noise`` estimate of the noise row.

The eleven conversions are fitted with one level per segment, one gain and the memory term
(``residue_fit.fit_levels``). The wake terms are the first four residues less the fit, and
acquisition_per_v is the step conversion's residue less the fit, per volt of step. The thresholds
are the bisected ones, and noise_uv is the noise bench's input_uv. The whole run took 9 to 10 CPU
minutes a corner on the machine shared by several runs, 8.3 to 8.9 of them in the residue-path
transient (``signoff sim`` runs of 2026-12-21, below).

The settling table is each held residue at 18 ns less its value 125 ns into the held P2. The
slowest part of the held residue decays with a time constant of about 25 ns at ss_cold, so the
read comes five time constants into P2. The bench prints ``held_drift_mv``, the largest change of
a held residue over the 25 ns before that read. An exponential tail leaves about 0.6 times that
change still to come, so the figure shows whether the read is late enough at the corner.

The sampling delay and curvature_ns2 come from the sine conversions (``residue_fit.fit_moving``).
For each delay on a 1 ps grid the other terms of the model give each residue, the curvature
weight is fitted to what is left, and the delay with the smallest sum of squares is kept. Because
the phases lie 90 degrees apart, the delay (which moves the residue with the sine's slope) and the
curvature term (which moves it with the sine's value) do not trade against each other. The bench
prints ``sine_deviation_mv``, the worst sine conversion left over by the fit. model_sndr and
model_match run the same block simulations and print both figures as well.

The input of each sine conversion jumps to its own phase 25 ns into the conversion before, in
P2, where the input switches are open. Through the conversion's own P1 it is the sine itself, so
the auto-zero loop sees the same input as in a coherent sine. The sine is a PWL source with a
point every 0.25 ns, within 30 uV of the true sine, and the fit reads the same points. Finer
points would each cut ngspice's step. For the same reason CLK is written out as a PWL source
with no edges in the holds, so that the holds run at 1 ns steps.

SNDR with an ideal back end
---------------------------

The back end (python/pilot_ring/backend.py) is an ideal 8-bit quantizer over +-0.6 V of residue,
which counts the residues that clip. The output word gives the input as D times the DAC step
referred to the input (0.15 V) plus the quantized residue over the back end's estimate of the
stage gain. The estimate comes from a foreground calibration: a slow full-scale ramp of 256
conversions through the model, whose known input less the DAC steps is fitted on the quantized
residue. We use the fit rather than the parameter file's gain because the file's gain is the slope
at D = 0 alone, and because a back end on silicon only knows its own calibration.

The model_sndr bench (benches/model_sndr.py) runs the block simulations at the corner, the ramp
calibration, and then 509 cycles of a 0.58 V sine (-0.29 dB from full scale, 12.43 MHz) in 1,024
conversions at 25 MS/s, after eight conversions that stay out of the record. It prints
``sndr_db``, and for the record ``enob`` and ``clipped``. An ideal parameter file
(tests/cases/model/ideal.params) gives 61.75 dB, against 61.67 dB for an ideal 10-bit converter at
that amplitude.

Before the block simulations existed, two parameter files written by hand from the figures of the
CI run of 11d1795 (README, Results) showed what to expect. With the settling error taken as
proportional to the residue step, model_sndr read 60.39 dB with tests/cases/model/estimate_tt.params
and 51.21 dB with tests/cases/model/estimate_ss_cold.params (``signoff sim`` at tt and ss_cold,
with these files standing in for the block simulations). At ss_cold the near-Nyquist sine makes
large residue steps in most conversions, and the 2.21 % settling error of the settle bench costs
about 8 dB. In copies of the ss_cold file the sine reached 56.41 dB with a settling error of 1.0 %
and 55.41 dB with 1.2 %, so the SNDR row needs the settling error at ss_cold roughly halved.

Against the transistors
-----------------------

benches/model_match.py runs the block simulations at tt, then the whole stage (the comparators
deciding and the logic in d_cosim) on the 33-step ramp (k + 0.5) 1.2/33 - 0.6 V in one
transient after three conversions at zero, and runs the model on the same input waveform. The
model runs with its noise term set to zero there, because the transient's devices are silent.
Steps 14 and 18 lie 2.3 mV inside the inner thresholds, so a threshold that the block simulation
got wrong would show as a residue 600 mV off.

After the ramp, in the same transient, the input becomes a sine of 0.58 V at 175/16 MHz
(10.94 MHz) for six conversions. It starts 25 ns into the last ramp conversion, and its phase
moves 157.5 degrees a conversion, so the six conversions sample six phases (11.25 degrees at the
first edge, then 168.75, 326.25, 123.75, 281.25 and 78.75). At the sampling instant, 1.5 ns
after the edge at tt, the six inputs lie at least 20 mV from a threshold.
The block simulations take their sine at 12.43 MHz, so this one also checks that the curvature
term scales with the square of the frequency. The bench prints ``sine_max_error_mv``, which the
row model_sine_agreement holds to 3 mV at tt, and ``sine_rms_error_mv``.

Figures
-------

From single ``signoff sim`` runs of 2026-12-21 (the benches of commit
d848876, ring amplifiers extracted from their layout, other blocks as schematics), the model with
each corner's parameters. CPU is the whole model_sndr run.

======= ======= ==== =============== ============= ============= ================= =====
Corner  sndr_db enob sample_delay_ns curvature_ns2 held_drift_mv sine_deviation_mv CPU s
======= ======= ==== =============== ============= ============= ================= =====
tt      58.55   9.43 -1.485          -0.353        -0.0001       0.035             570
ss_cold 57.30   9.23 -1.581          -3.14         -0.013        0.137             543
ss_hot  58.89   9.49 -1.784          -1.18         0.0010        0.132             525
ff_hot  57.71   9.30 -1.318          -0.123        0.0005        0.166             497
======= ======= ==== =============== ============= ============= ================= =====

With the benches of commit 1f8a74d (55 ns read, delay from the ramp) the same runs read
58.16 dB at tt and 57.16 dB at ss_cold, with sampling delays of -1.492 and -1.544 ns. ss_hot and
ff_hot were not run before the change.

model_match at tt, its block simulations from a ``signoff sim`` run of 2026-12-21 on the benches
of d848876 and its whole-stage transient rerun alone from that run's deck, since the run ran out of
the bench's former 30 minutes: over the 33 ramp steps the largest difference is 0.407 mV and the
rms 0.271 mV, and over the six sine conversions 2.661 mV and 1.798 mV, with every decision equal.
The sine's differences follow the sine's slope (+2.66 mV on the steepest rising sample, -2.10 mV
on the steepest falling one), so most of what is left is a sampling instant about 17 ps earlier in
the whole stage than in the residue path. The transient took 1,637 s of CPU.

The model now carries the auto-zero loop's lag on a moving input as the curvature term, and
takes its sampling instant from a near-Nyquist sine. What it still leaves out is what the four
sine conversions of the block run leave over the fit (sine_deviation_mv above), and any part of
the lag that does not grow as the square of the frequency, which model_match's 10.94 MHz sine
checks at tt alone. The convert bench's sine errors quoted in the design notes (Real-number
model) were taken before the term existed and have not been compared with it.
