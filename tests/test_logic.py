import subprocess
import sys

import pytest

from vintar import logic

BENCH_OUTPUT = """reset at power-up
hold 60
  READY after a hold of 60: VOUT -0.000 % (tt), -0.003 % (slow_cold)
VOUT checks while READY: 110
checks = 25786
failures = 0
"""


def test_counts_are_read_from_a_known_output():
    assert logic.count(BENCH_OUTPUT, "failures") == 0
    assert logic.count(BENCH_OUTPUT, "checks") == 25786
    assert logic.count("x_outputs = 3\n", "x_outputs") == 3


def test_a_missing_line_fails():
    with pytest.raises(logic.LogicError, match="no line"):
        logic.count(BENCH_OUTPUT.replace("failures = 0\n", ""), "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures 0", "failures = "])
def test_a_garbled_number_fails(line):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.count(BENCH_OUTPUT.replace("failures = 0", line), "failures")


def test_a_repeated_line_fails():
    with pytest.raises(logic.LogicError, match="2 times"):
        logic.count(BENCH_OUTPUT + "failures = 0\n", "failures")


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["logic", str(tmp_path / "out")]) == 1


def test_the_sequencer_passes_both_benches(tmp_path):
    result = subprocess.run([sys.executable, "-m", "vintar.logic", str(tmp_path)], cwd=logic.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert logic.count(result.stdout, "failures") == 0
    assert logic.count(result.stdout, "x_outputs") == 0
