import numpy as np
import pytest

from pilot_ring.residue_fit import fit_residues

INPUTS = np.array([-0.48, -0.31, 0.35, 0.10, -0.47, -0.08, -0.02, -0.40, 0.27, -0.45, 0.53, 0.17])
THRESHOLDS = np.array([-0.375, -0.225, -0.075, 0.075, 0.225, 0.375])
DECISIONS = np.array([np.sum(value > THRESHOLDS) - 3 for value in INPUTS], dtype=float)


def stage(gain=4.0, step=-0.6, offset=0.002, memory=0.0):
    residues = gain * INPUTS + step * DECISIONS + offset
    residues[1:] += memory * INPUTS[:-1]
    return residues


def test_exact_stage_has_no_deviation():
    fit = fit_residues(INPUTS, DECISIONS, stage(gain=3.96, step=-0.594, offset=-0.003))
    assert fit.gain == pytest.approx(3.96, abs=1e-9)
    assert fit.dac_step_v == pytest.approx(-0.594, abs=1e-9)
    assert fit.offset_v == pytest.approx(-0.003, abs=1e-9)
    assert fit.worst_deviation_v < 1e-12


def test_memory_weight_and_sign():
    residues = stage(memory=-0.031)
    fit = fit_residues(INPUTS, DECISIONS, residues, memory=True)
    assert fit.memory == pytest.approx(-0.031, abs=1e-9)
    assert fit.gain == pytest.approx(4.0, abs=1e-9)
    plain = fit_residues(INPUTS, DECISIONS, residues)
    assert plain.memory == 0.0
    assert plain.worst_deviation_v > 1e-3


def test_one_bad_conversion_shows():
    residues = stage()
    residues[5] += 0.004
    fit = fit_residues(INPUTS, DECISIONS, residues)
    assert 0.002 < fit.worst_deviation_v < 0.004
    assert np.argmax(np.abs(fit.deviations_v)) == 5


@pytest.mark.parametrize("inputs, decisions, residues", [
    (INPUTS[:3], DECISIONS[:3], stage()[:3]),
    (INPUTS, DECISIONS[:-1], stage()),
    (INPUTS, DECISIONS, np.where(np.arange(INPUTS.size) == 4, np.nan, stage())),
    (INPUTS, np.zeros_like(DECISIONS), stage()),
])
def test_missing_or_garbled_input_fails(inputs, decisions, residues):
    with pytest.raises(ValueError):
        fit_residues(inputs, decisions, residues)
