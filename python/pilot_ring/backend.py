"""Ideal 8-bit back end behind the stage, with digital gain correction."""

import numpy as np

VREF = 0.6
BITS = 8
STAGE_GAIN = 4.0
# the stage's DAC step referred to its input
DAC_STEP = VREF / STAGE_GAIN


def _values(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} hold a value that is not a number")
    return values


def _integers(values, low, high, what):
    values = _values(values, what)
    if np.any(values != np.round(values)) or np.any(values < low) or np.any(values > high):
        raise ValueError(f"{what} must be whole numbers from {low} to {high}")
    return values.astype(int)


def _same_length(*arrays):
    if len({array.size for array in arrays}) != 1:
        raise ValueError("decisions, codes and inputs must be of the same length")


def quantize(residues, vref=VREF, bits=BITS):
    """Back-end codes of the residues and the number of residues that clipped.

    The range from -vref to +vref is cut into 2**bits equal steps, code 0 at the bottom.
    A residue outside the range takes the end code and is counted.
    """
    residues = _values(residues, "residues")
    steps = 2 ** bits
    raw = np.floor((residues + vref) / (2 * vref) * steps)
    clipped = int(np.count_nonzero((raw < 0) | (raw > steps - 1)))
    return np.clip(raw, 0, steps - 1).astype(int), clipped


def code_levels(codes, vref=VREF, bits=BITS):
    """Residue at the middle of each code's step."""
    steps = 2 ** bits
    codes = _integers(codes, 0, steps - 1, "codes")
    return -vref + (codes + 0.5) * 2 * vref / steps


def combine(decisions, codes, gain, vref=VREF, bits=BITS):
    """The input as the output word gives it: D x the DAC step plus the residue over the gain."""
    decisions = _integers(decisions, -3, 3, "decisions")
    levels = code_levels(codes, vref, bits)
    _same_length(decisions, levels)
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"gain estimate {gain} is not a positive number")
    return DAC_STEP * decisions + levels / gain


def calibrate_gain(decisions, codes, inputs, vref=VREF, bits=BITS):
    """Digital estimate of the stage gain from a known input, as a foreground calibration makes it.

    The known input less the DAC step of each decision is fitted on the back end's residue
    (least squares, with an offset), and the gain is the inverse of the slope. We take the
    gain from this fit rather than from the parameter file's gain. The file's gain is the
    slope at D = 0 alone, while the fit finds the weight that lines the residue segments up
    with one another, which is what the output word needs. A back end on silicon also knows
    no simulated figure, only its own calibration.
    """
    decisions = _integers(decisions, -3, 3, "decisions")
    levels = code_levels(codes, vref, bits)
    inputs = _values(inputs, "inputs")
    _same_length(decisions, levels, inputs)
    if levels.size < 3 or np.ptp(levels) == 0:
        raise ValueError("the calibration needs residues that move")
    design = np.column_stack([levels, np.ones_like(levels)])
    (slope, _), *_ = np.linalg.lstsq(design, inputs - DAC_STEP * decisions, rcond=None)
    if slope <= 0:
        raise ValueError(f"the calibration found a slope of {slope}")
    return float(1 / slope)


def effective_bits(sndr):
    return (sndr - 1.76) / 6.02
