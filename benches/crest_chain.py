"""Wave bench run with ammeters between the conveyor, the core and the averager."""

import argparse
import os
import subprocess
import sys
from pathlib import Path



def top_line(name):
    """The instance line of one block in ip/vintar_top.spice, as signoff copies it into run.sp."""
    top = Path(__file__).resolve().parent.parent / "ip" / "vintar_top.spice"
    lines = [line.strip() for line in top.read_text().splitlines() if line.startswith(name + " ")]
    if len(lines) != 1:
        raise ValueError(f"{top} has {len(lines)} lines for {name}")
    return lines[0]


AVG = top_line("Xavg")
VI = top_line("Xvi")

MEANS = """let ip = -i(v.xdut.vipm)
let in = -i(v.xdut.vinm)
let isq = i(v.xdut.vsqm)
let idp = i(v.xdut.vdpm)
let idn = i(v.xdut.vdnm)
let v2 = (v(vin_src) - v(cmi))^2
let d2 = (ip - in)^2
let pn = ip*in
let law = ip*ip/idp + in*in/idn
let tw0 = tstop - twin
meas tran m_v2 avg v2 from=$&tw0 to=$&tstop
meas tran m_d2 avg d2 from=$&tw0 to=$&tstop
meas tran m_pn avg pn from=$&tw0 to=$&tstop
meas tran m_isq avg isq from=$&tw0 to=$&tstop
meas tran m_law avg law from=$&tw0 to=$&tstop
meas tran m_idp avg idp from=$&tw0 to=$&tstop
meas tran m_idn avg idn from=$&tw0 to=$&tstop
meas tran m_vavg avg v(xdut.xavg.vavg) from=$&tw0 to=$&tstop
meas tran m_vout avg v(vout) from=$&tw0 to=$&tstop
echo "{tag}: v2 $&m_v2 d2 $&m_d2 ipin $&m_pn isq $&m_isq law $&m_law idp $&m_idp idn $&m_idn vavg $&m_vavg vout $&m_vout"
"""
SAVE = ("save vout vin_src cmi xdut.xavg.vavg i(v.xdut.vsqm) i(v.xdut.vdpm) i(v.xdut.vdnm) "
        "i(v.xdut.vipm) i(v.xdut.vinm)")


def rewrite(source, folder, buffer_sinks, clamp):
    """Copy a wave run into folder with ammeters and the means of each half."""
    deck = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    for line in (AVG, VI):
        if line not in deck:
            raise ValueError(f"{source}/run.sp has no line '{line}'")

    # ammeters between the blocks
    deck = deck.replace(VI, VI.replace("IP IN", "IPV INV") + "\nVipm IPV IP 0\nVinm INV IN 0")
    ammeters = "Vsqm ISQA ISQ 0\nVdpm IDENP IDENPA 0\nVdnm IDENN IDENNA 0\n"
    if clamp is not None:
        ammeters += f"Vclp VCLP 0 {clamp}\n"
        for node in ("IDENP", "IDENN"):
            ammeters += (f"XMcl{node[-1]} VDDA VCLP {node} VSSA sg13_hv_nmos w=2u l=0.5u ng=1 "
                         "as=0.68p ad=0.68p ps=4.68u pd=4.68u\n")
    deck = deck.replace(AVG, ammeters + AVG.replace("ISQ IBAVG", "ISQA IBAVG").replace(
        "IDENP IDENN", "IDENPA IDENNA"))

    # sink gates from an ideal copy of NDN
    if buffer_sinks:
        lines = []
        for line in cells.splitlines():
            if line.startswith(("XMNP ", "XMNN ")):
                parts = line.split()
                parts[2] = "NDNB"
                line = " ".join(parts)
            if line.startswith(".ends vintar_avg_conv"):
                lines.append("Ebuf NDNB VSSA NDN VSSA 1")
            lines.append(line)
        cells = "\n".join(lines) + "\n"

    # means after each half's reading
    out = []
    for line in deck.splitlines():
        out.append(SAVE if line.strip() == "save vout" else line)
        for tag in ("shape", "sine"):
            if line.startswith(f"wrdata vout_{tag}.txt"):
                out.append(MEANS.replace("{tag}", tag))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(out) + "\n")
    (folder / "cells.spice").write_text(cells)
    spiceinit = source.parents[2] / "spice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="a wave run folder of signoff sim, with run.sp and cells.spice")
    parser.add_argument("folder")
    parser.add_argument("--buffer-sinks", action="store_true")
    parser.add_argument("--clamp", type=float)
    args = parser.parse_args()
    folder = Path(args.folder)
    rewrite(Path(args.source), folder, args.buffer_sinks, args.clamp)

    # run and print each half's means
    print(f"running {folder}/run.sp", flush=True)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    text = (folder / "run.log").read_text().splitlines()
    found = [line for line in text if line.startswith(("shape:", "sine:"))]
    for line in found:
        print(line)
    if code != 0 or len(found) != 2:
        print(f"ngspice failed or printed no means, see {folder}/run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
