#!/usr/bin/env python3
"""Figures of the convert bench from its raw file."""

import os
import sys
from pathlib import Path

import numpy as np

from pilot_ring import backend
from pilot_ring.conversions import (WHOLE_STAGE, average_power, crossings, first_after,
                                    read_conversions)
from pilot_ring.rawfile import read_raw
from pilot_ring.residue_fit import fit_best_instant, fit_residues
from pilot_ring.settling import value_at
from pilot_ring.spectrum import sndr_db

FIRST_START_NS = 32.5
PERIOD_NS = 40.0
WARM_UP = 3
STEPS = 9 + 1
SINE = 16
SINE_CYCLES = 7
SAMPLE_NS = 15.2
SETTLE_NS = 18.0
CODE_NS = 15.0
# the next stage's switches are open once its sampling phase is below 10 % of VDD
HANDOVER_LEVEL = 0.1
# best-fit sampling instant searched from 3 ns before to 1 ns after the P1E edge
OFFSETS_NS = np.arange(-3.0, 1.0001, 0.01)


def counted_conversions(plot, vdd, nodes=WHOLE_STAGE):
    """The conversions that the figures count, each checked against its place in the stimulus."""
    conversions = read_conversions(plot, vdd, SETTLE_NS, CODE_NS, nodes=nodes)
    if len(conversions) < WARM_UP + STEPS + SINE:
        sys.exit(f"only {len(conversions)} conversions, {WARM_UP + STEPS + SINE} expected")
    counted = conversions[WARM_UP:WARM_UP + STEPS + SINE]

    # The input steps are placed from the logic's start tick, so a drift here voids the run
    for index, conversion in enumerate(counted, start=WARM_UP):
        expected = (FIRST_START_NS + PERIOD_NS * index + SAMPLE_NS) * 1e-9
        if abs(conversion.sample_time - expected) > 3e-9:
            sys.exit(f"conversion {index} sampled at {conversion.sample_time * 1e9:.2f} ns, "
                     f"expected near {expected * 1e9:.2f} ns")
    return counted


def held_residues(plot, vdd, counted):
    """Each residue on the next stage's capacitors, read where its switches have opened."""
    time = plot["time"]
    residue = plot["v(outp)"] - plot["v(outn)"]
    edges = crossings(time, plot["v(xnext.early)"], HANDOVER_LEVEL * vdd, rising=False)
    try:
        return [value_at(time, residue, first_after(edges, c.amplify_start, 30e-9)) for c in counted]
    except ValueError as error:
        sys.exit(f"next stage's sampling edge: {error}")


def power_window(counted):
    """Whole conversion periods around the counted conversions, from 20.2 ns before the first
    one's P2 to 19.8 ns after the last one's."""
    return counted[0].amplify_start - 20.2e-9, counted[-1].amplify_start + 19.8e-9


def sampled_inputs(time, differential, conversions):
    """The input of every conversion at each offset of the search, one row an offset."""
    return np.array([[value_at(time, differential, c.sample_time + offset * 1e-9)
                      for c in conversions] for offset in OFFSETS_NS])


def inside_search(offset, what):
    if offset in (OFFSETS_NS[0], OFFSETS_NS[-1]):
        sys.exit(f"{what} lies at the edge of the search, {offset:+.2f} ns")


def best_instant(candidates, measured, model, what):
    """Offset from each conversion's P1E edge at which the input best explains what was
    measured, by the least rms of measured - model(input): (rms, offset, worst deviation)."""
    measured = np.asarray(measured, dtype=float)
    best = None
    for offset, inputs in zip(OFFSETS_NS, candidates):
        deviations = measured - model(inputs)
        rms = float(np.sqrt(np.mean(deviations ** 2)))
        if best is None or rms < best[0]:
            best = (rms, offset, float(np.max(np.abs(deviations))))
    inside_search(best[1], what)
    return best


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefp = float(os.environ["SIGNOFF_VREFP"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    vref = vrefp - vrefn

    (plot,) = read_raw(folder / "convert.raw")
    time = plot["time"]
    residue = plot["v(outp)"] - plot["v(outn)"]
    differential = plot["v(inp)"] - plot["v(inn)"]
    counted = counted_conversions(plot, vdd)

    handover = held_residues(plot, vdd, counted)

    # Five percent of Vref on the residue of a step, about three times the gain row's error
    # at full scale. The sine's residues are judged by range, bits and code here, and by
    # their accuracy against the ramp's fit below.
    tolerance = 0.05 * vref
    # The range check allows the residue exactly the gain row's error (1.5 %), which a
    # full-scale input needs; the count against plain +-Vref is printed for the record.
    gain_error = 0.015
    bad = 0
    strict = sum(c.out_of_range(vref) for c in counted)
    for index, (conversion, held) in enumerate(zip(counted, handover), start=WARM_UP):
        static = index < WARM_UP + STEPS
        faults = conversion.faults(vref, tolerance if static else None, gain_error)
        if abs(held) > vref + gain_error * abs(conversion.ideal_residue(vref)):
            faults.append(f"residue {held * 1e3:.1f} mV at the next stage's edge, out of range")
        if faults:
            bad += 1
            print(f"conversion {index}: in {conversion.input_v * 1e3:.1f} mV: " + "; ".join(faults))

    # ramp fit, then the sine against it at the best-fit sampling instant
    ramp = counted[:STEPS]
    fit = fit_residues([c.input_v for c in ramp], [c.decision for c in ramp],
                       [c.residue_v for c in ramp])
    sine = counted[STEPS:]
    decisions = np.array([c.decision for c in sine])
    candidates = sampled_inputs(time, differential, sine)
    best = best_instant(candidates, [c.residue_v for c in sine],
                        lambda inputs: fit.gain * inputs + fit.dac_step_v * decisions + fit.offset_v,
                        "the best-fit sampling instant")

    # The sine's own fit, which a gain that differs at speed from the ramp's shows
    try:
        index, sine_fit = fit_best_instant(candidates, decisions, [c.residue_v for c in sine])
    except ValueError as error:
        sys.exit(f"sine's own fit: {error}")
    inside_search(OFFSETS_NS[index], "the sine's own sampling instant")

    # The comparators' sampling instant, from the charge held on comparator 4's latch
    # gates just as PQ rises: fitted against the input on the ramp, then searched on
    # the sine as for the residue.
    quantize = crossings(time, plot["v(xdut.pq)"], vdd / 2, rising=True)
    held = plot["v(xdut.xcmp4.xp)"] - plot["v(xdut.xcmp4.xn)"]
    try:
        readings = [value_at(time, held, first_after(quantize, c.sample_time, 5e-9)) for c in counted]
    except ValueError as error:
        sys.exit(f"PQ edge after the sample: {error}")
    slope, intercept = np.polyfit([c.input_v for c in ramp], readings[:STEPS], 1)
    comparator = best_instant(candidates, readings[STEPS:],
                              lambda inputs: slope * inputs + intercept,
                              "the comparators' sampling instant")

    # The sine through an ideal 8-bit back end, which takes each residue as the next stage
    # holds it, with the stage gain from a foreground calibration on the ramp
    codes, clipped = backend.quantize(handover)
    try:
        calibrated = backend.calibrate_gain([c.decision for c in ramp], codes[:STEPS], [c.input_v for c in ramp])
        output = backend.combine(decisions, codes[STEPS:], calibrated)
        sndr = sndr_db(output, SINE_CYCLES)
    except ValueError as error:
        sys.exit(f"SNDR of the sine: {error}")

    begin, end = power_window(counted)
    power = average_power(plot, {"i(vdd)": vdd, "i(vrefps)": vrefp, "i(vrefns)": vrefn,
                                 "i(vcms)": vcm}, begin, end)
    worst_cm = max(abs(c.common_mode_v - vcm) for c in counted)

    print(f"bad_conversions = {bad}")
    print(f"beyond_vref = {strict}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cm_error_mv = {worst_cm * 1e3:.2f}")
    print(f"ramp_gain_error_pct = {fit.gain_error_pct():.3f}")
    print(f"ramp_deviation_mv = {fit.worst_deviation_v * 1e3:.3f}")
    print(f"sine_error_mv = {best[2] * 1e3:.3f}")
    print(f"sine_rms_mv = {best[0] * 1e3:.3f}")
    print(f"sine_gain_error_pct = {sine_fit.gain_error_pct():.3f}")
    print(f"sine_fit_offset_ns = {OFFSETS_NS[index]:.2f}")
    print(f"sine_fit_error_mv = {sine_fit.worst_deviation_v * 1e3:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"backend_gain = {calibrated:.5f}")
    print(f"clipped = {clipped}")
    print(f"sample_offset_ns = {best[1]:.2f}")
    print(f"comparator_offset_ns = {comparator[1]:.2f}")
    print(f"skew_ns = {best[1] - comparator[1]:.2f}")


if __name__ == "__main__":
    main()
