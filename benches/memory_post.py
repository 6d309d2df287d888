#!/usr/bin/env python3
"""Figures of the memory bench from its raw file."""

import os
import sys
from pathlib import Path

from pilot_ring.conversions import crossings
from pilot_ring.rawfile import read_raw
from pilot_ring.residue_fit import fit_residues
from pilot_ring.settling import value_at
from pilot_ring.worst import worst_magnitude

SETTLE_NS = 18.0
INPUT_LEAD_NS = 1.0
DECISION_NS = 1.0
CONVERSIONS = 22
# The first residues after power-down release are left out, because the wake row
# allows four conversions.
SKIPPED = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    (plot,) = read_raw(folder / "memory.raw")
    time = plot["time"]
    outp, outn = plot["v(outp)"], plot["v(outn)"]
    difference = plot["v(inp)"] - plot["v(inn)"]

    starts = crossings(time, plot["v(p2)"], vdd / 2, rising=True)
    samples = crossings(time, plot["v(p1e)"], vdd / 2, rising=False)
    if starts.size != CONVERSIONS:
        sys.exit(f"found {starts.size} conversions, {CONVERSIONS} expected")

    inputs, decisions, residues, common = [], [], [], []
    for start in starts:
        sample = samples[samples < start][-1]
        read = start + SETTLE_NS * 1e-9
        inputs.append(value_at(time, difference, sample - INPUT_LEAD_NS * 1e-9))
        decisions.append(sum(value_at(time, plot[f"v(d{k})"], start + DECISION_NS * 1e-9) > vdd / 2
                             for k in range(1, 7)) - 3)
        residues.append(value_at(time, outp, read) - value_at(time, outn, read))
        common.append((value_at(time, outp, read) + value_at(time, outn, read)) / 2)

    # The memory fit takes the input before the first fitted conversion too.
    fit = fit_residues(inputs[SKIPPED:], decisions[SKIPPED:], residues[SKIPPED:])
    remembered = fit_residues(inputs[SKIPPED - 1:], decisions[SKIPPED - 1:],
                              residues[SKIPPED - 1:], memory=True)
    for index in range(SKIPPED, CONVERSIONS):
        print(f"P2 at {starts[index] * 1e9:.1f} ns: input {inputs[index] * 1e3:+.2f} mV, "
              f"D {decisions[index]:+d}, residue {residues[index] * 1e3:+.2f} mV, "
              f"deviation {fit.deviations_v[index - SKIPPED] * 1e3:+.3f} mV, "
              f"output CM {common[index]:.4f} V")
    print(f"memory fit: gain {remembered.gain:.5f}, DAC step {remembered.dac_step_v * 1e3:.3f} mV, "
          f"offset {remembered.offset_v * 1e3:.3f} mV, "
          f"worst deviation {remembered.worst_deviation_v * 1e3:.3f} mV")

    print(f"deviation_mv = {fit.worst_deviation_v * 1e3:.4f}")
    print(f"memory_pct = {remembered.memory * 100:.4f}")
    print(f"gain = {fit.gain:.5f}")
    print(f"dac_step_mv = {fit.dac_step_v * 1e3:.3f}")
    print(f"offset_mv = {fit.offset_v * 1e3:.3f}")
    print(f"cm_error_mv = {worst_magnitude([value - vcm for value in common[SKIPPED:]]) * 1e3:.2f}")


if __name__ == "__main__":
    main()
