import os

import pytest

from vintar import cputime


def make_run(folder, start, end, log="run.log"):
    os.makedirs(folder)
    for name, stamp in ((log + ".cmd", start), (log, end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_sums_runs_and_keeps_the_longest_in_either_order(tmp_path):
    make_run(tmp_path / "sine" / "tt_a", 1000, 1030)
    make_run(tmp_path / "sine" / "tt_b", 1000, 1090)
    make_run(tmp_path / "loops" / "tt", 2000, 2005)
    times = cputime.bench_times(str(tmp_path))
    assert times["sine"] == (2, pytest.approx(120), pytest.approx(90))
    assert times["loops"] == (1, pytest.approx(5), pytest.approx(5))


def test_missing_or_backward_stamps_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        cputime.bench_times(str(tmp_path / "none"))
    os.makedirs(tmp_path / "sine" / "tt")
    with pytest.raises(ValueError, match="no run.log"):
        cputime.bench_times(str(tmp_path))
    make_run(tmp_path / "wave" / "tt", 1000, 900)
    with pytest.raises(ValueError):
        cputime.run_seconds(str(tmp_path / "wave" / "tt"))


def test_command_bench_logs_count_as_runs(tmp_path):
    make_run(tmp_path / "flow" / "tt", 1000, 1099, log="command.log")
    make_run(tmp_path / "model" / "tt", 1000, 1171, log="command.log")
    make_run(tmp_path / "model" / "fast_hot", 1000, 1020, log="command.log")
    times = cputime.bench_times(str(tmp_path))
    assert times["flow"] == (1, pytest.approx(99), pytest.approx(99))
    assert times["model"] == (2, pytest.approx(191), pytest.approx(171))
