import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crest_chain", ROOT / "benches" / "crest_chain.py")
crest_chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crest_chain)

CELLS = """.subckt vintar_avg_conv VDDA VSSA NDN IDENP IDENN
XMND NDN NDN VSSA VSSA sg13_hv_nmos w=64u l=16u
XMNP IDENP NDN VSSA VSSA sg13_hv_nmos w=64u l=16u
XMNN IDENN NDN VSSA VSSA sg13_hv_nmos w=64u l=16u
.ends vintar_avg_conv
"""


def wave_run(tmp_path, deck_lines):
    source = tmp_path / "run" / "spec" / "wave" / "tt_shape_3.0"
    source.mkdir(parents=True)
    (tmp_path / "run" / "spice").mkdir()
    (tmp_path / "run" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (source / "run.sp").write_text("\n".join(deck_lines) + "\n")
    (source / "cells.spice").write_text(CELLS)
    return source


def whole_deck():
    return ["title", crest_chain.VI, crest_chain.AVG, ".control", "save vout", "tran 1n 1u",
            "wrdata vout_shape.txt v(vout)", "save vout", "tran 1n 1u", "wrdata vout_sine.txt v(vout)",
            ".endc", ".end"]


def test_ammeters_and_means_go_in_both_halves(tmp_path):
    source = wave_run(tmp_path, whole_deck())
    crest_chain.rewrite(source, tmp_path / "out", buffer_sinks=False, clamp=None)
    deck = (tmp_path / "out" / "run.sp").read_text()
    assert "Vipm IPV IP 0" in deck and "Vinm INV IN 0" in deck
    assert "Vsqm ISQA ISQ 0" in deck and "Vdpm IDENP IDENPA 0" in deck and "Vdnm IDENN IDENNA 0" in deck
    assert "ISQA IBAVG PDH PDHB FASTH FASTHB VFILT IDENPA IDENNA" in deck
    assert deck.count('echo "shape:') == 1 and deck.count('echo "sine:') == 1
    assert deck.index('echo "shape:') < deck.index("wrdata vout_sine.txt")
    assert "XMcl" not in deck
    assert (tmp_path / "out" / "cells.spice").read_text() == CELLS


def test_buffer_and_clamp_change_only_what_they_name(tmp_path):
    source = wave_run(tmp_path, whole_deck())
    crest_chain.rewrite(source, tmp_path / "out", buffer_sinks=True, clamp=0.8)
    cells = (tmp_path / "out" / "cells.spice").read_text()
    assert "XMNP IDENP NDNB VSSA" in cells and "XMNN IDENN NDNB VSSA" in cells
    assert "XMND NDN NDN VSSA" in cells
    assert cells.index("Ebuf NDNB VSSA NDN VSSA 1") < cells.index(".ends vintar_avg_conv")
    deck = (tmp_path / "out" / "run.sp").read_text()
    assert "Vclp VCLP 0 0.8" in deck and "XMclP VDDA VCLP IDENP" in deck and "XMclN VDDA VCLP IDENN" in deck


def test_a_deck_without_the_averager_fails(tmp_path):
    lines = [line for line in whole_deck() if line != crest_chain.AVG]
    source = wave_run(tmp_path, lines)
    with pytest.raises(ValueError):
        crest_chain.rewrite(source, tmp_path / "out", buffer_sinks=False, clamp=None)
