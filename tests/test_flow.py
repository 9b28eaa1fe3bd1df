from pathlib import Path

import pytest

from vintar import flow
from vintar.flow import FlowError

CASES = Path(__file__).parent / "cases"

# Tail of a detailed-route log after a clean route, trimmed
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 106.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""

TIMING = """[INFO RCX-0443] 215 nets finished
open nets 0
slack max count[2]$_DFFE_PN0P_/RESET_B 12.741540
slack max count[9]$_DFFE_PN0P_/D 11.861580
slack min en_meta$_DFF_PN0_/RESET_B -0.338165
slack min en_sync$_DFF_PN0_/D 0.230459
"""


def test_counts_the_violations_of_a_drc_report():
    assert flow.drc_violations((CASES / "flow_drc_four.rpt").read_text()) == 4
    assert flow.drc_violations("") == 0


def test_a_garbled_drc_report_fails():
    text = (CASES / "flow_drc_four.rpt").read_text()
    with pytest.raises(FlowError, match="unexpected line"):
        flow.drc_violations(text.replace("violation type: ", "violation typ ", 1))
    with pytest.raises(FlowError, match="unexpected line"):
        flow.drc_violations(text + "Segmentation fault\n")


def test_takes_the_last_figures_of_the_route_log():
    assert flow.route_log(ROUTE_LOG) == (2, 3, 5)


def test_a_route_log_without_a_section_fails():
    for line in ("[INFO DRT-0199]   Number of violations = ", "[INFO ANT-0002]", "[INFO ANT-0001]"):
        trimmed = "".join(text for text in ROUTE_LOG.splitlines(True) if not text.startswith(line))
        with pytest.raises(FlowError, match="reports no"):
            flow.route_log(trimmed)
    with pytest.raises(FlowError, match="reports no"):
        flow.route_log("")


def test_a_garbled_count_fails():
    for bad in ("2x", "-2", "two", "2.5"):
        with pytest.raises(FlowError, match="unreadable"):
            flow.route_log(ROUTE_LOG.replace("Number of violations = 2.", f"Number of violations = {bad}."))


def test_picks_the_worst_slack_of_each_kind():
    opens, setup, hold, endpoints = flow.timing(TIMING)
    assert opens == 0
    assert setup == pytest.approx(11.86158)
    assert hold == pytest.approx(-0.338165)
    assert endpoints == {"setup": "count[9]$_DFFE_PN0P_/D", "hold": "en_meta$_DFF_PN0_/RESET_B"}


def test_the_worst_slack_does_not_depend_on_the_order():
    lines = TIMING.splitlines(True)
    swapped = lines[:2] + [lines[3], lines[2], lines[5], lines[4]]
    assert flow.timing("".join(swapped))[1:3] == flow.timing(TIMING)[1:3]
    negative = TIMING.replace("11.861580", "-0.120000").replace("-0.338165", "0.338165")
    assert flow.timing(negative)[1:3] == (pytest.approx(-0.12), pytest.approx(0.230459))


def test_a_timing_report_without_a_section_fails():
    setup_only = "".join(line for line in TIMING.splitlines(True) if not line.startswith("slack min"))
    with pytest.raises(FlowError, match="no hold path"):
        flow.timing(setup_only)
    hold_only = "".join(line for line in TIMING.splitlines(True) if not line.startswith("slack max"))
    with pytest.raises(FlowError, match="no setup path"):
        flow.timing(hold_only)
    with pytest.raises(FlowError, match="open nets"):
        flow.timing(TIMING.replace("open nets 0\n", ""))


def test_a_garbled_slack_fails():
    for bad in ("11.86.1", "nan", "INF", "1e30", "", "11.8 ns"):
        with pytest.raises(FlowError):
            flow.timing(TIMING.replace("11.861580", bad))
    with pytest.raises(FlowError, match="unreadable"):
        flow.timing(TIMING.replace("open nets 0", "open nets none"))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="left no DRC report"):
        flow.read(tmp_path / "5_route_drc.rpt", "DRC report")
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert flow.read(tmp_path / "5_route_drc.rpt", "DRC report") == ""


def test_a_missing_tool_stops_the_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert flow.main(["flow", str(tmp_path / "work")]) == 1
    assert "missing on the PATH: make yosys openroad klayout" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()
