import math

import numpy as np
import pytest

from vintar import measure


def uneven_time(stop, steps, seed=1):
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.3, 1.7, steps)
    return np.concatenate(([0.0], np.cumsum(dt))) * stop / dt.sum()


def test_mean_over_whole_periods_of_a_sine_on_uneven_steps():
    fin = 500e3
    t = uneven_time(10.3e-6, 20000)
    v = 0.4 + 0.02 * np.sin(2 * math.pi * fin * t + 0.3)
    assert measure.mean_over_periods(t, v, fin) == pytest.approx(0.4, abs=2e-6)


def test_mean_uses_only_whole_periods_at_the_end():
    fin = 1e6
    t = np.linspace(0, 3.5e-6, 7001)
    v = np.where(t < 1.5e-6, 1.0, 0.5)
    assert measure.mean_over_periods(t, v, fin) == pytest.approx(2 / 3, abs=1e-3)
    assert measure.mean_over_periods(t, v, fin, periods=2) == pytest.approx(0.5, abs=1e-3)


def test_too_short_a_record_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.mean_over_periods(t, np.ones_like(t), 500e3)
    with pytest.raises(measure.MeasureError):
        measure.mean_over_periods(np.linspace(0, 10e-6, 100), np.ones(100), 500e3, periods=6)


def test_error_sign_and_scale():
    assert measure.error_pct(0.404, 0.2) == pytest.approx(1.0)
    assert measure.error_pct(0.396, 0.2) == pytest.approx(-1.0)
    assert measure.error_pct(0.2, 0.2) == pytest.approx(-50.0)
    with pytest.raises(measure.MeasureError):
        measure.error_pct(0.4, 0.0)


def test_ripple_of_a_known_second_harmonic():
    fin = 200e3
    t = uneven_time(20e-6, 20000, seed=2)
    v = 0.4 * (1 + 0.01 * np.sin(4 * math.pi * fin * t))
    assert measure.ripple_pk_pct(t, v, fin) == pytest.approx(1.0, rel=2e-3)


def test_deviation_in_both_orders():
    assert measure.deviation_pct(1.01, 0.5, 1.0, 0.5) == pytest.approx(1.0)
    assert measure.deviation_pct(1.0, 0.5, 1.01, 0.5) == pytest.approx(100 * (1 / 1.01 - 1))
    assert measure.deviation_pct(0.5, 0.25, 1.0, 0.5) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.deviation_pct(1.0, 0.5, -1.0, 0.5)


def wake_record(t_ready, tau=10e-6, bump=None):
    t = np.linspace(0, 120e-6, 24001)
    request = np.where(t > 5e-6, 1.2, 0.0)
    ready = np.where(t > 5e-6 + t_ready, 1.2, 0.0)
    vout = np.where(t > 5e-6, 0.6 * (1 - np.exp(-(t - 5e-6) / tau)), 0.0)
    if bump is not None:
        vout = vout + np.where((t > bump[0]) & (t < bump[1]), 0.03, 0.0)
    return t, vout, ready, request


def test_wake_time_takes_the_later_of_ready_and_settling():
    settle = 10 * math.log(50)
    t, vout, ready, request = wake_record(30e-6)
    total, t_ready, t_exit, settled = measure.wake_time_us(t, vout, ready, request, 0.6, 500e3)
    assert t_ready == pytest.approx(30, abs=0.01)
    assert t_exit == pytest.approx(settle, abs=0.02)
    assert total == pytest.approx(settle, abs=0.02)
    t, vout, ready, request = wake_record(45e-6)
    total, t_ready, t_exit, settled = measure.wake_time_us(t, vout, ready, request, 0.6, 500e3)
    assert total == pytest.approx(45, abs=0.01)
    assert t_exit == pytest.approx(settle, abs=0.02)


def test_wake_time_counts_an_exit_after_ready():
    t, vout, ready, request = wake_record(30e-6, bump=(60e-6, 70e-6))
    total, _, _, settled = measure.wake_time_us(t, vout, ready, request, 0.6, 500e3)
    assert total == pytest.approx(65, abs=0.02)


def test_wake_time_of_an_output_still_settling_is_a_lower_bound():
    # tau of 60 us: still drifting by far more than 0.05 % at the end of 120 us
    t, vout, ready, request = wake_record(30e-6, tau=60e-6)
    total, t_ready, _, settled = measure.wake_time_us(t, vout, ready, request, 0.6, 500e3)
    assert not settled
    assert t_ready == pytest.approx(30, abs=0.01)
    # the record ends 115 us after the request; one more 4 us window
    assert total == pytest.approx(119, abs=0.01)
    t, vout, ready, request = wake_record(30e-6)
    assert measure.wake_time_us(t, vout, ready, request, 0.6, 500e3)[3]


def test_wake_time_fails_without_ready():
    t, vout, ready, request = wake_record(30e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_time_us(t, vout, np.zeros_like(t), request, 0.6, 500e3)


def test_read_wrdata_missing_garbled_and_short(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(str(tmp_path / "none.txt"), 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\nfoo bar\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(bad), 1)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(str(wrong), 1)
    good = tmp_path / "good.txt"
    good.write_text(" 0.0e+00  1.0e+00  0.0e+00  3.0e+00\n 1.0e-06  2.0e+00  1.0e-06  4.0e+00\n")
    time, (a, b) = measure.read_wrdata(str(good), 2)
    assert list(time) == [0.0, 1e-6] and list(a) == [1.0, 2.0] and list(b) == [3.0, 4.0]


def test_settled_mean_of_a_steady_signal_and_its_window():
    fin = 200e3
    t = uneven_time(12e-6, 12000, seed=3)
    v = 0.4 + 0.004 * np.sin(4 * math.pi * fin * t)
    mean, drift = measure.settled_mean(t, v, fin, 5e-6)
    assert mean == pytest.approx(0.4, abs=1e-6) and abs(drift) < 1e-3
    # two windows of 5 us do not fit in 9 us
    with pytest.raises(measure.MeasureError, match="shorter than two windows"):
        measure.settled_mean(t[t > 3e-6], v[t > 3e-6], fin, 5e-6)


def test_settled_mean_catches_drift_of_either_sign():
    fin = 500e3
    t = uneven_time(20e-6, 20000, seed=4)
    for slope in (1.0, -1.0):
        # 0.1 % over 6 us between window centres
        v = 0.4 * (1 + slope * 0.001 * t / 6e-6)
        with pytest.raises(measure.MeasureError, match="not settled"):
            measure.settled_mean(t, v, fin, 5e-6)
        mean, drift = measure.settled_mean(t, v, fin, 5e-6, limit_pct=0.2)
        assert drift == pytest.approx(slope * 0.1, rel=0.01)
        assert mean == pytest.approx(0.4 * (1 + slope * 0.001 * 17e-6 / 6e-6), rel=1e-5)


def test_check_clamped_and_first_fall():
    t = np.linspace(0, 10e-6, 1001)
    v = np.where((t > 2e-6) & (t < 3e-6), 0.3, 0.01)
    assert measure.check_clamped(t, v, 1.5e-6) == pytest.approx(0.01)
    with pytest.raises(measure.MeasureError, match="before PD was released"):
        measure.check_clamped(t, v, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.check_clamped(t + 1e-6, v, 0.5e-6)
    pd = np.where(t < 4e-6, 1.2, 0.0)
    assert measure.first_fall(t, pd, 0.6) == pytest.approx(4e-6, abs=1e-8)
    with pytest.raises(measure.MeasureError):
        measure.first_fall(t, pd, 0.6, after=5e-6)
