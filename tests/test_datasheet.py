import pytest

from vintar import datasheet


def test_reads_values_and_sorts_conformance(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "conformance,tt arms=0.5 fin=500000.0,-0.8,%,schematic\n"
                    "conformance,tt arms=0.025 fin=500000.0,-1.7,%,schematic\n"
                    "sine_err,tt arms=0.2 fin=2000000.0,-1.4,%,schematic\n")
    rows = datasheet.read_values(str(path))
    assert len(rows) == 3
    assert datasheet.conformance(rows) == [(0.025, -1.7), (0.5, -0.8)]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(str(tmp_path / "none.csv"))
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        datasheet.read_values(str(bad))
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        datasheet.read_values(str(empty))
