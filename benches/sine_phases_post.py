#!/usr/bin/env python3
"""SNDR of the sine_phases bench: 16 phases of the model_sndr sine through an ideal 8-bit back end."""

import os
import sys
from pathlib import Path

from convert_post import STEPS, counted_conversions, held_residues
from pilot_ring.backend import calibrate_gain, combine, quantize
from pilot_ring.rawfile import read_raw
from pilot_ring.spectrum import in_phase_order, sndr_db

# conversion k takes the sine at 11.25 + 202.5 k degrees, which is 9 k steps of 22.5 degrees
PHASE_STEP = 9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (plot,) = read_raw(folder / "sine_phases.raw")
    counted = counted_conversions(plot, vdd)
    held = held_residues(plot, vdd, counted)

    codes, clipped = quantize(held)
    ramp, sine = counted[:STEPS], counted[STEPS:]
    try:
        gain = calibrate_gain([c.decision for c in ramp], codes[:STEPS], [c.input_v for c in ramp])
        output = combine([c.decision for c in sine], codes[STEPS:], gain)
    except ValueError as error:
        sys.exit(f"back end: {error}")

    try:
        sndr = sndr_db(in_phase_order(output, PHASE_STEP), 1)
    except ValueError as error:
        sys.exit(f"SNDR of the sine: {error}")

    print(f"sndr_db = {sndr:.3f}")
    print(f"backend_gain = {gain:.5f}")
    print(f"clipped = {clipped}")


if __name__ == "__main__":
    main()
