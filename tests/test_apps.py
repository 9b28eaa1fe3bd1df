import math
import subprocess
import sys

import numpy as np
import pytest

from vintar import apps, measure

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def recovery_record(reading=0.4, excess=3.0, tau=25e-6, start=50e-6, end=70e-6, stop=240e-6, sign=1):
    """Settled reading, a burst that lifts VOUT, then an exponential return from end."""
    time = np.linspace(0, stop, 48001)
    vout = np.full_like(time, reading)
    vout[(time > start) & (time <= end)] = reading * (1 + sign * excess)
    after = time > end
    vout[after] = reading * (1 + sign * excess * np.exp(-(time[after] - end) / tau))
    return time, vout


def test_recovery_is_the_time_back_inside_the_band():
    time, vout = recovery_record()
    expected = 25.0 * math.log(3.0 / 0.02)
    assert apps.recovery_us(time, vout, 70e-6, 0.4) == pytest.approx(expected, abs=0.01)
    time, vout = recovery_record(tau=50e-6, stop=400e-6)
    assert apps.recovery_us(time, vout, 70e-6, 0.4) == pytest.approx(2 * expected, abs=0.02)


def test_recovery_from_below_counts_too():
    time, vout = recovery_record(excess=0.5, sign=-1)
    assert apps.recovery_us(time, vout, 70e-6, 0.4) == pytest.approx(25.0 * math.log(0.5 / 0.02), abs=0.01)


def test_recovery_is_zero_inside_the_band_and_fails_outside_at_the_end():
    time, vout = recovery_record(excess=0.01)
    assert apps.recovery_us(time, vout, 70e-6, 0.4) == 0.0
    time, vout = recovery_record(tau=200e-6)
    with pytest.raises(measure.MeasureError, match="end of the record"):
        apps.recovery_us(time, vout, 70e-6, 0.4)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        apps.recovery_us(time, vout, 300e-6, 0.4)


def test_zero_output_reads_the_floor_and_fails_while_it_moves():
    time = np.linspace(0, 150e-6, 15001)
    vout = 7.5e-3 + 20e-3 * np.exp(-time / 10e-6)
    level, drift = apps.zero_output(time, vout)
    assert level == pytest.approx(7.5, abs=1e-3) and abs(drift) < 1e-3
    with pytest.raises(measure.MeasureError, match="not settled"):
        apps.zero_output(time, 7.5e-3 + 20e-3 * np.exp(-time / 40e-6))
    with pytest.raises(measure.MeasureError, match="shorter"):
        apps.zero_output(time[:1000], vout[:1000])


def run_post(directory, case):
    env = {"SIGNOFF_DIR": str(directory), "SIGNOFF_CASE": str(case), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "vintar.apps"], env=env, capture_output=True, text=True,
                          cwd=str(ROOT))


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_post_reports_the_overdrive(tmp_path):
    time, vout = recovery_record()
    np.savetxt(tmp_path / "apps.txt", np.column_stack([time, vout]))
    (tmp_path / "burst.txt").write_text("5e-05 7e-05\n")
    result = run_post(tmp_path, "1.0")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["reading_v"] == pytest.approx(0.4, rel=1e-6)
    assert found["peak_v"] == pytest.approx(1.6, rel=1e-3)
    assert found["recovery_us"] == pytest.approx(25.0 * math.log(150), abs=0.01)


def test_post_fails_on_missing_or_garbled_inputs(tmp_path):
    time, vout = recovery_record()
    np.savetxt(tmp_path / "apps.txt", np.column_stack([time, vout]))
    result = run_post(tmp_path, 1)
    assert result.returncode == 1 and "burst.txt: missing" in result.stderr
    (tmp_path / "burst.txt").write_text("7e-05 5e-05\n")
    assert "forward" in run_post(tmp_path, 1).stderr
    (tmp_path / "burst.txt").write_text("soon\n")
    assert "expected the burst" in run_post(tmp_path, 1).stderr
    assert "SIGNOFF_CASE" in run_post(tmp_path, 3).stderr
    (tmp_path / "apps.txt").write_text("0 0.1\nx y\n")
    assert run_post(tmp_path, 2).returncode == 1


LOG = """# Written by make apps: signoff sim of the apps bench
apps tt case=1.0: reading_v=0.3977, drift_pct=0.03, peak_v=1.78, end_dev_pct=0.5, recovery_us=126.5
apps tt case=2.0: zero_mv=7.72, zero_drift_mv=-0.02
apps fast_hot case=2.0: zero_mv=14.6, zero_drift_mv=-0.002
"""


def test_log_is_read_by_corner_and_case():
    header, runs = apps.read_log(LOG)
    assert header.startswith("Written by make apps")
    assert runs[("tt", 1)]["recovery_us"] == 126.5
    assert runs[("fast_hot", 2)]["zero_mv"] == 14.6


@pytest.mark.parametrize("text, message", [
    (LOG.replace("# Written by make apps", "# something"), "does not start"),
    (LOG.replace("apps tt case=2.0: zero_mv=7.72, zero_drift_mv=-0.02\n", ""), "no run of case 2 at tt"),
    (LOG.replace("zero_mv=7.72, zero_drift_mv=-0.02", "the post of bench apps exited with 1"), "unreadable"),
    (LOG.replace("recovery_us=126.5", "peak_again=1"), "printed no recovery_us"),
    (LOG + "apps tt case=1.0: reading_v=0.4, drift_pct=0, peak_v=1, end_dev_pct=0, recovery_us=1\n", "two runs"),
])
def test_a_garbled_log_fails(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        apps.read_log(text)
