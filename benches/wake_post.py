#!/usr/bin/env python3
"""Figures of the wake bench from its raw file."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pilot_ring.conversions import crossings, read_conversions
from pilot_ring.rawfile import read_raw
from pilot_ring.settling import value_at
from pilot_ring.worst import worst_high

PERIOD_NS = 40.0
SETTLE_NS = 18.0
CODE_NS = 15.0
CONVERSIONS = 8
HELD_READ_NS = {6: 180.0, 7: 150.0}
TOLERANCE = 2e-3
SLEEP_WINDOW_NS = (940.0, 1100.0)
RUNNING_SLEEP_WINDOW_NS = (760.0, 840.0)
BIAS_READ_NS = (0, 100, 200)


def average_current(plot, branches, begin, end):
    time = plot["time"]
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise ValueError("current window holds fewer than two points")
    span = time[inside][-1] - time[inside][0]
    return sum(abs(np.trapezoid(plot[b][inside], time[inside]) / span) for b in branches)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="wake.raw")
    parser.add_argument("--no-currents", action="store_true",
                        help="the bench ends before it sleeps again, so no current is read")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (plot,) = read_raw(folder / args.raw)
    time = plot["time"]

    release = crossings(time, plot["v(pd)"], vdd / 2, rising=False)
    if release.size != 1:
        sys.exit(f"expected one PD release, found {release.size}")
    release = release[0]

    conversions = read_conversions(plot, vdd, SETTLE_NS, CODE_NS)
    if len(conversions) < CONVERSIONS:
        sys.exit(f"only {len(conversions)} conversions after release, {CONVERSIONS} expected")
    conversions = conversions[:CONVERSIONS]

    residue = plot["v(outp)"] - plot["v(outn)"]
    settled = {}
    for index, read_ns in HELD_READ_NS.items():
        sign = np.sign(conversions[index].input_v)
        settled[sign] = value_at(time, residue, conversions[index].amplify_start + read_ns * 1e-9)
    if len(settled) != 2:
        sys.exit("the held conversions do not cover both residue polarities")

    errors = []
    for index, conversion in enumerate(conversions):
        final = settled[np.sign(conversion.input_v)]
        error = abs(conversion.residue_v - final) / abs(final)
        errors.append(error)
        print(f"residue {index + 1}: {conversion.residue_v * 1e3:.2f} mV, "
              f"error {error * 100:.4f} %")

    first_good = None
    for index in range(CONVERSIONS):
        if all(error <= TOLERANCE for error in errors[index:]):
            first_good = index
            break
    if first_good is None:
        sys.exit("no residue met the settling row, nor did every later one")

    # the deadzone bias at the release and after it
    for delay_ns in BIAS_READ_NS:
        instant = release + delay_ns * 1e-9
        print(f"vdzn_{delay_ns}ns_v = {value_at(time, plot['v(xdut.vdzn)'], instant):.4f}")
        print(f"vdzp_{delay_ns}ns_v = {value_at(time, plot['v(xdut.vdzp)'], instant):.4f}")

    read_time = conversions[first_good].amplify_start + SETTLE_NS * 1e-9
    cycles = (read_time - release) / (PERIOD_NS * 1e-9)

    print(f"first_good_residue = {first_good + 1}")
    print(f"cycles = {cycles:.3f}")
    if args.no_currents:
        return

    branches = ["i(vdd)", "i(vrefps)", "i(vrefns)", "i(vcms)"]
    sleeping = average_current(plot, branches, *(t * 1e-9 for t in SLEEP_WINDOW_NS))
    sleeping_clocked = average_current(plot, branches, *(t * 1e-9 for t in RUNNING_SLEEP_WINDOW_NS))
    # CLK may run or stop in power-down, so the row takes the worse of the two
    print(f"pd_current_stopped_ua = {sleeping * 1e6:.4f}")
    print(f"pd_current_clocked_ua = {sleeping_clocked * 1e6:.4f}")
    print(f"pd_current_ua = {worst_high([sleeping, sleeping_clocked]) * 1e6:.4f}")


if __name__ == "__main__":
    main()
