# ==============================================================================
# settling.py  settling and wake-up times from waveforms
# ==============================================================================
import numpy as np

from .wrdata import MeasureError, strictly_rising


def settle_time(time, value, start, end, tolerance, final=None):
    """Time after start at which the waveform last enters final +/- tolerance.

    final defaults to the waveform's own value at end. A waveform still outside
    the band at end raises, because its settling time is unknown.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    strictly_rising(time, "waveform")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{end:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if final is None:
        final = float(np.interp(end, time, value))
    inside = (time >= start) & (time <= end)
    window_time, window_value = time[inside], value[inside]
    outside = np.abs(window_value - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == len(window_time) - 1:
        raise MeasureError("the waveform is still outside its band at the end of the window")
    # crossing between the last point outside and the first inside
    t0, t1 = window_time[last], window_time[last + 1]
    v0, v1 = window_value[last] - final, window_value[last + 1] - final
    edge = tolerance if v0 > 0 else -tolerance
    crossing = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1) if v0 != v1 else t1
    return float(crossing - start)


def period_means(time, value, start, period, count):
    """Mean of the waveform over each of count periods from start."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    strictly_rising(time, "waveform")
    if start < time[0] or start + period * count > time[-1] * (1 + 1e-9):
        raise MeasureError("the periods reach outside the run")
    edges = start + period * np.arange(count + 1)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    cumulative = np.interp(edges, time, area)
    return np.diff(cumulative) / period


SETTLED_PERIODS = 8


def wake_time(period_ends, series, tolerances):
    """Earliest instant after which every series stays within its tolerance of its own last value.

    period_ends are the times at which the samples of each series were taken;
    series and tolerances are matched lists. A series that leaves its tolerance
    within its last SETTLED_PERIODS samples has not settled by the end of the
    run, so no wake-up time can be read from it, and it raises.
    """
    period_ends = np.asarray(period_ends, dtype=float)
    latest = period_ends[0]
    for samples, tolerance in zip(series, tolerances, strict=True):
        samples = np.asarray(samples, dtype=float)
        if len(samples) != len(period_ends) or not np.all(np.isfinite(samples)):
            raise MeasureError("a series does not match its sample times or holds nan")
        outside = np.abs(samples - samples[-1]) > tolerance
        if outside[-SETTLED_PERIODS:].any():
            raise MeasureError("a series is still moving at the end of the run")
        if outside.any():
            latest = max(latest, period_ends[np.flatnonzero(outside)[-1] + 1])
    return float(latest)


def decay_tau(time, error, start, end):
    """Time constant of an error decaying from 30% to 1% of its value at start, by a log-linear fit."""
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    inside = (time >= start) & (time <= end)
    window_time, window_error = time[inside], np.abs(error[inside])
    if len(window_time) < 3 or window_error[0] <= 0 or not np.all(np.isfinite(window_error)):
        raise MeasureError("no decay to fit")
    fit = (window_error < 0.3 * window_error[0]) & (window_error > 0.01 * window_error[0])
    if fit.sum() < 3:
        raise MeasureError("the error never decays through 30% to 1%")
    slope = np.polyfit(window_time[fit], np.log(window_error[fit]), 1)[0]
    if slope >= 0:
        raise MeasureError("the error grows")
    return -1.0 / slope
