#!/usr/bin/env python3
"""Figures of the acquire bench from its raw file."""

import os
import sys
from pathlib import Path

from pilot_ring.conversions import crossings
from pilot_ring.rawfile import read_raw
from pilot_ring.settling import value_at
from pilot_ring.worst import worst_high

SETTLE_NS = 18.0
LIMIT_MV = 1.2
# sign of each conversion's input, and how long before the end of P1 it arrives in ns (None: still during all of P1)
SCHEDULE = [(+1, None), (-1, None), (+1, None), (-1, None), (+1, 10.0), (-1, 8.0)]
REFERENCES = {+1: 2, -1: 3}
# the deck's nominal end of P1 in conversion k is 47.5 + 40 k ns
NOMINAL_EDGE_NS = (47.5, 40.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (plot,) = read_raw(folder / "acquire.raw")
    time = plot["time"]
    residue = plot["v(outp)"] - plot["v(outn)"]

    starts = crossings(time, plot["v(xstage.p2)"], vdd / 2, rising=True)
    edges = crossings(time, plot["v(xstage.p1e)"], vdd / 2, rising=False)
    p1_starts = crossings(time, plot["v(xstage.p1)"], vdd / 2, rising=True)
    if starts.size != len(SCHEDULE):
        sys.exit(f"found {starts.size} conversions, {len(SCHEDULE)} expected")

    residues, samples = [], []
    for start in starts:
        before = edges[edges < start]
        if not before.size:
            sys.exit("no sampling edge before a P2")
        samples.append(before[-1])
        residues.append(value_at(time, residue, start + SETTLE_NS * 1e-9))

    by_lead = {}
    for index, (sign, lead) in enumerate(SCHEDULE):
        if lead is None:
            continue
        arrival = (NOMINAL_EDGE_NS[0] + NOMINAL_EDGE_NS[1] * index - lead) * 1e-9
        actual = (samples[index] - arrival) * 1e9
        error = (residues[index] - residues[REFERENCES[sign]]) * 1e3
        print(f"conversion {index}: input still {actual:.2f} ns before the edge, "
              f"residue {residues[index] * 1e3:+.2f} mV, error {error:+.3f} mV")
        by_lead.setdefault(lead, []).append((abs(error), actual))

    acquisition = None
    for lead in sorted(by_lead, reverse=True):
        worst = worst_high([error for error, _ in by_lead[lead]])
        print(f"error_{str(lead).replace('.', 'p')}ns_mv = {worst:.3f}")
        if worst > LIMIT_MV:
            break
        acquisition = max(actual for _, actual in by_lead[lead])
    if acquisition is None:
        # nothing tested meets the limit: only an input still during all of P1 does
        p1 = p1_starts[p1_starts < samples[REFERENCES[+1]]][-1]
        acquisition = (samples[REFERENCES[+1]] - p1) * 1e9
        print("no tested lead holds the residue within 1.2 mV; the figure is the length of P1")

    print(f"error_mv = {worst_high([error for error, _ in by_lead[10.0]]):.3f}")
    print(f"acquisition_ns = {acquisition:.2f}")


if __name__ == "__main__":
    main()
