"""SNDR of a coherently sampled sine."""

import numpy as np


def sndr_db(samples, cycles):
    """SNDR in dB of a record holding a whole number of sine cycles.

    The record must be coherent (cycles and the record length coprime), so no
    window is used and the tone sits in one bin. DC is excluded.
    """
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if length < 16:
        raise ValueError("record too short for a spectrum")
    if not 0 < cycles < length // 2:
        raise ValueError(f"{cycles} cycles cannot lie below Nyquist in {length} samples")
    if np.gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles in {length} samples is not coherent")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return float(10 * np.log10(signal / rest))


def in_phase_order(words, step):
    """Words of an equivalent-time record, word k taken at step k of the record's phase grid
    (one cycle over len(words) steps), placed in order of phase so that the result holds
    exactly one cycle."""
    words = np.asarray(words, dtype=float)
    length = words.size
    if length < 16:
        raise ValueError("record too short for a spectrum")
    if np.gcd(step, length) != 1:
        raise ValueError(f"a step of {step} in {length} phases visits some phases twice")
    record = np.empty(length)
    record[(step * np.arange(length)) % length] = words
    return record
