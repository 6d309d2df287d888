#!/usr/bin/env python3
"""SNDR of the stage's model with an ideal 8-bit back end, and the model against the whole stage
on a near-Nyquist sine, at the corner that signoff sets."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model_parameters import deck, measure, pwl, simulate, sine_waveform
from pilot_ring.backend import VREF, calibrate_gain, combine, effective_bits, quantize
from pilot_ring.conversions import read_conversions
from pilot_ring.model import run_model, sample_edges
from pilot_ring.parameters import read_parameters, write_parameters
from pilot_ring.rawfile import read_raw
from pilot_ring.spectrum import sndr_db

SAMPLE_RATE = 25e6
LENGTH = 1024
CYCLES = 509
AMPLITUDE = 0.58
# conversions left out ahead of each record, past the wake terms and the memory of the release
WAKE = 8
CALIBRATION = 256
GRID_NS = 0.1
SEED = 1

# Whole stage: three conversions at zero, then a 175/16 MHz sine whose phase moves 157.5
# degrees a conversion. At 5.5 degrees on the first edge every sample lies at least 37 mV from
# a nominal threshold 1.5 ns after its edge, where tt samples.
PERIOD_NS = 40.0
FIRST_TICK_NS = 32.5
SETTLE_NS = 18.0
CODE_NS = 15.0
STAGE_WAKE = 3
STAGE_SINE = 8
STAGE_MHZ = 175 / 16
STAGE_PHASE_DEG = 5.5

# The convert bench's stimulus: three conversions at zero, nine ramp steps and a step just
# above the +75 mV threshold, each moved 25 ns into the conversion before, then a full-scale
# sine from 538.5 ns, 7 cycles in its 16 conversions.
RECORD_WAKE = 3
RECORD_STEPS = [(k + 0.5) * 1.2 / 9 - 0.6 for k in range(9)] + [0.075001]
RECORD_SINE = 16
RECORD_CYCLES = 7
RECORD_AMPLITUDE = 0.6
RECORD_SINE_START_NS = 538.5


def ramp(conversions):
    """Slow full-scale ramp over the calibration conversions, flat through the wake."""
    edges = sample_edges(conversions)
    start, end = edges[WAKE] - 20.0, edges[-1] + 20.0
    return [(0.0, -AMPLITUDE), (start, -AMPLITUDE), (end, AMPLITUDE)], edges


def sine(conversions):
    edges = sample_edges(conversions)
    times = np.arange(0.0, edges[-1] + 20.0, GRID_NS)
    volts = AMPLITUDE * np.sin(2 * np.pi * CYCLES / LENGTH * SAMPLE_RATE * times * 1e-9)
    return np.column_stack([times, volts])


def quiet(parameters, folder):
    """A copy of the parameter file with the noise term set to zero."""
    values = read_parameters(Path(parameters))
    values["noise_uv"] = 0.0
    return write_parameters(folder / "quiet.params", values,
                            f"{parameters} with the noise term set to zero")


def record_sndr(parameters, folder, seed=SEED):
    """SNDR of the 1024-conversion sine, with the gain from the ramp calibration.

    Returns the SNDR, the count of clipped residues, the output words and the gain.
    """
    conversions = WAKE + CALIBRATION
    waveform, edges = ramp(conversions)
    converted = run_model(parameters, folder / "calibration", waveform, conversions, seed=seed + 1)[WAKE:]
    known = np.interp(edges[WAKE:], *zip(*waveform))
    codes, _ = quantize([conversion.residue for conversion in converted])
    gain = calibrate_gain([conversion.d for conversion in converted], codes, known)

    conversions = WAKE + LENGTH
    converted = run_model(parameters, folder / "sine", sine(conversions), conversions, seed=seed)[WAKE:]
    codes, clipped = quantize([conversion.residue for conversion in converted])
    output = combine([conversion.d for conversion in converted], codes, gain)
    return sndr_db(output, CYCLES), clipped, output, gain


def convert_stimulus():
    """The convert bench's input as (ns, V) points, and the count of its conversions."""
    points = [(0.0, 0.0)]
    for k, value in enumerate(RECORD_STEPS):
        move = FIRST_TICK_NS + PERIOD_NS * (RECORD_WAKE + k - 1) + 25.0
        points += [(move, points[-1][1]), (move + 1.0, value)]
    start = RECORD_SINE_START_NS
    points += [(start - 1.0, points[-1][1]), (start, 0.0)]
    conversions = RECORD_WAKE + len(RECORD_STEPS) + RECORD_SINE
    frequency = RECORD_CYCLES / RECORD_SINE / PERIOD_NS
    times = np.arange(start + GRID_NS, sample_edges(conversions)[-1] + 20.0, GRID_NS)
    points += list(zip(times, RECORD_AMPLITUDE * np.sin(2 * np.pi * frequency * (times - start))))
    return points, conversions


def convert_sndr(parameters, folder):
    """SNDR of the convert bench's 16 sine conversions through the model, with the gain
    calibrated on its ten ramp conversions."""
    waveform, conversions = convert_stimulus()
    converted = run_model(parameters, folder, waveform, conversions, seed=SEED)
    steps = converted[RECORD_WAKE:RECORD_WAKE + len(RECORD_STEPS)]
    codes, _ = quantize([conversion.residue for conversion in steps])
    gain = calibrate_gain([conversion.d for conversion in steps], codes, RECORD_STEPS)
    sine_part = converted[RECORD_WAKE + len(RECORD_STEPS):]
    codes, _ = quantize([conversion.residue for conversion in sine_part])
    output = combine([conversion.d for conversion in sine_part], codes, gain)
    return sndr_db(output, RECORD_CYCLES)


def stage_waveform():
    """Points (ns, V) of the whole-stage run: zero through the wake, then the sine, switched
    on 25 ns into the last wake conversion, in its P2."""
    count = STAGE_WAKE + STAGE_SINE
    stop = FIRST_TICK_NS + PERIOD_NS * (count - 1) + 42.0
    first_edge = FIRST_TICK_NS + PERIOD_NS * STAGE_WAKE + 15.0
    move = FIRST_TICK_NS + PERIOD_NS * (STAGE_WAKE - 1) + 25.0
    constant = np.radians(STAGE_PHASE_DEG) - 2 * np.pi * STAGE_MHZ * 1e-3 * first_edge
    points = [(0.0, 0.0), (move, 0.0), (move + 1.0, 0.0)]
    on = [(0.0, 0.0), (move, 0.0), (move + 1.0, 1.0)]
    waveform = sine_waveform(points, on, [(0.0, constant)], AMPLITUDE, STAGE_MHZ, stop + 20.0)
    return waveform, count, stop


def stage_sine(parameters, folder, vdd):
    """The quiet model against a transient of the whole stage on the same sine.

    Returns the model's residue less the transistors' over the sine conversions, and the rows
    of a printed table.
    """
    folder.mkdir(parents=True, exist_ok=True)
    waveform, count, stop = stage_waveform()
    path = deck("model_sndr.sp", folder, "model_sndr.sp", {"input": pwl(waveform), "stop": f"{stop:.1f}n"})
    simulate(path, folder)
    (plot,) = read_raw(folder / "model_sndr.raw")
    transistors = read_conversions(plot, vdd, SETTLE_NS, CODE_NS)
    if len(transistors) != count:
        raise RuntimeError(f"the transient gave {len(transistors)} conversions, {count} expected")
    model = run_model(parameters, folder / "model", waveform, count, seed=SEED)

    errors, rows = [], []
    for k in range(STAGE_WAKE, count):
        circuit, modelled = transistors[k], model[k]
        errors.append(modelled.residue - circuit.residue_v)
        rows.append(f"{k - STAGE_WAKE:4d}  {modelled.vin_sampled * 1e3:8.2f}  {circuit.decision:+13d}  "
                    f"{modelled.d:+7d}  {circuit.residue_v * 1e3:14.2f}  {modelled.residue * 1e3:8.2f}  "
                    f"{errors[-1] * 1e3:+13.3f}")
    return np.array(errors), rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", type=Path,
                        help="a model parameter file to use in place of the block simulations")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model_sndr"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    if arguments.parameters:
        parameters = arguments.parameters
        source = f"parameters from {parameters}"
    else:
        corner = os.environ["SIGNOFF_CORNER"]
        parameters = measure(folder)
        source = f"parameters from block simulations at {corner}"

    # Near-Nyquist sine, with noise and without
    sndr, clipped, output, gain = record_sndr(parameters, folder)
    # for the datasheet's spectrum
    np.savetxt(folder / "output.csv", output, fmt="%.9f", header="output_v", comments="")

    # ngspice's devices are silent in a transient, so the model's figures that sit beside
    # the transistors' run without the noise term.
    silent = quiet(parameters, folder)
    quiet_sndr, *_ = record_sndr(silent, folder / "quiet")
    convert = convert_sndr(silent, folder / "convert")
    errors, rows = stage_sine(silent, folder / "stage", vdd)

    frequency = CYCLES / LENGTH * SAMPLE_RATE
    print(f"# model figure, {source}")
    print(f"# sine of {frequency / 1e6:.4f} MHz ({CYCLES} cycles in {LENGTH} conversions at "
          f"{SAMPLE_RATE / 1e6:g} MS/s), {AMPLITUDE:g} V peak, "
          f"{20 * np.log10(AMPLITUDE / VREF):.2f} dB from full scale")
    print(f"# gain from the ramp calibration {gain:.5f}")
    print("# sndr_quiet_db: the same record without the noise term; record_sndr_db: the quiet model")
    print("# on the convert bench's ramp and 16-conversion full-scale sine")
    print("# the quiet model against a transient of the whole stage (ring amplifiers extracted from")
    print(f"# their layout, every other block a schematic), {STAGE_SINE} conversions of a "
          f"{STAGE_MHZ:.4f} MHz sine of {AMPLITUDE:g} V after {STAGE_WAKE} at zero")
    print("step  input mV  D transistors  D model  transistors mV  model mV  difference mV")
    print("\n".join(rows))
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {effective_bits(sndr):.3f}")
    print(f"clipped = {clipped}")
    print(f"sndr_quiet_db = {quiet_sndr:.3f}")
    print(f"record_sndr_db = {convert:.3f}")
    print(f"sine_max_error_mv = {np.max(np.abs(errors)) * 1e3:.3f}")
    print(f"sine_rms_error_mv = {np.sqrt(np.mean(errors ** 2)) * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(main())
