"""Print the main reading of `make`: the whole circuit's output, the true rms and the error."""

import re
import sys

LINE = re.compile(r"^sine (?P<corner>\S+) (?P<at>[^:]*): (?P<figures>.*)$")


def parse(text):
    """Figures of the one sine run in a `signoff sim` log."""
    runs = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match.group("figures").split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"unreadable figure {item!r} in: {line.strip()}") from None
        runs.append((match.group("corner"), match.group("at"), figures))
    if len(runs) != 1:
        raise ValueError(f"expected one sine run in the log, found {len(runs)}")
    corner, at, figures = runs[0]
    for name in ("reading_v", "true_rms_v", "err_pct"):
        if name not in figures:
            raise ValueError(f"the sine run at {corner} {at} printed no {name}")
    return corner, at, figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m vintar.report SIGNOFF_SIM_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            corner, at, figures = parse(handle.read())
    except (OSError, ValueError) as exc:
        print(f"report: {exc}", file=sys.stderr)
        return 1
    print(f"VINTAR at {corner}, {at} (schematic)")
    print(f"  reading   {figures['reading_v']:.5f} V")
    print(f"  true rms  {figures['true_rms_v']:.5f} V, so the ideal reading is {2 * figures['true_rms_v']:.5f} V")
    print(f"  error     {figures['err_pct']:+.3f} % of reading")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
