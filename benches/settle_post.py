#!/usr/bin/env python3
"""Figures of the settle and settle40 benches from their raw file."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pilot_ring.conversions import crossings, first_after
from pilot_ring.rawfile import read_raw
from pilot_ring.settling import error_at, peak_to_peak, value_at
from pilot_ring.worst import worst_high

HOLD_MIN_NS = 150.0
FINAL_NS = 195.0
RINGING_NS = (50.0, 200.0)
GATE_NS = 8.0
# the next stage's switches are open once its sampling phase is below 10 % of VDD
HANDOVER_LEVEL = 0.1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read-ns", type=float, required=True, help="read point after P2 rises")
    parser.add_argument("--held", type=int, required=True, help="number of held conversions")
    parser.add_argument("--raw", default="settle.raw")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (plot,) = read_raw(folder / arguments.raw)
    time = plot["time"]
    residue = plot["v(outp)"] - plot["v(outn)"]

    rises = crossings(time, plot["v(xstage.p2)"], vdd / 2, rising=True)
    falls = crossings(time, plot["v(xstage.p2)"], vdd / 2, rising=False)
    held = []
    for start in rises:
        later = falls[falls > start]
        end = later[0] if later.size else time[-1]
        if end - start > HOLD_MIN_NS * 1e-9:
            held.append(start)
    if len(held) != arguments.held:
        sys.exit(f"found {len(held)} held conversions, {arguments.held} expected")

    errors, ringing, gate_n, gate_p = [], [], [], []
    for start in held:
        final = value_at(time, residue, start + FINAL_NS * 1e-9)
        error = error_at(time, residue, start + arguments.read_ns * 1e-9, final)
        errors.append(abs(error) * 100)
        begin, end = (start + t * 1e-9 for t in RINGING_NS)
        ringing.append(peak_to_peak(time, residue, begin, end) / abs(final) * 100)
        instant = start + GATE_NS * 1e-9
        bias_n = value_at(time, plot["v(xstage.vdzn)"], instant)
        bias_p = value_at(time, plot["v(xstage.vdzp)"], instant)
        gate_n.append(max(abs(value_at(time, plot[f"v(xstage.xamp{side}.ctrln)"], instant) - bias_n)
                          for side in "pn") * 1e3)
        gate_p.append(max(abs(value_at(time, plot[f"v(xstage.xamp{side}.ctrlp)"], instant) - bias_p)
                          for side in "pn") * 1e3)
        print(f"held P2 at {start * 1e9:.1f} ns: final {final * 1e3:.2f} mV, "
              f"error {error * 100:+.5f} %")

    # Residue on the next stage's capacitors, read where its summing-node switches have
    # opened, against the same conversion's residue at the read point. Held conversions
    # hand over after the hold, so only the others count.
    edges = crossings(time, plot["v(xnext.early)"], HANDOVER_LEVEL * vdd, rising=False)
    handover = []
    for start in rises:
        if start in held:
            continue
        try:
            edge = first_after(edges, start, 30e-9)
        except ValueError as error:
            sys.exit(f"next stage's sampling edge: {error}")
        read = value_at(time, residue, start + arguments.read_ns * 1e-9)
        value = value_at(time, residue, edge)
        handover.append(abs(value - read) / abs(read) * 100)
        print(f"P2 at {start * 1e9:.1f} ns: {read * 1e3:.2f} mV at the read point, "
              f"{value * 1e3:.2f} mV at the next stage's edge {(edge - start) * 1e9:.2f} ns into P2")

    # bias disturbance once the bias has recovered from the power-down at the start,
    # taken from the second held conversion on, and the bias at the end of each P2
    running = time > held[1]
    ripple = max(np.ptp(plot["v(xstage.vdzn)"][running]), np.ptp(plot["v(xstage.vdzp)"][running]))
    for end in falls[falls > rises[0]]:
        print(f"bias at P2 end {end * 1e9:.1f} ns: VDZN {value_at(time, plot['v(xstage.vdzn)'], end):.4f} V, "
              f"VDZP {value_at(time, plot['v(xstage.vdzp)'], end):.4f} V")

    print(f"error_pct = {worst_high(errors):.6f}")
    print(f"ringing_pct = {worst_high(ringing):.6f}")
    print(f"vcn_error_mv = {worst_high(gate_n):.3f}")
    print(f"vcp_error_mv = {worst_high(gate_p):.3f}")
    print(f"bias_ripple_mv = {ripple * 1e3:.3f}")
    print(f"handover_change_pct = {worst_high(handover):.6f}")


if __name__ == "__main__":
    main()
