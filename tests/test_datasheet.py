import pathlib
import shutil
import tomllib

import numpy as np
import pytest

from vintar import datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
FIGURES = ["datasheet_transfer.png", "datasheet_amplitude.png", "datasheet_frequency.png",
           "datasheet_crest.png", "datasheet_wakeup.png", "datasheet_mismatch.png", "datasheet_hold.png"]


def write_wake(path):
    """Two requests: PD falls 1 us after en, VOUT rises to 0.6 V, READY after 47 us."""
    time = np.linspace(0, 130e-6, 13001)
    en = np.where(((time > 2e-6) & (time < 62e-6)) | ((time > 66e-6) & (time < 126e-6)), 1.2, 0.0)
    pd = np.where(((time > 3e-6) & (time < 63e-6)) | ((time > 67e-6) & (time < 127e-6)), 0.0, 1.2)
    ready = np.where(((time > 49e-6) & (time < 63e-6)) | ((time > 113e-6) & (time < 127e-6)), 1.2, 0.0)
    vout = np.where(pd < 0.6, 0.6 * (1 - np.exp(-np.maximum(time - 3e-6, 0) / 3e-6)), 0.0)
    vout[time > 67e-6] = np.where(pd[time > 67e-6] < 0.6, 0.6 * (1 - np.exp(-(time[time > 67e-6] - 67e-6) / 3e-6)),
                                  0.0)
    columns = []
    for signal in (ready, en, pd, vout):
        columns += [time, signal]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def case(tmp_path):
    """A copy of the synthetic case with its wake-up record and an output folder holding the layout picture."""
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    write_wake(root / "vintar_run" / "wakeup" / "tt" / "wake.txt")
    out = tmp_path / "out"
    out.mkdir()
    shutil.copy(ROOT / "doc" / "sqdiv_layout.png", out / "sqdiv_layout.png")
    return root, out


def arguments(root, out):
    return ["--spec", str(root / "vintar_run"), "--core-spec", str(root / "sqdiv_run"),
            "--records", str(root / "records"), "--out", str(out), "--apps", str(root / "apps.log"),
            "--limits", str(root / "limits.toml"), "--core-limits", str(root / "core_limits.toml"),
            "--mismatch", str(root / "mismatch.md"), "--sequencer", str(root / "sequencer.md"),
            "--wrapper", str(ROOT / "benches" / "vintar_seq_wake.sv"), "--run", "at commit 0123abc"]


def test_page_holds_every_row_and_figure(case):
    root, out = case
    assert datasheet.main(arguments(root, out)) == 0
    page = (out / "datasheet.md").read_text()
    assert "must not be edited by hand" in page and "`make datasheet`" in page
    assert "signoff/sqdiv.toml made at commit 0123abc, the model's records" in page
    for limits in ("limits.toml", "core_limits.toml"):
        with open(root / limits, "rb") as handle:
            for row in tomllib.load(handle)["spec"]:
                assert f"| {row['name']} | {row['about']} |" in page
    for name in FIGURES:
        assert f"]({name})" in page
        assert 0 < (out / name).stat().st_size < 60_000
    assert "](sqdiv_layout.png)" in page
    assert "on the schematic" not in page


def test_page_holds_the_figures_of_its_inputs(case):
    root, out = case
    assert datasheet.main(arguments(root, out)) == 0
    page = (out / "datasheet.md").read_text()

    # rows: worst, where, source and status without the sign-off's netlist
    assert ("| sine_err | sine at 200 mV rms, 200 kHz and 2 MHz | within +/-3 % | -3.5 % | fast_hot, 200 mV rms, "
            "2 MHz | -3.5 to -0.05 % | extracted core | **missed** |") in page
    assert "| logic_bench | failed checks of the sequencer bench | at most 0 | not measured | none |" in page
    assert "| core_law | law error of the core | within +/-2 % | -1.25 % | tt | -1.25 to 0.5 % | " \
           "extracted core alone | met |" in page

    # model bench at each corner, the missing corner as not measured
    assert "| tt | 1.99 | 2.5 | 41 | 5.5 | 31 | 2 | 1.9 | 0.25 | 0.31 | 1.75 |" in page
    assert "| fast_hot | not measured |" in page

    # mismatch samples, the one that drifted named as such
    assert "| 1 | +1.25 % |" in page and "| 3 | -2.50 % |" in page
    assert "| 2 | not settled, moved by +0.1692 %" in page
    assert "gave no figure in 1 of its 3 sample runs" in page
    assert "| all devices | 2.25 % |" in page and "not copied" not in page

    # curves and notes
    assert "| 25 | -4.25 | not measured |" in page
    assert "| 3.028 | -2.75 | -4.25 |" in page
    assert "1 points failed and are left out (1000)" in page
    assert "| tt | 243.5 | 0.25 |" in page and "| fast_hot | 295.5 | 0.625 |" in page
    assert "| 50 MHz | 1500 | 45.06 to 45.08 us |" in page and "| 2 MHz | 60 | 46.5 to 47 us |" in page
    assert "back within 2 % of the reading before the burst, 0.3975 V at 200 mV rms, 125.5 us" in page
    assert "| tt | 7.75 | 3.875 |" in page and "| fast_hot | not measured | not measured |" in page
    assert "within -0.62 to +0.38 %" in page


@pytest.mark.parametrize("name", ["vintar_run/values.csv", "vintar_run/table.md", "sqdiv_run/values.csv",
                                  "records/model-frequency.csv", "apps.log", "mismatch.md", "sequencer.md",
                                  "vintar_run/wakeup/tt/wake.txt", "vintar_run/supply"])
def test_a_missing_input_fails(case, capsys, name):
    root, out = case
    path = root / name
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    assert datasheet.main(arguments(root, out)) == 1
    assert "datasheet:" in capsys.readouterr().err
    assert not (out / "datasheet.md").exists()


def test_a_missing_layout_picture_fails(case):
    root, out = case
    (out / "sqdiv_layout.png").unlink()
    assert datasheet.main(arguments(root, out)) == 1


@pytest.mark.parametrize("name, old, new", [
    ("vintar_run/values.csv", "-2.1,%", "none,%"),
    ("vintar_run/values.csv", "row,where", "line,where"),
    ("vintar_run/table.md", "| Row | Limit", "| Row | Bound"),
    ("vintar_run/table.md", "| power-down to ready |", "| power-up |"),
    ("records/model-amplitude.csv", "# Generated by", "# Made"),
    ("records/model-wakeup.csv", "60,30,47,", "60,30,52,"),
    ("records/model-waveform.csv", "-0.87,ok", "nan,ok"),
    ("apps.log", "recovery_us=125.5", "recovery_us=slow"),
    ("apps.log", "apps tt case=2.0: zero_mv=7.75, zero_drift_mv=-0.02", "apps tt case=2.0: the post failed"),
    ("vintar_run/model/tt/command.log", "tau_us = 41.000", "tau_us = forty"),
    ("sequencer.md", "| ready rises |", "| ready falls |"),
    ("mismatch.md", "| devices with mismatch |", "| devices |"),
])
def test_a_garbled_input_fails(case, capsys, name, old, new):
    root, out = case
    path = root / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert datasheet.main(arguments(root, out)) == 1
    assert "datasheet:" in capsys.readouterr().err


def test_words_of_places_limits_and_status():
    assert datasheet.where_text("sine", "fast_hot arms=0.025 fin=2000000.0") == "fast_hot, 25 mV rms, 2 MHz"
    assert datasheet.where_text("wave", "slow_cold shape=1") == "slow_cold, square"
    assert datasheet.where_text("sine", "tt arms=0.2 fin=200000.0 sample 5") == "tt, 200 mV rms, 200 kHz, sample 5"
    assert datasheet.where_text("flow", "tt") == "no corner"
    assert datasheet.limit_text({"min": -3.0, "max": 3.0, "unit": "%"}) == "within +/-3 %"
    assert datasheet.limit_text({"max": 60, "unit": "us"}) == "at most 60 us"
    assert datasheet.limit_text({"min": 45, "unit": "deg"}) == "at least 45 deg"
    assert datasheet.status_text("met on the schematic (stretch)") == "met (stretch)"
    assert datasheet.status_text("missed on the schematic") == "**missed**"


def test_hold_follows_the_sequencer_timing():
    edge = datasheet.ready_edge_of(str(CASE / "sequencer.md"))
    assert edge(60) == 94 and edge(1) == 5 and edge(7) == 14
    hold_time, rows = datasheet.hold_table(2e6, 60, edge)
    assert hold_time == pytest.approx(30e-6)
    by_clock = {clock: (hold, early, late) for clock, hold, early, late in rows}
    assert by_clock[2e6] == (60, pytest.approx(46.5), pytest.approx(47.0))
    assert by_clock[1e6] == (30, pytest.approx(48.0), pytest.approx(49.0))
    assert by_clock[50e6][0] == 1500


def test_the_bench_hold_is_read_from_the_wrapper():
    hold, clock = datasheet.bench_hold(str(ROOT / "benches" / "vintar_seq_wake.sv"))
    assert (hold, clock) == (60, pytest.approx(2e6))


def test_polarity_table_puts_each_row_in_its_column():
    values = [("crest3_vs_sine", "tt shape=3.0", -0.91, "%"),
              ("crest3_below_vs_sine", "tt shape=4.0", -1.06, "%"),
              ("crest3_below_vs_sine", "fast_hot shape=4.0", -0.96, "%"),
              ("crest3_vs_sine", "fast_hot shape=3.0", -1.61, "%")]
    text = datasheet.polarity_text(values, ["tt", "slow_cold", "fast_hot"])
    assert "| tt | -0.91 | -1.06 |" in text
    assert "| fast_hot | -1.61 | -0.96 |" in text
    assert "| slow_cold | not measured | not measured |" in text


def test_mismatch_row_takes_the_settled_samples():
    row = {"name": "sine_err_mismatch", "min": -3.0, "max": 3.0, "samples": 10}
    samples = {200e3: [(1, -1.2, ""), (2, None, "not settled"), (3, +4.1, "")],
               2e6: [(1, -4.8, ""), (2, +0.5, "")]}
    worst, where, spread, status = datasheet.sample_figures(row, samples)
    assert worst == "-4.80 %"
    assert where.endswith("sample 1") and "2 MHz" in where
    assert spread == "-4.80 to +4.10 %"
    assert status == "missed, 1 of 5 samples did not settle"
    inside = {200e3: [(1, -1.2, ""), (2, +0.4, "")]}
    assert datasheet.sample_figures(row, inside)[3] == "met"
    assert datasheet.sample_figures(row, {200e3: [(1, None, "not settled")]}) is None
