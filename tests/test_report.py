import pytest

from vintar import report

GOOD = """sine tt arms=0.2 fin=500000.0: reading_v=0.39675, true_rms_v=0.2, err_pct=-0.8135, ripple_pk_pct=0.0656
row sine_err, met on the schematic: -0.8135 % (at least -3, at most 3) at tt arms=0.2 fin=500000.0
"""


def test_reads_the_sine_line():
    corner, at, figures = report.parse(GOOD)
    assert corner == "tt" and "fin=500000.0" in at
    assert figures["reading_v"] == pytest.approx(0.39675)
    assert figures["err_pct"] == pytest.approx(-0.8135)


def test_a_failed_run_or_two_runs_fail():
    failed = "sine tt arms=0.2 fin=500000.0: ngspice: Error: Transient op failed\n"
    with pytest.raises(ValueError):
        report.parse(failed)
    with pytest.raises(ValueError, match="found 2"):
        report.parse(GOOD + GOOD)
    with pytest.raises(ValueError, match="found 0"):
        report.parse("nothing here\n")


def test_main_prints_the_error(tmp_path, capsys):
    log = tmp_path / "reading.log"
    log.write_text(GOOD)
    assert report.main(["report", str(log)]) == 0
    assert "-0.814 %" in capsys.readouterr().out
    assert report.main(["report", str(tmp_path / "none.log")]) == 1


PAIR = """sine tt arms=0.2 fin=500000.0: reading_v=0.39770, true_rms_v=0.2, err_pct=-0.575
sine_fine tt arms=0.2 fin=500000.0: reading_v=0.39780, true_rms_v=0.2, err_pct=-0.55
sine tt arms=0.2 fin=2000000.0: reading_v=0.39000, true_rms_v=0.2, err_pct=-2.5
sine_fine tt arms=0.2 fin=2000000.0: reading_v=0.39004, true_rms_v=0.2, err_pct=-2.49
"""


def test_convergence_pairs_each_point_in_either_order():
    pairs = report.convergence(PAIR)
    assert [p[1] for p in pairs] == ["arms=0.2 fin=2000000.0", "arms=0.2 fin=500000.0"]
    assert pairs[1][4] == pytest.approx(100 * (0.39770 / 0.39780 - 1))
    assert pairs[0][4] == pytest.approx(100 * (0.39000 / 0.39004 - 1))
    swapped = "\n".join(reversed(PAIR.strip().splitlines()))
    assert report.convergence(swapped) == pairs


def test_convergence_fails_on_a_missing_or_unmeasured_run(tmp_path):
    with pytest.raises(ValueError, match="lacks"):
        report.convergence(PAIR.splitlines()[0] + "\n")
    broken = PAIR.replace("reading_v=0.39780, ", "")
    with pytest.raises(ValueError, match="printed no reading_v"):
        report.convergence(broken)
    with pytest.raises(ValueError, match="no sine run"):
        report.convergence("nothing\n")
    log = tmp_path / "conv.log"
    log.write_text(PAIR)
    # 0.025 % at 500 kHz is more than the 0.02 % allowed
    assert report.main(["report", "--convergence", str(log)]) == 1
    log.write_text(PAIR.replace("0.39780", "0.39772"))
    assert report.main(["report", "--convergence", str(log)]) == 0
