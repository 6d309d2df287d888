import numpy as np
import pytest

from pilot_ring.settling import (error_at, largest_drift, peak_to_peak, settling_table, settling_time,
                                table_error, value_at)

TAU = 1.7e-9


def exponential(final=0.6, initial=-0.6, start=2e-9, tau=TAU, step=5e-12, stop=40e-9):
    time = np.arange(0, stop, step)
    signal = np.where(time < start, initial,
                      final + (initial - final) * np.exp(-(time - start) / tau))
    return time, signal


@pytest.mark.parametrize("tolerance", [1e-2, 2e-3, 1e-4])
def test_settling_time_of_exponential(tolerance):
    time, signal = exponential()
    measured = settling_time(time, signal, 2e-9, 0.6, tolerance)
    assert measured == pytest.approx(TAU * np.log(1 / tolerance), rel=2e-3)


def test_settling_time_falling_step():
    time, signal = exponential(final=-0.296, initial=0.296)
    measured = settling_time(time, signal, 2e-9, -0.296, 2e-3)
    assert measured == pytest.approx(TAU * np.log(500), rel=2e-3)


def test_settling_time_doubles_with_tau():
    time, signal = exponential(tau=2 * TAU, stop=60e-9)
    measured = settling_time(time, signal, 2e-9, 0.6, 2e-3)
    assert measured == pytest.approx(2 * TAU * np.log(500), rel=2e-3)


def test_unsettled_signal_fails():
    time, signal = exponential(tau=20e-9)
    with pytest.raises(ValueError):
        settling_time(time, signal, 2e-9, 0.6, 2e-3)


def test_error_at_known_instant():
    time, signal = exponential()
    # 18 ns after the step: exp(-18/1.7) of the 1.2 V step, relative to 0.6 V
    expected = -1.2 * np.exp(-18e-9 / TAU) / 0.6
    assert error_at(time, signal, 20e-9, 0.6) == pytest.approx(expected, rel=1e-3)


def test_error_sign_follows_side_of_final():
    time, signal = exponential(final=-0.6, initial=0.6)
    assert error_at(time, signal, 6e-9, -0.6) > 0
    time, signal = exponential()
    assert error_at(time, signal, 6e-9, 0.6) < 0


def test_error_of_zero_final_fails():
    time, signal = exponential(final=0.0)
    with pytest.raises(ValueError):
        error_at(time, signal, 20e-9, 0.0)


def test_value_outside_waveform_fails():
    time, signal = exponential()
    with pytest.raises(ValueError):
        value_at(time, signal, 41e-9)


def test_peak_to_peak_of_ringing():
    time = np.linspace(0, 100e-9, 20001)
    signal = 0.3 + 1e-3 * np.sin(2 * np.pi * 100e6 * time)
    assert peak_to_peak(time, signal, 20e-9, 90e-9) == pytest.approx(2e-3, rel=1e-3)


def test_settling_table_sorted_in_both_orders():
    steps, errors = [0.6, -1.2, 1.2, -0.6], [-1e-4, 3e-4, -2e-4, 1e-4]
    for order in (slice(None), slice(None, None, -1)):
        table = settling_table(steps[order], errors[order])
        assert table == [(-1.2, 3e-4), (-0.6, 1e-4), (0.6, -1e-4), (1.2, -2e-4)]


def test_table_error_interpolates_and_holds():
    table = settling_table([-1.2, 0.0, 1.2], [4e-4, 0.0, -2e-4])
    assert table_error(table, 0.6) == pytest.approx(-1e-4)
    assert table_error(table, -0.3) == pytest.approx(1e-4)
    assert table_error(table, 1.5) == pytest.approx(-2e-4)
    assert table_error(table, -2.0) == pytest.approx(4e-4)


@pytest.mark.parametrize("steps, errors", [
    ([-0.6, 0.6], [1e-4, -1e-4]),
    ([-0.6, 0.6, 0.6], [1e-4, -1e-4, 0.0]),
    ([-0.6, 0.6, 1.2], [1e-4, np.nan, 0.0]),
    ([-0.6, 0.6, 1.2], [1e-4, 0.0]),
])
def test_short_or_garbled_table_fails(steps, errors):
    with pytest.raises(ValueError):
        settling_table(steps, errors)


def test_drift_of_exponential_tail():
    # 1.2 V step: between 3 and 4 tau the response moves 1.2 (e^-3 - e^-4) V
    time, signal = exponential()
    drift = largest_drift(time, signal, [2e-9 + 4 * TAU], TAU)
    assert drift == pytest.approx(1.2 * (np.exp(-3) - np.exp(-4)), rel=1e-4)


def test_largest_drift_in_both_orders():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.001, 0.001, -0.002, -0.002])
    # +1 mV over the window ending at 1, -3 mV over the one ending at 3
    assert largest_drift(time, signal, [1.0, 3.0], 1.0) == pytest.approx(-0.003)
    assert largest_drift(time, signal, [3.0, 1.0], 1.0) == pytest.approx(-0.003)
    assert largest_drift(time, -signal, [1.0, 3.0], 1.0) == pytest.approx(0.003)


@pytest.mark.parametrize("instants, span", [([], 1.0), ([0.5], 1.0), ([5.0], 1.0), ([2.0], 0.0),
                                            ([float("nan")], 1.0)])
def test_drift_outside_or_garbled_fails(instants, span):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        largest_drift(time, time * 0.001, instants, span)
