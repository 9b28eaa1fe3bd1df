"""Post scripts of the benches: read what the deck wrote in SIGNOFF_DIR, print figures."""

import os
import sys

from . import measure, stimulus


def _env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise measure.MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError as exc:
        raise measure.MeasureError(f"{name}={value!r} is not a number") from exc


def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def sine():
    fin, arms = _env("SIGNOFF_FIN"), _env("SIGNOFF_ARMS")
    time, (vout,) = measure.read_wrdata(_path("vout.txt"), 1)
    reading, drift = measure.settled_mean(time, vout, fin, stimulus.WINDOW)
    periods = round((time[-1] - time[0]) * fin) // 2
    print(f"reading_v = {reading:.6g}")
    print(f"drift_pct = {drift:.4f}")
    print(f"true_rms_v = {stimulus.sine_rms(arms * 2 ** 0.5):.6g}")
    print(f"err_pct = {measure.error_pct(reading, arms):.4f}")
    print(f"ripple_pk_pct = {measure.ripple_pk_pct(time, vout, fin, periods):.4f}")


def wave():
    shape = int(_env("SIGNOFF_SHAPE"))
    vrms = stimulus.WAVE_BENCH[shape]
    rms_shape = stimulus.shape_wave(shape, vrms, stimulus.WAVE_FIN).rms()
    time, (vshape,) = measure.read_wrdata(_path("vout_shape.txt"), 1)
    reading_shape, drift_shape = measure.settled_mean(time, vshape, stimulus.WAVE_FIN, stimulus.WINDOW)
    time, (vsine,) = measure.read_wrdata(_path("vout_sine.txt"), 1)
    reading_sine, drift_sine = measure.settled_mean(time, vsine, stimulus.WAVE_FIN, stimulus.WINDOW)
    print(f"reading_shape_v = {reading_shape:.6g}")
    print(f"reading_sine_v = {reading_sine:.6g}")
    print(f"drift_pct = {max(drift_shape, drift_sine, key=abs):.4f}")
    print(f"dev_pct = {measure.deviation_pct(reading_shape, rms_shape, reading_sine, vrms):.4f}")


def wakeup():
    fin, vddd = stimulus.WAKE_FIN, _env("SIGNOFF_VDDD")
    time, (ready, request, pd, vout) = measure.read_wrdata(_path("wake.txt"), 4)
    cycles = measure.wake_cycles(time, vout, ready, request, pd, vddd / 2, fin)
    if len(cycles) != stimulus.WAKE_PHASES:
        raise measure.MeasureError(f"expected {stimulus.WAKE_PHASES} wake-up cycles, found {len(cycles)}")
    for number, (total, t_ready, t_exit, peak, settled) in enumerate(cycles, 1):
        if not settled:
            print(f"request {number}: VOUT still drifts at the end of its hold; t_wake_us is a lower bound")
        print(f"vout_pd_peak_v = {peak:.4f}")
        print(f"t_ready_us = {t_ready:.3f}")
        print(f"t_settle_us = {t_exit:.3f}")
        print(f"t_wake_us = {total:.3f}")


def startup():
    time, (vout,) = measure.read_wrdata(_path("clamp.txt"), 1)
    print(f"vout_pd_peak_v = {measure.check_clamped(time, vout, time[-1], held=True):.4f}")


BENCHES = {"sine": sine, "wave": wave, "wakeup": wakeup, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m vintar.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except measure.MeasureError as exc:
        print(f"post {argv[1]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
