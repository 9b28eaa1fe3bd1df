"""VINTAR datasheet generator."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import numpy as np

from . import apps, measure, stimulus

SPEC = "build/signoff/vintar/spec"
CORE_SPEC = "build/signoff/sqdiv/spec"
RECORDS = "doc"
OUT = "doc"
LIMITS = "signoff/vintar.limits.toml"
CORE_LIMITS = "signoff/sqdiv.limits.toml"
APPS_LOG = "doc/apps.log"
MISMATCH = "doc/mismatch.md"
SEQUENCER = "doc/sequencer.md"
WAKE_WRAPPER = "benches/vintar_seq_wake.sv"
LAYOUT_PNG = "sqdiv_layout.png"

WHOLE_RUN = "whole run of signoff/vintar.toml"
CORE_RUN = "whole run of signoff/sqdiv.toml"
DPI = 100

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RECORD_COLUMNS = {
    "amplitude": ["vrms_mv", "reading_v", "err_pct", "status"],
    "waveform": ["shape", "crest", "vrms_mv", "reading_v", "err_pct", "sine_reading_v", "dev_pct", "status"],
    "frequency": ["fin_khz", "reading_v", "err_pct", "status"],
    "wakeup": ["hold_cycles", "fast_us", "t_ready_us", "t_settle_us", "t_wake_us", "phase", "status"],
}
MODEL_FIGURES = [("gain", "gain", "V/V"), ("voff_mv", "voff", "mV"), ("tau_us", "tau", "us"),
                 ("tau_fast_us", "tau_fast", "us"), ("f_core_mhz", "f_core", "MHz"),
                 ("t_join_us", "t_join", "us"), ("tau_post_us", "tau_post", "us"),
                 ("vbuf_off_mv", "vbuf_off", "mV"), ("agree_pct", "agreement", "%"),
                 ("err_10mv_pct", "error at 10 mV rms", "%")]

# Source of each bench's figures; the sign-off's netlist column says "schematic" for every
# whole-circuit run, although the squarer/divider core in them is its extracted netlist.
SOURCES = {
    "sine": "extracted core", "wave": "extracted core", "wakeup": "extracted core",
    "supply": "extracted core", "soa": "extracted core", "loops": "extracted core",
    "startup": "extracted core", "core": "extracted core alone",
    "logic": "RTL in Icarus", "flow": "routed sequencer",
}
NO_CORNER = ("logic", "flow")
SHAPE_NAMES = {"1": "square", "2": "triangle", "3": "crest factor 3", "4": "crest factor 3 below VCM"}

# Operating ranges of the specification that no corner carries
FREQUENCY_RANGE = (200e3, 2e6)
AMPLITUDE_RANGE = (0.025, 0.5)
CREST3_FULL_SCALE = 0.25
APP_CLOCKS = [1e6, 2e6, 5e6, 10e6, 20e6, 25e6, 50e6]
HOLD_BITS = 11


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing or can't be read."""


# ---- inputs ----

def _need(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing; {what}")
    return path


def read_values(path):
    """Rows of values.csv as (row, where, value, unit); a missing, garbled or empty file fails."""
    _need(path, "run the whole sign-off first")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for item in reader:
            try:
                value = float(item["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {item['row']} at {item['where']} has no number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {item['row']} at {item['where']} is {value}")
            rows.append((item["row"], item["where"], value, item["unit"]))
    if not rows:
        raise DatasheetError(f"{path}: holds no values")
    return rows


def read_table(path):
    """The sign-off's table.md as {about: {column: text}}."""
    _need(path, "run the whole sign-off first")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 3 or _cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: not the sign-off's table (header {lines[:1]})")
    table = {}
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: garbled line {line!r}")
        table[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return table


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_limits(path):
    """Corners and rows of a limits file."""
    _need(path, "the locked limits copy is part of the repository")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from exc
    corners = data.get("corner", [])
    rows = data.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: holds no corner or no row")
    return corners, rows


def read_figures(path):
    """Every "name = number" line of a log as {name: [values]}; a malformed number fails."""
    _need(path, "the run left no log")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^([A-Za-z_]\w*) = (\S+)\s*$", line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} is not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {match.group(1)} is {value}")
            found.setdefault(match.group(1), []).append(value)
    return found


def read_record(directory, name):
    """(how it was made, points that ran, names of points that failed) of doc/model-NAME.csv."""
    path = _need(os.path.join(directory, f"model-{name}.csv"), "run make model-records")
    columns = RECORD_COLUMNS[name]
    with open(path, newline="") as handle:
        first = handle.readline().strip()
        if not first.startswith("# Generated by `"):
            raise DatasheetError(f"{path}: its first line does not say how it was made")
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        points, failed = [], []
        for item in reader:
            if None in item or any(item[c] is None for c in columns):
                raise DatasheetError(f"{path}: garbled line {item}")
            if item["status"] != "ok":
                failed.append(item[columns[0]])
                continue
            point = {}
            for column in columns[:-1]:
                if column == "shape":
                    point[column] = item[column]
                    continue
                try:
                    point[column] = float(item[column])
                except ValueError:
                    raise DatasheetError(f"{path}: {column} {item[column]!r} is not a number") from None
                if not math.isfinite(point[column]):
                    raise DatasheetError(f"{path}: {column} is {point[column]}")
            points.append(point)
    if not points:
        raise DatasheetError(f"{path}: holds no point that ran")
    return first[len("# Generated by "):], points, failed


def mismatch_section(path):
    """Paragraphs and table of the first contribution section of doc/mismatch.md."""
    _need(path, "the mismatch note is part of the repository")
    with open(path) as handle:
        lines = handle.read().splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith("## Contributions")), None)
    if start is None:
        raise DatasheetError(f"{path}: holds no contribution section")
    body = []
    in_table = False
    for line in lines[start + 1:]:
        if line.startswith("#") or (in_table and not line.startswith("|")):
            break
        in_table = in_table or line.startswith("|")
        body.append(line)
    table = [line for line in body if line.startswith("|")]
    if len(table) < 3 or not table[0].startswith("| devices with mismatch |"):
        raise DatasheetError(f"{path}: its contribution section holds no contribution table")
    while body and not body[0].strip():
        body.pop(0)
    return lines[start][3:], body


def ready_edge_of(path):
    """Clock edge after the request at which READY rises, as a function of the hold."""
    _need(path, "the sequencer note is part of the repository")
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\| ready rises \| ([^|]+) \|$", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: its timing table has no edge for 'ready rises'")
    expression = match.group(1).strip()
    if not re.fullmatch(r"(?:floor|H|\d+|[-+*/() ])+", expression):
        raise DatasheetError(f"{path}: cannot read the edge {expression!r} of 'ready rises'")

    # evaluate the table's own expression, which holds only H, floor and arithmetic
    def edge(hold):
        return int(eval(expression, {"__builtins__": {}}, {"H": hold, "floor": math.floor}))

    try:
        edge(60)
    except (SyntaxError, NameError, TypeError, ZeroDivisionError) as exc:
        raise DatasheetError(f"{path}: cannot read the edge {expression!r} of 'ready rises' ({exc})") from None
    return edge


def bench_hold(path):
    """Hold in cycles and clock in Hz of the wake-up bench's sequencer."""
    _need(path, "the wake-up bench wrapper is part of the repository")
    with open(path) as handle:
        text = handle.read()
    hold = re.search(r"\.fs_cycles\s*\(\s*\d+'d(\d+)\s*\)", text)
    scale = re.search(r"`timescale\s+(\d+)(ns|us|ps)\s*/", text)
    half = re.search(r"always\s+#(\d+)\s+clk\s*=\s*~clk", text)
    if not (hold and scale and half):
        raise DatasheetError(f"{path}: cannot read the hold, the time scale and the clock")
    unit = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[scale.group(2)] * int(scale.group(1))
    return int(hold.group(1)), 1.0 / (2 * int(half.group(1)) * unit)


def read_apps(path):
    _need(path, "run make apps")
    with open(path) as handle:
        try:
            return apps.read_log(handle.read())
        except measure.MeasureError as exc:
            raise DatasheetError(f"{path}: {exc}") from exc


# ---- run folders ----

def parse_where(where):
    """Corner, parameters and sample of a values.csv place such as 'tt arms=0.2 fin=500000.0'."""
    words = where.split()
    if not words:
        raise DatasheetError("a value has no corner")
    params, sample = {}, None
    for k, word in enumerate(words[1:], 1):
        if word == "sample" and k + 1 < len(words):
            sample = words[k + 1]
        elif "=" in word:
            name, _, value = word.partition("=")
            params[name] = value
    return words[0], params, sample


def points(values, row, corner=None):
    """(corner, params, value) of one row, optionally at one corner."""
    found = []
    for name, where, value, _ in values:
        if name != row:
            continue
        at, params, _ = parse_where(where)
        if corner is None or at == corner:
            found.append((at, params, value))
    return found


def mismatch_samples(spec):
    """{fin: [(sample, error or None, note)]} of the sine bench's mismatch runs."""
    folder = os.path.join(spec, "sine")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: missing; the run holds no sine bench")
    found = {}
    for name in sorted(os.listdir(folder)):
        match = re.fullmatch(r"(\w+?)_arms_([0-9.e+-]+)_fin_([0-9.e+-]+)_sample_(\d+)", name)
        if not match:
            continue
        fin, sample = float(match.group(3)), int(match.group(4))
        log = os.path.join(folder, name, "post.log")
        if not os.path.isfile(log):
            found.setdefault(fin, []).append((sample, None, "no figure, the run failed"))
            continue
        with open(log, errors="replace") as handle:
            text = handle.read()
        figures = read_figures(log)
        if "err_pct" in figures:
            found[fin] = found.get(fin, []) + [(sample, figures["err_pct"][0], "")]
        elif "not settled" in text:
            moved = re.search(r"moved by ([+-][0-9.]+) %", text)
            note = f"not settled, moved by {moved.group(1)} % between its last windows" if moved else "not settled"
            found.setdefault(fin, []).append((sample, None, note))
        else:
            found.setdefault(fin, []).append((sample, None, "no figure, the post script failed"))
    if not found:
        raise DatasheetError(f"{folder}: holds no mismatch sample")
    for fin in found:
        found[fin].sort()
    return found


def wake_record(spec):
    path = os.path.join(spec, "wakeup", "tt", "wake.txt")
    try:
        time, (ready, request, pd, vout) = measure.read_wrdata(_need(path, "the run holds no wake-up at tt"), 4)
    except measure.MeasureError as exc:
        raise DatasheetError(str(exc)) from exc
    return time, ready, request, pd, vout


def wake_figures(spec, corners):
    """{corner: figures} of the wakeup bench's post log at each corner that ran."""
    found = {}
    for corner in corners:
        path = os.path.join(spec, "wakeup", corner, "post.log")
        if os.path.isfile(path):
            figures = read_figures(path)
            if "t_wake_us" in figures:
                found[corner] = figures
    if "tt" not in found:
        raise DatasheetError(f"{spec}/wakeup/tt/post.log: missing or without t_wake_us")
    return found


def supply_figures(spec, corners):
    """{corner: (active uA, power-down uA)} of the supply bench at each corner that ran."""
    found = {}
    for corner in corners:
        path = os.path.join(spec, "supply", corner, "run.log")
        if not os.path.isfile(path):
            continue
        figures = read_figures(path)
        if "idd_active_ua" not in figures or "idd_pd_ua" not in figures:
            raise DatasheetError(f"{path}: printed no idd_active_ua or idd_pd_ua")
        found[corner] = (figures["idd_active_ua"][-1], figures["idd_pd_ua"][-1])
    if not found:
        raise DatasheetError(f"{spec}/supply: missing; the run holds no supply bench")
    return found


def model_parameters(spec, corners):
    """{corner: {figure: value}} from the model bench's log at each corner; absent ones were not measured."""
    found = {}
    for corner in corners:
        path = os.path.join(spec, "model", corner, "command.log")
        if not os.path.isfile(path):
            found[corner] = {}
            continue
        figures = read_figures(path)
        found[corner] = {name: figures[name][-1] for name, _, _ in MODEL_FIGURES if name in figures}
    return found


# ---- words ----

def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def frequency_text(hertz):
    if hertz >= 1e6:
        return f"{fmt(hertz / 1e6)} MHz"
    return f"{fmt(hertz / 1e3)} kHz"


def where_text(bench, where):
    if not where:
        return "none"
    if bench in NO_CORNER:
        return "no corner"
    corner, params, sample = parse_where(where)
    words = [corner]
    for name, value in params.items():
        if name == "arms":
            words.append(f"{fmt(1e3 * float(value))} mV rms")
        elif name == "fin":
            words.append(frequency_text(float(value)))
        elif name == "shape":
            words.append(SHAPE_NAMES.get(value, f"shape {value}"))
        else:
            words.append(f"{name} {value}")
    if sample:
        words.append(f"sample {sample}")
    return ", ".join(words)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and low == -high:
        return f"within +/-{fmt(high)}{unit}"
    if low is not None and high is not None:
        return f"{fmt(low)} to {fmt(high)}{unit}"
    if high is not None:
        return f"at most {fmt(high)}{unit}"
    return f"at least {fmt(low)}{unit}"


def status_text(status):
    """The sign-off's status without its netlist, which is not the source here."""
    status = re.sub(r" on the \w+", "", status).strip()
    if not status:
        raise DatasheetError("a row of the table has no status")
    return f"**{status}**" if status.startswith("missed") or status.startswith("failed") else status


def row_source(row):
    bench, _, figure = row["figure"].partition(".")
    if bench == "model":
        return "model against the transistors" if figure == "agree_pct" else "model"
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: no source is known for bench {bench}")
    return SOURCES[bench]


def unsettled(samples):
    """(samples that gave no figure, all samples) of a mismatch run."""
    silent = sum(1 for runs in samples.values() for _, e, _ in runs if e is None)
    return silent, sum(len(runs) for runs in samples.values())


def sample_figures(row, samples):
    """Worst, where, range and status of a mismatch row from the samples that gave a figure."""
    settled = [(abs(e), e, fin, k) for fin, runs in samples.items() for k, e, _ in runs if e is not None]
    silent, total = unsettled(samples)
    if not settled:
        return None
    _, worst, fin, sample = max(settled)
    low, high = min(e for _, e, _, _ in settled), max(e for _, e, _, _ in settled)
    inside = all((row.get("min") is None or e >= row["min"]) and (row.get("max") is None or e <= row["max"])
                 for _, e, _, _ in settled)
    status = "met" if inside and not silent else "missed"
    if silent:
        status += f", {silent} of {total} samples did not settle"
    return (f"{worst:+.2f} %", f"tt, {frequency_text(fin)}, sample {sample}", f"{low:+.2f} to {high:+.2f} %",
            status)


def row_lines(rows, table, run, samples=None):
    lines = ["| row | condition | limit | worst | where | range | source | status |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        about = row.get("about", "")
        if about not in table:
            raise DatasheetError(f"the table of the {run} lacks row {row['name']} ({about!r})")
        cells = table[about]
        bench = row["figure"].partition(".")[0]
        unit = f" {cells['Unit']}" if cells["Unit"] else ""
        where, status = where_text(bench, cells["Where"]), status_text(cells["Status"])
        from_samples = None
        if not cells["Worst"] and row.get("samples") and samples:
            from_samples = sample_figures(row, samples)
        if cells["Worst"]:
            worst = f"{cells['Worst']}{unit}"
            spread = f"{cells['Least']} to {cells['Greatest']}{unit}"
        elif from_samples:
            worst, where, spread, status = from_samples
            status = status_text(status)
        else:
            worst, spread = "not measured", "none"
        lines.append(f"| {row['name']} | {about} | {limit_text(row)} | {worst} | "
                     f"{where} | {spread} | {row_source(row)} | {status} |")
    return lines


# ---- plots ----

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.4, "legend.fontsize": 7})
    return plt


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"datasheet: wrote {path} ({os.path.getsize(path) // 1024} kB)")


CORNER_MARKERS = {"tt": ("o", "C1"), "slow_cold": ("v", "C0"), "fast_hot": ("^", "C3")}


def _marker(corner):
    return CORNER_MARKERS.get(corner, ("s", "C2"))


def plot_transfer(model, transistors, path):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    vrms = np.array([p["vrms_mv"] for p in model])
    axes.loglog(vrms, [p["reading_v"] for p in model], "-", color="C0", label="model")
    axes.loglog(vrms, 2e-3 * vrms, ":", color="0.5", label="2.0 x Vin(rms)")
    if transistors:
        axes.loglog([1e3 * a for a, _ in transistors], [v for _, v in transistors], "o", color="C1",
                    label="transistors, tt")
    axes.axvspan(1e3 * AMPLITUDE_RANGE[0], 1e3 * AMPLITUDE_RANGE[1], color="0.92", zorder=0)
    axes.set_xlabel("input (mV rms), 500 kHz sine")
    axes.set_ylabel("VOUT (V)")
    axes.legend()
    _save(plt, figure, path)


def plot_error(model_x, model_y, transistors, band, xlabel, path, log=True, joined=None):
    """Model line, transistor markers by corner, and the limit band over its range.

    With joined, the model's points are crosses and only those marked are joined by a line,
    for records whose points are not one family.
    """
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    x, y = np.asarray(model_x), np.asarray(model_y)
    order = np.argsort(x)
    if joined is None:
        axes.plot(x[order], y[order], "-", color="C0", label="model")
    else:
        mask = np.asarray(joined)[order]
        axes.plot(x[order], y[order], "x", color="C0", label="model")
        axes.plot(x[order][mask], y[order][mask], "-", color="C0", lw=0.8)
    for corner, marks in transistors.items():
        if marks:
            marker, color = _marker(corner)
            axes.plot([x for x, _ in marks], [y for _, y in marks], marker, color=color, linestyle="none",
                      label=f"transistors, {corner}")
    (low, high), limit = band
    axes.fill_between([low, high], -limit, limit, color="0.92", zorder=0, label=f"+/-{fmt(limit)} % limit")
    if log:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel("error (% of reading)")
    axes.legend()
    _save(plt, figure, path)


def plot_wake(time, ready, request, pd, vout, path):
    plt = _pyplot()
    rises, falls = measure.edges(time, request, 0.5 * float(np.max(request)))
    if not rises or not falls or falls[0] < rises[0]:
        raise DatasheetError("the wake-up record holds no whole request")
    end = falls[0]
    shown = time <= end + 2e-6
    final = measure.mean_over_periods(time[time <= end], vout[time <= end], stimulus.WAKE_FIN, 2)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(1e6 * time[shown], vout[shown], color="C0", lw=0.8, label="VOUT")
    top.axhspan(0.98 * final, 1.02 * final, color="C2", alpha=0.25, label="2 % of final")
    top.set_ylabel("VOUT (V)")
    top.legend(loc="lower right")
    for value, name, style in ((request, "en", ":"), (pd, "PD", "-"), (ready, "READY", "--")):
        bottom.plot(1e6 * time[shown], value[shown], style, lw=1, label=name)
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", ncol=3)
    _save(plt, figure, path)


def plot_mismatch(samples, nominal, path):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(4.5, 3.2))
    for index, fin in enumerate(sorted(samples)):
        errors = [e for _, e, _ in samples[fin] if e is not None]
        axes.plot([index] * len(errors), errors, "o", color="C0", alpha=0.7,
                  label="samples that settled" if index == 0 else None)
        if fin in nominal:
            axes.plot([index], [nominal[fin]], "D", color="C1", label="no mismatch" if index == 0 else None)
    axes.axhspan(-3, 3, color="0.92", zorder=0, label="+/-3 % limit")
    axes.set_xticks(range(len(samples)))
    axes.set_xticklabels([frequency_text(fin) for fin in sorted(samples)])
    axes.set_xlim(-0.6, len(samples) - 0.4)
    axes.set_ylabel("error (% of reading)")
    axes.set_xlabel("200 mV rms sine, tt")
    axes.legend()
    _save(plt, figure, path)


def plot_hold(model, transistor, clocks, hold_time, path):
    plt = _pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    holds = [p["hold_cycles"] for p in model]
    for column, name, style in (("t_ready_us", "READY", "--"), ("t_settle_us", "VOUT inside 2 %", ":"),
                                ("t_wake_us", "wake-up", "-")):
        left.plot(holds, [p[column] for p in model], style, label=f"model, {name}")
    for corner, (hold, t_settle, t_wake) in transistor.items():
        marker, color = _marker(corner)
        left.plot([hold], [t_wake], marker, color=color, label=f"transistors, {corner}, wake-up")
        left.plot([hold], [t_settle], marker, color=color, fillstyle="none")
    left.axhline(60, color="C3", lw=0.8, label="60 us limit")
    left.set_xlabel("fs_cycles at 2 MHz")
    left.set_ylabel("time from en (us)")
    left.legend(fontsize=6)
    right.plot([c / 1e6 for c, _, _, _ in clocks], [h for _, h, _, _ in clocks], "o-")
    right.axhline(2 ** HOLD_BITS - 1, color="C3", lw=0.8, label=f"largest count, {2 ** HOLD_BITS - 1}")
    right.legend()
    right.set_xscale("log")
    right.set_yscale("log")
    right.set_xlabel("sequencer clock (MHz)")
    right.set_ylabel(f"fs_cycles for {fmt(1e6 * hold_time)} us")
    _save(plt, figure, path)


# ---- page ----

def hold_table(clock_bench, hold_bench, ready_edge):
    """(clock, fs_cycles, en to READY earliest, latest) for the bench's hold time at each clock."""
    hold_time = hold_bench / clock_bench
    rows = []
    for clock in APP_CLOCKS:
        hold = math.ceil(hold_time * clock - 1e-9)
        if hold > 2 ** HOLD_BITS - 1:
            continue
        edge = ready_edge(hold)
        rows.append((clock, hold, 1e6 * (edge - 1) / clock, 1e6 * edge / clock))
    return hold_time, rows


def check_wake_record(model, ready_edge):
    """The record's READY times must follow the sequencer's timing at the record's clock."""
    for point in model:
        hold = int(point["hold_cycles"])
        clock = hold / (1e-6 * point["fast_us"])
        expected = 1e6 * ready_edge(hold) / clock
        if abs(point["t_ready_us"] - expected) > 1e6 / clock:
            raise DatasheetError(f"the model's wake-up record has READY at {point['t_ready_us']} us for a hold "
                                 f"of {hold}, where the sequencer's timing gives {expected:.3f} us")


def build(args):
    corners, rows = read_limits(args.limits)
    _, core_rows = read_limits(args.core_limits)
    names = [c["name"] for c in corners]
    values = read_values(os.path.join(args.spec, "values.csv"))
    table = read_table(os.path.join(args.spec, "table.md"))
    core_table = read_table(os.path.join(args.core_spec, "table.md"))
    core_values = read_values(os.path.join(args.core_spec, "values.csv"))
    records = {name: read_record(args.records, name) for name in RECORD_COLUMNS}
    _, app_runs = read_apps(args.apps)
    mismatch_title, mismatch_lines = mismatch_section(args.mismatch)
    ready_edge = ready_edge_of(args.sequencer)
    hold_bench, clock_bench = bench_hold(args.wrapper)
    samples = mismatch_samples(args.spec)
    wake = wake_record(args.spec)
    wakes = wake_figures(args.spec, names)
    supply = supply_figures(args.spec, names)
    model = model_parameters(args.spec, names)
    layout = _need(os.path.join(args.out, LAYOUT_PNG), "make layout-png draws it")
    check_wake_record(records["wakeup"][1], ready_edge)

    out = args.out
    page = []
    add = page.append

    # title and description
    add("# VINTAR datasheet\n")
    add("This page is generated by `make datasheet` (`python3 -m vintar.datasheet`) from the values of the "
        f"whole runs of signoff/vintar.toml and signoff/sqdiv.toml made {args.run}, the model's records and "
        "the application bench's log. It must not be edited by hand: change the generator or its inputs, and "
        "run it again.\n")
    add("VINTAR is a true-RMS detector hard macro for the analog front end of a microcontroller on IHP SG13G2. "
        "It turns an AC input of 200 kHz to 2 MHz, of any waveform, into a DC voltage for the chip's ADC, "
        "VOUT = 2.0 x Vin(rms), untrimmed, with the input referred to a common mode of half the supply. The RMS "
        "value is computed implicitly in current mode. A class-AB conveyor splits the input current into "
        "positive and negative halves, each half is squared and divided by the output current in its own "
        "npn13G2 translinear loop, and the sum is averaged on an rppd and cap_cmim node whose voltage is fed "
        "back as the divisor. The thermal voltage cancels in each loop, and the gain is set by resistor ratios "
        "alone. A wake-up sequencer on the 1.2 V domain drives PD and FAST and tells you when the reading is "
        "valid.\n")
    add("Each figure and table names its source:\n")
    add("| source | what was simulated |\n| --- | --- |")
    add("| extracted core | the whole circuit in ngspice, with the squarer/divider core as drawn and extracted "
        "(capacitance only, selft=0 on every npn13G2) and every other block as its schematic |")
    add("| extracted core alone | the squarer/divider core's extracted netlist on its own |")
    add("| schematic | the blocks' schematics, no layout |")
    add("| model | the Verilog-A model (model/vintar.va) in ngspice |")
    add("| RTL in Icarus, routed sequencer | the sequencer's SystemVerilog, and its netlist after the OpenROAD flow |")
    add("")
    add("Errors are signed percentages of reading against twice the exact rms of the applied waveform, edges "
        "included. The input is driven through 50 ohm on top of VCM (also through 50 ohm), and VOUT is loaded "
        "with the ADC's 5 pF.\n")

    # pins
    add("## Pins\n")
    add("| pin | direction | range | function |\n| --- | --- | --- | --- |")
    add("| VDDA, VSSA | supply | 2.7 to 3.6 V | analog supply and ground |")
    add("| VDDD | supply | 1.08 to 1.32 V | logic supply, used only by the level shifters' input side |")
    add("| VIN | input | VCM +/- 1.0 V peak | signal input, 25 kohm to a virtual ground at VCM |")
    add("| VCM | input | VDDA/2 | common-mode reference, a gate input that draws no DC current |")
    add("| VOUT | output | 0 to 1.0 V | 2.0 x Vin(rms) into the ADC's 5 pF sampling capacitor, pulled to VSSA in "
        "power-down |")
    add("| PD | input, VDDD logic | | 1 powers the macro down to leakage and discharges the averaging and "
        "post-filter nodes |")
    add("| FAST | input, VDDD logic | | 1 selects fast-settle, the averaging time constant over 8 at unchanged "
        "gain |")
    add("")
    add("The sequencer (rtl/vintar_seq.sv, described in doc/sequencer.md) has these pins:\n")
    add("| pin | direction | function |\n| --- | --- | --- |")
    add("| clk | in | clock, 2 MHz in the benches, timed at 50 MHz in the flow |")
    add("| rst_n | in | asynchronous reset, active low |")
    add("| en | in | request from the CPU, synchronised by two flops |")
    add(f"| fs_cycles[{HOLD_BITS - 1}:0] | in | fast-settle hold in clock cycles, sampled once for each request; "
        "0 is taken as 1 |")
    add("| pd, fast, ready | out | to the macro's PD and FAST, and to the CPU |")
    add("")

    # operating conditions
    typical = next((c for c in corners if c["name"] == "tt"), corners[0])
    vdd = [c["vdd"] for c in corners]
    vddd = [c.get("params", {}).get("vddd") for c in corners]
    temp = [c["temp"] for c in corners]
    add("## Operating conditions\n")
    add("| parameter | min | typical | max | unit |\n| --- | --- | --- | --- | --- |")
    add(f"| VDDA | {fmt(min(vdd))} | {fmt(typical['vdd'])} | {fmt(max(vdd))} | V |")
    if all(v is not None for v in vddd):
        add(f"| VDDD | {fmt(min(vddd))} | {fmt(typical['params']['vddd'])} | {fmt(max(vddd))} | V |")
    add(f"| temperature | {fmt(min(temp))} | {fmt(typical['temp'])} | {fmt(max(temp))} | C |")
    add(f"| input frequency | {fmt(FREQUENCY_RANGE[0] / 1e3)} | | {fmt(FREQUENCY_RANGE[1] / 1e3)} | kHz |")
    add(f"| input amplitude, crest factor up to 2 | {fmt(1e3 * AMPLITUDE_RANGE[0])} | | "
        f"{fmt(1e3 * AMPLITUDE_RANGE[1])} | mV rms |")
    add(f"| input amplitude, crest factor 3 | | | {fmt(1e3 * CREST3_FULL_SCALE)} | mV rms |")
    add("| load on VOUT | | 5 | | pF |")
    add("")
    add("The sign-off runs every row at these corners:\n")
    add("| corner | process | VDDA (V) | VDDD (V) | temperature (C) | rppd, cap_cmim, npn13G2 |")
    add("| --- | --- | --- | --- | --- | --- |")
    for c in corners:
        passives = ", ".join(c.get(k, "typical") for k in ("res", "cap", "hbt"))
        add(f"| {c['name']} | {c['process']} | {fmt(c['vdd'])} | {fmt(c.get('params', {}).get('vddd', float('nan')))} "
            f"| {fmt(c['temp'])} | {passives} |")
    add("")

    # electrical characteristics
    add("## Electrical characteristics\n")
    add(f"Every row of the specification with its limit, the worst figure of the {WHOLE_RUN} and where it "
        "was found, the range over all its runs, and the sign-off's status. A row that the run did not measure "
        "is written as not measured.\n")
    add("\n".join(row_lines(rows, table, WHOLE_RUN, samples)))
    add("")
    add(f"The squarer/divider core alone, from the {CORE_RUN}, which also checks its DRC and LVS:\n")
    add("\n".join(row_lines(core_rows, core_table, CORE_RUN)))
    add("")
    mismatch_row = next((r for r in rows if r["name"] == "sine_err_mismatch"), None)
    if mismatch_row and not table[mismatch_row["about"]]["Worst"]:
        silent, total = unsettled(samples)
        add(f"sine_err_mismatch gave no figure in {silent} of its {total} sample runs, so the sign-off wrote the "
            "row as not measured. The table gives the worst and the range of the samples that settled, and "
            "writes the row as missed. Every sample is under Mismatch below.\n")

    add("### Model parameters\n")
    add(f"The model bench of the {WHOLE_RUN} takes the model's parameters from block runs at each corner "
        "(extracted core), compares the model with the whole circuit at 200 mV rms and 500 kHz (agreement), and "
        "reads the model at 10 mV rms.\n")
    add("| corner | " + " | ".join(f"{label} ({unit})" for _, label, unit in MODEL_FIGURES) + " |")
    add("| --- |" + " --- |" * len(MODEL_FIGURES))
    for corner in names:
        cells = [fmt(model[corner][name], 5) if name in model[corner] else "not measured"
                 for name, _, _ in MODEL_FIGURES]
        add(f"| {corner} | " + " | ".join(cells) + " |")
    add("")

    # typical curves
    add("## Typical curves\n")
    add("Where a plot holds model and transistor points, the model is drawn in blue as a line (or crosses) and "
        "the transistors as filled markers, one shape a corner.\n")
    amp_source, amp_points, amp_failed = records["amplitude"]
    conformance = sorted((float(p["arms"]), v) for _, p, v in points(values, "conformance", "tt"))
    transfer = [(a, 2 * a * (1 + e / 100)) for a, e in conformance]
    plot_transfer(amp_points, transfer, os.path.join(out, "datasheet_transfer.png"))
    add("### Transfer curve\n")
    add("![VOUT against the input's rms](datasheet_transfer.png)\n")
    add(f"Model: {_record_text(amp_source, amp_failed)}. Transistors: the conformance row of the {WHOLE_RUN} "
        "at tt (extracted core). The shaded span is the specified input range.\n")

    corner_sets = {}
    for corner in names:
        marks = [(1e3 * float(p["arms"]), v) for _, p, v in points(values, "conformance", corner)]
        marks += [(1e3 * float(p["arms"]), v) for _, p, v in points(values, "function_corners", corner)
                  if corner != "tt"]
        corner_sets[corner] = sorted(set(marks))
    plot_error([p["vrms_mv"] for p in amp_points], [p["err_pct"] for p in amp_points], corner_sets,
               ((1e3 * AMPLITUDE_RANGE[0], 1e3 * AMPLITUDE_RANGE[1]), 2.0), "input (mV rms), 500 kHz sine",
               os.path.join(out, "datasheet_amplitude.png"))
    add("### Error against amplitude\n")
    add("![Error against input amplitude](datasheet_amplitude.png)\n")
    add(f"Model: {_record_text(amp_source, amp_failed)}. Transistors: the conformance row at tt and "
        f"function_corners at the other corners, {WHOLE_RUN} (extracted core). The band is the conformance "
        "limit over its range.\n")
    add(_point_table("input (mV rms)", corner_sets, lambda x: fmt(x)))

    freq_source, freq_points, freq_failed = records["frequency"]
    corner_sets = {}
    for corner in names:
        marks = [(float(p["fin"]), v) for _, p, v in points(values, "sine_err", corner)]
        marks += [(float(p["fin"]), v) for _, p, v in points(values, "function_corners", corner)]
        corner_sets[corner] = sorted(set(marks))
    plot_error([p["fin_khz"] for p in freq_points], [p["err_pct"] for p in freq_points],
               {c: [(f / 1e3, e) for f, e in marks] for c, marks in corner_sets.items()},
               ((FREQUENCY_RANGE[0] / 1e3, FREQUENCY_RANGE[1] / 1e3), 3.0), "input frequency (kHz), 200 mV rms sine",
               os.path.join(out, "datasheet_frequency.png"))
    add("### Error against frequency\n")
    add("![Error against input frequency](datasheet_frequency.png)\n")
    add(f"Model: {_record_text(freq_source, freq_failed)}. Transistors: sine_err and function_corners, "
        f"{WHOLE_RUN} (extracted core). The band is the sine error limit over the specified frequencies.\n")
    add(_point_table("frequency", corner_sets, frequency_text))

    wave_source, wave_points, wave_failed = records["waveform"]
    corner_sets = {}
    for corner in names:
        marks = []
        for row in ("square_vs_sine", "triangle_vs_sine", "crest3_vs_sine"):
            for _, p, v in points(values, row, corner):
                wave = stimulus.shape_wave(int(float(p["shape"])), stimulus.WAVE_BENCH[int(float(p["shape"]))],
                                           stimulus.WAVE_FIN)
                marks.append((float(np.max(np.abs(wave.values))) / wave.rms(), v))
        corner_sets[corner] = sorted(marks)
    plot_error([p["crest"] for p in wave_points], [p["dev_pct"] for p in wave_points], corner_sets,
               ((1.0, 3.05), 1.5), "crest factor, 500 kHz", os.path.join(out, "datasheet_crest.png"), log=False,
               joined=[p["shape"].startswith("crest") for p in wave_points])
    add("### Deviation against crest factor\n")
    add("![Deviation from a sine of equal rms against crest factor](datasheet_crest.png)\n")
    add(f"Model: {_record_text(wave_source, wave_failed)}. The model's points are crosses: "
        f"{', '.join(p['shape'] for p in wave_points)}, with the pulse trains joined, each against a sine of "
        "equal rms. "
        f"Transistors: square_vs_sine and triangle_vs_sine at 500 mV rms and crest3_vs_sine at 250 mV rms, "
        f"each against a sine of equal rms in the same deck, {WHOLE_RUN} (extracted core). The crest factors "
        "are those of the applied waveforms, 10 ns edges included.\n")
    add(_point_table("crest factor", corner_sets, lambda x: f"{x:.3f}"))
    add(polarity_text(values, names))

    plot_wake(*wake, os.path.join(out, "datasheet_wakeup.png"))
    tt = wakes["tt"]
    add("### Wake-up\n")
    add("![VOUT, PD, en and READY through a wake-up](datasheet_wakeup.png)\n")
    add(f"Transistors: the wakeup bench at tt, {WHOLE_RUN} (extracted core), with the sequencer acting in "
        f"Icarus, {hold_bench} cycles of hold at {frequency_text(clock_bench)} and 300 mV rms at 500 kHz. The plot "
        "shows the first of its four requests, which starts with the supplies' ramp. The bench does not save "
        f"FAST, which falls {fmt(1e6 * hold_bench / clock_bench)} us after PD. Over the four requests READY rose "
        f"{fmt(min(tt['t_ready_us']))} to {fmt(max(tt['t_ready_us']))} us after en, and VOUT was inside 2 % of "
        f"its final value from {fmt(min(tt['t_settle_us']))} to {fmt(max(tt['t_settle_us']))} us after en.\n")

    nominal = {float(p["fin"]): v for _, p, v in points(values, "sine_err", "tt")}
    plot_mismatch(samples, nominal, os.path.join(out, "datasheet_mismatch.png"))
    add("### Mismatch\n")
    add("![Error of each mismatch sample](datasheet_mismatch.png)\n")
    add(f"Transistors: the samples of sine_err_mismatch (fixed seeds, tt) in the {WHOLE_RUN} (extracted core), "
        "and the same input without mismatch from sine_err. A sample whose reading still drifted at its window "
        "gave no figure and is not plotted.\n")
    add("| sample | " + " | ".join(frequency_text(f) for f in sorted(samples)) + " |")
    add("| --- |" + " --- |" * len(samples))
    numbers = sorted({s for runs in samples.values() for s, _, _ in runs})
    for number in numbers:
        cells = []
        for fin in sorted(samples):
            found = [(e, note) for s, e, note in samples[fin] if s == number]
            if not found:
                cells.append("not run")
            else:
                error, note = found[0]
                cells.append(f"{error:+.2f} %" if error is not None else note)
        add(f"| {number} | " + " | ".join(cells) + " |")
    stats = []
    for fin in sorted(samples):
        errors = [e for _, e, _ in samples[fin] if e is not None]
        if len(errors) >= 2:
            stats.append(f"{fmt(np.mean(errors), 3)} % mean and {fmt(np.std(errors, ddof=1), 3)} % sigma over "
                         f"{len(errors)} samples at {frequency_text(fin)}")
    add("")
    if stats:
        add("The samples that gave a figure have " + ", and ".join(stats) + ".\n")
    add(f"The share of each block in the spread, from doc/mismatch.md ({mismatch_title}). Source: schematic.\n")
    add("\n".join(mismatch_lines).strip() + "\n")

    add("### Supply current\n")
    add(f"Transistors: the supply bench, {WHOLE_RUN} (extracted core), 500 mV rms at 500 kHz while active, "
        "taken from a transient in both states.\n")
    add("| corner | active (uA) | power-down (uA) |\n| --- | --- | --- |")
    for corner in names:
        if corner in supply:
            add(f"| {corner} | {fmt(supply[corner][0])} | {fmt(supply[corner][1], 3)} |")
        else:
            add(f"| {corner} | not measured | not measured |")
    add("")

    add("### Layout of the squarer/divider core\n")
    add(f"![Drawn squarer/divider core]({os.path.basename(layout)})\n")
    add("The core as drawn by layout/sqdiv.tcl and pictured by `make layout-png` from its GDS. doc/layout.md "
        "gives its placement, rails and size.\n")

    # application notes
    add("## Application notes\n")
    hold_time, clocks = hold_table(clock_bench, hold_bench, ready_edge)
    wake_source, wake_points, wake_failed = records["wakeup"]
    transistor = {c: (hold_bench, max(f["t_settle_us"]), max(f["t_wake_us"])) for c, f in wakes.items()}
    plot_hold(wake_points, transistor, clocks, hold_time, os.path.join(out, "datasheet_hold.png"))
    add("### Hold count against clock\n")
    add("Set fs_cycles so that the hold covers the reference's start-up and the settling in fast-settle. The "
        f"wake-up row is met with {hold_bench} cycles at {frequency_text(clock_bench)}, "
        f"{fmt(1e6 * hold_time)} us, and no shorter hold has been run on the transistors. At another clock, "
        "take the same time. READY rises a tail of half the hold after FAST falls, so the time from en to READY "
        "follows from the sequencer's timing in doc/sequencer.md:\n")
    add("| clock | fs_cycles | en to READY |\n| --- | --- | --- |")
    for clock, hold, early, late in clocks:
        add(f"| {frequency_text(clock)} | {hold} | {fmt(early)} to {fmt(late)} us |")
    add("")
    add("![Wake-up against hold, and hold against clock](datasheet_hold.png)\n")
    add(f"Left, model: {_record_text(wake_source, wake_failed)}. The model starts averaging as PD falls and has "
        "no start-up, so its settling is shorter than the circuit's for short holds. Markers, transistors: the "
        f"wakeup bench at each corner, {WHOLE_RUN} (extracted core), the worst of four release phases (filled: "
        "wake-up, open: VOUT inside 2 %). Right: fs_cycles for the same hold time at each clock, with the "
        f"largest count of {HOLD_BITS} bits.\n")

    over = app_runs[("tt", 1)]
    add("### Overdrive recovery\n")
    add(f"An input overdriven past full scale, 1.5 V peak at 500 kHz for 20 us, charges the averager far above "
        f"its reading. VOUT peaked at {fmt(over['peak_v'])} V and was back within 2 % of the reading before the "
        f"burst, {fmt(over['reading_v'])} V at 200 mV rms, {fmt(over['recovery_us'])} us after the burst ended. "
        f"The last window of the record still read {over['end_dev_pct']:+.2f} % from it. Allow this time after "
        "an overload before you take a reading. "
        "Power-down discharges the averaging and post-filter nodes, so a power-down and a new wake-up may clear "
        "an overload sooner, but that sequence has not been run.\n")
    add("Source: extracted core, the apps bench (benches/apps.sp) at tt, run by `make apps` and recorded in "
        "doc/apps.log.\n")

    add("### Zero-input output\n")
    add("With no input, VOUT settles at a floor of a few millivolts:\n")
    add("| corner | VOUT (mV) | equivalent input (mV rms) |\n| --- | --- | --- |")
    for corner in names:
        if (corner, 2) in app_runs:
            level = app_runs[(corner, 2)]["zero_mv"]
            add(f"| {corner} | {fmt(level)} | {fmt(level / 2)} |")
        else:
            add(f"| {corner} | not measured | not measured |")
    add("")
    add("Source: extracted core, the apps bench (benches/apps.sp), run by `make apps` and recorded in "
        "doc/apps.log. The equivalent input is VOUT over the nominal gain of 2.\n")

    add("### Leakage at 125 C\n")
    hot = max(corners, key=lambda c: c["temp"])
    add(f"These figures come from the hot corner, {hot['name']} ({fmt(hot['temp'])} C, {fmt(hot['vdd'])} V):\n")
    if hot["name"] in supply:
        add(f"- The macro draws {fmt(supply[hot['name']][1], 3)} uA in power-down (supply bench, {WHOLE_RUN}, "
            "extracted core).")
        cold = [c for c in supply if c != hot["name"] and supply[c][1] >= supply[hot["name"]][1]]
        if cold:
            add(f"  The same bench reads {fmt(supply[cold[0]][1], 3)} uA at {cold[0]}, no less than at "
                f"{hot['name']}, so the figure is not set by leakage alone.")
    else:
        add("- The power-down current was not measured.")
    law = [v for r, w, v, _ in core_values if r == "core_law" and parse_where(w)[0] == hot["name"]]
    if law:
        add(f"- The core's law error over its current grid stays within {min(law):+.2f} to {max(law):+.2f} % "
            f"(core bench, {CORE_RUN}, extracted core alone). The collector-substrate leakage of the npn13G2 "
            "arrays is cancelled by leaking replicas.")
    else:
        add("- The core's law error was not measured.")
    if (hot["name"], 2) in app_runs:
        add(f"- With no input, VOUT settles at {fmt(app_runs[(hot['name'], 2)]['zero_mv'])} mV (apps bench, "
            "extracted core).")
    else:
        add("- The zero-input output was not measured.")
    add("")
    add(f"The smallest inputs (25 mV rms) have not been run on the transistors at {hot['name']}.\n")

    path = os.path.join(out, "datasheet.md")
    with open(path, "w") as handle:
        handle.write("\n".join(page).rstrip() + "\n")
    print(f"datasheet: wrote {path} from {len(values)} values of the vintar run and {len(core_values)} of the "
          "sqdiv run")


def _record_text(source, failed):
    text = f"generated by {source}"
    if failed:
        text += f"; {len(failed)} points failed and are left out ({', '.join(failed)})"
    return text


def polarity_text(values, names):
    """crest3_vs_sine and crest3_below_vs_sine side by side, a row per corner."""
    lines = ["The crest-factor-3 train is also read inverted, its pulses below VCM (crest3_below_vs_sine, a "
             "project row at the same limit), since a true-RMS reading does not depend on polarity:\n",
             "| corner | pulses above VCM (%) | pulses below VCM (%) |", "| --- | --- | --- |"]
    for corner in names:
        cells = []
        for row in ("crest3_vs_sine", "crest3_below_vs_sine"):
            found = [v for _, _, v in points(values, row, corner)]
            cells.append(f"{found[0]:+.2f}" if found else "not measured")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def _point_table(label, corner_sets, show):
    xs = sorted({x for marks in corner_sets.values() for x, _ in marks})
    if not xs:
        return "The run gave no transistor figure for this plot.\n"
    lines = [f"| {label} | " + " | ".join(f"{c} (%)" for c in corner_sets) + " |",
             "| --- |" + " --- |" * len(corner_sets)]
    for x in xs:
        cells = []
        for marks in corner_sets.values():
            found = [y for mx, y in marks if mx == x]
            cells.append(f"{found[0]:+.2f}" if found else "not measured")
        lines.append(f"| {show(x)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vintar.datasheet", description=__doc__)
    parser.add_argument("--spec", default=SPEC, help="spec folder of the whole run of signoff/vintar.toml")
    parser.add_argument("--core-spec", default=CORE_SPEC, help="spec folder of the whole run of signoff/sqdiv.toml")
    parser.add_argument("--records", default=RECORDS, help="folder of the model's records, model-NAME.csv")
    parser.add_argument("--out", default=OUT, help="folder for datasheet.md and its plots")
    parser.add_argument("--run", required=True,
                        help="the run that made the spec folders, as the page names it, e.g. 'at commit 14b0491'")
    parser.add_argument("--apps", default=APPS_LOG)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--core-limits", default=CORE_LIMITS)
    parser.add_argument("--mismatch", default=MISMATCH)
    parser.add_argument("--sequencer", default=SEQUENCER)
    parser.add_argument("--wrapper", default=WAKE_WRAPPER)
    args = parser.parse_args(argv)
    try:
        build(args)
    except (DatasheetError, OSError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
