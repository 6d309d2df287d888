#!/usr/bin/env python3
"""Figures of the mismatch bench from its raw file."""

import os
import sys
from pathlib import Path

from pilot_ring.conversions import crossings
from pilot_ring.rawfile import read_raw
from pilot_ring.settling import error_at, value_at
from pilot_ring.worst import worst_high

SETTLE_NS = 18.0
FINAL_NS = 95.0
HELD = (3, 4)
GAIN_PAIR = (5, 6)
# The sampling switches kick the 50 ohm source as they open, so the input is read just before.
INPUT_LEAD_NS = 1.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (plot,) = read_raw(folder / "mismatch.raw")
    time = plot["time"]
    residue = plot["v(outp)"] - plot["v(outn)"]
    difference = plot["v(inp)"] - plot["v(inn)"]

    starts = crossings(time, plot["v(xstage.p2)"], vdd / 2, rising=True)
    ends = crossings(time, plot["v(xstage.p2)"], vdd / 2, rising=False)
    samples = crossings(time, plot["v(xstage.p1e)"], vdd / 2, rising=False)
    if starts.size != 7 or ends.size != 7:
        sys.exit(f"found {starts.size} amplification phases, 7 expected")
    for index in HELD:
        if ends[index] - starts[index] < (FINAL_NS + 2) * 1e-9:
            sys.exit(f"conversion {index + 1} is not held for {FINAL_NS + 2:.0f} ns")

    errors = []
    for index in HELD:
        start = starts[index]
        final = value_at(time, residue, start + FINAL_NS * 1e-9)
        errors.append(abs(error_at(time, residue, start + SETTLE_NS * 1e-9, final)) * 100)
        print(f"held P2 at {start * 1e9:.1f} ns: final {final * 1e3:.2f} mV, error {errors[-1]:.5f} %")

    points = []
    for index in GAIN_PAIR:
        start = starts[index]
        sample = samples[samples < start][-1]
        points.append((value_at(time, difference, sample - INPUT_LEAD_NS * 1e-9),
                       value_at(time, residue, start + SETTLE_NS * 1e-9)))
    (low_in, low_out), (high_in, high_out) = sorted(points)
    if high_in - low_in < 0.1:
        sys.exit("the gain pair's inputs are not -70 and +70 mV")
    gain = (high_out - low_out) / (high_in - low_in)

    print(f"error_pct = {worst_high(errors):.6f}")
    print(f"gain_error_pct = {100 * (gain / 4 - 1):.4f}")


if __name__ == "__main__":
    main()
