"""Fits of the model bench, on records with known answers."""

import numpy as np
import pytest

from vintar import measure, modelbench


def _levels(gain, voff):
    return [(x, float(np.hypot(gain * x, voff)), 0.0) for x, _ in modelbench.LEVELS]


def test_gain_and_offset_recovered():
    gain, voff = modelbench.fit_gain(_levels(1.996, 2e-3))
    assert gain == pytest.approx(1.996, rel=1e-5)
    assert voff == pytest.approx(2e-3, rel=1e-3)


def test_gain_does_not_depend_on_sign():
    rows = _levels(2.0, 0.0)
    flipped = [(-x, y, z) for x, y, z in rows]
    assert modelbench.fit_gain(flipped)[0] == pytest.approx(2.0, rel=1e-6)


def test_gain_rejects_dead_level():
    rows = _levels(2.0, 0.0)
    rows[3] = (rows[3][0], 0.0, 0.0)
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_gain(rows)


def test_level_means_take_each_window():
    time = np.linspace(0, 200e-6, 20001)
    vavg = np.zeros_like(time)
    for x, end in modelbench.LEVELS:
        vavg[time <= end] = np.where(vavg[time <= end] == 0, 2 * abs(x), vavg[time <= end])
    rows = modelbench.level_means(time, vavg, vavg)
    assert [round(r[1], 6) for r in rows] == [round(2 * abs(x), 6) for x, _ in modelbench.LEVELS]


def test_level_means_fail_on_short_record():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(modelbench.BenchError):
        modelbench.level_means(time, time, time)


@pytest.mark.parametrize("tau", [5e-6, 40e-6])
def test_mean_square_tau(tau):
    time = np.linspace(0, 200e-6, 4001)
    start = 50e-6
    w = np.where(time < start, 0.16, 0.36 - 0.20 * np.exp(-2 * (time - start) / tau))
    found = modelbench.fit_mean_square_tau(time, np.sqrt(w), start, 200e-6)
    # a fit on y instead of w = y^2, or tau for tau/2, would be off by far more
    assert found == pytest.approx(tau, rel=0.01)


def test_mean_square_tau_falling_step():
    time = np.linspace(0, 60e-6, 3001)
    w = 0.16 + 0.84 * np.exp(-2 * time / 5e-6)
    assert modelbench.fit_mean_square_tau(time, np.sqrt(w), 0.0, 60e-6) == pytest.approx(5e-6, rel=0.01)


def test_rise_and_its_absence():
    time = np.linspace(0, 60e-6, 601)
    gate = 3.0 * (1 - np.exp(-time / 12e-6))
    assert modelbench.fit_rise(time, gate, 0.0, 60e-6) == pytest.approx(12e-6, rel=0.01)
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_rise(time, 3.0 - gate, 0.0, 60e-6)


def test_pole_and_offset():
    time = np.linspace(0, 100e-6, 5001)
    source = 0.4 + 0.2 * (time > 10e-6) * (1 - np.exp(-(time - 10e-6) / 20e-6))
    output = modelbench.first_order(time, source, 3.6e-6) - 0.5e-3
    tau, offset = modelbench.fit_pole(time, source, output, 0.0, 100e-6)
    assert tau == pytest.approx(3.6e-6, rel=0.01)
    assert offset == pytest.approx(-0.5e-3, abs=1e-5)


def test_core_bandwidth_needs_both_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "_deck", lambda directory, name, body: str(tmp_path / "core.sp"))
    monkeypatch.setattr(modelbench, "_ngspice", lambda directory, deck: "core_f3db_hz = 2.5E+07\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.core_bandwidth(str(tmp_path))
    monkeypatch.setattr(modelbench, "_ngspice",
                        lambda directory, deck: "core_f3db_hz = 2.4E+07\ncore_f3db_hz = nan-ish\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.core_bandwidth(str(tmp_path))
    monkeypatch.setattr(modelbench, "_ngspice",
                        lambda directory, deck: "core_f3db_hz = 2.4E+07\ncore_f3db_hz = 2.6E+07\n")
    assert modelbench.core_bandwidth(str(tmp_path)) == pytest.approx(2.5e7)


def test_loop_record_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "_ngspice", lambda directory, deck: "")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(measure.MeasureError):
        modelbench.loop_parameters(str(tmp_path))
