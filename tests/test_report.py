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
