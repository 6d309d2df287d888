#!/usr/bin/env python3
"""Plots the residue and the control gates through the first held P2 of the settle bench at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pilot_ring.conversions import crossings
from pilot_ring.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
RAW = ROOT / "build/signoff/pilot_ring.sim.settle/spec/settle/tt/settle.raw"
OUTPUT = ROOT / "doc/settle_tt.png"
WINDOW_NS = (-2.0, 40.0)


def main():
    raw = Path(sys.argv[1]) if len(sys.argv) > 1 else RAW
    if not raw.exists():
        sys.exit(f"{raw} is missing: run 'signoff sim signoff/pilot_ring.toml settle --corner tt' first")
    (plot,) = read_raw(raw)
    time = plot["time"]
    rises = crossings(time, plot["v(xstage.p2)"], 0.9, rising=True)
    falls = crossings(time, plot["v(xstage.p2)"], 0.9, rising=False)
    held = [r for r in rises if falls[falls > r].size and falls[falls > r][0] - r > 150e-9]
    if not held:
        sys.exit("no held P2 in the settle run")
    start = held[0]
    inside = (time > start + WINDOW_NS[0] * 1e-9) & (time < start + WINDOW_NS[1] * 1e-9)
    since = (time[inside] - start) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    residue = (plot["v(outp)"] - plot["v(outn)"])[inside] * 1e3
    top.plot(since, residue, color="black")
    top.axvline(18, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("residue (mV)")
    top.set_title("settle bench, tt, extracted ring amplifiers: -600 to +600 mV step")

    bottom.plot(since, plot["v(xstage.xampp.ctrln)"][inside], label="VCN (P half)")
    bottom.plot(since, plot["v(xstage.xampp.ctrlp)"][inside], label="VCP (P half)")
    bottom.plot(since, plot["v(xstage.vdzn)"][inside], linestyle=":", label="VDZN")
    bottom.plot(since, plot["v(xstage.vdzp)"][inside], linestyle=":", label="VDZP")
    bottom.axvline(18, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("control gate (V)")
    bottom.set_xlabel("time from the start of P2 (ns)")
    bottom.legend(loc="center right", fontsize=8)

    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
