import math
import subprocess
import sys

import numpy as np
import pytest

from vintar import stimulus


def write_vout(path, level, fin, ripple=0.0, drift=0.0):
    t = np.linspace(0, 20e-6, 10001)
    v = level * (1 + ripple * np.sin(4 * math.pi * fin * t) + drift * t / 20e-6)
    np.savetxt(path, np.column_stack([t, v]))


def run_post(bench, directory, **env):
    full = {"SIGNOFF_DIR": str(directory), "PATH": "/usr/bin:/bin"}
    full.update({f"SIGNOFF_{k.upper()}": str(v) for k, v in env.items()})
    return subprocess.run([sys.executable, "-m", "vintar.post", bench], env=full,
                          capture_output=True, text=True, cwd=str(pytest.ROOT))


def figures(output):
    out = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def setup_module():
    import pathlib
    pytest.ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sine_post_reports_error_and_ripple(tmp_path):
    write_vout(tmp_path / "vout.txt", 0.404, 500e3, ripple=0.002)
    result = run_post("sine", tmp_path, fin=500e3, arms=0.2)
    assert result.returncode == 0, result.stderr
    f = figures(result.stdout)
    assert f["err_pct"] == pytest.approx(1.0, abs=1e-3)
    assert f["ripple_pk_pct"] == pytest.approx(0.2, rel=1e-2)


def test_sine_post_fails_without_its_waveform_or_parameters(tmp_path):
    result = run_post("sine", tmp_path, fin=500e3, arms=0.2)
    assert result.returncode == 1 and "missing" in result.stderr
    write_vout(tmp_path / "vout.txt", 0.4, 500e3)
    result = run_post("sine", tmp_path, fin=500e3)
    assert result.returncode == 1 and "SIGNOFF_ARMS" in result.stderr


def test_wave_post_compares_against_the_sine(tmp_path):
    rms = stimulus.WAVE_BENCH[3]
    write_vout(tmp_path / "vout_shape.txt", 2 * rms * 0.99, 500e3)
    write_vout(tmp_path / "vout_sine.txt", 2 * rms * 1.01, 500e3)
    result = run_post("wave", tmp_path, shape=3)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["dev_pct"] == pytest.approx(100 * (0.99 / 1.01 - 1), abs=1e-3)


def test_unknown_bench_is_a_usage_error(tmp_path):
    assert run_post("nobench", tmp_path).returncode == 2


def test_sine_post_fails_on_a_drifting_reading(tmp_path):
    # 0.2 % over the record is about 0.06 % between the last two 6 us windows
    write_vout(tmp_path / "vout.txt", 0.4, 500e3, ripple=0.002, drift=0.002)
    result = run_post("sine", tmp_path, fin=500e3, arms=0.2)
    assert result.returncode == 1 and "not settled" in result.stderr
    write_vout(tmp_path / "vout.txt", 0.4, 500e3, ripple=0.002, drift=-0.002)
    result = run_post("sine", tmp_path, fin=500e3, arms=0.2)
    assert result.returncode == 1 and "not settled" in result.stderr
    write_vout(tmp_path / "vout.txt", 0.4, 500e3, ripple=0.002, drift=0.001)
    result = run_post("sine", tmp_path, fin=500e3, arms=0.2)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["drift_pct"] == pytest.approx(100 * 0.001 * 6 / 20, rel=0.02)


def test_wave_post_fails_when_either_reading_drifts(tmp_path):
    rms = stimulus.WAVE_BENCH[1]
    write_vout(tmp_path / "vout_shape.txt", 2 * rms, 500e3)
    write_vout(tmp_path / "vout_sine.txt", 2 * rms, 500e3, drift=0.003)
    result = run_post("wave", tmp_path, shape=1)
    assert result.returncode == 1 and "not settled" in result.stderr
    write_vout(tmp_path / "vout_shape.txt", 2 * rms, 500e3, drift=0.003)
    write_vout(tmp_path / "vout_sine.txt", 2 * rms, 500e3)
    result = run_post("wave", tmp_path, shape=1)
    assert result.returncode == 1 and "not settled" in result.stderr


def wake_columns(t, vectors):
    return np.column_stack([c for v in vectors for c in (t, v)])


def wake_file(path, glitch=0.0, late_bump=None, cycles=4):
    """Four wake-up cycles of 60 us: request at 2 us, PD released 1 us later, READY at 35 us."""
    t = np.linspace(0, 2e-6 + cycles * 60e-6, 24 * 1000 * cycles + 1)
    local = (t - 2e-6) % 60e-6
    active = (t > 2e-6) & (local < 56e-6) & (t < cycles * 60e-6)
    request = np.where(active, 1.2, 0.0)
    pd = np.where(active & (local > 1e-6), 0.0, 1.2)
    ready = np.where(active & (local > 33e-6), 1.2, 0.0)
    vout = np.where(pd < 0.6, 0.6 * (1 - np.exp(-(local - 1e-6) / 5e-6)), 0.0)
    vout = vout + glitch * ((t > 1e-6) & (t < 2e-6))
    if late_bump is not None:
        vout = vout + np.where((t > late_bump) & (t < late_bump + 2e-6), 0.03, 0.0)
    np.savetxt(path, wake_columns(t, [ready, request, pd, vout]))


def walls(result):
    return [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("t_wake_us")]


def test_wakeup_post_reports_each_cycle(tmp_path):
    wake_file(tmp_path / "wake.txt")
    result = run_post("wakeup", tmp_path, vddd=1.2)
    assert result.returncode == 0, result.stderr
    assert walls(result) == pytest.approx([33.0] * stimulus.WAKE_PHASES, abs=0.02)


def test_wakeup_post_counts_a_late_exit_in_its_own_cycle(tmp_path):
    # a bump in the third cycle, 48 us after its request
    wake_file(tmp_path / "wake.txt", late_bump=2e-6 + 120e-6 + 46e-6)
    result = run_post("wakeup", tmp_path, vddd=1.2)
    assert result.returncode == 0, result.stderr
    assert walls(result) == pytest.approx([33.0, 33.0, 48.0, 33.0], abs=0.02)


def test_wakeup_post_fails_on_a_glitch_or_a_missing_cycle(tmp_path):
    wake_file(tmp_path / "wake.txt", glitch=0.5)
    result = run_post("wakeup", tmp_path, vddd=1.2)
    assert result.returncode == 1 and "before PD was released" in result.stderr
    wake_file(tmp_path / "wake.txt", cycles=3)
    result = run_post("wakeup", tmp_path, vddd=1.2)
    assert result.returncode == 1 and "found 3" in result.stderr


def test_startup_post_fails_when_vout_leaves_the_clamp(tmp_path):
    t = np.linspace(0, 30e-6, 3001)
    np.savetxt(tmp_path / "clamp.txt", np.column_stack([t, 0.02 * np.ones_like(t)]))
    result = run_post("startup", tmp_path)
    assert result.returncode == 0 and figures(result.stdout)["vout_pd_peak_v"] == pytest.approx(0.02)
    np.savetxt(tmp_path / "clamp.txt", np.column_stack([t, np.where(t > 10e-6, 0.15, 0.0)]))
    result = run_post("startup", tmp_path)
    assert result.returncode == 1 and "0.150 V" in result.stderr
