"""Figures from bench waveforms: reading, error, ripple, waveform deviation, wake-up time."""

import math
import os

import numpy as np

GAIN = 2.0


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


def first_rise(time, value, level, after=None):
    """First time value crosses level upwards (after a given time), interpolated."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value[start:] > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasureError(f"signal never rises through {level:g} V after {0 if after is None else after:g} s")
    k = start + index[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def wake_time_us(time, vout, ready, request, logic_level, fin, band=0.02, final_periods=2):
    """Later of READY rising and VOUT's last exit from the band around its final value, from the request."""
    t_request = first_rise(time, request, logic_level)
    t_ready = first_rise(time, ready, logic_level, after=t_request)
    final = mean_over_periods(time, vout, fin, final_periods)
    if final <= 0:
        raise MeasureError(f"final output {final} is not positive")
    outside = np.abs(vout - final) > band * final
    outside[time < t_request] = True
    last = np.nonzero(outside)[0]
    if last.size and last[-1] == len(time) - 1:
        raise MeasureError("output is outside the band at the end of the record")
    t_exit = float(time[last[-1] + 1]) if last.size else t_request
    return 1e6 * (max(t_ready, t_exit) - t_request), 1e6 * (t_ready - t_request), 1e6 * (t_exit - t_request)
