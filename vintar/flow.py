"""Sequencer through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "vintar_seq.sdc"
STA = FLOW / "sta.tcl"

TOOLS = ("make", "yosys", "openroad", "klayout")
WORK_FOLDERS = ("logs", "objects", "reports", "results", "sta")

# Wires are scaled from the flow's nominal rules, 11 % up at slow and down at fast.
CORNERS = (("slow", "SLOW_LIB_FILES", 1.11), ("fast", "FAST_LIB_FILES", 0.89))

# Slack beyond this is not a timed path.
SLACK_BOUND_NS = 1000.0

STEP = re.compile(r"^(\d_\w+)\s+(\d+)\s+(\d+)\s+\S+$")


class FlowError(Exception):
    pass


def count(text, what):
    """A whole, non-negative count, or FlowError."""
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"unreadable {what}: {text!r}")
    return int(text)


def slack(text, what):
    """A finite slack in ns, or FlowError."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable {what}: {text!r}") from None
    if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
        raise FlowError(f"{what} of {text} ns is not a timed path")
    return value


def drc_violations(text):
    """Violations in a detailed-route DRC report, which the router leaves empty when clean."""
    found = 0
    for line in text.splitlines():
        if line.startswith("violation type: "):
            found += 1
        elif line.strip() and not (line.startswith("\tsrcs:") or line.startswith("\tbbox = ")
                  or line.startswith("\tcomment:")):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return found


def route_log(text):
    """(DRC violations, antenna nets, antenna pins), as the detailed-route log gives them last."""
    patterns = (
        ("DRC violations", r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$"),
        ("antenna net violations", r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$"),
        ("antenna pin violations", r"^\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$"),
    )
    figures = []
    for what, pattern in patterns:
        values = re.findall(pattern, text, re.M)
        if not values:
            raise FlowError(f"the detailed-route log reports no {what}")
        figures.append(count(values[-1], what))
    return tuple(figures)


def timing(text):
    """(open nets, worst setup slack, worst hold slack, worst endpoints) from one run of sta.tcl."""
    opens = re.findall(r"^open nets (\S+)\s*$", text, re.M)
    if len(opens) != 1:
        raise FlowError(f"expected one count of open nets, found {len(opens)}")
    worst = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("max", "min"):
            raise FlowError(f"unreadable slack line: {line!r}")
        kind, endpoint = fields[1], fields[2]
        value = slack(fields[3], f"{kind} slack at {endpoint}")
        if kind not in worst or value < worst[kind][0]:
            worst[kind] = (value, endpoint)
    for kind, name in (("max", "setup"), ("min", "hold")):
        if kind not in worst:
            raise FlowError(f"no {name} path was timed")
    endpoints = {"setup": worst["max"][1], "hold": worst["min"][1]}
    return count(opens[0], "count of open nets"), worst["max"][0], worst["min"][0], endpoints


def read(path, what):
    if not path.is_file():
        raise FlowError(f"the flow left no {what} ({path})")
    return path.read_text(errors="replace")


def flow_environment():
    env = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    return env


def make_command(work, *targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing on the PATH: {' '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow's Makefile")


def flow_variables(work, names):
    """Values of the flow's variables, as its Makefile resolves them for this design."""
    result = subprocess.run(make_command(work, *(f"print-{name}" for name in names)) + ["-s"],
                            cwd=work, env=flow_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's Makefile would not read the design:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's Makefile gives no {name}")
    return values


def run_flow(work):
    """Run the stock flow to the end, echoing each step as it finishes."""
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(work, "finish"), cwd=work, env=flow_environment(),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            step = STEP.match(line.strip())
            if step:
                print(f"flow: {step.group(1)} done, {step.group(2)} s", flush=True)
        process.wait()
    if process.returncode != 0:
        tail = "".join(log_path.read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"the flow failed (exit {process.returncode}), see {log_path}:\n{tail}")


def run_sta(work, variables, corner, libraries, scale):
    if len(libraries.split()) != 1:
        raise FlowError(f"expected one Liberty file at {corner}, got: {libraries}")
    folder = work / "sta"
    folder.mkdir(exist_ok=True)
    env = dict(os.environ,
               VINTAR_LIB=libraries,
               VINTAR_ODB=str(Path(variables["RESULTS_DIR"]) / "6_final.odb"),
               VINTAR_SDC=str(SDC),
               VINTAR_RCX_RULES=variables["RCX_RULES"],
               VINTAR_RC_SCALE=str(scale),
               VINTAR_SPEF=str(folder / f"{corner}.spef"),
               VINTAR_CHECK=str(folder / f"{corner}_check.rpt"),
               VINTAR_PATHS=str(folder / f"{corner}_paths.rpt"))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(STA)], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at {corner} (exit {result.returncode}), "
                        f"see {folder / f'{corner}.log'}")
    check = read(folder / f"{corner}_check.rpt", f"constraint check at {corner}")
    if check.strip():
        raise FlowError(f"the constraints leave paths untimed at {corner}:\n{check.strip()}")
    return timing(result.stdout)


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m vintar.flow [WORK_FOLDER]", file=sys.stderr)
        return 2
    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    work = Path(argv[1] if len(argv) == 2 else default).resolve()
    try:
        check_tools()

        # start from empty work folders
        work.mkdir(parents=True, exist_ok=True)
        for name in WORK_FOLDERS:
            shutil.rmtree(work / name, ignore_errors=True)
        print(f"flow: vintar_seq on ihp-sg13g2 in {work}", flush=True)

        variables = flow_variables(work, ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "RCX_RULES")
                                   + tuple(key for _, key, _ in CORNERS))
        run_flow(work)

        # count violations of the routed design
        reports, logs = Path(variables["REPORTS_DIR"]), Path(variables["LOG_DIR"])
        drc_report = drc_violations(read(reports / "5_route_drc.rpt", "DRC report"))
        drc_log, antenna_nets, antenna_pins = route_log(read(logs / "5_2_route.log",
                                                             "detailed-route log"))
        read(reports / "drt_antennas.log", "antenna report")
        if drc_report != drc_log:
            raise FlowError(f"the DRC report lists {drc_report} violations, "
                            f"the router's log {drc_log}")
        print(f"flow: {drc_report} DRC violations, {antenna_nets} antenna nets "
              f"({antenna_pins} pins)", flush=True)

        # time each corner alone
        figures = {}
        opens = []
        for corner, key, scale in CORNERS:
            print(f"flow: timing at {corner}, wires x{scale}", flush=True)
            open_nets, setup, hold, endpoints = run_sta(work, variables, corner,
                                                        variables[key], scale)
            opens.append(open_nets)
            figures[corner] = (setup, hold)
            print(f"flow: {corner} setup {setup:.4f} ns at {endpoints['setup']}, "
                  f"hold {hold:.4f} ns at {endpoints['hold']}", flush=True)
        if len(set(opens)) != 1:
            raise FlowError(f"the corners count different open nets: {opens}")
        print(f"flow: {opens[0]} open nets", flush=True)
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"violations = {drc_report + antenna_nets + opens[0]}")
    for corner, _, _ in CORNERS:
        setup, hold = figures[corner]
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
