#!/usr/bin/env python3
"""Figures of the cmloop bench from its raw file."""

import os
import sys
from pathlib import Path

import numpy as np

from pilot_ring.conversions import crossings
from pilot_ring.rawfile import read_raw
from pilot_ring.settling import value_at
from pilot_ring.worst import worst_magnitude

SETTLE_NS = 18.0
CONVERSIONS = 25
SETTLED = (4, 5, 6)
# first conversion of each input CM segment, and the input CM there
STEPS = {"plus": (7, 0.025), "back": (13, 0.0), "minus": (19, -0.025)}
SEGMENT = 6
AFTER = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    (plot,) = read_raw(folder / "cmloop.raw")
    time = plot["time"]

    starts = crossings(time, plot["v(p2)"], vdd / 2, rising=True)
    if starts.size != CONVERSIONS:
        sys.exit(f"found {starts.size} conversions, {CONVERSIONS} expected")
    outp = np.array([value_at(time, plot["v(outp)"], start + SETTLE_NS * 1e-9) for start in starts])
    outn = np.array([value_at(time, plot["v(outn)"], start + SETTLE_NS * 1e-9) for start in starts])
    error = (outp + outn) / 2 - vcm
    residue = outp - outn
    reference = residue[list(SETTLED)].mean()
    for index, start in enumerate(starts):
        print(f"P2 at {start * 1e9:.1f} ns: output CM error {error[index] * 1e3:+.2f} mV, "
              f"residue {residue[index] * 1e3:+.3f} mV, "
              f"integrator {value_at(time, plot['v(xcm.int)'], start):.4f} V")

    for name, (first, level) in STEPS.items():
        before = error[first - 1]
        disturbance = error[first] - before
        if abs(disturbance) < 0.01:
            sys.exit(f"the {name} step moved the output CM by only {disturbance * 1e3:.2f} mV")
        gain = 1 - (error[first + 1] - before) / disturbance
        late = error[first + AFTER:first + SEGMENT]
        print(f"{name}: input CM {level * 1e3:+.0f} mV, output CM moved {disturbance * 1e3:+.2f} mV")
        if name == "back":
            continue
        print(f"cm_gain_{name} = {gain:.4f}")
        print(f"cm_error_{name}_mv = {worst_magnitude(late) * 1e3:.3f}")
        shift = residue[first:first + SEGMENT] - reference
        print(f"residue_shift_{name}_mv = {worst_magnitude(shift) * 1e3:.4f}")
        print(f"residue_shift_settled_{name}_mv = {worst_magnitude(shift[AFTER:]) * 1e3:.4f}")


if __name__ == "__main__":
    main()
