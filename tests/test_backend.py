import numpy as np
import pytest

from pilot_ring.backend import calibrate_gain, code_levels, combine, effective_bits, quantize
from pilot_ring.spectrum import sndr_db

LSB = 1.2 / 256
THRESHOLDS = np.array([-0.375, -0.225, -0.075, 0.075, 0.225, 0.375])
LENGTH = 1024
CYCLES = 509
AMPLITUDE = 0.58


def stage(inputs, gain_error=0.0):
    """Ideal stage, its residue scaled by 1 + gain_error as a finite loop gain would."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = (inputs[:, None] > THRESHOLDS).sum(axis=1) - 3
    return decisions, (4 * inputs - 0.6 * decisions) * (1 + gain_error)


def sine():
    return AMPLITUDE * np.sin(2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH + 0.3)


def test_quantizer_levels():
    codes, clipped = quantize([-0.6, -0.6 + LSB * 0.99, -0.6 + LSB * 1.01, -1e-9, 0.0, 0.6 - 1e-9])
    assert list(codes) == [0, 0, 1, 127, 128, 255]
    assert clipped == 0
    assert code_levels([0, 128, 255]) == pytest.approx([-0.6 + LSB / 2, LSB / 2, 0.6 - LSB / 2])


def test_clipping_is_counted():
    codes, clipped = quantize([-0.7, -0.6, 0.3, 0.6, 0.9])
    assert list(codes) == [0, 0, 192, 255, 255]
    assert clipped == 3


def test_ideal_stage_and_back_end_reach_ten_bits():
    decisions, residues = stage(sine())
    codes, clipped = quantize(residues)
    sndr = sndr_db(combine(decisions, codes, 4.0), CYCLES)
    theory = 6.02 * 10 + 1.76 + 20 * np.log10(AMPLITUDE / 0.6)
    assert clipped == 0
    assert sndr == pytest.approx(theory, abs=1.0)
    assert effective_bits(sndr) == pytest.approx(10 + 20 * np.log10(AMPLITUDE / 0.6) / 6.02, abs=0.17)


def test_gain_correction_undoes_a_one_percent_error():
    ramp = np.linspace(-0.58, 0.58, 256)
    decisions, residues = stage(ramp, gain_error=0.01)
    codes, _ = quantize(residues)
    gain = calibrate_gain(decisions, codes, ramp)
    assert gain == pytest.approx(4.04, rel=1e-3)

    decisions, residues = stage(sine(), gain_error=0.01)
    codes, _ = quantize(residues)
    corrected = sndr_db(combine(decisions, codes, gain), CYCLES)
    uncorrected = sndr_db(combine(decisions, codes, 4.0), CYCLES)
    ideal_decisions, ideal_residues = stage(sine())
    ideal = sndr_db(combine(ideal_decisions, quantize(ideal_residues)[0], 4.0), CYCLES)
    assert corrected == pytest.approx(ideal, abs=0.5)
    assert uncorrected < ideal - 5


def test_gain_error_of_the_other_sign():
    ramp = np.linspace(-0.58, 0.58, 256)
    decisions, residues = stage(ramp, gain_error=-0.01)
    codes, _ = quantize(residues)
    assert calibrate_gain(decisions, codes, ramp) == pytest.approx(3.96, rel=1e-3)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        quantize([0.1, float("nan")])
    with pytest.raises(ValueError):
        quantize(["0.1", "volts"])
    with pytest.raises(ValueError):
        quantize([])
    with pytest.raises(ValueError):
        combine([0, 4], [10, 20], 4.0)
    with pytest.raises(ValueError):
        combine([0, 1], [10, 256], 4.0)
    with pytest.raises(ValueError):
        combine([0, 1, 2], [10, 20], 4.0)
    with pytest.raises(ValueError):
        combine([0.5, 1], [10, 20], 4.0)
    with pytest.raises(ValueError):
        combine([0, 1], [10, 20], -4.0)
    with pytest.raises(ValueError):
        calibrate_gain([0, 0, 0], [128, 128, 128], [0.0, 0.0, 0.0])
