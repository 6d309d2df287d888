#!/usr/bin/env python3
"""Active power of each block from the power bench's raw file."""

import os
import sys
from pathlib import Path

import numpy as np

from convert_post import counted_conversions, power_window
from pilot_ring.conversions import average_power, crossings, integral
from pilot_ring.rawfile import read_raw

FLAT = {"p2": "v(p2)", "p1e": "v(p1e)", "decision": "v(d{})", "code": "v(code{})"}

SUPPLIES = {
    "amplifiers": "i(vamp)",
    "bias": "i(vbias)",
    "correction": "i(vcorr)",
    "comparators": "i(vcmp)",
    "ladder": "i(vladder)",
    "clock": "i(vclock)",
    "mdac": "i(vmdac)",
    "logic": "i(vlogic)",
}

# zero-volt sources on each block's reference pins, by the reference that each carries
SHARES = {
    "ladder": {"i(vladderp)": "vrefp", "i(vladdern)": "vrefn"},
    "mdac": {"i(vmdacp)": "vrefp", "i(vmdacn)": "vrefn"},
    "correction": {"i(vcorrcm)": "vcm"},
    "next_references": {"i(vnextp)": "vrefp", "i(vnextn)": "vrefn", "i(vnextcm)": "vcm"},
}

# CLK edges fall on every multiple of 2.5 ns, and the slots start just before them
SLOT_NS = 2.5
SLOT_LEAD_NS = 0.05

# the sum must match the all-blocks figure to well under a microwatt
TOLERANCE_UW = 0.01


def energy(plot, sources, begin, end):
    """Energy delivered by the named sources between two instants."""
    return -sum(volts * integral(plot["time"], plot[branch], begin, end)
                for branch, volts in sources.items())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    volts = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vrefp", "vrefn", "vcm")}

    (plot,) = read_raw(folder / "power.raw")
    time = plot["time"]
    begin, end = power_window(counted_conversions(plot, vdd, nodes=FLAT))

    # each block's supply, then its share of the references
    sources = {name: {branch: vdd} for name, branch in SUPPLIES.items()}
    sources["next_references"] = {}
    # The zero-volt sources point into their block and the supplies out of theirs, hence the sign.
    shares = {name: {branch: -volts[reference] for branch, reference in pins.items()}
              for name, pins in SHARES.items()}
    for name, pins in shares.items():
        sources[name].update(pins)
    blocks = {name: average_power(plot, branches, begin, end) if branches else 0.0
              for name, branches in sources.items()}
    share_power = {name: average_power(plot, pins, begin, end) for name, pins in shares.items()}

    references = {"i(vrefps)": volts["vrefp"], "i(vrefns)": volts["vrefn"], "i(vcms)": volts["vcm"]}
    reference_power = average_power(plot, references, begin, end)
    everything = {branch: vdd for branch in SUPPLIES.values()}
    everything.update(references)
    plain = average_power(plot, everything, begin, end)
    total = sum(blocks.values())

    # part drawn while P2 is high
    rises = crossings(time, plot["v(p2)"], vdd / 2, rising=True)
    falls = crossings(time, plot["v(p2)"], vdd / 2, rising=False)
    amplify = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and rise < end and later[0] > begin:
            amplify.append((max(rise, begin), min(later[0], end)))
    if len(amplify) < 20:
        sys.exit(f"only {len(amplify)} P2 phases in the window")
    amplify_time = sum(high - low for low, high in amplify)
    in_p2 = {}
    for name, branches in sources.items():
        in_p2[name] = sum(energy(plot, branches, low, high) for low, high in amplify) / (end - begin)

    # The comparators draw nothing from the taps in P2, so the ladder's P2 power is the string's.
    string = sum(energy(plot, shares["ladder"], low, high) for low, high in amplify) / amplify_time

    # Most half periods of CLK hold no phase edge, so the median one is the CLK buffers', the
    # clock gate's and CLKG's alone.
    first = np.ceil(begin * 1e9 / SLOT_NS) * SLOT_NS - SLOT_LEAD_NS
    edges = np.arange(first, end * 1e9 - SLOT_NS, SLOT_NS) * 1e-9
    slots = [energy(plot, sources["clock"], low, low + SLOT_NS * 1e-9) for low in edges]
    chain = float(np.median(slots)) / (SLOT_NS * 1e-9)

    print(f"window from {begin * 1e9:.2f} to {end * 1e9:.2f} ns, P2 high for {amplify_time / (end - begin) * 100:.1f} %")
    for name, power in blocks.items():
        print(f"power_{name}_uw = {power * 1e6:.3f}")
    for name, power in share_power.items():
        print(f"reference_{name}_uw = {power * 1e6:.3f}")
    print(f"power_references_uw = {reference_power * 1e6:.3f}")
    print(f"sum_uw = {total * 1e6:.3f}")
    print(f"all_blocks_uw = {plain * 1e6:.3f}")
    print(f"difference_uw = {(total - plain) * 1e6:.4f}")
    for name, power in in_p2.items():
        print(f"p2_{name}_uw = {power * 1e6:.3f}")
    print(f"ladder_string_uw = {string * 1e6:.3f}")
    print(f"clock_chain_uw = {chain * 1e6:.3f}")

    if abs(sum(share_power.values()) - reference_power) * 1e6 > TOLERANCE_UW:
        sys.exit(f"the reference shares add up to {sum(share_power.values()) * 1e6:.3f} uW, "
                 f"the reference sources give {reference_power * 1e6:.3f} uW")
    if abs(total - plain) * 1e6 > TOLERANCE_UW:
        sys.exit(f"the blocks add up to {total * 1e6:.3f} uW against {plain * 1e6:.3f} uW in all")


if __name__ == "__main__":
    main()
