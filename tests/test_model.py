from pathlib import Path

import numpy as np
import pytest

from pilot_ring.model import (backward_slope, parse_conversions, run_model, sample_edges,
                               second_difference)

CASES = Path(__file__).parent / "cases/model"
THRESHOLDS = [-0.375, -0.225, -0.075, 0.075, 0.225, 0.375]


def held(values, release_ns=20.0):
    """Waveform holding each value through one conversion's sampling edge."""
    edges = sample_edges(len(values), release_ns)
    points = [(0.0, values[0])]
    for edge, value in zip(edges, values):
        points += [(edge - 20.0, value), (edge + 19.0, value)]
    return points


def ideal_residue(conversion):
    return 4 * conversion.vin_sampled - 0.6 * conversion.d


def test_ideal_stage_on_both_sides_of_each_threshold(tmp_path):
    inputs = [threshold + side for threshold in THRESHOLDS for side in (-0.001, 0.001)]
    inputs += [-0.59, 0.0, 0.59]
    converted = run_model(CASES / "ideal.params", tmp_path, held(inputs), len(inputs))
    for conversion, vin in zip(converted, inputs):
        expected = sum(vin > threshold for threshold in THRESHOLDS) - 3
        assert conversion.vin_sampled == pytest.approx(vin, abs=1e-9)
        assert conversion.d == expected
        assert conversion.code == expected + 3
        assert conversion.residue == pytest.approx(4 * vin - 0.6 * expected, abs=1e-6)


def test_ramp_is_read_at_the_sampling_edge(tmp_path):
    # 1 V/us: an instant off by 1 ns would move the input by 1 mV
    ramp = [(0.0, -0.5), (1020.0, 0.5)]
    converted = run_model(CASES / "ideal.params", tmp_path, ramp, 20)
    edges = sample_edges(20)
    for conversion, edge in zip(converted, edges):
        assert conversion.vin_sampled == pytest.approx(-0.5 + edge / 1020.0, abs=1e-6)
        assert conversion.residue == pytest.approx(ideal_residue(conversion), abs=1e-6)


@pytest.mark.parametrize("case", ["missing_name", "unknown_name", "repeated_name",
                                  "garbled_value", "extra_point", "missing_delay_square"])
def test_bad_parameter_file_fails(tmp_path, case):
    with pytest.raises(RuntimeError):
        run_model(CASES / f"{case}.params", tmp_path, [(0.0, 0.1)], 2)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises((RuntimeError, OSError)):
        run_model(tmp_path / "none.params", tmp_path, [(0.0, 0.1)], 2)


def test_settling_table_interpolates_with_its_sign(tmp_path):
    # residue steps inside the table and beyond both ends of it
    inputs = [0.0, 0.05, 0.0, -0.05, -0.02, 0.07, -0.07, 0.02, 0.0]
    converted = run_model(CASES / "settling.params", tmp_path, held(inputs), len(inputs))
    settled = np.array([ideal_residue(conversion) for conversion in converted])
    steps = np.diff(settled, prepend=0.0)
    expected = np.interp(steps, [-0.4, 0.0, 0.2], [0.008, 0.0, -0.002])
    errors = np.array([conversion.residue for conversion in converted]) - settled
    assert steps.min() < -0.4 and steps.max() > 0.2
    assert errors == pytest.approx(expected, abs=1e-6)
    # a -0.2 V step reads 4 mV high
    assert errors[2] == pytest.approx(0.004, abs=1e-6)


def test_noise_rms_of_a_fixed_seed(tmp_path):
    vin = 0.01
    converted = run_model(CASES / "noise.params", tmp_path / "first", [(0.0, vin)], 1000, seed=3)
    noise = np.array([conversion.residue / 4 - vin for conversion in converted])
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(1e-3, rel=0.1)
    assert abs(noise.mean()) < 1e-4
    again = run_model(CASES / "noise.params", tmp_path / "again", [(0.0, vin)], 20, seed=3)
    other = run_model(CASES / "noise.params", tmp_path / "other", [(0.0, vin)], 20, seed=4)
    assert [c.residue for c in again] == [c.residue for c in converted[:20]]
    assert [c.residue for c in other] != [c.residue for c in again]


def test_wake_terms_after_each_release(tmp_path):
    wake = [0.011, -0.022, 0.033, -0.044]
    vin = 0.1
    sleep = (300.0, 402.0)
    converted = run_model(CASES / "wake.params", tmp_path, [(0.0, vin)], 14, sleep=sleep)
    ideal = 4 * vin - 0.6
    errors = [conversion.residue - ideal for conversion in converted]
    # six conversions end before the sleep, one is cut short, then the stage wakes again
    before = sum(edge + 25.0 < sleep[0] for edge in sample_edges(14))
    assert before == 6
    expected = wake + [0.0] * (before - 4) + wake + [0.0] * (14 - before - 4)
    assert errors == pytest.approx(expected, abs=1e-6)


def test_sampling_delay_memory_and_acquisition(tmp_path):
    # The input steps 5 ns before each sampling instant (1.5 ns ahead of the edge).
    inputs = [0.1, -0.05, 0.02, 0.06]
    edges = sample_edges(len(inputs))
    points = [(0.0, 0.0)]
    for edge, value in zip(edges, inputs):
        points += [(edge - 6.5, points[-1][1]), (edge - 6.5 + 0.001, value)]
    # a point just after the sampling instant that the model must not read
    points += [(edges[-1] - 1.45, inputs[-1]), (edges[-1] - 1.4, 0.3)]
    converted = run_model(CASES / "terms.params", tmp_path, points, len(inputs))
    previous_input, previous_sample = 0.0, 0.0
    for conversion, vin in zip(converted, inputs):
        assert conversion.vin_sampled == pytest.approx(vin, abs=1e-9)
        expected = (4 * vin - 0.6 * conversion.d + 0.02 * previous_sample
                    + 0.01 * (vin - previous_input))
        assert conversion.residue == pytest.approx(expected, abs=1e-6)
        previous_input, previous_sample = vin, vin


def test_curvature_term_on_a_parabola(tmp_path):
    # v = 1e-5 (t - 150)^2 has a second difference of 2e-5 V/ns2 anywhere, 1 mV with 50 ns2
    parameters = tmp_path / "curvature.params"
    text = (CASES / "ideal.params").read_text()
    parameters.write_text(text.replace("curvature_ns2 0\n", "curvature_ns2 50\n"))
    times = np.arange(0.0, 300.05, 0.1)
    points = list(zip(times, 1e-5 * (times - 150.0) ** 2 - 0.1))
    converted = run_model(parameters, tmp_path, points, 6)
    for conversion in converted:
        assert conversion.residue == pytest.approx(ideal_residue(conversion) + 1e-3, abs=1e-6)


def test_level_dependent_delay_on_a_sine(tmp_path):
    # 0.5 ns/V2 moves the instant back by up to 0.125 ns on a 0.5 V sine, up to 7.5 mV of
    # residue, while the one-sided slope is within 1 % of the sine's own
    parameters = tmp_path / "delay_square.params"
    text = (CASES / "ideal.params").read_text()
    parameters.write_text(text.replace("delay_square_ns_v2 0\n", "delay_square_ns_v2 0.5\n"))
    omega = 2 * np.pi * 0.01243
    times = np.arange(0.0, 400.05, 0.1)
    points = list(zip(times, 0.5 * np.sin(omega * times + 0.3)))
    converted = run_model(parameters, tmp_path, points, 8)
    edges = sample_edges(8)
    values = 0.5 * np.sin(omega * edges + 0.3)
    slopes = backward_slope(points, edges)
    steepest = 0.0
    for conversion, value, slope, edge in zip(converted, values, slopes, edges):
        expected = -4 * 0.5 * value ** 2 * slope
        assert conversion.residue - ideal_residue(conversion) == pytest.approx(expected, abs=1e-6)
        # against a stage that really samples that much earlier
        shifted = 0.5 * np.sin(omega * (edge - 0.5 * value ** 2) + 0.3)
        assert conversion.residue == pytest.approx(4 * shifted - 0.6 * conversion.d, abs=3e-4)
        steepest = max(steepest, abs(expected))
    assert steepest > 0.005


def test_backward_slope_of_known_waveforms():
    assert backward_slope([(0.0, -0.2), (100.0, 0.3)], [10.0, 55.5]) == pytest.approx([0.005] * 2)
    # a parabola's three-point slope is exact
    parabola = [(t, 0.003 * t * t) for t in np.arange(0.0, 20.05, 0.5)]
    assert backward_slope(parabola, [6.0, 13.2]) == pytest.approx([0.036, 0.0792], abs=1e-12)
    # a step at 10 ns reads 3/4 per volt from 11 ns and (3 - 4) / 4 from 13 ns
    step = [(0.0, 0.0), (9.999, 0.0), (10.0, 1.0)]
    assert backward_slope(step, [11.0, 13.0]) == pytest.approx([0.75, -0.25])
    for waveform in ([], [(0.0, float("nan"))], [(5.0, 0.1), (2.0, 0.2)]):
        with pytest.raises(ValueError):
            backward_slope(waveform, [1.0])


def test_second_difference_of_known_waveforms():
    parabola = [(t, 0.003 * t * t) for t in np.arange(0.0, 20.05, 0.5)]
    assert second_difference(parabola, [6.0, 13.2, 20.0]) == pytest.approx([0.006] * 3, abs=1e-12)
    # a ramp has none, and a kink at 10 ns seen from 13 ns gives (0.3 - 2 x 0.1 + 0) / 4
    assert second_difference([(0.0, 0.0), (10.0, 1.0)], [5.0, 9.0]) == pytest.approx([0.0, 0.0])
    kinked = [(0.0, 0.0), (10.0, 0.0), (20.0, 1.0)]
    assert second_difference(kinked, [13.0]) == pytest.approx([0.025])
    for waveform in ([], [(0.0, float("nan"))], [(5.0, 0.1), (2.0, 0.2)]):
        with pytest.raises(ValueError):
            second_difference(waveform, [1.0])


def test_garbled_or_short_output_fails():
    good = "conversion 0 0.1 0 3 0.4\nconversion 1 0.1 0 3 0.4\n"
    assert len(parse_conversions(good, 2)) == 2
    with pytest.raises(ValueError):
        parse_conversions(good, 3)
    with pytest.raises(ValueError):
        parse_conversions(good.replace("0.4\nconversion 1", "0.4x\nconversion 1"), 2)
    with pytest.raises(ValueError):
        parse_conversions(good.replace("conversion 1", "conversion 2"), 2)
    with pytest.raises(ValueError):
        parse_conversions("conversion 0 nan 0 3 0.4\n", 1)


def test_garbled_waveform_fails(tmp_path):
    for waveform in ([], [(0.0, float("nan"))], [(10.0, 0.1), (5.0, 0.2)], [(0.0, 0.1, 2.0)]):
        with pytest.raises(ValueError):
            run_model(CASES / "ideal.params", tmp_path, waveform, 2)
