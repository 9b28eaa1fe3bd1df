import math
import subprocess
import sys

import numpy as np
import pytest

from vintar import stimulus


def write_vout(path, level, fin, ripple=0.0):
    t = np.linspace(0, 10e-6, 5001)
    v = level * (1 + ripple * np.sin(4 * math.pi * fin * t))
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
