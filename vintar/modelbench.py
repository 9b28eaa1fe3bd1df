"""Model bench: block runs at the corner, the model's parameters, and its agreement."""

import os
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

from . import measure, stimulus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Input levels of benches/model_loop.inc: (source voltage, end of its segment)
LEVELS = [(0.02, 40e-6), (-0.02, 60e-6), (0.05, 85e-6), (-0.05, 105e-6), (0.2, 130e-6),
          (-0.2, 150e-6), (0.5, 175e-6), (-0.5, 195e-6)]
LEVEL_WINDOW = 2e-6
FAST_STEP = (195.1e-6, 215e-6)
FAST_FALL = 215e-6
SLOW_STEP = (245.1e-6, 345e-6)
EDGE_SKIP = 0.2e-6

SINE_FIN = 500e3
SINE_ARMS = 0.2
SMALL_ARMS = 0.01


class BenchError(RuntimeError):
    pass


# ---- fits ----

def level_means(time, vavg, vout, levels=LEVELS, window=LEVEL_WINDOW):
    """VAVG and VOUT averaged over the last window of each DC level."""
    rows = []
    for source, end in levels:
        mask = (time >= end - window) & (time <= end)
        if np.count_nonzero(mask) < 3:
            raise BenchError(f"level {source:+g} V: too few points before {end * 1e6:g} us")
        rows.append((source, float(np.mean(vavg[mask])), float(np.mean(vout[mask]))))
    return rows


def fit_gain(rows):
    """gain and voff of VAVG = sqrt((gain x)^2 + voff^2), in relative error over the levels."""
    x = np.array([abs(r[0]) for r in rows])
    y = np.array([r[1] for r in rows])
    if np.any(y <= 0) or np.any(x <= 0):
        raise BenchError("a DC level read no positive VAVG")

    def residual(p):
        return np.sqrt((p[0] * x) ** 2 + p[1] ** 2) / y - 1.0

    start = [float(np.median(y / x)), 1e-3]
    fit = optimize.least_squares(residual, start, bounds=([0.0, 0.0], [10.0, 0.1]))
    if not fit.success:
        raise BenchError(f"gain fit failed: {fit.message}")
    return float(fit.x[0]), float(fit.x[1])


def fit_mean_square_tau(time, value, start, end, skip=EDGE_SKIP):
    """tau of (tau/2) dw/dt = w_end - w, fitted to w = value^2 after a step at start."""
    mask = (time >= start + skip) & (time <= end)
    if np.count_nonzero(mask) < 10:
        raise BenchError(f"step at {start * 1e6:g} us: too few points")
    t = time[mask] - time[mask][0]
    w = value[mask] ** 2

    def law(t, w_end, w_step, tau):
        return w_end + w_step * np.exp(-2.0 * t / tau)

    guess = [w[-1], w[0] - w[-1], (t[-1] - t[0]) / 3.0]
    try:
        popt, _ = optimize.curve_fit(law, t, w, p0=guess, maxfev=5000)
    except (RuntimeError, ValueError) as exc:
        raise BenchError(f"step at {start * 1e6:g} us: fit failed ({exc})") from exc
    tau = float(popt[2])
    if not np.isfinite(tau) or tau <= 0:
        raise BenchError(f"step at {start * 1e6:g} us: fitted tau {tau} is not positive")
    return tau


def fit_rise(time, value, start, end):
    """Time constant of a first-order rise after start."""
    mask = (time >= start) & (time <= end)
    if np.count_nonzero(mask) < 10:
        raise BenchError(f"rise after {start * 1e6:g} us: too few points")
    t = time[mask] - start
    v = value[mask]

    def law(t, v_end, v_step, tau):
        return v_end - v_step * np.exp(-t / tau)

    guess = [v[-1], v[-1] - v[0], (t[-1] - t[0]) / 3.0]
    try:
        popt, _ = optimize.curve_fit(law, t, v, p0=guess, maxfev=5000)
    except (RuntimeError, ValueError) as exc:
        raise BenchError(f"rise after {start * 1e6:g} us: fit failed ({exc})") from exc
    if popt[1] <= 0 or popt[2] <= 0:
        raise BenchError(f"rise after {start * 1e6:g} us: no rise")
    return float(popt[2])


def first_order(time, value, tau):
    """value through a first-order pole, exact on a non-uniform grid, starting settled."""
    out = np.empty_like(value)
    out[0] = value[0]
    for k in range(1, len(value)):
        decay = np.exp(-(time[k] - time[k - 1]) / tau)
        out[k] = value[k] + (out[k - 1] - value[k]) * decay
    return out


def fit_pole(time, source, output, start, end):
    """Time constant and offset of the first-order path from source to output."""
    mask = (time >= start) & (time <= end)
    if np.count_nonzero(mask) < 10:
        raise BenchError("output path: too few points")
    t, s, o = time[mask], source[mask], output[mask]

    def residual(p):
        return first_order(t, s, p[0] * 1e-6) + p[1] - o

    fit = optimize.least_squares(residual, [1.0, 0.0], bounds=([1e-3, -0.1], [100.0, 0.1]))
    if not fit.success:
        raise BenchError(f"output path fit failed: {fit.message}")
    return float(fit.x[0]) * 1e-6, float(fit.x[1])


# ---- simulations ----

def _prepare(directory):
    for name in ("ip", "benches", "build"):
        link = os.path.join(directory, name)
        if not os.path.lexists(link):
            os.symlink(os.path.join(ROOT, name), link)
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(init) as source, open(os.path.join(directory, ".spiceinit"), "w") as target:
        target.write("set num_threads=1\n")
        target.write(source.read())


def _deck(directory, name, body):
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as deck:
        deck.write(f"VINTAR model bench, {name}\n")
        deck.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        deck.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        deck.write(body)
        deck.write(".end\n")
    return path


def _ngspice(directory, deck):
    log = os.path.splitext(deck)[0] + ".log"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"model bench: ngspice {os.path.basename(deck)}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=directory,
                                stdout=out, stderr=subprocess.STDOUT, env=env)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*Error|timestep too small|simulation\(s\) aborted",
                                           text, re.I | re.M):
        raise BenchError(f"ngspice failed on {os.path.basename(deck)} (see {log})")
    return text


def loop_parameters(directory):
    deck = _deck(directory, "loop", ".include benches/model_loop.inc\n")
    _ngspice(directory, deck)
    time, (vavg, vout, gate) = measure.read_wrdata(os.path.join(directory, "loop.txt"), 3)
    rows = level_means(time, vavg, vout)
    for source, level_avg, level_out in rows:
        print(f"level {source:+.3f} V: VAVG {level_avg:.6f} V, VOUT {level_out:.6f} V")
    gain, voff = fit_gain(rows)
    tau_fast = fit_mean_square_tau(time, vavg, *FAST_STEP)
    tau = fit_mean_square_tau(time, vavg, *SLOW_STEP)
    t_join = fit_rise(time, gate, FAST_FALL, SLOW_STEP[0])
    tau_post, vbuf_off = fit_pole(time, vavg, vout, *SLOW_STEP)
    return dict(gain=gain, voff=voff, tau=tau, tau_fast=tau_fast, t_join=t_join,
                tau_post=tau_post, vbuf_off=vbuf_off)


def core_bandwidth(directory):
    deck = _deck(directory, "core", ".include benches/model_core.inc\n")
    text = _ngspice(directory, deck)
    values = re.findall(r"^core_f3db_hz = (\S+)\s*$", text, re.M)
    if len(values) != 2:
        raise BenchError(f"core run printed {len(values)} bandwidths, not 2")
    try:
        bands = [float(v) for v in values]
    except ValueError as exc:
        raise BenchError(f"core run printed a garbled bandwidth: {values}") from exc
    if min(bands) <= 0:
        raise BenchError(f"core bandwidths {bands} are not positive")
    return float(np.mean(bands))


def transistor_reading(directory, fin=SINE_FIN, arms=SINE_ARMS):
    body = (f".options klu\n.param fin={fin} arms={arms} steps=200\n"
            ".include benches/sine_body.inc\n")
    deck = _deck(directory, "sine", body)
    _ngspice(directory, deck)
    time, (vout,) = measure.read_wrdata(os.path.join(directory, "vout.txt"), 1)
    reading, _ = measure.settled_mean(time, vout, fin, stimulus.WINDOW)
    return reading


def main():
    from . import model

    directory = os.environ.get("SIGNOFF_DIR")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    _prepare(directory)

    found = loop_parameters(directory)
    found["f_core"] = core_bandwidth(directory)
    params = model.Params(**found)
    print(f"gain = {params.gain:.6f}")
    print(f"voff_mv = {params.voff * 1e3:.4f}")
    print(f"tau_us = {params.tau * 1e6:.3f}")
    print(f"tau_fast_us = {params.tau_fast * 1e6:.3f}")
    print(f"f_core_mhz = {params.f_core * 1e-6:.3f}")
    print(f"t_join_us = {params.t_join * 1e6:.3f}")
    print(f"tau_post_us = {params.tau_post * 1e6:.3f}")
    print(f"vbuf_off_mv = {params.vbuf_off * 1e3:.4f}")

    reading = transistor_reading(directory)
    print(f"transistor_reading_v = {reading:.6f}")
    print(f"transistor_err_pct = {measure.error_pct(reading, SINE_ARMS):.4f}")

    model_dir = os.path.join(directory, "model")
    os.makedirs(model_dir, exist_ok=True)
    model_reading, model_err = model.reading(params, model_dir, "sine", SINE_ARMS, SINE_FIN)
    print(f"model_reading_v = {model_reading:.6f}")
    print(f"model_err_pct = {model_err:.4f}")
    print(f"agree_pct = {100.0 * (model_reading / reading - 1.0):.4f}")

    _, small_err = model.reading(params, model_dir, "sine", SMALL_ARMS, SINE_FIN)
    print(f"err_10mv_pct = {small_err:.4f}")

    # design review R4: power-down to wake-up, and a start at zero input
    print(f"model_wake_us = {model.wake_case(params, model_dir) * 1e6:.3f}")
    print(f"model_zero_mv = {model.zero_start_case(params, model_dir) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError, RuntimeError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(1)
