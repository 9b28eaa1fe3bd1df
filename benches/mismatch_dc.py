"""Mismatch contributions to the reading, one group of devices at a time."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
BLOCKS = ["vintar_ls", "vintar_ref", "vintar_vi", "vintar_sqdiv", "vintar_sqaux", "vintar_sqfloor", "vintar_avg", "vintar_buf", "vintar_top"]
IP = ROOT / "ip"
KIT_DEVICES = re.compile(r"\b(sg13_hv_nmos|sg13_hv_pmos|rppd|npn13G2|cap_cmim)\b")

# Device groups: (name, block, instance pattern or None for the whole block)
GROUPS = [
    ("vintar_vi (conveyor, R_in)", "vintar_vi", None),
    ("vintar_sqdiv (npn13G2)", "vintar_sqdiv", None),
    ("vintar_sqaux (leakage return)", "vintar_sqaux", None),
    ("vintar_ref", "vintar_ref", None),
    ("vintar_buf", "vintar_buf", None),
    ("vintar_avg: a mirror", "vintar_avg", r"XM[CDO]\d|XMF\d"),
    ("vintar_avg: R_avg", "vintar_avg", r"XRa\d|XR\d\d "),
    ("vintar_avg: conveyor amplifier", "vintar_avg", r"XMA\d"),
    ("vintar_avg: R_fb", "vintar_avg", r"XRf\d"),
    ("vintar_avg: Iden copies", "vintar_avg", r"XMI\d|XMP\d|XMN[DPN]|XMFW"),
    ("vintar_avg: fast-settle follower", "vintar_avg", r"XMH\d"),
    ("vintar_avg: rest", "vintar_avg", r"(?!XM[CDO]\d|XMF\d|XRa\d|XR\d\d |XMA\d|XRf\d|XMI\d|XMP\d|XMN[DPN]|XMFW|XMH\d)X"),
]

DECK = """VINTAR mismatch contribution, DC input through the whole loop
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerMOShv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ_mismatch
.lib {models}/cornerCAP.lib cap_typ_mismatch
.lib {models}/cornerHBT.lib hbt_typ_mismatch
.option seed={seed} method=gear reltol=1e-4
.temp 27
.param vdd=3.3 vddd=1.2
{includes}

* supplies, input held at VCM + 0.2 V, then VCM - 0.2 V
* FAST is held, since the held part of C_avg has no DC path in normal mode; the reading is
* taken as VOUT - VHOLD + VAVG, which leaves out the follower offset that normal mode drops.
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vcm vcm 0 {{vdd/2}}
Vin vin vcm 0.2
Vpd pd 0 0
Vfast fast 0 {{vddd}}
Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
.nodeset v(xdut.xavg.vavg)=0.4

.control
set num_threads=1
op
echo "positive $&v(vout) $&v(xdut.xavg.vavg) $&v(xdut.xavg.vhold)"
alter Vin dc=-0.2
op
echo "negative $&v(vout) $&v(xdut.xavg.vavg) $&v(xdut.xavg.vhold)"
.endc
.end
"""


def write_netlist(folder, group):
    """Write every block with mm_ok=0 on each kit device outside the group."""
    paths = []
    for block in BLOCKS:
        lines = []
        for line in (IP / f"{block}.spice").read_text().splitlines():
            name = line.split()[0] if line.strip() else ""
            if name[:1].upper() == "X" and KIT_DEVICES.search(line):
                keep = group == "all" or (
                    group is not None
                    and group[1] == block
                    and (group[2] is None or re.match(group[2], name))
                )
                if not keep:
                    body, sep, comment = line.partition("$")
                    line = body.rstrip() + " mm_ok=0" + (" $" + comment if sep else "")
            lines.append(line)
        path = folder / f"{block}.spice"
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def run(folder, group, seed):
    """Simulate one sample and return VOUT and VAVG at both input signs."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = "\n".join(f".include {p}" for p in write_netlist(folder, group))
    deck = folder / "run.sp"
    deck.write_text(DECK.format(models=MODELS, seed=seed, includes=includes))
    (folder / ".spiceinit").write_text(
        (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    )
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(out.stdout + out.stderr)
    found = {}
    for line in out.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("positive", "negative"):
            vout, vavg, vhold = (float(x) for x in words[1:])
            found[words[0]] = [vout - vhold + vavg, vavg, vhold - vavg]
    if len(found) != 2:
        raise RuntimeError(f"no result in {folder}/run.log")
    return [found["positive"][0], found["negative"][0], found["positive"][2], found["negative"][2]]


def reading(values):
    """Combine both signs as a mean square: the reading of a symmetric input."""
    vp, vn = values[0], values[1]
    return math.sqrt((vp * vp + vn * vn) / 2)


def main():
    global IP
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "mismatch"))
    parser.add_argument("--ip", default=str(ROOT / "ip"), help="folder of the block netlists")
    parser.add_argument("--only", default="", help="comma-separated group numbers, 0 for all")
    args = parser.parse_args()
    out = Path(args.out)
    IP = Path(args.ip)

    # Take the reading with every device at its nominal value
    nominal = reading(run(out / "nominal", None, 1))
    print(f"nominal reading {nominal * 1e3:.3f} mV", flush=True)

    chosen = [("all devices", "all", None)] + GROUPS
    if args.only:
        picks = [int(x) for x in args.only.split(",")]
        chosen = [chosen[i] for i in picks]

    rows = []
    for number, group in enumerate(chosen):
        name = group[0]
        tag = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        key = "all" if group[1] == "all" else group
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda s: run(out / tag / f"seed{s}", key, s), range(1, args.samples + 1)))
        errors = [100 * (reading(r) / nominal - 1) for r in results]
        mean = sum(errors) / len(errors)
        sigma = math.sqrt(sum((e - mean) ** 2 for e in errors) / (len(errors) - 1))
        rows.append((name, sigma, mean, min(errors), max(errors)))
        offsets = [1e3 * (r[2] + r[3]) / 2 for r in results]
        offset_sigma = math.sqrt(sum(x * x for x in offsets) / len(offsets))
        print(f"{name}: sigma {sigma:.3f} %, mean {mean:+.3f} %, {min(errors):+.3f} to {max(errors):+.3f} %, "
              f"follower offset rms {offset_sigma:.3f} mV", flush=True)

    # Print the table
    print()
    print("| devices with mismatch | sigma of reading | mean | range |")
    print("| --- | --- | --- | --- |")
    for name, sigma, mean, low, high in rows:
        print(f"| {name} | {sigma:.2f} % | {mean:+.2f} % | {low:+.2f} to {high:+.2f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
