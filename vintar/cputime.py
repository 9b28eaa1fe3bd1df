"""Time of each bench in a sign-off run, from the start and end stamps of its runs' logs."""

import os
import sys


def run_seconds(folder):
    """Wall time of one run: its command stamp to the last write of its log. A deck's run
    logs to run.log, a command bench's to command.log."""
    for log in ("run.log", "command.log"):
        start = os.path.join(folder, log + ".cmd")
        end = os.path.join(folder, log)
        if os.path.isfile(start) and os.path.isfile(end):
            break
    else:
        raise ValueError(f"{folder}: holds no run.log.cmd and run.log, nor command.log.cmd and command.log")
    seconds = os.path.getmtime(end) - os.path.getmtime(start)
    if seconds < 0:
        raise ValueError(f"{folder}: its log ends before its command starts")
    return seconds


def bench_times(spec):
    """{bench: (runs, seconds in all, longest run)} for every bench folder under spec."""
    if not os.path.isdir(spec):
        raise ValueError(f"{spec}: missing; run the sign-off first")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [run_seconds(os.path.join(path, name)) for name in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, name))]
        if not runs:
            raise ValueError(f"{path}: holds no run")
        times[bench] = (len(runs), sum(runs), max(runs))
    if not times:
        raise ValueError(f"{spec}: holds no bench")
    return times


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m vintar.cputime SPEC_FOLDER [...]", file=sys.stderr)
        return 2
    total = 0.0
    print("| bench | runs | CPU-minutes | longest run |")
    print("| --- | --- | --- | --- |")
    try:
        for spec in argv[1:]:
            for bench, (runs, seconds, longest) in bench_times(spec).items():
                total += seconds
                print(f"| {bench} | {runs} | {seconds / 60:.1f} | {longest:.0f} s |")
    except ValueError as exc:
        print(f"cputime: {exc}", file=sys.stderr)
        return 1
    print(f"| all | | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
