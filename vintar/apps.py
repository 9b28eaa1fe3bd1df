"""Application bench: overdrive recovery and zero-input output."""

import os
import re
import sys

import numpy as np

from . import measure, report, stimulus

FIN = 500e3
BAND = 0.02
ZERO_WINDOW = 10e-6
ZERO_DRIFT_MV = 0.05


def read_burst(path):
    """Start and end of the overdrive burst in seconds, as the deck wrote them."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: missing; the deck did not write it")
    with open(path) as handle:
        words = handle.read().split()
    try:
        start, end = [float(word) for word in words]
    except ValueError as exc:
        raise measure.MeasureError(f"{path}: expected the burst's start and end, found {words!r}") from exc
    if not (np.isfinite(start) and np.isfinite(end) and 0 < start < end):
        raise measure.MeasureError(f"{path}: burst from {start} to {end} s is not a forward interval")
    return start, end


def recovery_us(time, vout, after, reading, band=BAND):
    """Time from `after` until VOUT is back inside the band around the reading, in us.

    VOUT counts as back from the first sample after its last one outside the band, with the
    crossing interpolated; a record that ends outside the band fails.
    """
    if reading <= 0:
        raise measure.MeasureError(f"reading {reading} is not positive")
    if after < time[0] or after >= time[-1]:
        raise measure.MeasureError(f"the burst ends at {after * 1e6:.3f} us, outside the record")
    start = int(np.searchsorted(time, after))
    deviation = np.abs(vout - reading) - band * reading
    outside = np.nonzero(deviation[start:] > 0)[0]
    if outside.size == 0:
        return 0.0
    last = start + outside[-1]
    if last == len(time) - 1:
        raise measure.MeasureError("VOUT is still outside the band at the end of the record")
    back = time[last] + deviation[last] * (time[last + 1] - time[last]) / (deviation[last] - deviation[last + 1])
    return 1e6 * (max(back, after) - after)


def zero_output(time, vout, window=ZERO_WINDOW, limit_mv=ZERO_DRIFT_MV):
    """Mean VOUT over the last window and its change from the window before, both in mV.

    With no input the output sits near zero, so the drift is judged in millivolts, not as a
    share of the reading.
    """
    if time[-1] - time[0] < 2 * window:
        raise measure.MeasureError(f"record of {(time[-1] - time[0]) * 1e6:.3f} us is shorter than two "
                                   f"windows of {window * 1e6:g} us")
    means = []
    for start in (time[-1] - 2 * window, time[-1] - window):
        inside = (time >= start) & (time <= start + window)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"the window from {start * 1e6:.3f} us holds fewer than two points")
        means.append(float(np.trapezoid(vout[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    before, last = 1e3 * means[0], 1e3 * means[1]
    if abs(last - before) > limit_mv:
        raise measure.MeasureError(f"not settled: the mean moved by {last - before:+.4f} mV between the last "
                                   f"two windows of {window * 1e6:g} us (limit {limit_mv} mV)")
    return last, last - before


def overdrive(directory):
    time, (vout,) = measure.read_wrdata(os.path.join(directory, "apps.txt"), 1)
    start, end = read_burst(os.path.join(directory, "burst.txt"))

    # reading before the burst, held to the drift limit of every reading
    before = time <= start
    if np.count_nonzero(before) < 2:
        raise measure.MeasureError(f"the record holds no reading before the burst at {start * 1e6:.3f} us")
    reference, drift = measure.settled_mean(time[before], vout[before], FIN, stimulus.WINDOW)

    # last window of the record against that reading
    final = measure.mean_over_periods(time, vout, FIN, round(stimulus.WINDOW * FIN))
    print(f"reading_v = {reference:.6g}")
    print(f"drift_pct = {drift:.4f}")
    print(f"peak_v = {float(np.max(vout[time >= start])):.4f}")
    print(f"end_dev_pct = {100.0 * (final / reference - 1.0):.4f}")
    print(f"recovery_us = {recovery_us(time, vout, end, reference):.3f}")


def zero_input(directory):
    time, (vout,) = measure.read_wrdata(os.path.join(directory, "apps.txt"), 1)
    level, drift = zero_output(time, vout)
    print(f"zero_mv = {level:.4f}")
    print(f"zero_drift_mv = {drift:.4f}")


CASES = {1: overdrive, 2: zero_input}
FIGURES = {1: ("reading_v", "drift_pct", "peak_v", "end_dev_pct", "recovery_us"), 2: ("zero_mv", "zero_drift_mv")}
LINE = re.compile(r"^apps (?P<corner>\S+) case=(?P<case>[0-9.]+): (?P<figures>.*)$")


def read_log(text):
    """Header and figures of doc/apps.log: {(corner, case): {name: value}} for each run."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# Written by make apps"):
        raise measure.MeasureError("the log does not start with the line that make apps writes")
    runs = {}
    for line in lines[1:]:
        match = LINE.match(line.strip())
        if not match:
            continue
        case = int(float(match.group("case")))
        if case not in FIGURES:
            raise measure.MeasureError(f"unknown case in: {line.strip()}")
        try:
            figures = report.figures(match.group("figures"), line)
        except ValueError as exc:
            raise measure.MeasureError(str(exc)) from None
        missing = [name for name in FIGURES[case] if name not in figures]
        if missing:
            raise measure.MeasureError(f"case {case} at {match.group('corner')} printed no {', '.join(missing)}")
        key = (match.group("corner"), case)
        if key in runs:
            raise measure.MeasureError(f"two runs of case {case} at {key[0]}")
        runs[key] = figures
    for case in FIGURES:
        if ("tt", case) not in runs:
            raise measure.MeasureError(f"the log holds no run of case {case} at tt")
    return lines[0].lstrip("# ").strip(), runs


def summary(path):
    """Print the figures of doc/apps.log; fail when a run is missing or gave no figure."""
    with open(path) as handle:
        _, runs = read_log(handle.read())
    for (corner, case), figures in sorted(runs.items()):
        if case == 1:
            print(f"{corner}: overdrive recovery {figures['recovery_us']:.1f} us to 2 % of "
                  f"{figures['reading_v']:.4f} V, peak {figures['peak_v']:.3f} V")
        else:
            print(f"{corner}: zero-input output {figures['zero_mv']:.3f} mV")


def main(argv):
    if len(argv) == 3 and argv[1] == "--log":
        try:
            summary(argv[2])
        except (OSError, measure.MeasureError) as exc:
            print(f"apps: {exc}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: python3 -m vintar.apps [--log doc/apps.log]", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        text = os.environ.get("SIGNOFF_CASE", "")
        try:
            case = int(float(text))
        except ValueError:
            raise measure.MeasureError(f"SIGNOFF_CASE={text!r} is not a case number") from None
        if case not in CASES:
            raise measure.MeasureError(f"SIGNOFF_CASE={text!r}: expected one of {sorted(CASES)}")
        CASES[case](directory)
    except measure.MeasureError as exc:
        print(f"post apps: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
