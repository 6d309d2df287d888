#!/usr/bin/env python3
"""Parameters of the stage's real-number model at one corner, from block simulations."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilot_ring.conversions import RESIDUE_PATH, crossings, read_conversions
from pilot_ring.parameters import write_parameters
from pilot_ring.rawfile import read_raw
from pilot_ring.reports import read_figures
from pilot_ring.residue_fit import fit_levels
from pilot_ring.settling import settling_table, table_error, value_at

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

PERIOD_NS = 40.0
FIRST_TICK_NS = 32.5
SETTLE_NS = 18.0
CODE_NS = 15.0
HOLD_NS = 40.0
HELD_READ_NS = 55.0
WAKE = 4
STEP_LEAD_NS = 10.0
RAMP_NS = (-16.0, 4.0)
NOMINAL_THRESHOLDS_V = (-0.375, -0.225, -0.075, 0.075, 0.225, 0.375)


@dataclass
class Planned:
    role: str
    input_v: float
    decision: int
    held: bool = False


# The wake conversions sit at zero, as after release in the model's runs. The fitted
# conversions jump across the full scale, and the held ones give residue steps of about
# +0.6, -1.2, +1.2, -0.6 and 0 V. The acquisition step follows a conversion at the other end
# of the scale, and the ramp moves through all of P1 at 25 mV/ns.
SCHEDULE = (
    [Planned("wake", 0.0, 0)] * WAKE
    + [Planned("fit", 0.600, 3, True),
       Planned("fit", -0.600, -3, True),
       Planned("fit", 0.600, 3, True),
       Planned("fit", 0.300, 2, True),
       Planned("fit", 0.150, 1, True),
       Planned("fit", -0.400, -3),
       Planned("fit", 0.215, 1),
       Planned("fit", -0.060, 0),
       Planned("fit", -0.240, -2),
       Planned("fit", -0.150, -1),
       Planned("fit", -0.5625, -3),
       Planned("step", 0.5625, 3),
       Planned("ramp", 0.0, 1)]
)
RAMP_V = (-0.25, 0.25)


def tick_zero_ns(schedule):
    """Start of each conversion's P1 in ns, with the holds before it."""
    starts, offset = [], 0.0
    for planned in schedule:
        starts.append(FIRST_TICK_NS + PERIOD_NS * len(starts) + offset)
        offset += HOLD_NS if planned.held else 0.0
    return starts


def input_waveform(schedule):
    """Points (ns, V) of the differential input. Inputs move 25 ns into the conversion before."""
    starts = tick_zero_ns(schedule)
    points = [(0.0, schedule[0].input_v)]
    for index, planned in enumerate(schedule[1:], 1):
        edge = starts[index] + 15.0
        previous = points[-1][1]
        if planned.role == "step":
            points += [(edge - STEP_LEAD_NS - 1.0, previous), (edge - STEP_LEAD_NS, planned.input_v)]
        elif planned.role == "ramp":
            move = starts[index - 1] + 25.0
            points += [(move, previous), (move + 1.0, RAMP_V[0]), (edge + RAMP_NS[0], RAMP_V[0]),
                       (edge + RAMP_NS[1], RAMP_V[1])]
        else:
            move = starts[index - 1] + 25.0
            points += [(move, previous), (move + 1.0, planned.input_v)]
    return points


def decision_waveforms(schedule, vdd):
    """Points (ns, V) of d1 to d6, thermometer coded, each changed 5 ns into its P1."""
    starts = tick_zero_ns(schedule)
    waves = []
    for bit in range(1, 7):
        level = [vdd if bit <= planned.decision + 3 else 0.0 for planned in schedule]
        points = [(0.0, level[0])]
        for index in range(1, len(schedule)):
            if level[index] != level[index - 1]:
                change = starts[index] + 5.0
                points += [(change, level[index - 1]), (change + 0.1, level[index])]
        waves.append(points)
    return waves


def gate_waveform(schedule):
    """Points (ns, 0 or 1) that stop CLK for HOLD_NS after the edge that starts each held P2."""
    points = [(0.0, 1.0)]
    for start, planned in zip(tick_zero_ns(schedule), schedule):
        if planned.held:
            stop = start + 22.5
            points += [(stop, 1.0), (stop + 0.1, 0.0), (stop + HOLD_NS, 0.0), (stop + HOLD_NS + 0.1, 1.0)]
    return points


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.7g}" for time, value in points)


def expanded(path):
    """A deck or netlist with the project's own includes written out and $ROOT made absolute."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines += expanded(ROOT / words[1][len("$ROOT/"):]).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def deck(template, folder, name, fields=None):
    """Fills a deck template of benches/ with the corner's header and netlist."""
    text = expanded(BENCHES / template)
    fields = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              **(fields or {})}
    lines = text.splitlines()
    if "@header@" not in text:
        # the kept decks of the other benches take the corner after their title line
        lines[1:1] = [".include @header@", ".include @netlist@"]
    text = "\n".join(lines) + "\n"
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    leftover = re.findall(r"@\w+@", text)
    if leftover:
        raise ValueError(f"{template}: no value for {leftover}")
    path = folder / name
    path.write_text(text)
    return path


_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                      r"unable to open|no such command|undefined parameter|measure.*failed", re.I | re.M)


def simulate(path, folder):
    """Runs one deck in batch mode and returns its output. Any failure stops the bench."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (folder / path.with_suffix(".log").name).write_text(text)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{path.name}: {cpu:.1f} s of CPU", file=sys.stderr)
    failure = _FAILURE.search(text)
    if done.returncode != 0 or failure:
        found = failure[0] if failure else f"exit code {done.returncode}"
        raise RuntimeError(f"{path.name} failed ({found.strip()}), see {folder / path.with_suffix('.log').name}")
    return text


def stage_terms(folder, vdd):
    """Gain, levels, memory, wake, settling and acquisition from the residue-path transient."""
    schedule = SCHEDULE
    starts = tick_zero_ns(schedule)
    waves = decision_waveforms(schedule, vdd)
    fields = {"input": pwl(input_waveform(schedule)), "gate": pwl(gate_waveform(schedule)),
              "stop": f"{starts[-1] + 42.0:.1f}n"}
    fields.update({f"d{bit}": pwl(wave) for bit, wave in enumerate(waves, 1)})
    simulate(deck("model_stage.sp", folder, "model_stage.sp", fields), folder)
    (plot,) = read_raw(folder / "model_stage.raw")
    return stage_figures(plot, vdd)


def stage_figures(plot, vdd):
    """The model's terms from the transient's conversions."""
    schedule = SCHEDULE
    starts = tick_zero_ns(schedule)
    conversions = read_conversions(plot, vdd, SETTLE_NS, CODE_NS, nodes=RESIDUE_PATH)
    if len(conversions) != len(schedule):
        raise RuntimeError(f"found {len(conversions)} conversions, {len(schedule)} planned")
    for index, (conversion, planned) in enumerate(zip(conversions, schedule)):
        # CODE moves on CLK, so a held P2 still shows the code before it
        code = conversion.code if not planned.held else planned.decision + 3
        if conversion.decision != planned.decision or code != planned.decision + 3:
            raise RuntimeError(f"conversion {index}: D = {conversion.decision}, code {conversion.code}, "
                               f"D = {planned.decision} forced")
        # the edge that ends tick 2 must lie just before the sampling switches open
        lag = conversion.sample_time * 1e9 - (starts[index] + 15.0)
        if not 0 < lag < 5:
            raise RuntimeError(f"conversion {index}: P1E falls {lag:.2f} ns after the tick 2 edge")

    time = plot["time"]
    residue = plot["v(outp)"] - plot["v(outn)"]
    residues = np.array([conversion.residue_v for conversion in conversions])
    held_steps, held_errors = [], []
    for index, planned in enumerate(schedule):
        if planned.held:
            held = value_at(time, residue, conversions[index].amplify_start + HELD_READ_NS * 1e-9)
            held_steps.append(residues[index] - residues[index - 1])
            held_errors.append(residues[index] - held)
    table = settling_table(held_steps, held_errors)

    # The model adds the settling error to its line, so the line is fitted to the residues
    # without it. Before the first conversion the residue and the input count as zero.
    inputs = np.array([planned.input_v for planned in schedule])
    previous_inputs = np.concatenate(([0.0], inputs[:-1]))
    previous_residues = np.concatenate(([0.0], residues[:-1]))
    settling = np.array([table_error(table, step) for step in residues - previous_residues])
    decisions = np.array([planned.decision for planned in schedule])
    fitted = np.array([planned.role == "fit" for planned in schedule])
    fit = fit_levels(inputs[fitted], decisions[fitted], (residues - settling)[fitted],
                     previous_inputs[fitted])

    def unexplained(index):
        return (residues[index] - settling[index]
                - fit.predict(inputs[index], int(decisions[index]), previous_inputs[index]))

    wake = [unexplained(index) for index in range(WAKE)]

    # acquisition: the error per volt of a step that ends STEP_LEAD_NS before the edge
    (step,) = [index for index, planned in enumerate(schedule) if planned.role == "step"]
    acquisition = unexplained(step) / (inputs[step] - inputs[step - 1])

    # Sampling instant: the ramp's value that the line, with the acquisition term of a slope
    # that is steady over the last 10 ns, gives the residue, found on the ramp.
    (ramp,) = [index for index, planned in enumerate(schedule) if planned.role == "ramp"]
    edge = starts[ramp] + 15.0
    slope = (RAMP_V[1] - RAMP_V[0]) / (RAMP_NS[1] - RAMP_NS[0])
    change = slope * 10.0
    target = (residues[ramp] - settling[ramp] - fit.levels_v[schedule[ramp].decision]
              - fit.memory * previous_inputs[ramp] - acquisition * change) / fit.gain
    window = np.array([edge + RAMP_NS[0], edge + RAMP_NS[1]])
    found = crossings(window, np.array(RAMP_V), target)
    if found.size != 1:
        raise RuntimeError(f"the ramp conversion's residue gives {target * 1e3:.2f} mV, "
                           "outside the ramp")
    sample_delay = edge - found[0]

    print(f"line fit of {fitted.sum()} conversions: worst deviation "
          f"{fit.worst_deviation_v * 1e3:.3f} mV", file=sys.stderr)
    values = {"gain": fit.gain, "memory": fit.memory, "sample_delay_ns": sample_delay,
              "acquisition_per_v": acquisition, "settle_points": len(table)}
    values.update({f"level_{k}": fit.levels_v[k - 4] for k in range(1, 8)})
    values.update({f"wake_{k}_v": wake[k - 1] for k in range(1, WAKE + 1)})
    for k, (step_v, error_v) in enumerate(table, 1):
        values[f"settle_step_{k}_v"] = step_v
        values[f"settle_error_{k}_v"] = error_v
    return values


def thresholds(folder):
    """The comparators' thresholds with the ladder, nominal devices, from the threshold bench."""
    path = deck("threshold.sp", folder, "threshold.sp")
    # The model needs the thresholds at VCM alone, so the bench's two common-mode searches,
    # which cost two thirds of its run, are left out.
    text = path.read_text()
    if text.count("let searches = 3\n") != 1:
        raise ValueError("the threshold bench no longer sets its searches as expected")
    path.write_text(text.replace("let searches = 3\n", "let searches = 1\n"))
    text = simulate(path, folder)
    errors = read_figures(text, [f"error_{k}_mv" for k in range(1, 7)])
    return {f"threshold_{k}_v": NOMINAL_THRESHOLDS_V[k - 1] + errors[f"error_{k}_mv"] * 1e-3
            for k in range(1, 7)}


def noise(folder):
    """The input-referred noise estimate of the noise bench."""
    text = simulate(deck("noise.sp", folder, "noise.sp"), folder)
    return {"noise_uv": read_figures(text, ["input_uv"])["input_uv"]}


def measure(folder: Path) -> Path:
    """Runs the block simulations at the corner of the SIGNOFF_* environment and writes
    folder/model.params."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = stage_terms(folder, vdd)
    values.update(thresholds(folder))
    values.update(noise(folder))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    return write_parameters(folder / "model.params", values,
                            f"pilot-ring model parameters at {corner}, from the block simulations of "
                            "benches/model_parameters.py (ring amplifiers extracted from their "
                            "layout, other blocks as schematics)")


def main():
    path = measure(Path(os.environ["SIGNOFF_DIR"]))
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split()
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
