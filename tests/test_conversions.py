import numpy as np
import pytest

from pilot_ring.conversions import (RESIDUE_PATH, Conversion, average_power, crossings, integral,
                                    first_after, read_conversions, thermometer_ok)
from pilot_ring.rawfile import Plot as RawPlot


def test_crossings_rising_and_falling():
    time = np.linspace(0, 100e-9, 10001)
    clock = np.where((time % 40e-9) < 20e-9, 0.0, 1.8)
    rising = crossings(time, clock, 0.9, rising=True)
    falling = crossings(time, clock, 0.9, rising=False)
    assert rising == pytest.approx([20e-9, 60e-9], abs=2e-11)
    assert falling == pytest.approx([40e-9, 80e-9], abs=2e-11)


def test_crossing_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    ramp = np.array([0.0, 1.0, 2.0])
    assert crossings(time, ramp, 0.25)[0] == pytest.approx(0.25e-9)


@pytest.mark.parametrize("bits, good", [
    ((1, 1, 1, 0, 0, 0), True),
    ((0, 0, 0, 0, 0, 0), True),
    ((1, 1, 1, 1, 1, 1), True),
    ((1, 0, 1, 0, 0, 0), False),
    ((0, 0, 0, 0, 0, 1), False),
])
def test_thermometer(bits, good):
    assert thermometer_ok(bits) == good


def conversion(input_v, residue_v, bits, late=None, code=None):
    return Conversion(0.0, 0.0, input_v, residue_v, 0.9, bits, late or bits,
                      sum(bits) if code is None else code)


def test_good_conversion_has_no_faults():
    # 0.2 V lies between +75 and +225 mV, so four comparators are set (D = 1)
    # and the residue is 4 x 0.2 - 0.6 = 0.2 V
    good = conversion(0.2, 0.201, (1, 1, 1, 1, 0, 0))
    assert good.decision == 1
    assert good.faults(0.6, 0.03) == []


@pytest.mark.parametrize("case, reason", [
    (conversion(0.2, 0.2, (1, 1, 0, 1, 0, 0)), "bubble"),
    (conversion(0.2, 0.2, (1, 1, 1, 1, 0, 0), late=(1, 1, 1, 1, 1, 0)), "moved"),
    (conversion(0.2, 0.2, (1, 1, 1, 1, 0, 0), code=3), "code"),
    (conversion(0.2, -0.2, (1, 1, 1, 1, 0, 0)), "ideal"),
    (conversion(0.35, 0.8, (1, 1, 1, 1, 0, 0)), "out of range"),
])
def test_each_fault_is_caught(case, reason):
    assert any(reason in text for text in case.faults(0.6, 0.03))


def test_residue_tolerance_both_sides():
    assert conversion(0.0, 0.029, (1, 1, 1, 0, 0, 0)).faults(0.6, 0.03) == []
    assert conversion(0.0, -0.031, (1, 1, 1, 0, 0, 0)).faults(0.6, 0.03) != []


class Plot(dict):
    pass


def test_average_power_sign_and_value():
    time = np.linspace(0, 10e-9, 101)
    plot = Plot({"time": time, "i(vdd)": np.full(101, -100e-6), "i(vrefp)": np.full(101, -40e-6)})
    power = average_power(plot, {"i(vdd)": 1.8, "i(vrefp)": 1.2}, 0, 10e-9)
    assert power == pytest.approx(1.8 * 100e-6 + 1.2 * 40e-6)


def test_power_window_too_short_fails():
    time = np.linspace(0, 10e-9, 11)
    plot = Plot({"time": time, "i(vdd)": np.zeros(11)})
    with pytest.raises(ValueError):
        average_power(plot, {"i(vdd)": 1.8}, 3.1e-9, 3.2e-9)


def test_without_tolerance_only_range_and_bits_count():
    off = conversion(0.2, 0.25, (1, 1, 1, 1, 0, 0))
    assert off.faults(0.6, 0.03) != []
    assert off.faults(0.6) == []
    assert conversion(0.35, 0.8, (1, 1, 1, 1, 0, 0)).faults(0.6) != []


def test_range_allows_only_the_gain_error():
    # Full scale: ideal residue 4 x 0.6 - 3 x 0.6 = 0.6 V, exactly Vref
    peak = conversion(0.6, 0.6055, (1, 1, 1, 1, 1, 1))
    assert peak.out_of_range(0.6)
    assert not peak.out_of_range(0.6, gain_error=0.015)
    assert peak.faults(0.6, gain_error=0.015) == []
    assert conversion(0.6, 0.6095, (1, 1, 1, 1, 1, 1)).out_of_range(0.6, gain_error=0.015)
    assert conversion(-0.6, -0.6095, (0, 0, 0, 0, 0, 0)).out_of_range(0.6, gain_error=0.015)
    assert not conversion(-0.6, -0.6085, (0, 0, 0, 0, 0, 0)).out_of_range(0.6, gain_error=0.015)


def test_first_after_picks_the_next_edge():
    edges = [1e-9, 5e-9, 9e-9]
    assert first_after(edges, 5e-9, 10e-9) == 9e-9
    assert first_after(edges, 2e-9, 10e-9) == 5e-9


def test_first_after_fails_without_an_edge_in_time():
    with pytest.raises(ValueError):
        first_after([1e-9, 20e-9], 2e-9, 10e-9)
    with pytest.raises(ValueError):
        first_after([1e-9], 2e-9, 10e-9)


def test_residue_path_names():
    time = np.arange(0, 100.05, 0.1) * 1e-9
    low, high = np.zeros_like(time), np.full_like(time, 1.8)
    p1e = np.where(((time > 15e-9) & (time < 40e-9)) | (time > 55e-9), 0.0, 1.8)
    p2 = np.where(((time > 16e-9) & (time < 40e-9)) | (time > 56e-9), 1.8, 0.0)
    data = {"time": time, "v(xstage.p1e)": p1e, "v(xstage.p2)": p2,
            "v(outp)": np.full_like(time, 1.0), "v(outn)": np.full_like(time, 0.8),
            "v(inp)": np.full_like(time, 0.95), "v(inn)": np.full_like(time, 0.85),
            "v(xstage.code0)": high, "v(xstage.code1)": high, "v(xstage.code2)": low}
    data.update({f"v(d{k})": high if k <= 3 else low for k in range(1, 7)})
    plot = RawPlot("bench", "tran", "real", list(data), data)
    found = read_conversions(plot, 1.8, 18.0, 15.0, nodes=RESIDUE_PATH)
    assert len(found) == 2
    assert found[0].decision == 0 and found[0].code == 3 and found[0].faults(0.6) == []
    assert found[1].residue_v == pytest.approx(0.2)
    assert found[1].input_v == pytest.approx(0.1)


def test_integral_of_a_ramp_between_time_points():
    time = np.linspace(0, 10e-9, 11)
    current = time * 1e3
    # 1e3 t integrated from 2.5 to 7.5 ns is 500 (7.5^2 - 2.5^2) 1e-18
    assert integral(time, current, 2.5e-9, 7.5e-9) == pytest.approx(2.5e-14)
    assert integral(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1e-15)


def test_integral_window_reversed_or_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        integral(time, np.ones(11), 5e-9, 4e-9)
    with pytest.raises(ValueError):
        integral(time, np.ones(11), 5e-9, 11e-9)
