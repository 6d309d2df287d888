"""Settling of a step response."""

import numpy as np


def value_at(time, signal, instant):
    """Linear interpolation of a sampled waveform at one instant."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, signal))


def error_at(time, signal, instant, final):
    """Error at an instant, as a fraction of the final value."""
    if final == 0:
        raise ValueError("the final value is zero, so a relative error has no meaning")
    return (value_at(time, signal, instant) - final) / abs(final)


def settling_time(time, signal, start, final, tolerance):
    """Time from start after which the signal stays within tolerance x |final - initial|.

    The band is taken on the step, so a response that starts at the final value
    settles at once. Raises when the waveform never enters the band for good.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    initial = value_at(time, signal, start)
    band = tolerance * abs(final - initial)
    after = time >= start
    outside = np.abs(signal[after] - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == outside.size - 1:
        raise ValueError("the signal is still outside the band at the end of the waveform")
    times = time[after]
    values = signal[after]
    # Crossing of the band edge between the last point outside and the next
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - final) - band, abs(values[last + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return crossing - start


def peak_to_peak(time, signal, begin, end):
    """Peak-to-peak value over a window, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time > begin) & (time < end)
    values = np.concatenate(([value_at(time, signal, begin)], signal[inside],
                             [value_at(time, signal, end)]))
    return float(values.max() - values.min())


def largest_drift(time, signal, instants, span):
    """The change of a signal over the span that ends at each instant, largest in size first
    and with its sign. Every window must lie inside the waveform."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("a drift needs one finite instant or more")
    if not span > 0:
        raise ValueError(f"a drift is taken over a positive span, not {span}")
    changes = np.array([value_at(time, signal, instant) - value_at(time, signal, instant - span)
                        for instant in instants])
    return float(changes[np.argmax(np.abs(changes))])


def settling_table(steps, errors):
    """Points (step, error) of a settling table, sorted by step.

    Needs three points or more, finite and with distinct steps, since the
    model interpolates between them.
    """
    steps = np.asarray(steps, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if steps.ndim != 1 or steps.shape != errors.shape:
        raise ValueError("one error is needed for every step")
    if steps.size < 3:
        raise ValueError(f"{steps.size} points cannot make a settling table, 3 needed")
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(errors))):
        raise ValueError("the settling table holds a value that is not finite")
    order = np.argsort(steps)
    if np.any(np.diff(steps[order]) <= 0):
        raise ValueError("two points of the settling table share a step")
    return [(float(steps[k]), float(errors[k])) for k in order]


def table_error(table, step):
    """Error at a residue step, linear between the table's points and held beyond its ends."""
    steps = [point[0] for point in table]
    errors = [point[1] for point in table]
    return float(np.interp(step, steps, errors))
