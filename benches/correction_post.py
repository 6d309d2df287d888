#!/usr/bin/env python3
"""Figures of the correction bench from its raw file."""

import os
import sys
from pathlib import Path

import numpy as np

from pilot_ring.conversions import crossings, integral
from pilot_ring.rawfile import read_raw

# output CM errors as applied by the deck: the first two conversions sense the first, the
# third the second
CM_ERRORS = (-0.025, 0.025)
CF_STEP = 0.5
CF_WINDOW_NS = (1.0, 9.0)
CONVERSIONS = 4
SAMPLE_LEAD_NS = 0.3
READ_NS = 18.0
HOLD_END_NS = 199.0
SUPPLY_WINDOW_NS = (300.0, 355.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (plot,) = read_raw(folder / "correction.raw")
    time = plot["time"]
    into_sum = (plot["i(vsump)"] + plot["i(vsumn)"]) / 2

    begin, end = (t * 1e-9 for t in CF_WINDOW_NS)
    feedback = abs(integral(time, plot["i(vcftop)"], begin, end)) / CF_STEP
    if not 200e-15 < feedback < 300e-15:
        sys.exit(f"feedback capacitance {feedback * 1e15:.1f} fF, about 250 fF expected")
    print(f"feedback capacitance {feedback * 1e15:.2f} fF")

    samples = crossings(time, plot["v(p1)"], vdd / 2, rising=False) - SAMPLE_LEAD_NS * 1e-9
    starts = crossings(time, plot["v(p2)"], vdd / 2, rising=True)
    ends = crossings(time, plot["v(p2)"], vdd / 2, rising=False)
    if samples.size != CONVERSIONS or starts.size != CONVERSIONS or ends.size != CONVERSIONS:
        sys.exit(f"found {samples.size} samples, {starts.size} P2 starts and {ends.size} ends, "
                 f"{CONVERSIONS} of each expected")
    length = ends[0] - starts[0]

    # Charge into a summing node from its sampling instant to P2's normal end. A positive
    # output CM error must make it grow, which lowers the output.
    delivered = np.array([integral(time, into_sum, sample, start + length)
                          for sample, start in zip(samples, starts)])
    for index, value in enumerate(delivered):
        print(f"conversion {index + 1}: {value * 1e15:+.3f} fC by the end of P2, "
              f"{-value / feedback * 1e3:+.3f} mV at the output")
    # Each conversion's sense moves the next one's charge by the loop gain times the sensed
    # error, less the integrator's own offset, so the gain is taken from the change of that
    # step between the two errors, and the offset from the step itself.
    steps = np.diff(delivered)
    for index, step in enumerate(steps):
        print(f"step from conversion {index + 1} to {index + 2}: {-step / feedback * 1e3:+.3f} mV at the output")
    gain = (steps[2] - steps[1]) / (feedback * (CM_ERRORS[1] - CM_ERRORS[0]))
    offset = CM_ERRORS[0] - steps[1] / (feedback * gain)
    print(f"offset of the loop's output CM: {offset * 1e3:+.2f} mV")

    held, start = samples[-1], starts[-1]
    at_read = integral(time, into_sum, held, start + READ_NS * 1e-9)
    final = integral(time, into_sum, held, start + HOLD_END_NS * 1e-9)
    if abs(final) < 0.1 * feedback * CM_ERRORS[1]:
        sys.exit(f"held conversion took only {final * 1e15:.3f} fC, too little to compare")
    missing = abs(1 - at_read / final)
    print(f"held conversion: {at_read * 1e15:+.4f} fC at {READ_NS:.0f} ns, "
          f"{final * 1e15:+.4f} fC at {HOLD_END_NS:.0f} ns")

    # supply current, still in a held P2 and on average over two conversions
    begin, end = (t * 1e-9 for t in SUPPLY_WINDOW_NS)
    still = -integral(time, plot["i(vdd)"], begin, end) / (end - begin)
    begin, end = samples[1], samples[3]
    average = -integral(time, plot["i(vdd)"], begin, end) / (end - begin)

    print(f"loop_gain = {gain:.4f}")
    print(f"missing_pct = {missing * 100:.4f}")
    print(f"still_ua = {still * 1e6:.3f}")
    print(f"average_ua = {average * 1e6:.3f}")


if __name__ == "__main__":
    main()
