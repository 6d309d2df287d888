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


def _checked(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one value per conversion")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    if length is not None and values.size != length:
        raise ValueError(f"{name} has {values.size} values, {length} expected")
    return values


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
    matrix = np.column_stack(columns)
    if residues.size <= matrix.shape[1]:
        raise ValueError(f"{residues.size} conversions cannot fit {matrix.shape[1]} terms")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the inputs and decisions do not separate the terms of the fit")
    weights, *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    return ResidueFit(gain=float(weights[0]), dac_step_v=float(weights[1]),
                      offset_v=float(weights[2]),
                      memory=float(weights[3]) if memory else 0.0,
                      deviations_v=residues - matrix @ weights)
