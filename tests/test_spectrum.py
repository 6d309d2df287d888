import numpy as np
import pytest

from pilot_ring.spectrum import in_phase_order, sndr_db

LENGTH = 4096
CYCLES = 1021


def tone(harmonic_db=None, noise_rms=0.0, seed=7):
    n = np.arange(LENGTH)
    signal = np.sin(2 * np.pi * CYCLES * n / LENGTH)
    if harmonic_db is not None:
        signal += 10 ** (harmonic_db / 20) * np.sin(2 * np.pi * 3 * CYCLES * n / LENGTH)
    if noise_rms:
        signal += np.random.default_rng(seed).normal(0, noise_rms, LENGTH)
    return signal


def test_known_distortion():
    # Third harmonic 60 dB below the tone; aliased bins stay distinct
    assert sndr_db(tone(harmonic_db=-60), CYCLES) == pytest.approx(60.0, abs=0.01)


def test_known_noise():
    # Tone power 0.5 against noise of 1e-3 rms: 10 log10(0.5 / 1e-6) = 57.0 dB
    assert sndr_db(tone(noise_rms=1e-3), CYCLES) == pytest.approx(57.0, abs=0.3)


def test_factor_of_two_in_amplitude_shows():
    assert sndr_db(tone(harmonic_db=-54), CYCLES) == pytest.approx(54.0, abs=0.01)


def test_incoherent_record_fails():
    with pytest.raises(ValueError):
        sndr_db(tone(), 1024)


def test_short_or_clean_record_fails():
    with pytest.raises(ValueError):
        sndr_db(np.zeros(8), 1)
    n = np.arange(64)
    with pytest.raises(ValueError):
        sndr_db(np.sin(2 * np.pi * 5 * n / 64), 5)


def phase_words(step, harmonic_db):
    """Words of a sine taken at phase step k of 16, with a third harmonic."""
    phases = 2 * np.pi * (step * np.arange(16) % 16) / 16 + 0.2
    return np.sin(phases) + 10 ** (harmonic_db / 20) * np.sin(3 * phases)


def test_phase_order_gives_one_cycle():
    record = in_phase_order(phase_words(9, -50), 9)
    assert sndr_db(record, 1) == pytest.approx(50.0, abs=0.01)
    assert sndr_db(in_phase_order(phase_words(9, -44), 9), 1) == pytest.approx(44.0, abs=0.01)


def test_wrong_phase_step_shows():
    # words taken at step 9 but ordered as if at step 3 no longer hold one clean cycle
    assert sndr_db(in_phase_order(phase_words(9, -50), 3), 1) < 10


def test_phase_step_sharing_a_factor_fails():
    with pytest.raises(ValueError):
        in_phase_order(phase_words(9, -50), 4)
    with pytest.raises(ValueError):
        in_phase_order(np.zeros(8), 3)
