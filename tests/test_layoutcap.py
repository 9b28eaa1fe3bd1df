import pytest

from vintar import layoutcap

NETLIST = """* vintar_sqdiv, extracted by Magic
.subckt vintar_sqdiv VSSA IP IN IDENP IDENN ISQ VQH VQL AP AN LK V1
X1 ISQ IDENP VSSA VSSA npn13g2 nx=1
Cw0 AN AP 2e-15
Cw1 AP VSSA 1e-13
Cw2 AN VSSA 5e-14
Cw3 bn bp 3f
Cw4 AP bp 4e-15
Cw5 IP IN 1e-15
Cw6 IDENP cn 7e-15
.ends vintar_sqdiv
"""


def test_sums_each_net_and_the_whole():
    print("summing a small netlist")
    wiring = layoutcap.Wiring(NETLIST)
    assert wiring.total() == pytest.approx(1.72e-13)
    assert wiring.net("AP") == pytest.approx(1.06e-13)
    assert wiring.net("AN") == pytest.approx(5.2e-14)
    assert wiring.ground("AP") == pytest.approx(1e-13)
    assert wiring.ground("BP") == 0.0


def test_coupling_in_either_order_and_lower_case_nets():
    wiring = layoutcap.Wiring(NETLIST)
    assert wiring.coupling("AP", "AN") == pytest.approx(2e-15)
    assert wiring.coupling("AN", "AP") == pytest.approx(2e-15)
    assert wiring.coupling("BP", "BN") == pytest.approx(3e-15)


def test_worst_cross_picks_the_largest_in_both_orders():
    wiring = layoutcap.Wiring(NETLIST)
    assert wiring.worst_cross() == ("IDENP", "CN", pytest.approx(7e-15))
    swapped = NETLIST.replace("Cw6 IDENP cn 7e-15", "Cw6 IDENP cn 1e-16").replace(
        "Cw3 bn bp 3f", "Cw3 bn bp 9f")
    assert layoutcap.Wiring(swapped).worst_cross() == ("BP", "BN", pytest.approx(9e-15))


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError, match="no capacitors"):
        layoutcap.Wiring("* nothing\n.end\n")
    with pytest.raises(ValueError, match="unreadable"):
        layoutcap.Wiring("Cw0 AN AP twelve\n")
    with pytest.raises(ValueError, match="without its value"):
        layoutcap.Wiring("Cw0 AN AP\n")
    with pytest.raises(KeyError):
        layoutcap.Wiring(NETLIST).net("CP")


def test_table_has_both_columns(tmp_path, capsys):
    old = tmp_path / "old.spice"
    old.write_text(NETLIST)
    new = tmp_path / "new.spice"
    new.write_text(NETLIST.replace("Cw1 AP VSSA 1e-13", "Cw1 AP VSSA 5e-14"))
    full = "".join(f"Cw{i} {net} VSSA 1e-15\n" for i, net in enumerate(layoutcap.NETS, 10))
    old.write_text(old.read_text() + full)
    new.write_text(new.read_text() + full)
    assert layoutcap.main(["layoutcap", "old", str(old), "new", str(new)]) == 0
    out = capsys.readouterr().out
    assert "| item | old | new |" in out
    assert "| AP, all (to VSSA) | 107.0 (101.0) fF | 57.0 (51.0) fF |" in out
    assert "| largest between the loops | 7.00 fF (IDENP-CN) |" in out
