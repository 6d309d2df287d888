# pilot-ring

pilot-ring is a hard macro on SKY130 1.8 V devices: the first 2.5-bit stage of a 25 MS/s
pipelined ADC for the burst-mode receive path of a passive-optical-network terminal. It samples
a 1.2 Vpp differential input, resolves it into seven levels with six comparators, and amplifies
the residue by 4 with a pseudo-differential ring amplifier. The ring amplifier's current-starved
middle stage is released through an RC network on its control gates during amplification (the
dynamic deadzone), so each residue starts with a small deadzone and high bandwidth and ends with
a stable output stage. The stage sleeps between bursts and wakes within four conversions.

```
            +--------------------- MDAC (both halves) -------------------+
 INP/INN -->| CMOS sampling switches -> 8 MIM units a side -> summing     |--> OUTP/OUTN
    |       | reference switches (D1..D6, frozen in P2)   nodes -> ring   |    (next stage)
    |       | output CM correction (switched-capacitor integrator) amps   |
    |       +-------------^---------------------------------------^-------+
    |                     | D1..D6                                | control gates, RC, bias
    +--> 6 comparators (SC front end + StrongARM) <- reference ladder <- VREFP/VREFN
 CLK, PD, RESET_N -> clock gate and PD buffers -> control logic (SystemVerilog) -> phase drivers
```

The design is described in doc/: the residue amplifier (doc/residue_amplifier.rst), the
sub-ADC (doc/sub_adc.rst), the control logic and clock driver (doc/control.rst), the crossed
corners (doc/corners.rst), the active power by block (doc/power.rst), the findings of the design
review (doc/design_review.rst) and every design failure met so far (doc/design_notes.rst).

## Results

The figures below come from the full `signoff run` of the CI run of 2026-12-21 on commit f4c49d5
(the design as committed here), each at the row's corners. The ring amplifiers are extracted from
their layout (capacitance only) in every bench, and every other block is a schematic. Settle,
settle40, mismatch, acquire and gain hold the residue path with its decisions driven by the bench
(benches/residue_stage.spice), and convert and wake hold the whole stage with its logic in
d_cosim. The threshold figures are the lowest mean - 3 sigma and the highest mean + 3 sigma over
the six slices with 30 mismatch samples, and the mismatch rows give the worst of 3 fixed-seed
samples. Values marked * miss their row and stand in `signoff/pending`. Rows marked own are the
project's own. At ss_cold the wake bench found no residue within 0.2 % of its held value, so it
printed no figure there.

| Row (figure) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling (settle.error_pct) | <= 0.2 % | 0.0158 | 2.39 * | 0.0202 | 0.00349 |
| stability (settle.ringing_pct) | <= 0.2 % | 9.3e-05 | 0.647 * | 0.00107 | 0.000187 |
| gain (gain.error_pct) | +-1.5 % | -0.44 | -0.59 | -0.31 | -0.62 |
| threshold_1..6, mean +- 3 sigma, 30 samples | +-50 mV | -26.7 to 27.3 | -25.2 to 23.9 | -25.3 to 26.1 | -30.2 to 31.4 |
| wake (wake.cycles) | <= 4 cycles | 1.28 | none * | 2.29 | 1.28 |
| function_typical, function (convert.bad_conversions) | 0 | 0 | 0 | 0 | 0 |
| active_power (convert.power_mw) | <= 1.5 mW | 1.33 |  |  |  |
| powerdown_current (wake.pd_current_ua) | <= 5 uA |  |  |  | 1.30 |
| noise, stretch (noise.input_uv, estimate from .noise) | <= 120 uV | 217 * | 235 * | 195 * | 232 * |
| settling_40msps, stretch (settle40.error_pct) | <= 0.2 % | 0.122 |  |  |  |
| logic_reset (logic.unknown_outputs) | 0 | 0 |  |  |  |
| handover, own (clock.p2_after_next_ns) | >= 1 ns | 1.73 | 2.13 | 2.19 | 1.47 |
| loop_margin, own (loop.phase_margin_deg) | >= 45 deg | 88.3 | 63.8 | 82.7 | 88.0 |
| memory, own (gain.deviation_mv) | <= 1.2 mV | 0.204 | 3.37 * | 0.824 | 0.088 |
| sine_accuracy, own (convert.sine_error_mv) | <= 1.2 mV | 0.518 | 10.8 * | 3.94 * | 0.584 |
| sampling_skew, own (convert.skew_ns) | +-0.1 ns | -0.02 | -0.05 | -0.03 | -0.03 |
| acquisition_time, own (acquire.acquisition_ns) | <= 12 ns | 9.61 | 11.88 | 11.94 | 9.43 |
| acquisition_error, own (acquire.error_mv) | <= 1.2 mV | 0.053 | 0.431 | 0.136 | 0.016 |
| settling_mismatch, own (mismatch.error_pct), 3 samples | <= 0.2 % | 0.105 |  | 0.170 |  |
| gain_mismatch, own (mismatch.gain_error_pct), 3 samples | +-1.5 % | -0.59 |  | -0.68 |  |
| sndr, model_agreement, logic_bench | | not built (model) | | | |
| logic_routing and the four slack rows | | not built (flow) | | | |

The logic runs in d_cosim, which draws no current, so the power figures hold the analog blocks and
the clock driver only. The logic's own power and leakage wait for its OpenROAD flow. The power-down
figure is the worse of CLK running and CLK stopped.

Rows not met, and parts not built yet, stand in `signoff/pending`, which CI prints.

![Residue and control gates through P2](doc/settle_tt.png)

scripts/plot_settle.py drew the plot from a `signoff sim` settle run at tt of 2026-12-21 on the
design of commit 7c99239, with the ring amplifiers extracted (`make plot` renews it from a fresh
run).

The ring amplifier half as drawn (layout/ring_amplifier.tcl, `make layout`; 80.1 x 22.7 um, LVS
matched, no DRC error in the kit's KLayout deck or Magic's full rules; picture by
layout/plot_layout.py):

![Ring amplifier layout](doc/ring_amplifier_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VREFP, VREFN, VCM | input | 1.2, 0.6 and 0.9 V from the bench's reference |
| INP, INN | input | signal, CM within VCM +-25 mV, +-0.6 V differential full scale; see the acquisition note below |
| OUTP, OUTN | output | residue, valid 18 ns after P2 rises (about 19 ns after AMP rises) until P2 falls, 1.6 to 2.4 ns after AMP falls |
| CLK | input | 8 times the sample rate (200 MHz at 25 MS/s); may run or stop in power-down |
| RESET_N | input | asynchronous reset, active low: it holds the logic, stops CLK at the macro input and keeps the analog in power-down until the release has passed the logic's synchronizer |
| PD | input | power-down request, asynchronous |
| CODE2..CODE0 | output | decision of the last conversion plus 3, changes on the CLK edge that starts tick 5 |
| READY | output | high from the third CODE after reset or power-down release |
| AMP | output | high while the stage amplifies, for the next stage's sampling network, which must take its sample within 1 ns of AMP's fall |

No sample-and-hold stands ahead of the stage, so the input moves during all of P1, and the
stage's summing nodes and auto-zeroed gates must absorb a moving input's kick before the
sampling edge. The acquire bench (benches/acquire.sp) steps the input by 1.125 V at two leads
before the clock edge that ends P1 and compares each residue with that of an input still for all
of P1. In the CI run above an input that has settled 11.94 ns before that edge gives a residue
within 1.2 mV of its settled value at every corner (row acquisition_time, 12 ns). At tt and ff_hot
the shorter lead tested (9.61 and 9.43 ns) holds as well, so the acquisition time there is shorter
still. The near-Nyquist sine still misses its fit at ss_hot and ss_cold (row sine_accuracy).

## Using it

The project needs these tools on the path, as the `chip` machines provide them: `signoff`
(the project's sign-off command), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic (for
the layout), GNU make and Python 3.11 with pip. The SKY130 PDK is read from `$PDK_ROOT`. Python packages (numpy,
pytest, matplotlib) are installed by the make targets.

On a fresh machine, from the project's root:

```
make convert     # the stage's main job: the whole stage converting at tt
make test        # the tests: pytest, then signoff run on each configuration in signoff/
```

`make convert CORNER=ss_cold` runs another corner, `make layout` builds the ring amplifier's GDS
under build/gds/, `make crossed` runs each block's shortest bench at the crossed corners of
sweeps/crossed.toml, and `make threshold-shift` runs the threshold bench's nominal run at each
corner, the only run that also measures the comparators' common-mode shift. Three benches too
long for CI, the memory bench (22 unrelated inputs on the residue path), the correction-loop bench
and the power bench (each block on its own supply), run from sweeps/long.toml with
`signoff sim sweeps/long.toml BENCH --corner NAME`.

signoff is the project's sign-off. `signoff run signoff/pilot_ring.toml` judges every row of the
specification at its corners and prints one verdict on its last line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## CI

`.ci/run` installs what the project uses, runs `make test` and prints the wall time and the CPU
time (user and system) of everything that it ran. `make test` runs pytest and then `signoff run` on
each configuration, the two configurations side by side. In the CI run of 2026-12-21 on commit
f4c49d5, `make test` took 1,516 s (25 minutes) on 8 cores and 180 CPU minutes, against the 30
minutes and 200 CPU minutes that CI aims at. A machine with 2 cores would need about 90 minutes,
within CI's hard limit of 120. Bench time-outs allow about twice the longest run measured.

### CI time

The table gives the minutes of each bench's runs in that CI run, from each run folder's first and
last file, with eight runs sharing 8 cores, so they stand close to CPU time.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| convert | 4 | 50.0 | 13.3 |
| threshold | 120 | 28.9 | 0.4 |
| gain | 4 | 25.7 | 6.7 |
| settle | 4 | 23.7 | 6.4 |
| mismatch | 6 | 21.2 | 4.1 |
| wake | 4 | 13.1 | 3.5 |
| acquire | 4 | 10.2 | 2.9 |
| settle40 | 1 | 4.8 | 4.8 |
| clock, loop, noise, logic | 12 | 4.6 | 0.8 |

Against the CI run of commit 8b1473d (50 minutes, about 363 run-minutes), four changes brought CI
within its aim (doc/design_notes.rst, section CI time). ngspice cuts its truncation-error tolerance
(trtol) from 7 to 1 in any circuit with an XSPICE device, and the decks now set it back with
`xtrtol`: to 7 in the residue-path benches at `reltol=1e-4`, where the figures moved by under 0.5 %
of themselves, and to 3 in convert and 2 in gain at the default tolerance, where the figures moved
by less than 0.07 mV. The step may grow to 1 ns in the held phases and in power-down. The gain
bench holds the residue path with the reference ladder, as settle does, instead of the whole stage.
The threshold bench bisects to 2 mV in five trials and only at VCM in a mismatch sample, and the
mismatch rows run three samples.
