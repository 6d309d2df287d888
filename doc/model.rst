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
             + settling error(residue step) + wake_k

where the residue step is the settled residue less the previous conversion's settled residue, and
wake_k applies to the first four conversions after every release of PD or RESET_N. In reset or
power-down the residue is 0.0 and the decisions are 0, and the previous input and residue count as
zero after each release. Note that the noise is the input-referred estimate from ``.noise``
(sampling kT/C, auto-zero and amplification), not a simulated noise.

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
points, and adds an update on the 1 ps grid at each sampling instant and 10 ns before it, so the
model reads the waveform's own value there. A 1,032-conversion sine with points every 0.1 ns runs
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
  every segment, five of them with P2 held 40 ns longer, an input step that ends 10 ns before
  the edge that ends P1, and a 25 mV/ns ramp through all of P1.
- benches/threshold.sp, the threshold testbench with no mismatch, cut to its search at VCM.
- benches/noise.sp, the ``.noise`` estimate of the noise row.

The eleven conversions are fitted with one level per segment, one gain and the memory term
(``residue_fit.fit_levels``). The wake terms are the first four residues less the fit, the
settling table is each held residue at 18 ns less its value 55 ns into the held P2, the sampling
delay is where the ramp's residue puts the input, and acquisition_per_v is the step conversion's
residue less the fit, per volt of step. The thresholds are the bisected ones, and noise_uv is the
noise bench's input_uv. The whole run takes 1.5 to 2 CPU minutes a corner.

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

Figures
-------

From the CI run of 2026-12-21 on commit db2b33b, the model with each corner's parameters:

========== =========== ================ ===================================================
Corner     sndr_db     enob             Note
========== =========== ================ ===================================================
tt         60.1        9.69
ss_cold    54.2        8.71             misses 56 dB, the residue does not settle
ss_hot     60.3        9.72
ff_hot     59.4        9.57
========== =========== ================ ===================================================

model_match in the same run: the largest difference over the 33 steps is 0.477 mV and the rms
0.279 mV, with every decision equal. The difference grows along the ramp (datasheet, plots),
because the whole stage's gain is about 0.1 % below the residue path's.

The model does not carry every error of a moving input. The model_match ramp is still through
P1, and on the convert bench's near-Nyquist sine the transistors show an error that the model's
sampling delay and acquisition term do not reproduce: about 0.7 mV rms of residue at ss_hot and
4.6 to 5.9 mV at ss_cold (Design notes, Real-number model). The model's SNDR is therefore
optimistic by about 1 dB at ss_hot and about 4 dB at ss_cold.

