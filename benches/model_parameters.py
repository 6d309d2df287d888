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

from pilot_ring.conversions import RESIDUE_PATH, read_conversions
from pilot_ring.model import (ACQUIRE_NS, backward_slope, second_difference, waveform_at,
                              waveform_points)
from pilot_ring.parameters import write_parameters
from pilot_ring.rawfile import read_raw
from pilot_ring.reports import read_figures
from pilot_ring.residue_fit import fit_levels, fit_moving
from pilot_ring.settling import largest_drift, settling_table, table_error, value_at

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

PERIOD_NS = 40.0
FIRST_TICK_NS = 32.5
SETTLE_NS = 18.0
CODE_NS = 15.0
# The held residue's slowest time constant is about 25 ns (ss_cold), so it is read five of
# them into P2, 15 ns after CLK comes back as the 18 ns read is in a running P2.
HOLD_NS = 110.0
HELD_READ_NS = 125.0
DRIFT_NS = 25.0
WAKE = 4
STEP_LEAD_NS = 10.0
SINE_MHZ = 25.0 * 509 / 1024
SINE_V = 0.58
SINE_STEP_NS = 0.25
DELAY_SPAN_NS = (-5.0, 5.0)
NOMINAL_THRESHOLDS_V = (-0.375, -0.225, -0.075, 0.075, 0.225, 0.375)


@dataclass
class Planned:
    role: str
    input_v: float
    decision: int
    held: bool = False
    phase_deg: float = 0.0


def sine_conversion(phase_deg):
    """A conversion of the near-Nyquist sine at the given phase at its edge, its decision
    that of the value there."""
    value = SINE_V * np.sin(np.radians(phase_deg))
    decision = int(np.sum(value > np.array(NOMINAL_THRESHOLDS_V))) - 3
    return Planned("sine", float(value), decision, phase_deg=phase_deg)


# The wake conversions sit at zero, as after release in the model's runs. The fitted
# conversions jump across the full scale, and the held ones give residue steps of about
# +0.6, -1.2, +1.2, -0.6 and 0 V. The acquisition step follows a conversion at the other end
# of the scale. The sine conversions each take the sine of model_sndr at its own phase, 60
# degrees apart. Four phases 90 degrees apart cannot tell a level-dependent delay from a
# constant delay and a curvature term, and six can.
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
       Planned("step", 0.5625, 3)]
    + [sine_conversion(phase) for phase in (0.0, 60.0, 120.0, 180.0, 240.0, 300.0)]
)


def tick_zero_ns(schedule):
    """Start of each conversion's P1 in ns, with the holds before it."""
    starts, offset = [], 0.0
    for planned in schedule:
        starts.append(FIRST_TICK_NS + PERIOD_NS * len(starts) + offset)
        offset += HOLD_NS if planned.held else 0.0
    return starts


def input_waveform(schedule):
    """Points (ns, V) of the input's still part, then the on and phase points of the sine.

    Inputs move 25 ns into the conversion before. From the first sine conversion's move the
    still part is zero and the sine is on, and at each sine conversion's move the phase jumps
    (over 1 ns) to the one that puts the sine at its planned phase at the edge.
    """
    starts = tick_zero_ns(schedule)
    points = [(0.0, schedule[0].input_v)]
    on, phase = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, planned in enumerate(schedule[1:], 1):
        edge = starts[index] + 15.0
        previous = points[-1][1]
        move = starts[index - 1] + 25.0
        if planned.role == "step":
            points += [(edge - STEP_LEAD_NS - 1.0, previous), (edge - STEP_LEAD_NS, planned.input_v)]
        elif planned.role == "sine":
            # the sine's phase at time zero, taken within half a turn of the one before
            constant = np.radians(planned.phase_deg) - 2 * np.pi * SINE_MHZ * 1e-3 * edge
            constant -= 2 * np.pi * np.round((constant - phase[-1][1]) / (2 * np.pi))
            if len(on) == 1:
                points += [(move, previous), (move + 1.0, 0.0)]
                on += [(move, 0.0), (move + 1.0, 1.0)]
                phase = [(0.0, constant)]
            else:
                phase += [(move, phase[-1][1]), (move + 1.0, constant)]
        else:
            points += [(move, previous), (move + 1.0, planned.input_v)]
    return points, on, phase


def sine_waveform(points, on, phase, volts, mhz, end_ns):
    """The whole input as (ns, V) points: the still part, then from the sine's start every
    SINE_STEP_NS the still part plus volts on(t) sin(2 pi f t + phase(t)).

    The deck and the model take the same points. A step of 0.25 ns keeps the sine within
    30 uV of its line, and finer points would each cut ngspice's step.
    """
    begin = on[1][0]
    times = np.arange(begin, end_ns + SINE_STEP_NS / 2, SINE_STEP_NS)
    still = np.interp(times, *zip(*points))
    sine = (volts * np.interp(times, *zip(*on))
            * np.sin(2 * np.pi * mhz * 1e-3 * times + np.interp(times, *zip(*phase))))
    return [point for point in points if point[0] < begin] + list(zip(times, still + sine))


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


def clock_waveform(schedule, vdd, stop_ns):
    """Points (ns, V) of CLK, 200 MHz with 100 ps edges, stopped low for HOLD_NS after the
    falling edge that follows the start of each held P2.

    CLK is written out rather than gated, because a running source's edges in a hold keep
    ngspice's steps short while nothing else moves.
    """
    holds = [(start + 22.5, start + 22.5 + HOLD_NS)
             for start, planned in zip(tick_zero_ns(schedule), schedule) if planned.held]
    points = [(0.0, 0.0)]
    for rise in np.arange(2.5, stop_ns, 5.0):
        if any(begin <= rise <= end for begin, end in holds):
            continue
        points += [(rise, 0.0), (rise + 0.1, vdd), (rise + 2.5, vdd), (rise + 2.6, 0.0)]
    return points


def pwl(points, per_line=8):
    pairs = [f"{time:.4f}n {value:.7g}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line))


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
    stop = starts[-1] + 42.0
    waveform = sine_waveform(*input_waveform(schedule), SINE_V, SINE_MHZ, stop)
    fields = {"input": pwl(waveform), "clock": pwl(clock_waveform(schedule, vdd, stop)),
              "stop": f"{stop:.1f}n"}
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
    held_steps, held_errors, reads = [], [], []
    for index, planned in enumerate(schedule):
        if planned.held:
            reads.append(conversions[index].amplify_start + HELD_READ_NS * 1e-9)
            held_steps.append(residues[index] - residues[index - 1])
            held_errors.append(residues[index] - value_at(time, residue, reads[-1]))
    table = settling_table(held_steps, held_errors)
    drift = largest_drift(time, residue, reads, DRIFT_NS * 1e-9)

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

    # Sampling instant, curvature and level-dependent delay: the delay before the edge, and
    # the weights of the input's second difference and of its level squared times its slope
    # there, that best give the sine conversions' residues with every other term of the model.
    sines = np.array([index for index, planned in enumerate(schedule) if planned.role == "sine"])
    if sines[0] < 1 or np.any(np.diff(sines) != 1):
        raise RuntimeError("the sine conversions must follow one another after a still one")
    waveform = sine_waveform(*input_waveform(schedule), SINE_V, SINE_MHZ, starts[-1] + 42.0)
    times, volts = waveform_points(waveform)
    edges = np.array(starts)[sines] + 15.0
    sine_levels = np.array([fit.levels_v[schedule[index].decision] for index in sines])

    def line(delay_ns):
        instants = edges - delay_ns
        sampled = waveform_at(times, volts, instants)
        previous = np.concatenate(([inputs[sines[0] - 1]], sampled[:-1]))
        return (fit.gain * sampled + sine_levels + fit.memory * previous
                + acquisition * (sampled - waveform_at(times, volts, instants - ACQUIRE_NS)))

    def curvature(delay_ns):
        return second_difference(waveform, edges - delay_ns)

    def level(delay_ns):
        instants = edges - delay_ns
        return -fit.gain * waveform_at(times, volts, instants) ** 2 * backward_slope(waveform, instants)

    moving = fit_moving(residues[sines] - settling[sines], line, curvature, DELAY_SPAN_NS, level=level)

    print(f"line fit of {fitted.sum()} conversions: worst deviation "
          f"{fit.worst_deviation_v * 1e3:.3f} mV", file=sys.stderr)
    print("sine conversions off the fit, mV: "
          + " ".join(f"{schedule[index].phase_deg:g} deg {deviation * 1e3:+.3f}"
                     for index, deviation in zip(sines, moving.deviations_v)), file=sys.stderr)
    values = {"gain": fit.gain, "memory": fit.memory, "sample_delay_ns": moving.delay_ns,
              "acquisition_per_v": acquisition, "curvature_ns2": moving.curvature_ns2,
              "delay_square_ns_v2": moving.delay_square_ns_v2, "settle_points": len(table)}
    record = {"held_drift_mv": drift * 1e3, "sine_deviation_mv": moving.worst_deviation_v * 1e3}
    values.update({f"level_{k}": fit.levels_v[k - 4] for k in range(1, 8)})
    values.update({f"wake_{k}_v": wake[k - 1] for k in range(1, WAKE + 1)})
    for k, (step_v, error_v) in enumerate(table, 1):
        values[f"settle_step_{k}_v"] = step_v
        values[f"settle_error_{k}_v"] = error_v
    return values, record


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
    values, record = stage_terms(folder, vdd)
    # for the record: the largest move of a held residue over the last DRIFT_NS before its
    # read, and the worst sine conversion against the model's line
    for name, value in record.items():
        print(f"{name} = {value:.4f}")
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
