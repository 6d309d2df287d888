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
block simulations give -0.156 ns^2 at tt and -0.415 ns^2 at ss_cold (Figures), which add 0.095 %
and 0.25 % of the input to the residue, or 0.024 % and 0.063 % of the stage gain. The part of the
lag in quadrature is a delay and sits in ``sample_delay_ns``.

The delay term carries the sampling switches. The MDAC samples through CMOS pairs, and where
both devices are weak (ss_cold) a pair's on-resistance peaks near mid-rail, so each side tracks
with a delay that depends on its own level. The two sides move in opposite directions, so the
odd part of that dependence cancels and the differential sampling instant lies
``sample_delay_ns + delay_square_ns_v2 vs^2`` before the edge. With no input both sides sit at
VCM, close to the peak, so the delay is longest there and delay_square_ns_v2 comes out negative.
On a moving input the extra delay takes gain delay_square_ns_v2 vs^2 times the slope off the
residue, an error that is odd in the input and grows with frequency. The model takes the slope
from the values that it already reads, by the one-sided three-point difference at t, t - 2 ns
and t - 4 ns. For example, the -0.348 ns/V^2 of ss_cold moves the instant of a 0.58 V peak by
0.117 ns, and on the 12.43 MHz sine of model_sndr it moves the residue by up to 8.2 mV. At tt
the term is -0.012 ns/V^2, about 0.3 mV. The decisions come through the comparators' own
switches, so they are still taken on vs.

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

- benches/model_stage.sp, one transient of the residue path with the decisions forced by the
  bench (benches/model_residue_stage.spice, with the logic, the clock driver, the bias, the
  ladder, the correction and the six comparators, loaded by the next stage's sampling network).
  It starts from power-down and gives four conversions at zero input for the wake terms, eleven
  conversions with unrelated inputs in every segment, five of them with P2 held 110 ns longer,
  an input step that ends 10 ns before the edge that ends P1, and six conversions of the
  model_sndr sine (12.43 MHz, 0.58 V), each at its own phase (0, 60, 120, 180, 240 and 300
  degrees at the edge) and with the decision of the sine's value there.
- benches/threshold.sp, the threshold testbench with no mismatch, cut to its search at VCM.
- benches/noise.sp, the ``.noise`` estimate of the noise row.

The comparators' decisions go nowhere, but their sampling networks load the input and the
phases as in the whole stage, and the phases carry the top level's wire loads. Without them
(benches/residue_stage.spice, which the settle and gain benches use) the input at the pins lags
the source by about 26 ps less than in the whole stage near the sampling edge, and the
sampling instant came out 23 ps late at tt, which read 5.8 mV in model_sine_agreement at tt
against 2.6 mV with the comparators (Figures).

The eleven conversions are fitted with one level per segment, one gain and the memory term
(``residue_fit.fit_levels``). The wake terms are the first four residues less the fit, and
acquisition_per_v is the step conversion's residue less the fit, per volt of step. The thresholds
are the bisected ones, and noise_uv is the noise bench's input_uv.

The settling table is each held residue at 18 ns less its value 125 ns into the held P2. The
slowest part of the held residue decays with a time constant of about 25 ns at ss_cold, so the
read comes five time constants into P2. The bench prints ``held_drift_mv``, the largest change of
a held residue over the 25 ns before that read. An exponential tail leaves about 0.6 times that
change still to come, so the figure shows whether the read is late enough at the corner.

The sampling delay, curvature_ns2 and delay_square_ns_v2 come from the sine conversions
(``residue_fit.fit_moving``). For each delay on a 1 ps grid the other terms of the model give
each residue, the curvature weight and delay_square_ns_v2 are fitted by least squares to what
is left, and the delay with the smallest sum of squares is kept. The three terms move the
residue with the slope (delay), with the value (curvature) and with the square of the value
times the slope (level-dependent delay). On a sine the last is a part in the slope's own phase
plus a third harmonic, and at four phases 90 degrees apart the third harmonic is indistinguishable
from the fundamental, so there the level-dependent delay looks exactly like a constant delay and a
curvature term. When the block run took its sine at 60, 150, 240 and 330 degrees, the fit left
only 0.50 mV at ss_cold without the level-dependent term (Figures), and the model read 59.3 dB
there (CI run of cceab7a, README), although the convert bench's sine lay up to 11.7 mV off its
ramp's fit in the same run. Six phases 60 degrees apart separate the three terms, and the fit
refuses phases that do not. The bench prints
``sine_deviation_mv``, the worst sine conversion left over by the fit, and lists every sine
conversion's deviation in its log. model_sndr and model_match run the same block simulations
and print both figures as well.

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

Two more figures set the model beside the transistors, both without the noise term, because
ngspice's devices are silent in a transient. ``sndr_quiet_db`` is the same record and
calibration with noise_uv set to zero. ``record_sndr_db`` runs the quiet model on the convert
bench's stimulus: three conversions at zero, the nine steps (k + 0.5) 1.2/9 - 0.6 V, a step to
+75.001 mV, each moved 25 ns into the conversion before, then from 538.5 ns a 0.6 V sine at
175/16 MHz, 7 cycles in 16 conversions. The back end's gain is calibrated on the ten steps
(``backend.calibrate_gain``) and the SNDR is taken over the 16 sine conversions
(``spectrum.sndr_db`` with 7 cycles), so it compares directly with the same figure of the whole
stage on that stimulus. With 16 points the figure depends on the quantization pattern and
scatters by several dB. The ideal parameter file gives 60.79 dB, and the corners give 62.0 to
64.7 dB (Figures).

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
got wrong would show as a residue 600 mV off. The bench prints ``max_error_mv`` (row
model_agreement) and ``rms_error_mv``.

The moving input is compared at every corner in model_sndr, which has the block simulations of
the corner at hand. After them it runs the whole stage (benches/model_sndr.sp, built as
model_match's deck) for three conversions at zero and then eight conversions of a 0.58 V sine at
175/16 MHz (10.94 MHz), and runs the quiet model on the same waveform. The sine is switched on
25 ns into the last conversion at zero, in its P2, and its phase moves 157.5 degrees a
conversion, so the eight conversions sample eight phases (5.5 degrees at the first edge, then
163, 320.5, 118, 275.5, 73, 230.5 and 28). At the sampling instant of tt, 1.5 ns after the edge,
every input lies at least 37 mV from a nominal threshold. The block simulations take their sine
at 12.43 MHz, so this one also checks that the curvature and level-dependent terms scale with
frequency. The bench prints ``sine_max_error_mv``, which the row model_sine_agreement holds to
3 mV, and ``sine_rms_error_mv``, with a table of the eight conversions in its log.

Figures
-------

From the CI run of 2026-12-22 on commit b7f39b8 (input NMOS on bootstrapped gates, the deadzone
bias held at its power-down levels, ring amplifiers extracted from their layout, other blocks as
schematics), the model with each corner's parameters beside the whole-stage transient. The CPU
columns are the residue-path transient of the block run and the whole-stage transient of
model_sndr, with eight runs sharing 8 cores.

======= ======= ============= ============== ================= =================
Corner  sndr_db sndr_quiet_db record_sndr_db sine_max_error_mv sine_rms_error_mv
======= ======= ============= ============== ================= =================
tt      58.50   59.64         63.48          2.619             1.693
ss_cold 59.49   60.80         65.52          3.278             1.663
ss_hot  58.73   59.68         63.17          1.024             0.514
ff_hot  58.03   59.11         63.82          0.956             0.476
======= ======= ============= ============== ================= =================

======= =============== ============= ================== ================= ========= =========
Corner  sample_delay_ns curvature_ns2 delay_square_ns_v2 sine_deviation_mv block CPU stage CPU
======= =============== ============= ================== ================= ========= =========
tt      -1.523          -0.027        -0.0006            0.467             355 s     200 s
ss_cold -1.767          -0.542        0.0101             1.227             392 s     181 s
ss_hot  -1.840          -0.536        0.0248             1.344             363 s     206 s
ff_hot  -1.343          -0.169        -0.0055            0.375             321 s     190 s
======= =============== ============= ================== ================= ========= =========

The block run and model_sndr's transient both start in power-down. Before the deadzone bias was
held at its power-down levels (single ``signoff sim`` runs on the design of commit c20313d, which
the CI run of df56dc1 matched) they read sndr_db 58.36, 58.77, 59.02 and 58.08 dB,
sine_max_error_mv 1.557, 3.040, 0.413 and 0.950, curvature_ns2 -0.138, -0.288, -0.337 and -0.149
and delay_square_ns_v2 -0.0040, -0.0452, -0.0089 and -0.0028 at tt, ss_cold, ss_hot and ff_hot,
with the sample delays within 0.01 ns of those above. So the bias's starting level reaches the
fitted sine terms and the sine agreement; which state carries it to the sine's conversions has
not been isolated.

record_sndr_db is the model without noise on convert's stimulus, to be read against convert's
sndr_db on the transistors, which reads 60.8 dB at tt, 64.7 dB at ss_cold, 60.5 dB at ss_hot
and 60.8 dB at ff_hot (convert, same CI run). A 16-conversion record scatters by a few dB
with the back end's quantization alone (ideal parameters read 60.79 dB), so the two agree within
that scatter at every corner. sndr_db is lower than sndr_quiet_db by the noise term, which a
transient of the transistors does not carry.

model_sine_agreement misses at ss_cold by 0.28 mV. There the transistors' residues depend on the
stage's history. On the plain input switches (commit 66ecc24), with eight conversions at zero in
place of three before the sine, in the same deck with the same ss_cold parameters, the largest
difference from the model grew from 7.44 to 11.61 mV, on the steepest samples and without decay
over the eight conversions, so the sampling instant itself seems to depend on a slow state of the
stage at that corner. On the bootstrapped switches the difference is 3.28 mV, and the same test
has not been repeated.

Before the bootstrap (commit 66ecc24, plain input switches) delay_square_ns_v2 read -0.348 ns/V^2
at ss_cold and -0.012 at tt, sndr_db 51.87 dB at ss_cold and 59.82 dB at tt, and
model_sine_agreement 7.441 mV at ss_cold and 2.574 mV at tt.

Two earlier states of the benches show what each change did. With the block run's residue path
without the comparators (commit b23c5d1, the same runs otherwise), model_sine_agreement read
5.785 mV at tt and 9.706 mV at ss_cold, with sample_delay_ns -1.486 and -1.592 ns and
delay_square_ns_v2 -0.0035 and -0.379 ns/V^2, and sndr_db 60.09 and 51.26 dB. That residue-path
transient took 426 s of CPU at tt and 470 s at ss_cold. The block run of commit b464e0b, with four
sine phases and no level-dependent term, took 510 s at ss_cold and read sample_delay_ns -1.589 ns,
curvature_ns2 -2.876 ns^2 and sine_deviation_mv 0.504 there, and 372 s at tt with -1.477 ns,
-0.573 ns^2 and 1.104 mV. The CPU figures come from a machine shared by up to eight runs and
scatter by about 10 %.

model_match at tt on the benches of 66ecc24 reads 0.387 mV largest and 0.136 mV rms over the 33
ramp steps, every decision equal, in 28.8 minutes (702 s of CPU in the block run and 1,002 s in
the whole-stage transient). On the benches of b464e0b, with the six sine conversions still after
the ramp, it read 0.440 mV and 0.276 mV over the ramp and 1.674 mV over the sine, in 26.1
minutes.
