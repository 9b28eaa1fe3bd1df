"""Figures from bench waveforms: reading, error, ripple, waveform deviation, wake-up time."""

import math
import os

import numpy as np

GAIN = 2.0
DRIFT_PCT = 0.05
PD_LEAK_V = 0.1


class MeasureError(RuntimeError):
    """A waveform or log that can't give the figure asked of it."""


def read_wrdata(path, vectors):
    """Read an ngspice wrdata file of `vectors` columns pairs; return time and one array per vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing; the deck did not write it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: not a wrdata table ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise MeasureError(f"{path}: expected {2 * vectors} columns and at least two rows, "
                           f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(vectors)]


def _window(time, fin, periods=None):
    """Start and end of the last whole input periods of the record."""
    span = time[-1] - time[0]
    count = int(math.floor(span * fin * (1 + 1e-9)))
    if periods is not None:
        if count < periods:
            raise MeasureError(f"record of {span * 1e6:.3f} us holds fewer than {periods} periods at {fin:g} Hz")
        count = periods
    if count < 1:
        raise MeasureError(f"record of {span * 1e6:.3f} us holds no whole period at {fin:g} Hz")
    return time[-1] - count / fin, time[-1]


def _slice(time, value, start, end):
    """Samples from start to end, with both ends interpolated onto the record."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return t, v


def mean_over_periods(time, value, fin, periods=None):
    """Time average of value over the last whole periods of fin (trapezoidal, any steps)."""
    start, end = _window(time, fin, periods)
    t, v = _slice(time, value, start, end)
    return float(np.trapezoid(v, t) / (end - start))


def settled_mean(time, value, fin, window, limit_pct=DRIFT_PCT):
    """Mean over the last window of whole periods, and its drift from the window before.

    window is a length in seconds, rounded up to whole periods of fin. The drift is the
    change from the earlier window to the last, in percent of the last; past limit_pct
    the reading has not settled and the call fails.
    """
    periods = max(1, int(math.ceil(window * fin * (1 - 1e-9))))
    span = periods / fin
    last = mean_over_periods(time, value, fin, periods)
    start = time[-1] - 2 * span
    if start < time[0] - 1e-12 * span:
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e6:.3f} us is shorter than two windows "
                           f"of {periods} periods at {fin:g} Hz")
    t, v = _slice(time, value, max(start, time[0]), time[-1] - span)
    before = float(np.trapezoid(v, t) / span)
    if last == 0:
        raise MeasureError("mean of the last window is zero")
    drift = 100.0 * (last - before) / abs(last)
    if abs(drift) > limit_pct:
        raise MeasureError(f"not settled: the mean moved by {drift:+.4f} % of reading between the last "
                           f"two windows of {span * 1e6:.3g} us (limit {limit_pct} %)")
    return last, drift


def peak_before(time, value, when):
    """Largest value up to a time."""
    inside = time <= when
    if not np.any(inside):
        raise MeasureError(f"record starts after {when * 1e6:.3f} us")
    return float(np.max(value[inside]))


def check_clamped(time, vout, when, limit=PD_LEAK_V, held=False):
    """Fail when VOUT rises above limit before PD is released at time when.

    With held, PD is never released and when is the end of the record.
    """
    peak = peak_before(time, vout, when)
    if peak > limit:
        where = f"while PD was held, up to {when * 1e6:.3f} us" if held else \
            f"before PD was released at {when * 1e6:.3f} us"
        raise MeasureError(f"VOUT reached {peak:.3f} V {where} (limit {limit} V)")
    return peak


def error_pct(reading, vrms, gain=GAIN):
    """Signed error of a reading against gain times the true rms, in percent."""
    if vrms <= 0:
        raise MeasureError(f"true rms must be positive, got {vrms}")
    return 100.0 * (reading / (gain * vrms) - 1.0)


def ripple_pk_pct(time, value, fin, periods=None):
    """Largest deviation from the mean over the last whole periods, as a share of the mean."""
    start, end = _window(time, fin, periods)
    mean = mean_over_periods(time, value, fin, periods)
    if mean <= 0:
        raise MeasureError(f"mean output {mean} is not positive")
    _, v = _slice(time, value, start, end)
    return float(100.0 * np.max(np.abs(v - mean)) / mean)


def deviation_pct(reading_shape, rms_shape, reading_sine, rms_sine):
    """Gain for a waveform against the gain for a sine, each reading over its own true rms."""
    for name, x in (("shape reading", reading_shape), ("sine reading", reading_sine),
                    ("shape rms", rms_shape), ("sine rms", rms_sine)):
        if x <= 0:
            raise MeasureError(f"{name} must be positive, got {x}")
    return 100.0 * ((reading_shape / rms_shape) / (reading_sine / rms_sine) - 1.0)


def _crossing(time, value, level, k):
    """Time at which value passes level between samples k and k + 1, interpolated."""
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def first_rise(time, value, level, after=None):
    """First time value crosses level upwards (after a given time), interpolated."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value[start:] > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasureError(f"signal never rises through {level:g} V after {0 if after is None else after:g} s")
    return _crossing(time, value, level, start + index[0])


def first_fall(time, value, level, after=None):
    """First time value crosses level downwards (after a given time), interpolated."""
    return first_rise(time, -value, -level, after)


def band_exit(time, vout, start, final, band=0.02):
    """Time from which VOUT stays inside the band around final, counting from start.

    Samples before start count as outside, so the result is never earlier than the first
    sample at or after start. VOUT outside the band at the end of the record fails.
    """
    if final <= 0:
        raise MeasureError(f"final output {final} is not positive")
    outside = np.abs(vout - final) > band * final
    outside[time < start] = True
    last = np.nonzero(outside)[0]
    if last.size and last[-1] == len(time) - 1:
        raise MeasureError("output is outside the band at the end of the record")
    return float(time[last[-1] + 1]) if last.size else start


def wake_time_us(time, vout, ready, request, logic_level, fin, band=0.02, window=4e-6):
    """Later of READY rising and VOUT's last exit from the band around its final value, from the request.

    The final value is the settled mean of the record's last window. VOUT outside the band at
    or after READY counts, so a reading that leaves the band after READY fails the row.
    Where the last window still drifts past DRIFT_PCT, the output has not reached a valid
    reading within the record, and the earliest time at which one more window could show it
    settled, the record's end plus a window, is returned as a lower bound with settled False.
    """
    t_request = first_rise(time, request, logic_level)
    t_ready = first_rise(time, ready, logic_level, after=t_request)
    final, drift = settled_mean(time, vout, fin, window, limit_pct=math.inf)
    if abs(drift) > DRIFT_PCT:
        bound = 1e6 * (time[-1] + window - t_request)
        return bound, 1e6 * (t_ready - t_request), bound, False
    t_exit = band_exit(time, vout, t_request, final, band)
    return (1e6 * (max(t_ready, t_exit) - t_request), 1e6 * (t_ready - t_request),
            1e6 * (t_exit - t_request), True)


def edges(time, value, level):
    """Times of every rising and every falling crossing of level, interpolated."""
    above = value > level
    rises = [_crossing(time, value, level, k) for k in np.nonzero(~above[:-1] & above[1:])[0]]
    falls = [_crossing(time, value, level, k) for k in np.nonzero(above[:-1] & ~above[1:])[0]]
    return rises, falls


def wake_cycles(time, vout, ready, request, pd, logic_level, fin, band=0.02, window=4e-6, settle=1e-6):
    """Wake-up of each request in a record of several power-down to ready cycles.

    A cycle runs from its request's rise to its fall. VOUT must stay below the clamp limit
    before PD is released: from the start of the record in the first cycle, and over the
    last settle seconds before the release in later ones, whose power-down is short.
    Returns (total, ready, settle time in us, peak before the release, settled) for each cycle.
    """
    rises, falls = edges(time, request, logic_level)
    if not rises:
        raise MeasureError("the request never rises")
    results = []
    start = time[0]
    for number, t_request in enumerate(rises):
        later = [f for f in falls if f > t_request]
        if not later:
            raise MeasureError(f"request {number + 1} never falls, so its cycle has no end")
        t_end = later[0]
        inside = (time >= start) & (time <= t_end)
        t, v = time[inside], vout[inside]
        t_release = first_fall(t, pd[inside], logic_level, after=t_request)
        clamp_from = start if number == 0 else t_release - settle
        shown = t >= clamp_from
        peak = check_clamped(t[shown], v[shown], t_release)
        total, t_ready, t_exit, settled = wake_time_us(t, v, ready[inside], request[inside], logic_level,
                                                       fin, band, window)
        results.append((total, t_ready, t_exit, peak, settled))
        start = t_end
    return results
