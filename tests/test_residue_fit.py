import numpy as np
import pytest

from pilot_ring.residue_fit import MovingFit, fit_best_instant, fit_levels, fit_moving, fit_residues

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


# a full-scale sine at 175/16 MHz, one sample every 40 ns, on trial instants 0.1 ns apart
SINE_TIMES = 40e-9 * np.arange(15) + 15.2e-9
TRIAL_OFFSETS = np.arange(-3.0, 1.0001, 0.1) * 1e-9


def sine(times):
    return 0.6 * np.sin(2 * np.pi * 10.9375e6 * times)


def sampled_stage(gain, delay, lag=0.0):
    """Residues of a stage that samples the sine delay late, with lag adding a part in
    quadrature (volts of residue per volt per second of the input's slope)."""
    inputs = sine(SINE_TIMES + delay)
    slopes = 0.6 * 2 * np.pi * 10.9375e6 * np.cos(2 * np.pi * 10.9375e6 * (SINE_TIMES + delay))
    decisions = np.array([np.sum(value > THRESHOLDS) - 3 for value in inputs], dtype=float)
    residues = gain * inputs - 0.6 * decisions + 0.0021 + lag * slopes
    candidates = np.array([sine(SINE_TIMES + offset) for offset in TRIAL_OFFSETS])
    return candidates, decisions, residues


@pytest.mark.parametrize("gain", [3.988, 4.012])
def test_sine_fit_finds_gain_and_instant(gain):
    index, fit = fit_best_instant(*sampled_stage(gain, -0.7e-9))
    assert TRIAL_OFFSETS[index] == pytest.approx(-0.7e-9, abs=1e-12)
    assert fit.gain_error_pct() == pytest.approx((gain - 4) * 25, abs=1e-4)
    assert fit.dac_step_v == pytest.approx(-0.6, abs=1e-6)
    assert fit.offset_v == pytest.approx(0.0021, abs=1e-6)
    assert fit.worst_deviation_v < 1e-9


def test_sine_fit_takes_a_lag_as_an_earlier_instant_not_a_gain():
    # 0.4 ns of lag at a gain of 4 looks like sampling 0.1 ns earlier
    index, fit = fit_best_instant(*sampled_stage(4.0, -0.6e-9, lag=-4 * 0.1e-9))
    assert TRIAL_OFFSETS[index] == pytest.approx(-0.7e-9, abs=1e-12)
    assert fit.gain == pytest.approx(4.0, abs=2e-3)


def test_sine_fit_without_candidates_fails():
    candidates, decisions, residues = sampled_stage(4.0, 0.0)
    with pytest.raises(ValueError):
        fit_best_instant(candidates[0], decisions, residues)
    with pytest.raises(ValueError):
        fit_best_instant(candidates[:, :-1], decisions, residues)


LEVELS = {-3: 1.79, -2: 1.195, -1: 0.601, 0: 0.002, 1: -0.597, 2: -1.203, 3: -1.805}



# every segment twice, inputs and decisions from the thresholds
WIDE = np.array([-0.5, 0.3, -0.3, 0.13, -0.14, 0.01, 0.42, -0.44, 0.17, -0.26, 0.27, -0.06,
                 0.59, -0.2, 0.09])
WIDE_DECISIONS = np.array([np.sum(value > THRESHOLDS) - 3 for value in WIDE], dtype=float)


def test_levels_gain_and_memory():
    previous = np.concatenate(([0.05], WIDE[:-1]))
    residues = (3.97 * WIDE + np.array([LEVELS[int(d)] for d in WIDE_DECISIONS])
                - 0.012 * previous)
    fit = fit_levels(WIDE, WIDE_DECISIONS, residues, previous)
    assert fit.gain == pytest.approx(3.97, abs=1e-9)
    assert fit.memory == pytest.approx(-0.012, abs=1e-9)
    for segment, level in LEVELS.items():
        assert fit.levels_v[segment] == pytest.approx(level, abs=1e-9)
    assert fit.worst_deviation_v < 1e-12
    assert fit.predict(0.1, 1, 0.2) == pytest.approx(0.397 - 0.597 - 0.0024, abs=1e-9)


@pytest.mark.parametrize("segment", [-2, 1])
def test_one_level_off_moves_that_level_alone(segment):
    previous = np.concatenate(([0.0], WIDE[:-1]))
    shifted = {**LEVELS, segment: LEVELS[segment] + 0.006}
    residues = 4 * WIDE + np.array([shifted[int(d)] for d in WIDE_DECISIONS])
    fit = fit_levels(WIDE, WIDE_DECISIONS, residues, previous)
    moved = {k: fit.levels_v[k] - LEVELS[k] for k in LEVELS}
    assert moved[segment] == pytest.approx(0.006, abs=1e-9)
    assert max(abs(v) for k, v in moved.items() if k != segment) < 1e-9


@pytest.mark.parametrize("cut", [
    lambda x, d, r, p: (x[d != 2], d[d != 2], r[d != 2], p[d != 2]),
    lambda x, d, r, p: (x, d[:-1], r, p),
    lambda x, d, r, p: (x, d, np.where(np.arange(x.size) == 3, np.nan, r), p),
    lambda x, d, r, p: (x, np.where(d == 3, 4, d), r, p),
    lambda x, d, r, p: (x[:8], d[:8], r[:8], p[:8]),
])
def test_missing_segment_or_garbled_input_fails(cut):
    previous = np.concatenate(([0.0], WIDE[:-1]))
    residues = 4 * WIDE - 0.6 * WIDE_DECISIONS
    with pytest.raises(ValueError):
        fit_levels(*cut(WIDE, WIDE_DECISIONS, residues, previous))


PHASES = np.radians([30.0, 90.0, 150.0, 210.0, 270.0, 330.0])
OMEGA = 2 * np.pi * 0.01243


def moving_stage(delay_ns, weight):
    """Residues of a gain-4 stage sampling a 12.43 MHz sine, edge at 0, with a curvature term."""
    def line(delay):
        return 4 * 0.5 * np.sin(PHASES - OMEGA * delay)

    def curvature(delay):
        return -OMEGA ** 2 * 0.5 * np.sin(PHASES - OMEGA * delay)

    return line(delay_ns) + weight * curvature(delay_ns), line, curvature


def test_moving_fit_finds_delay_and_weight():
    residues, line, curvature = moving_stage(0.337, 0.8)
    fit = fit_moving(residues, line, curvature, (-1.0, 2.0))
    assert fit.delay_ns == pytest.approx(0.337, abs=2e-4)
    assert fit.curvature_ns2 == pytest.approx(0.8, rel=1e-3)
    assert fit.worst_deviation_v < 2e-5


def test_moving_fit_signs():
    residues, line, curvature = moving_stage(-0.2, -1.5)
    fit = fit_moving(residues, line, curvature, (-1.0, 2.0))
    assert fit.delay_ns == pytest.approx(-0.2, abs=2e-4)
    assert fit.curvature_ns2 == pytest.approx(-1.5, rel=1e-3)


def test_moving_fit_refuses_bad_input():
    residues, line, curvature = moving_stage(0.3, 0.8)
    # best delay beyond the span
    with pytest.raises(ValueError):
        fit_moving(residues, line, curvature, (0.5, 2.0))
    with pytest.raises(ValueError):
        fit_moving(residues[:2], lambda delay: line(delay)[:2], lambda delay: curvature(delay)[:2],
                   (-1.0, 2.0))
    with pytest.raises(ValueError):
        fit_moving(np.where(PHASES > 3, np.nan, residues), line, curvature, (-1.0, 2.0))
    with pytest.raises(ValueError):
        fit_moving(residues, line, lambda delay: np.zeros(PHASES.size), (-1.0, 2.0))
    with pytest.raises(ValueError):
        fit_moving(residues, line, lambda delay: curvature(delay)[:4], (-1.0, 2.0))
    with pytest.raises(ValueError):
        fit_moving(residues, line, curvature, (2.0, -1.0))


def test_moving_fit_worst_in_both_orders():
    for deviations in ([0.001, -0.003], [-0.003, 0.001]):
        fit = MovingFit(delay_ns=0.0, curvature_ns2=0.0, deviations_v=np.array(deviations))
        assert fit.worst_deviation_v == pytest.approx(0.003)


# A gain-4 stage on a 0.58 V, 12.43 MHz sine: residue errors of a sampling instant d0 before
# the edge, a curvature weight and an instant that moves d2 v^2 further back
SINE_V = 0.58


def level_stage(phases_deg, delay_ns, weight, square):
    phases = np.radians(np.asarray(phases_deg, dtype=float))

    def value(delay):
        return SINE_V * np.sin(phases - OMEGA * delay)

    def line(delay):
        return 4 * value(delay)

    def curvature(delay):
        return -OMEGA ** 2 * value(delay)

    def level(delay):
        slope = SINE_V * OMEGA * np.cos(phases - OMEGA * delay)
        return -4 * value(delay) ** 2 * slope

    residues = line(delay_ns) + weight * curvature(delay_ns) + square * level(delay_ns)
    return residues, line, curvature, level


SIX_PHASES = [0.0, 60.0, 120.0, 180.0, 240.0, 300.0]
FOUR_PHASES = [60.0, 150.0, 240.0, 330.0]
SPAN_NS = (-3.0, 1.0)


@pytest.mark.parametrize("delay_ns, weight, square", [(-1.58, -3.1, 0.52), (-1.49, 0.4, -0.07)])
def test_moving_fit_finds_level_dependent_delay(delay_ns, weight, square):
    residues, line, curvature, level = level_stage(SIX_PHASES, delay_ns, weight, square)
    fit = fit_moving(residues, line, curvature, SPAN_NS, level=level)
    assert fit.delay_ns == pytest.approx(delay_ns, abs=2e-4)
    assert fit.curvature_ns2 == pytest.approx(weight, abs=0.01)
    assert fit.delay_square_ns_v2 == pytest.approx(square, abs=0.005)
    assert fit.worst_deviation_v < 2e-5


def test_level_dependent_delay_of_a_shifted_instant():
    # residues of a stage that really samples d2 v^2 earlier, not of the linear term
    phases = np.radians(np.arange(0.0, 360.0, 45.0))
    delay_ns, square = -1.5, 0.5

    def value(delay):
        return SINE_V * np.sin(phases - OMEGA * delay)

    instant = delay_ns + square * value(delay_ns) ** 2
    residues = 4 * value(instant)

    def level(delay):
        return -4 * value(delay) ** 2 * SINE_V * OMEGA * np.cos(phases - OMEGA * delay)

    fit = fit_moving(residues, lambda delay: 4 * value(delay),
                     lambda delay: -OMEGA ** 2 * value(delay), SPAN_NS, level=level)
    assert fit.delay_square_ns_v2 == pytest.approx(square, rel=0.05)
    assert fit.delay_ns == pytest.approx(delay_ns, abs=0.01)
    assert abs(fit.curvature_ns2) < 0.1


def test_four_phases_absorb_a_level_dependent_delay():
    residues, line, curvature, level = level_stage(FOUR_PHASES, -1.5, -3.0, 0.5)
    plain = fit_moving(residues, line, curvature, SPAN_NS)
    assert plain.worst_deviation_v < 1e-5
    assert abs(plain.delay_ns + 1.5) > 0.02
    with pytest.raises(ValueError):
        fit_moving(residues, line, curvature, SPAN_NS, level=level)

    # at six phases the fit without the term is left with the error
    residues, line, curvature, level = level_stage(SIX_PHASES, -1.5, -3.0, 0.5)
    assert fit_moving(residues, line, curvature, SPAN_NS).worst_deviation_v > 1e-3


def test_level_fit_refuses_bad_input():
    residues, line, curvature, level = level_stage(SIX_PHASES, -1.5, -3.0, 0.5)
    with pytest.raises(ValueError):
        fit_moving(residues[:3], lambda delay: line(delay)[:3], lambda delay: curvature(delay)[:3],
                   SPAN_NS, level=lambda delay: level(delay)[:3])
    with pytest.raises(ValueError):
        fit_moving(residues, line, curvature, SPAN_NS, level=lambda delay: level(delay)[:5])
    with pytest.raises(ValueError):
        fit_moving(residues, line, curvature, SPAN_NS,
                   level=lambda delay: np.where(np.arange(6) == 2, np.nan, level(delay)))
    with pytest.raises(ValueError):
        fit_moving(residues, line, curvature, SPAN_NS, level=lambda delay: np.zeros(6))
    with pytest.raises(ValueError):
        fit_moving(residues, line, curvature, SPAN_NS, level=lambda delay: 2 * curvature(delay))
