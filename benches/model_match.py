#!/usr/bin/env python3
"""The model against the whole stage on a 33-step ramp, settled residues 18 ns into P2."""

import os
import sys
from pathlib import Path

import numpy as np

from model_parameters import deck, measure, pwl, simulate
from pilot_ring.conversions import read_conversions
from pilot_ring.model import run_model
from pilot_ring.parameters import read_parameters, write_parameters
from pilot_ring.rawfile import read_raw

PERIOD_NS = 40.0
FIRST_TICK_NS = 32.5
SETTLE_NS = 18.0
CODE_NS = 15.0
WAKE = 3
STEPS = 33


def ramp_waveform():
    """Points (ns, V): zero for the wake, then steps of (k + 0.5) 1.2/33 - 0.6 V, each moved
    25 ns into the conversion before, clear of its own sampling edge."""
    points = [(0.0, 0.0)]
    for k in range(STEPS):
        move = FIRST_TICK_NS + PERIOD_NS * (WAKE + k - 1) + 25.0
        points += [(move, points[-1][1]), (move + 1.0, (k + 0.5) * 1.2 / STEPS - 0.6)]
    return points


def compared(rows, transistors, model, first, count):
    """Printed rows and the model's residue less the transistors' for count conversions."""
    errors = []
    for k in range(first, first + count):
        circuit, modelled = transistors[k], model[k]
        error = modelled.residue - circuit.residue_v
        errors.append(error)
        rows.append(f"{k - first:4d}  {modelled.vin_sampled * 1e3:8.2f}  {circuit.decision:+13d}  "
                    f"{modelled.d:+7d}  {circuit.residue_v * 1e3:14.2f}  {modelled.residue * 1e3:8.2f}  "
                    f"{error * 1e3:+13.3f}")
    return np.array(errors)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = measure(folder / "parameters")

    count = WAKE + STEPS
    stop = FIRST_TICK_NS + PERIOD_NS * (count - 1) + 42.0
    waveform = ramp_waveform()
    path = deck("model_match.sp", folder, "model_match.sp", {"input": pwl(waveform), "stop": f"{stop:.1f}n"})
    simulate(path, folder)
    (plot,) = read_raw(folder / "model_match.raw")
    transistors = read_conversions(plot, vdd, SETTLE_NS, CODE_NS)
    if len(transistors) != count:
        sys.exit(f"the transient gave {len(transistors)} conversions, {count} expected")

    # ngspice's devices are silent in a transient, so the model runs without its noise term
    # here, or the comparison would hold a random draw on one side only.
    values = read_parameters(parameters)
    values["noise_uv"] = 0.0
    quiet = write_parameters(folder / "model_match.params", values,
                             "the tt parameters with the noise term set to zero")
    model = run_model(quiet, folder / "model", waveform, count, seed=1)
    if len(model) < count:
        sys.exit(f"the model gave {len(model)} conversions, {count} expected")

    rows = []
    errors = compared(rows, transistors, model, WAKE, STEPS)
    print("# model with block-simulation parameters at tt against a transient of the whole stage,")
    print("# ring amplifiers extracted from their layout and every other block as a schematic")
    print(f"# {STEPS} ramp steps")
    print("step  input mV  D transistors  D model  transistors mV  model mV  difference mV")
    print("\n".join(rows))

    # for the datasheet's plot
    table = ["vin_v,transistor_mv,model_mv"]
    for k in range(STEPS):
        table.append(f"{(k + 0.5) * 1.2 / STEPS - 0.6:.6f},{transistors[WAKE + k].residue_v * 1e3:.4f},"
                     f"{model[WAKE + k].residue * 1e3:.4f}")
    (folder / "ramp.csv").write_text("\n".join(table) + "\n")
    print(f"max_error_mv = {np.max(np.abs(errors)) * 1e3:.3f}")
    print(f"rms_error_mv = {np.sqrt(np.mean(errors ** 2)) * 1e3:.3f}")


if __name__ == "__main__":
    main()
