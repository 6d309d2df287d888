"""Straight-line fits of a stage's residues against its inputs and decisions."""

from dataclasses import dataclass

import numpy as np


@dataclass
class ResidueFit:
    gain: float
    dac_step_v: float
    offset_v: float
    memory: float
    deviations_v: np.ndarray

    @property
    def worst_deviation_v(self):
        return float(np.max(np.abs(self.deviations_v)))

    def gain_error_pct(self, nominal=4.0):
        return (self.gain / nominal - 1) * 100


def _checked(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one value per conversion")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    if length is not None and values.size != length:
        raise ValueError(f"{name} has {values.size} values, {length} expected")
    return values


def _least_squares(columns, residues):
    """Weights of the columns that best give the residues, and what is left of each."""
    matrix = np.column_stack(columns)
    if residues.size <= matrix.shape[1]:
        raise ValueError(f"{residues.size} conversions cannot fit {matrix.shape[1]} terms")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the inputs and decisions do not separate the terms of the fit")
    weights, *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    return weights, residues - matrix @ weights


def fit_residues(inputs, decisions, residues, memory=False):
    """Least-squares fit of residue = gain Vin + dac_step D + offset.

    With memory, the fit takes an extra term in the previous conversion's input
    and drops the first conversion, which has no previous one; the term's
    weight is returned as memory (0 without it). The deviations are those of
    the fitted conversions from the fit.
    """
    inputs = _checked("inputs", inputs)
    decisions = _checked("decisions", decisions, inputs.size)
    residues = _checked("residues", residues, inputs.size)
    columns = [inputs, decisions, np.ones_like(inputs)]
    if memory:
        columns = [column[1:] for column in columns] + [inputs[:-1]]
        residues = residues[1:]
    weights, deviations = _least_squares(columns, residues)
    return ResidueFit(gain=float(weights[0]), dac_step_v=float(weights[1]),
                      offset_v=float(weights[2]),
                      memory=float(weights[3]) if memory else 0.0,
                      deviations_v=deviations)


def fit_best_instant(candidates, decisions, residues):
    """fit_residues at the candidate sampling instant that leaves the least rms deviation.

    Each row of candidates holds every conversion's input at one trial instant.
    Returns the index of the chosen row and its fit.
    """
    candidates = np.asarray(candidates, dtype=float)
    if candidates.ndim != 2 or candidates.shape[0] == 0:
        raise ValueError("candidates must be one row of inputs per trial instant")
    best = None
    for index, inputs in enumerate(candidates):
        fit = fit_residues(inputs, decisions, residues)
        rms = float(np.sqrt(np.mean(fit.deviations_v ** 2)))
        if best is None or rms < best[0]:
            best = (rms, index, fit)
    return best[1], best[2]


@dataclass
class LevelFit:
    gain: float
    levels_v: dict
    memory: float
    deviations_v: np.ndarray

    @property
    def worst_deviation_v(self):
        return float(np.max(np.abs(self.deviations_v)))

    def predict(self, input_v, decision, previous_v):
        return self.gain * input_v + self.levels_v[decision] + self.memory * previous_v


def fit_levels(inputs, decisions, residues, previous_inputs, segments=range(-3, 4)):
    """Least-squares fit of residue = gain Vin + level[D] + memory Vin_previous.

    Every segment gets its own intercept, so a DAC unit that is off moves its
    own levels only. Every segment in segments must hold a conversion, and the
    deviations are those of the conversions from the fit.
    """
    inputs = _checked("inputs", inputs)
    decisions = _checked("decisions", decisions, inputs.size)
    residues = _checked("residues", residues, inputs.size)
    previous = _checked("previous inputs", previous_inputs, inputs.size)
    segments = list(segments)
    if not np.all(np.isin(decisions, segments)):
        raise ValueError(f"a decision lies outside the segments {segments}")
    missing = [segment for segment in segments if not np.any(decisions == segment)]
    if missing:
        raise ValueError(f"no conversion in segment {missing}")
    columns = [inputs] + [(decisions == segment).astype(float) for segment in segments] + [previous]
    weights, deviations = _least_squares(columns, residues)
    return LevelFit(gain=float(weights[0]),
                    levels_v={segment: float(weight) for segment, weight in zip(segments, weights[1:-1])},
                    memory=float(weights[-1]),
                    deviations_v=deviations)


@dataclass
class MovingFit:
    delay_ns: float
    curvature_ns2: float
    deviations_v: np.ndarray
    delay_square_ns_v2: float = 0.0

    @property
    def worst_deviation_v(self):
        return float(np.max(np.abs(self.deviations_v)))


# Least singular value, over the largest, of the fit's unit-scaled columns. Four sine phases
# 90 degrees apart read about 2e-4 in the block run, because at such phases a level-dependent
# delay is the sum of a constant delay and a curvature term. Six phases 60 degrees apart read
# about 0.5.
SEPARATION = 1e-3


def fit_moving(residues, line, curvature, span_ns, step_ns=0.001, level=None):
    """Sampling delay, curvature weight and level-dependent delay that best give the residues
    of a moving input.

    line(delay_ns) gives the residues that every other term of the model predicts with the
    sampling instant delay_ns before the edge, curvature(delay_ns) the input's second
    difference there in V/ns2, and level(delay_ns), when given, the residue that 1 ns/V2 of
    level-dependent delay adds, one value a conversion each. The delay is searched over
    span_ns (first, last) with the weights fitted at every step, and the best one must lie
    inside the span. The fit fails when the conversions cannot tell the delay, the curvature
    and the level-dependent delay apart.
    """
    residues = _checked("residues", residues)
    terms = 2 if level is None else 3
    if residues.size <= terms:
        raise ValueError(f"{residues.size} conversions cannot fit {terms} terms of a moving input")
    first, last = map(float, span_ns)
    if not (np.isfinite(first) and np.isfinite(last) and first < last and step_ns > 0):
        raise ValueError(f"the delay span {span_ns} with steps of {step_ns} ns is empty")
    delays = np.arange(first, last + step_ns / 2, step_ns)

    def columns(delay):
        found = [_checked("curvature", curvature(delay), residues.size)]
        if level is not None:
            found.append(_checked("level", level(delay), residues.size))
        return np.column_stack(found)

    def solved(delay):
        left = residues - _checked("line", line(delay), residues.size)
        matrix = columns(delay)
        if not np.any(matrix[:, 0]):
            raise ValueError("the input has no curvature at the sampling instants")
        weights, *_ = np.linalg.lstsq(matrix, left, rcond=None)
        return weights, left - matrix @ weights

    costs = np.array([np.sum(solved(delay)[1] ** 2) for delay in delays])
    best = int(np.argmin(costs))
    if best in (0, delays.size - 1):
        raise ValueError(f"the best delay lies at the end of the span {first:g} to {last:g} ns")

    # vertex of the parabola through the best step and its neighbours
    low, middle, high = costs[best - 1:best + 2]
    bend = low - 2 * middle + high
    shift = 0.5 * (low - high) / bend if bend > 0 else 0.0
    delay = float(delays[best] + shift * step_ns)

    # The delay moves the residues along the line's change with delay, so that change is a
    # column of its own when the terms are checked for separation.
    moved = (_checked("line", line(delay + step_ns), residues.size)
             - _checked("line", line(delay - step_ns), residues.size)) / (2 * step_ns)
    matrix = np.column_stack([moved, columns(delay)])
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise ValueError("a term of the fit is zero at every conversion")
    singular = np.linalg.svd(matrix / scale, compute_uv=False)
    if singular[-1] < SEPARATION * singular[0]:
        raise ValueError("the conversions do not tell the delay, the curvature and the "
                         "level-dependent delay apart")

    weights, deviations = solved(delay)
    return MovingFit(delay_ns=delay, curvature_ns2=float(weights[0]), deviations_v=deviations,
                     delay_square_ns_v2=float(weights[1]) if level is not None else 0.0)
