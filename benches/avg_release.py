"""Reading after the release of fast-settle, at two input phases."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vintar import measure, stimulus  # noqa: E402

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", 3.3, 1.2, 27),
    "slow_cold": ("ss", "wcs", "wcs", "wcs", 2.7, 1.08, -40),
    "fast_hot": ("ff", "bcs", "bcs", "bcs", 3.6, 1.32, 125),
}
BLOCKS = ["vintar_ls", "vintar_ref", "vintar_vi", "vintar_sqdiv", "vintar_avg", "vintar_buf"]


def header(corner):
    mos, res, cap, hbt, vdd, vddd, temp = CORNERS[corner]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
        f".temp {temp}",
        f".param vdd={vdd} vddd={vddd}",
    ]
    lines += [f".include {ROOT}/ip/{block}.spice" for block in BLOCKS]
    return "\n".join(lines)


def run(folder, corner, fin, arms, phase, tlong):
    """Simulate one release and return the record."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "avg_release.sp").read_text().splitlines()
    deck[1] = header(corner) + f"\n.param fin={fin} arms={arms} phase={phase} tlong={tlong}\n"
    deck[1] += f".include {ROOT}/ip/vintar_top.spice"
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(
        (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    )
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(out.stdout + out.stderr)
    if out.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return measure.read_wrdata(folder / "release.txt", 4)


def window_mean(time, value, fin, start, periods=2):
    """Mean over whole periods from start."""
    end = start + periods / fin
    keep = (time >= start) & (time <= end)
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin", type=float, default=500e3)
    parser.add_argument("--arms", type=float, default=0.2)
    parser.add_argument("--phases", default="0,0.25")
    parser.add_argument("--tlong", type=float, default=120e-6)
    parser.add_argument("--out", default=str(ROOT / "build" / "avg_release"))
    args = parser.parse_args()
    phases = [float(x) for x in args.phases.split(",")]
    true_rms = stimulus.sine_rms(args.arms * 2 ** 0.5)

    # Run each phase, two at a time
    def one(phase):
        folder = Path(args.out) / f"{args.corner}_{args.fin:g}_{phase:g}"
        return run(folder, args.corner, args.fin, args.arms, phase, args.tlong)

    with ThreadPoolExecutor(2) as pool:
        records = list(pool.map(one, phases))

    # Report the reading after the release
    for phase, (time, (vout, vavg, vhold, gate)) in zip(phases, records):
        trel = np.ceil(30e-6 * 2 * args.fin) / (2 * args.fin) + phase / args.fin
        print(f"{args.corner} fin={args.fin:g} arms={args.arms:g} phase={phase:g} release at {trel * 1e6:.3f} us", flush=True)
        for delay in (0, 10e-6, 20e-6, 40e-6):
            value = window_mean(time, vout, args.fin, trel + delay)
            print(f"  {delay * 1e6:4.0f} us after: {value:.6f} V, {measure.error_pct(value, true_rms):+.3f} %")
        final = measure.mean_over_periods(time, vout, args.fin, periods=int(10e-6 * args.fin))
        print(f"  long after: {final:.6f} V, {measure.error_pct(final, true_rms):+.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
