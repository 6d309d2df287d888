#!/usr/bin/env python3
"""Figures of the reset bench from its raw file."""

import os
import sys
from pathlib import Path

from pilot_ring.conversions import crossings
from pilot_ring.rawfile import read_raw
from pilot_ring.worst import worst_high
from wake_post import average_current

# last 100 ns of each state, after the edges that entered it have died away
RESET_WINDOW_NS = (130.0, 230.0)
STOPPED_WINDOW_NS = (360.0, 460.0)
BRANCHES = ["i(vdd)", "i(vrefps)", "i(vrefns)", "i(vcms)"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (plot,) = read_raw(folder / "reset.raw")
    time = plot["time"]

    # the logic must stay in reset in both states, so AMP never rises
    if crossings(time, plot["v(amp)"], vdd / 2).size:
        sys.exit("AMP rose, so the logic left reset")
    if time[-1] < STOPPED_WINDOW_NS[1] * 1e-9 * (1 - 1e-6):
        sys.exit(f"the run ended at {time[-1] * 1e9:.1f} ns")

    held = average_current(plot, BRANCHES, *(t * 1e-9 for t in RESET_WINDOW_NS))
    stopped = average_current(plot, BRANCHES, *(t * 1e-9 for t in STOPPED_WINDOW_NS))

    print(f"reset_current_ua = {held * 1e6:.4f}")
    print(f"stopped_current_ua = {stopped * 1e6:.4f}")
    print(f"current_ua = {worst_high([held, stopped]) * 1e6:.4f}")


if __name__ == "__main__":
    main()
