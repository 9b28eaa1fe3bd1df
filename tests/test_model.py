import dataclasses
import json
import math
import shutil
import subprocess

import numpy as np
import pytest

from vintar import measure, model, stimulus

IDEAL = model.Params(gain=1.99, voff=0.0, tau=40e-6, tau_fast=5e-6, f_core=1e10, t_join=2e-6,
                     tau_post=1.9e-6, vbuf_off=0.0)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled from its source, so that the tests never see a stale build."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH")
    path = tmp_path_factory.mktemp("osdi") / "vintar.osdi"
    result = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(path)], capture_output=True, text=True)
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


@pytest.fixture(autouse=True)
def use_osdi(osdi, monkeypatch):
    monkeypatch.setattr(model, "OSDI", osdi)


def final(time, vout):
    return model.final_value(time, vout, 5e-6)


@pytest.mark.parametrize("volts", [0.25, -0.25, 0.1])
def test_dc_input_reads_gain_times_its_magnitude(tmp_path, volts):
    time, vout = model.run(IDEAL, tmp_path, volts, 40e-6, 50e-9, pd=[(0, 1), (1e-6, 0)], fast=[(0, 0), (1e-6, 1)])
    assert final(time, vout) == pytest.approx(1.99 * abs(volts), rel=1e-4)


def test_sine_reads_gain_times_rms(tmp_path):
    volts, err = model.reading(IDEAL, tmp_path, "sine", 0.2, 500e3)
    assert volts == pytest.approx(1.99 * 0.2, rel=1e-3)
    assert err == pytest.approx(-0.5, abs=0.1)


def test_zero_input_with_no_offset_stays_at_zero(tmp_path):
    assert model.zero_start_case(IDEAL, tmp_path) == pytest.approx(0.0, abs=1e-9)


def test_zero_input_settles_at_both_offsets(tmp_path):
    params = dataclasses.replace(IDEAL, voff=2e-3, vbuf_off=-5e-3)
    assert model.zero_start_case(params, tmp_path) == pytest.approx(2e-3 - 5e-3, abs=2e-6)


def test_power_down_pulls_vout_to_zero(tmp_path):
    time, vout = model.run(IDEAL, tmp_path, model.Sine(0.3, 500e3), 60e-6, 10e-9,
                           pd=[(0, 0), (50e-6, 1)], fast=[(0, 1), (20e-6, 0)])
    assert np.mean(vout[(time > 40e-6) & (time < 50e-6)]) == pytest.approx(0.597, rel=0.01)
    assert np.max(np.abs(vout[time > 50.1e-6])) < 1e-6


def test_core_bandwidth_lowers_a_2mhz_reading_as_a_first_order_pole(tmp_path):
    quick = dataclasses.replace(IDEAL, tau=10e-6)
    wide, _ = model.reading(quick, tmp_path, "sine", 0.2, 2e6)
    narrow, _ = model.reading(dataclasses.replace(quick, f_core=4e6), tmp_path, "sine", 0.2, 2e6)
    assert narrow / wide == pytest.approx(1 / math.sqrt(1 + (2 / 4) ** 2), rel=5e-4)


def fitted_time_constant(time, vout, start):
    """Time constant of the mean square (VOUT squared) after an input step at start."""
    w = vout ** 2
    w_end = w[-1]
    left = (w_end - w) / (w_end - np.interp(start, time, w))
    use = (time > start) & (left < 0.5) & (left > 0.01)
    slope, _ = np.polyfit(time[use], np.log(left[use]), 1)
    return -1 / slope


@pytest.mark.parametrize("fast, expected", [(1, 2.5e-6), (0, 20e-6)])
def test_fast_settle_sets_the_time_constant_of_a_step(tmp_path, fast, expected):
    params = dataclasses.replace(IDEAL, tau_post=1e-9)
    step = [(0, 0.1), (5e-6, 0.1), (5.01e-6, 0.2)]
    time, vout = model.run(params, tmp_path, step, 5e-6 + 12 * expected, expected / 100, pd=0, fast=fast)
    assert fitted_time_constant(time, vout, 5.01e-6) == pytest.approx(expected, rel=0.01)


def test_join_moves_from_tau_fast_to_tau(tmp_path):
    params = dataclasses.replace(IDEAL, tau_post=1e-9, t_join=4e-6)
    step = [(0, 0.1), (5e-6, 0.1), (5.01e-6, 0.2)]
    time, vout = model.run(params, tmp_path, step, 100e-6, 20e-9, pd=0, fast=[(0, 1), (5e-6, 0)])
    w = vout ** 2
    left = (w[-1] - w) / (w[-1] - np.interp(5.01e-6, time, w))
    for after in (4e-6, 10e-6, 20e-6):
        s = np.linspace(0, after, 4001)
        tau_eff = 40e-6 - 35e-6 * np.exp(-s / 4e-6)
        expected = math.exp(-np.trapezoid(2 / tau_eff, s))
        assert np.interp(5.01e-6 + after, time, left) == pytest.approx(expected, rel=0.02)


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.run(IDEAL, tmp_path, 0.1, 1e-6, 10e-9, osdi=tmp_path / "none.osdi")


def test_a_file_that_is_no_model_fails(tmp_path):
    fake = tmp_path / "fake.osdi"
    fake.write_text("not a library\n")
    with pytest.raises(model.ModelError):
        model.run(IDEAL, tmp_path, 0.1, 1e-6, 10e-9, osdi=fake)


def test_a_misspelt_parameter_fails(tmp_path, monkeypatch):
    card = model.Params.model_card
    monkeypatch.setattr(model.Params, "model_card", lambda self: card(self).replace("gain=", "gian="))
    with pytest.raises(model.ModelError, match="unrecognized"):
        model.run(IDEAL, tmp_path, 0.1, 1e-6, 10e-9)


def test_garbled_or_short_output_fails(tmp_path):
    path = tmp_path / "vout.txt"
    path.write_text(" 0 0.1\n 1e-6 0.2\n 2e-6 garbled\n")
    with pytest.raises(model.ModelError):
        model.read_output(path, 2e-6)
    path.write_text(" 0 0.1\n 1e-6 0.2\n")
    with pytest.raises(model.ModelError, match="ends at"):
        model.read_output(path, 2e-6)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_output(tmp_path / "absent.txt", 2e-6)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-6",
                                  "unrecognized parameter (gian) - ignored", "Parameter tau is out of bounds!",
                                  "Warning: Model issue on line 2 :", "simulation(s) aborted"])
def test_solver_failures_in_the_log_fail(line):
    with pytest.raises(model.ModelError):
        model.check_log(f"Circuit: x\n{line}\nNo. of Data Rows : 10\n")
    model.check_log("Circuit: x\nNo. of Data Rows : 10\n")


def test_sequencer_timing_of_the_bench_hold():
    assert model.sequence(60) == pytest.approx((30e-6, 45.5e-6))
    assert model.sequence(7) == pytest.approx((3.5e-6, 5.5e-6))
    assert model.sequence(0) == model.sequence(1)


def test_last_exit_of_an_exponential_from_either_side():
    t = np.linspace(0, 100e-6, 100001)
    for sign in (1, -1):
        v = 1 - sign * 0.5 * np.exp(-t / 10e-6)
        assert model.last_exit(t, v, 0.0, 1.0) == pytest.approx(10e-6 * math.log(25), abs=2e-9)


def test_last_exit_takes_the_later_of_two_excursions():
    t = np.linspace(0, 100e-6, 100001)
    for first, second in ((20e-6, 60e-6), (60e-6, 20e-6)):
        v = np.ones_like(t)
        v[(t > first) & (t < first + 1e-6)] = 1.05
        v[(t > second) & (t < second + 2e-6)] = 0.95
        expected = max(first + 1e-6, second + 2e-6)
        assert model.last_exit(t, v, 0.0, 1.0) == pytest.approx(expected, abs=2e-9)
    with pytest.raises(model.ModelError):
        model.last_exit(t, np.where(t > 90e-6, 1.1, 1.0), 0.0, 1.0)


def test_final_value_fails_on_drift():
    t = np.linspace(0, 20e-6, 2001)
    assert model.final_value(t, np.full_like(t, 3e-3), 5e-6) == pytest.approx(3e-3)
    with pytest.raises(model.ModelError, match="not settled"):
        model.final_value(t, 3e-3 * (1 + t / 20e-6), 5e-6)


@pytest.mark.parametrize("crest", [1.5, 2, 3, 5])
def test_pulse_train_has_its_crest_factor_and_rms(crest):
    wave = model.pulse_train(0.2, 500e3, crest, edge=1e-12)
    assert wave.rms() == pytest.approx(0.2, rel=1e-9)
    assert wave.mean() == pytest.approx(0.0, abs=1e-9)
    assert max(wave.values) / wave.rms() == pytest.approx(crest, rel=1e-4)


def test_crest3_pulse_is_the_wave_bench_pulse():
    ours = model.waveform("crest3", 0.25, 500e3)
    bench = stimulus.shape_wave(3, 0.25, 500e3)
    assert np.allclose(ours.values, bench.values) and np.allclose(ours.times, bench.times)
    with pytest.raises(model.ModelError):
        model.waveform("crest", 0.25, 500e3)


def test_parameters_from_bench_lines_and_json(tmp_path):
    text = ("gain = 1.98\nvoff_mv = 2.5\ntau_us = 41\ntau_fast_us = 5.2\nf_core_mhz = 28\n"
            "t_join_us = 2.1\ntau_post_us = 1.9\nvbuf_off_mv = -0.4\nagree_pct = 0.1\n")
    params = model.Params.from_lines(text)
    assert (params.voff, params.tau, params.f_core, params.vbuf_off) == pytest.approx((2.5e-3, 41e-6, 28e6, -0.4e-3))
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params.figures()))
    assert model.Params.load(path) == params
    with pytest.raises(model.ModelError, match="lack"):
        model.Params.from_lines(text.replace("tau_us = 41\n", ""))
    with pytest.raises(model.ModelError):
        model.Params.from_lines(text.replace("= 41", "= forty"))
    path.write_text("{")
    with pytest.raises(model.ModelError):
        model.Params.load(path)


def test_nominal_parameters_load():
    params = model.Params.load(model.NOMINAL)
    assert params.gain == 1.99 and params.tau == pytest.approx(40e-6)


def test_error_is_against_twice_the_exact_rms():
    assert measure.error_pct(0.396, 0.2) == pytest.approx(-1.0)
