# pilot-ring

pilot-ring is a hard macro on SKY130 1.8 V devices: the first 2.5-bit stage of a 25 MS/s
pipelined ADC for the burst-mode receive path of a passive-optical-network terminal. It samples
a 1.2 Vpp differential input, resolves it into seven levels with six comparators, and amplifies
the residue by 4 with a pseudo-differential ring amplifier. The ring amplifier's current-starved
middle stage is released through an RC network on its control gates during amplification (the
dynamic deadzone), so each residue starts with a small deadzone and high bandwidth and ends with
a stable output stage. The stage sleeps between bursts and wakes within four conversions, from a
short sleep or straight after a power-up.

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

A user of the macro starts with its datasheet (doc/datasheet.rst): ports, timing, operating
conditions, every row at every corner, power, wake, the model and the planted faults. The design
is described in doc/: the residue amplifier (doc/residue_amplifier.rst), the sub-ADC
(doc/sub_adc.rst), the control logic, its OpenROAD flow and the clock driver (doc/control.rst),
the real-number model (doc/model.rst), the crossed corners (doc/corners.rst), the active power by
block (doc/power.rst), the findings of the design review (doc/design_review.rst) and every design
failure met so far (doc/design_notes.rst).

## Results

The figures below come from the full `signoff run` of the CI run of 2026-12-22 on commit b7f39b8
(the design as committed here; the commits after it change documents, and the wake benches'
shared clock and input file),
each at the row's corners. The ring amplifiers are extracted from their layout (capacitance
only) in every bench, and every other block is a schematic. Every bench loads OUTP and OUTN with
the next stage built from the stage's own MDAC and comparator front ends
(benches/next_stage.spice). The sndr and sndr_typical rows are figures of the model, with parameters from block
simulations that model_sndr runs at the corner, sndr_transistors is the same figure from the
whole stage on transistors, and model_agreement and model_sine_agreement compare the model with
the whole stage on transistors. The logic rows come from Icarus (logic)
and from the routed logic after the stock OpenROAD flow (logic_flow). Settle, settle40,
mismatch, acquire and gain hold the residue path with its decisions driven by the bench
(benches/residue_stage.spice), convert, wake, wake_powerup, reset and clock hold the whole stage with its logic
in d_cosim, and correction holds the common-mode correction alone. The threshold figures are the
lowest mean - 3 sigma and the highest mean + 3 sigma over the six slices with 30 mismatch
samples, and the mismatch rows give the range of 3 fixed-seed samples. Values marked * miss
their row and stand in `signoff/pending`. Rows marked own are the project's own.

| Row (figure) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling (settle.error_pct) | <= 0.2 % | 0.00337 | 0.177 | 0.015 | 0.00339 |
| stability (settle.ringing_pct) | <= 0.2 % | 0.000164 | 0.00577 | 0.00229 | 0.000244 |
| gain (gain.error_pct) | +-1.5 % | -0.393 | -0.263 | -0.339 | -0.636 |
| threshold_1..6, mean +- 3 sigma, 30 samples | +-50 mV | -27.4 to 25.3 | -24 to 23.7 | -26.1 to 24.7 | -30.5 to 28.8 |
| wake (wake.cycles) | <= 4 cycles | 1.28 | 1.29 | 1.29 | 1.28 |
| function_typical, function (convert.bad_conversions) | 0 | 0 | 0 | 0 | 0 |
| active_power (convert.power_mw) | <= 1.5 mW | 1.34 |  |  |  |
| powerdown_current (wake.pd_current_ua) | <= 5 uA |  |  |  | 1.6 |
| noise, stretch (noise.input_uv, estimate from .noise) | <= 120 uV | 217 * | 235 * | 195 * | 232 * |
| settling_40msps, stretch (settle40.error_pct) | <= 0.2 % | 0.0416 |  |  |  |
| logic_reset (logic.unknown_outputs) | 0 | 0 |  |  |  |
| handover, own (clock.p2_after_next_ns) | >= 1 ns | 1.63 | 2.02 | 2.07 | 1.38 |
| wake_powerup, own (wake_powerup.cycles) | <= 4 cycles | 1.28 | 1.29 | 2.29 | 1.28 |
| loop_margin, own (loop.phase_margin_deg) | >= 45 deg | 79.7 | 79 | 73.3 | 83.8 |
| memory, own (gain.deviation_mv) | <= 1.2 mV | 0.069 | 0.792 | 0.266 | 0.254 |
| sine_accuracy, own (convert.sine_error_mv) | <= 1.2 mV | 0.831 | 1.84 * | 1.99 * | 1.52 * |
| sampling_skew, own (convert.skew_ns) | +-0.1 ns | 0 | 0 | -0.01 | -0.02 |
| acquisition_time, own (acquire.acquisition_ns) | <= 12 ns | 9.63 | 9.89 | 9.96 | 9.45 |
| acquisition_error, own (acquire.error_mv) | <= 1.2 mV | 0.137 | 0.197 | 0.143 | 0.15 |
| settling_mismatch, own (mismatch.error_pct), 3 samples | <= 0.2 % | 0.00636 to 0.0535 | 0.214 to 2.39 * | 0.0129 to 0.107 |  |
| gain_mismatch, own (mismatch.gain_error_pct), 3 samples | +-1.5 % | -0.528 to -0.353 | -2.29 to -0.465 * | -0.57 to -0.352 |  |
| correction_gain, own (correction.loop_gain) | 0.3 to 1.2 | 0.919 | 0.882 | 0.684 | 0.876 |
| correction_settling, own (correction.missing_pct) | <= 0.25 % | 0 | 0.0014 | 0 | 0 |
| reset_current, own (reset.current_ua) | <= 5 uA |  |  |  | 1.55 |
| sndr (model_sndr.sndr_db), model | >= 56 dB | 58.5 | 59.5 | 58.7 | 58 |
| sndr_typical, own (model_sndr.sndr_db), model | >= 56 dB | 58.5 |  |  |  |
| sndr_transistors, own (convert.sndr_db) | >= 56 dB | 60.8 | 64.7 | 60.5 | 60.8 |
| model_agreement (model_match.max_error_mv) | <= 3 mV | 0.139 |  |  |  |
| model_sine_agreement, own (model_sndr.sine_max_error_mv) | <= 3 mV | 2.62 | 3.28 * | 1.02 | 0.956 |
| logic_bench (logic.failures) | 0 | 0 |  |  |  |
| logic_routing (logic_flow.violations) | 0 | 0 |  |  |  |
| logic_setup_slow, logic_hold_slow (ns, ss 1.60 V 100 C, 5 % derate) | >= 0 | 0.724, 0.36 |  |  |  |
| logic_setup_fast, logic_hold_fast (ns, ff 1.95 V -40 C, 5 % derate) | >= 0 | 2.08, 0.194 |  |  |  |

sndr_transistors is the sndr row on transistors: the whole stage converts convert's 16
conversions of a full-scale 10.94 MHz sine, and each residue as the next stage holds it goes
through an ideal 8-bit back end over +-Vref, with the gain from a foreground calibration on the
bench's ramp. The MDAC's input NMOS and the comparators' input NMOS take their gates from a
bootstrap in each half (Residue amplifier, section MDAC switches), so the sampling switches'
on-resistance varies little with the input level at ss_cold. On model_sndr's 12.43 MHz, 0.58 V
sine the long sine_phases bench reads 61.5, 58.0, 63.0 and 60.1 dB on transistors at tt,
ss_cold, ss_hot and ff_hot (`signoff sim sweeps/long.toml sine_phases` on the design of commit
df56dc1, before the deadzone bias's power-down clamps; not run since). The model without its noise term
reads 63.5, 65.5, 63.2 and 63.8 dB on convert's own record at tt, ss_cold, ss_hot and ff_hot
(model_sndr, same CI run; Real-number model, section Figures). Its sndr row is lower, 58.0 to
59.5 dB, because it carries the noise estimate from .noise, which a transient of the transistors
does not.

The logic runs in d_cosim, which draws no current, so the power figures hold the analog blocks and
the clock driver only. The routed logic draws 143 uW at tt and 200 MHz (logic_flow, gate-level
activity of the routed netlist, same CI run), so the stage with its logic draws 1.481 mW against
the 1.5 mW row. The logic leaks 0.48 uA at ff, 1.95 V and 100 C (the kit's nearest view to the
fast corner at 85 C), so power-down comes to 2.08 uA with the logic against the 5 uA row. The
power-down figure is the worse of CLK running and CLK stopped, and the reset figure the worse of
reset with CLK running and PD released with CLK stopped. The next stage has a supply and
references of its own in every bench that reads power, so none of its current is counted.

Rows not met, and parts not built yet, stand in `signoff/pending`, which CI prints.

![Settling error through P2 at every corner, and the control gates at tt](doc/datasheet_settle.png)

scripts/datasheet.py drew the plot, and the datasheet's other plots and row table, from the CI
run of commit b7f39b8 (`make datasheet SIGNOFF_RUN=FOLDER RUN_LABEL=NAME` renews them from the
folder of any full `signoff run`, by default build/signoff/pilot_ring after `make test`).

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
of P1. In the CI run above an input that has settled 9.96 ns before that edge gives a residue
within 1.2 mV of its settled value at every corner (row acquisition_time, 12 ns): the shorter
lead tested holds at every corner, 9.63, 9.89, 9.96 and 9.45 ns at tt, ss_cold, ss_hot and
ff_hot, so the acquisition time is that or shorter. The near-Nyquist sine still misses its fit at
ss_cold, ss_hot and ff_hot (row sine_accuracy).

## Using it

The project needs these tools on the path, as the `chip` machines provide them: `signoff`
(the project's sign-off command), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic (for
the layout), the OpenROAD flow scripts with OpenROAD, OpenSTA, Yosys and KLayout (for the
logic's flow), GNU make and Python 3.11 with pip. The SKY130 PDK is read from `$PDK_ROOT` and the
flow scripts from `$FLOW_HOME`. Python packages (numpy,
pytest, matplotlib) are installed by the make targets.

On a fresh machine, from the project's root:

```
make convert     # the stage's main job: the whole stage converting at tt
make test        # the tests: pytest, then signoff run on each configuration in signoff/
```

`make convert CORNER=ss_cold` runs another corner, `make layout` builds the ring amplifier's GDS
under build/gds/, `make crossed` runs each block's shortest bench at the crossed corners of
sweeps/crossed.toml, and `make threshold-shift` runs the threshold bench's nominal run at each
corner, the only run that also measures the comparators' common-mode shift. Four benches too
long for CI, the memory bench (22 unrelated inputs on the residue path), the correction-loop bench,
the power bench (each block on its own supply) and the sine_phases bench (model_sndr's sine on
transistors at 16 phases), run from sweeps/long.toml with
`signoff sim sweeps/long.toml BENCH --corner NAME`. `make logic-flow` runs the control logic
through the stock OpenROAD flow into build/flow, and `signoff sim signoff/pilot_ring.toml
model_parameters --corner NAME` writes the model's parameter file for a corner (Real-number model).

signoff is the project's sign-off. `signoff run signoff/pilot_ring.toml` judges every row of the
specification at its corners and prints one verdict on its last line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## CI

`.ci/run` installs what the project uses, runs `make test` and prints the wall time and the CPU
time (user and system) of everything that it ran. `make test` runs pytest and then `signoff run` on
each configuration, the two configurations side by side.

CI meets its aim without the room that a loaded machine needs. The CI run of 2026-12-22 on
commit b7f39b8 took 30 minutes of wall time on 8 cores (1803 s), against the 30 minutes that CI
aims at, and 186 minutes of CPU time (user and system, as `.ci/run` prints it), against 200.
pytest passed 164 tests. The CI run of commit df56dc1 took 73 minutes and 473 CPU minutes on
another machine. Most of that difference is the machine: model_sndr, whose decks this commit left
alone, took 38.5 minutes in all here against 97.9 there. A machine with 2 cores would need at
least 93 minutes (186 CPU minutes over two cores), and a loaded one a third more, past CI's hard
limit of 120 minutes, so the benches must still be made shorter. Bench time-outs allow about
twice the longest run of the CI run of df56dc1.

### CI time

The table gives the minutes of each bench's runs in the CI run of commit b7f39b8, from each run
folder's first and last file, with eight runs sharing 8 cores, so they stand above CPU time where
a bench runs more than one simulation at once or waits for a core.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| model_sndr | 4 | 38.5 | 10.0 |
| convert | 4 | 29.9 | 8.2 |
| mismatch | 9 | 19.3 | 2.5 |
| model_match | 1 | 15.5 | 15.5 |
| threshold | 120 | 13.8 | 0.1 |
| gain | 4 | 11.2 | 2.9 |
| settle | 4 | 9.9 | 2.6 |
| wake | 4 | 8.4 | 2.4 |
| wake_powerup | 4 | 8.0 | 2.3 |
| acquire | 4 | 6.5 | 1.7 |
| clock | 4 | 5.9 | 1.8 |
| settle40 | 1 | 3.1 | 3.1 |
| loop, logic_flow, reset, correction, noise, logic | 15 | 3.5 | 1.5 |
| faults: mdac_unit_size, undelayed_p2, unreset_code | 3 checks | 7.7 of wall time in all | |

Against the CI run of commit 8b1473d (50 minutes, about 363 run-minutes), four changes brought CI
within its aim (doc/design_notes.rst, section CI time). ngspice cuts its truncation-error tolerance
(trtol) from 7 to 1 in any circuit with an XSPICE device, and the decks now set it back with
`xtrtol`: to 7 in the residue-path benches at `reltol=1e-4`, where the figures moved by under 0.5 %
of themselves, and to 3 in convert and 2 in gain at the default tolerance, where the figures moved
by less than 0.07 mV. The step may grow to 1 ns in the held phases and in power-down. The gain
bench holds the residue path with the reference ladder, as settle does, instead of the whole stage.
The threshold bench bisects to 2 mV in five trials and only at VCM in a mismatch sample, and the
mismatch rows run three samples.
