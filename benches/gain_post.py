#!/usr/bin/env python3
"""Figures of the gain bench from its raw file."""

import os
import sys
from pathlib import Path

from pilot_ring.conversions import RESIDUE_PATH, read_conversions
from pilot_ring.rawfile import read_raw
from pilot_ring.residue_fit import fit_residues
from pilot_ring.worst import worst_magnitude

SETTLE_NS = 18.0
CODE_NS = 15.0
WARM_UP = 4
SEGMENTS = (-3, 2, -1, 3, -2, 0, 1, 1, -2, 3, 0, -3, 2, -1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    (plot,) = read_raw(folder / "gain.raw")
    conversions = read_conversions(plot, vdd, SETTLE_NS, CODE_NS, nodes=RESIDUE_PATH)
    if len(conversions) < WARM_UP + len(SEGMENTS):
        sys.exit(f"found {len(conversions)} conversions, {WARM_UP + len(SEGMENTS)} expected")
    counted = conversions[WARM_UP:WARM_UP + len(SEGMENTS)]
    for conversion, segment in zip(counted, SEGMENTS):
        if conversion.decision != segment:
            sys.exit(f"input {conversion.input_v * 1e3:.2f} mV decided D = {conversion.decision}, "
                     f"{segment} expected")

    # The last wake conversion is the first one's predecessor in the fit with memory.
    inputs = [c.input_v for c in conversions[WARM_UP - 1:WARM_UP + len(SEGMENTS)]]
    decisions = [c.decision for c in conversions[WARM_UP - 1:WARM_UP + len(SEGMENTS)]]
    residues = [c.residue_v for c in conversions[WARM_UP - 1:WARM_UP + len(SEGMENTS)]]
    with_memory = fit_residues(inputs, decisions, residues, memory=True)
    plain = fit_residues(inputs[1:], decisions[1:], residues[1:])

    # each segment's own slope, memory included, for the record
    slopes = {}
    for segment in sorted(set(SEGMENTS)):
        low, high = sorted((c for c in counted if c.decision == segment), key=lambda c: c.input_v)
        slopes[segment] = (high.residue_v - low.residue_v) / (high.input_v - low.input_v)
        print(f"D = {segment:+d}: inputs {low.input_v * 1e3:.2f} and {high.input_v * 1e3:.2f} mV, "
              f"residues {low.residue_v * 1e3:.2f} and {high.residue_v * 1e3:.2f} mV, "
              f"slope {slopes[segment]:.5f}")

    print(f"error_pct = {100 * (with_memory.gain / 4 - 1):.4f}")
    # While the residue is still moving at the read, the gain depends on the input
    # sequence, so the plain fit's gain is printed beside the judged one.
    print(f"plain_error_pct = {100 * (plain.gain / 4 - 1):.4f}")
    print(f"segment_error_pct = {worst_magnitude(100 * (s / 4 - 1) for s in slopes.values()):.4f}")
    print(f"dac_step_error_pct = {100 * (-with_memory.dac_step_v / vref - 1):.4f}")
    print(f"deviation_mv = {plain.worst_deviation_v * 1e3:.3f}")
    print(f"memory_pct = {100 * with_memory.memory:.3f}")


if __name__ == "__main__":
    main()
