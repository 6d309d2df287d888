#!/usr/bin/env python3
"""SNDR of the stage's model with an ideal 8-bit back end, at the corner that signoff sets."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pilot_ring.backend import VREF, calibrate_gain, combine, effective_bits, quantize
from pilot_ring.model import run_model, sample_edges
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", type=Path,
                        help="a model parameter file to use in place of the block simulations")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model_sndr"))
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.parameters:
        parameters = arguments.parameters
        source = f"parameters from {parameters}"
    else:
        import model_parameters
        corner = os.environ["SIGNOFF_CORNER"]
        parameters = model_parameters.measure(folder)
        source = f"parameters from block simulations at {corner}"

    # Foreground gain calibration on a ramp
    conversions = WAKE + CALIBRATION
    waveform, edges = ramp(conversions)
    converted = run_model(parameters, folder / "calibration", waveform, conversions, seed=SEED + 1)[WAKE:]
    known = np.interp(edges[WAKE:], *zip(*waveform))
    codes, _ = quantize([conversion.residue for conversion in converted])
    gain = calibrate_gain([conversion.d for conversion in converted], codes, known)

    # Near-Nyquist sine
    conversions = WAKE + LENGTH
    converted = run_model(parameters, folder / "sine", sine(conversions), conversions, seed=SEED)[WAKE:]
    codes, clipped = quantize([conversion.residue for conversion in converted])
    output = combine([conversion.d for conversion in converted], codes, gain)
    sndr = sndr_db(output, CYCLES)
    # for the datasheet's spectrum
    np.savetxt(folder / "output.csv", output, fmt="%.9f", header="output_v", comments="")

    frequency = CYCLES / LENGTH * SAMPLE_RATE
    print(f"# model figure, {source}")
    print(f"# sine of {frequency / 1e6:.4f} MHz ({CYCLES} cycles in {LENGTH} conversions at "
          f"{SAMPLE_RATE / 1e6:g} MS/s), {AMPLITUDE:g} V peak, "
          f"{20 * np.log10(AMPLITUDE / VREF):.2f} dB from full scale")
    print(f"# gain from the ramp calibration {gain:.5f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {effective_bits(sndr):.3f}")
    print(f"clipped = {clipped}")


if __name__ == "__main__":
    sys.exit(main())
