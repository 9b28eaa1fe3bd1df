"""Print the main reading of `make`, and the step convergence of the sine bench."""

import re
import sys

LINE = re.compile(r"^(?P<bench>sine|sine_fine) (?P<corner>\S+) (?P<at>[^:]*): (?P<figures>.*)$")
CONVERGED_PCT = 0.02


def figures(items, line):
    """The `name=value, name=value` figures that `signoff sim` prints for one run."""
    found = {}
    for item in items.split(", "):
        name, _, value = item.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"unreadable figure {item!r} in: {line.strip()}") from None
    return found


def runs(text):
    """Every sine and sine_fine run of a `signoff sim` log as (bench, corner, at, figures)."""
    found = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        found.append((match.group("bench"), match.group("corner"), match.group("at"),
                      figures(match.group("figures"), line)))
    return found


def _require(bench, corner, at, figures, names):
    for name in names:
        if name not in figures:
            raise ValueError(f"the {bench} run at {corner} {at} printed no {name}")


def parse(text):
    """Figures of the one sine run in a `signoff sim` log."""
    sine = [run for run in runs(text) if run[0] == "sine"]
    if len(sine) != 1:
        raise ValueError(f"expected one sine run in the log, found {len(sine)}")
    bench, corner, at, figures = sine[0]
    _require(bench, corner, at, figures, ("reading_v", "true_rms_v", "err_pct"))
    return corner, at, figures


def convergence(text):
    """(corner, at, reading at the bench's step, reading at half of it, change in %) for each pair."""
    readings = {}
    for bench, corner, at, figures in runs(text):
        _require(bench, corner, at, figures, ("reading_v",))
        key = (corner, at)
        if (bench, key) in readings:
            raise ValueError(f"two {bench} runs at {corner} {at}")
        readings[(bench, key)] = figures["reading_v"]
    keys = sorted({key for _, key in readings})
    if not keys:
        raise ValueError("the log holds no sine run")
    pairs = []
    for key in keys:
        if ("sine", key) not in readings or ("sine_fine", key) not in readings:
            raise ValueError(f"the log lacks the sine or the sine_fine run at {' '.join(key)}")
        coarse, fine = readings[("sine", key)], readings[("sine_fine", key)]
        pairs.append((key[0], key[1], coarse, fine, 100.0 * (coarse / fine - 1.0)))
    return pairs


def main(argv):
    args = argv[1:]
    converge = bool(args) and args[0] == "--convergence"
    if converge:
        args = args[1:]
    if len(args) != 1:
        print("usage: python3 -m vintar.report [--convergence] SIGNOFF_SIM_LOG", file=sys.stderr)
        return 2
    try:
        with open(args[0]) as handle:
            text = handle.read()
        if converge:
            pairs = convergence(text)
        else:
            corner, at, figures = parse(text)
    except (OSError, ValueError) as exc:
        print(f"report: {exc}", file=sys.stderr)
        return 1
    if converge:
        print("# Written by make convergence: sine bench at its maximum step and at half of it, extracted core")
        worst = 0.0
        for corner, at, coarse, fine, change in pairs:
            print(f"{corner} {at}: {coarse:.6f} V, at half the step {fine:.6f} V, change {change:+.4f} %")
            worst = max(worst, abs(change))
        verdict = "converged" if worst < CONVERGED_PCT else "not converged"
        print(f"largest change {worst:.4f} % against {CONVERGED_PCT} %: {verdict}")
        return 0 if worst < CONVERGED_PCT else 1
    print(f"VINTAR at {corner}, {at}, with the squarer/divider core as drawn and extracted")
    print(f"  reading   {figures['reading_v']:.5f} V")
    print(f"  true rms  {figures['true_rms_v']:.5f} V, so the ideal reading is {2 * figures['true_rms_v']:.5f} V")
    print(f"  error     {figures['err_pct']:+.3f} % of reading")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
