"""Runs of the Verilog-A model in ngspice."""

import dataclasses
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure, stimulus

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "vintar.va"
OSDI = ROOT / "build" / "model" / "vintar.osdi"
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.json"

VCM = 1.65
SOURCE_OHMS = 50.0
LOAD_FARADS = 5e-12
LOGIC_EDGE = 10e-9

# FAST is released at this time in every reading, whatever the input
RELEASE = 30e-6
# maximum step as a share of the input period, and its ceiling at low frequency
STEPS = 200
STEP_CEILING = 50e-9
# solver tolerance; see doc/model.md for the halving check behind it
RELTOL = 1e-5
# wait after the release, in averaging time constants (tau/2), before the two windows
SETTLE_TAUS = 10

CLOCK = 2e6
HOLD_CYCLES = 60
BAND = 0.02
WAKE_FIN = stimulus.WAKE_FIN
WAKE_ARMS = stimulus.WAKE_ARMS


class ModelError(measure.MeasureError):
    """A model run that did not give the output asked of it."""


# Model bench figures: parameter, printed name, decimal exponent of the printed unit
FIGURES = (
    ("gain", "gain", 0),
    ("voff", "voff_mv", -3),
    ("tau", "tau_us", -6),
    ("tau_fast", "tau_fast_us", -6),
    ("f_core", "f_core_mhz", 6),
    ("t_join", "t_join_us", -6),
    ("tau_post", "tau_post_us", -6),
    ("vbuf_off", "vbuf_off_mv", -3),
)


def _to_si(value, exponent):
    return value * 10 ** exponent if exponent >= 0 else value / 10 ** -exponent


def _from_si(value, exponent):
    return value / 10 ** exponent if exponent >= 0 else value * 10 ** -exponent


@dataclasses.dataclass(frozen=True)
class Params:
    """Model parameters in SI units, named as in model/vintar.va."""

    gain: float
    voff: float
    tau: float
    tau_fast: float
    f_core: float
    t_join: float
    tau_post: float
    vbuf_off: float
    vlogic: float = 1.2

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} = {value!r} is not a finite number")
        for name in ("gain", "tau", "tau_fast", "f_core", "t_join", "vlogic"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, got {getattr(self, name)}")
        if self.voff < 0 or self.tau_post < 0:
            raise ModelError("voff and tau_post must not be negative")

    @classmethod
    def from_figures(cls, figures):
        """Parameters from the model bench's figures (gain, voff_mv, tau_us, ...)."""
        missing = [printed for _, printed, _ in FIGURES if printed not in figures]
        if missing:
            raise ModelError(f"figures lack {', '.join(missing)}")
        known = {printed for _, printed, _ in FIGURES} | {"vlogic_v"}
        unknown = sorted(set(figures) - known)
        if unknown:
            raise ModelError(f"unknown figures {', '.join(unknown)}")
        values = {}
        for name, printed, exponent in FIGURES:
            try:
                values[name] = _to_si(float(figures[printed]), exponent)
            except (TypeError, ValueError) as exc:
                raise ModelError(f"figure {printed} = {figures[printed]!r} is not a number") from exc
        if "vlogic_v" in figures:
            values["vlogic"] = float(figures["vlogic_v"])
        return cls(**values)

    @classmethod
    def from_lines(cls, text):
        """Parameters from `name = value` lines as the model bench prints them."""
        names = {printed for _, printed, _ in FIGURES}
        figures = {}
        for line in text.splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                figures[match.group(1)] = match.group(2)
        return cls.from_figures(figures)

    @classmethod
    def load(cls, path):
        """Parameters from a JSON file of the model bench's figures."""
        try:
            with open(path) as handle:
                figures = json.load(handle)
        except (OSError, ValueError) as exc:
            raise ModelError(f"{path}: cannot read the parameters ({exc})") from exc
        if not isinstance(figures, dict):
            raise ModelError(f"{path}: expected an object of figures")
        return cls.from_figures(figures)

    def figures(self):
        """The model bench's figures for these parameters."""
        return {printed: _from_si(getattr(self, name), exponent) for name, printed, exponent in FIGURES}

    def describe(self):
        return ", ".join(f"{printed} {value:.6g}" for printed, value in self.figures().items())

    def model_card(self):
        values = " ".join(f"{field.name}={getattr(self, field.name):.12g}" for field in dataclasses.fields(self))
        return f".model vintar_rms vintar {values}"


@dataclasses.dataclass(frozen=True)
class Sine:
    """Sine of a given rms, starting at its zero crossing after delay."""

    vrms: float
    fin: float
    delay: float = 0.0

    def rms(self):
        return self.vrms


def pulse_train(vrms, fin, crest, edge=stimulus.EDGE):
    """Zero-mean pulse train whose crest factor is `crest` before its edges, scaled to vrms.

    A pulse of height H and duty D over a level -H D/(1 - D) has a crest factor of
    sqrt((1 - D)/D), so D = 1/(1 + crest^2). crest = 3 gives the wave bench's pulse.
    """
    if crest <= 1:
        raise ModelError(f"a pulse train's crest factor must exceed 1, got {crest}")
    return stimulus.crest3(vrms, fin, duty=1.0 / (1.0 + crest * crest), edge=edge)


def waveform(shape, vrms, fin):
    """Input of a named shape: sine, square, triangle or crestN (pulse train of crest factor N)."""
    if shape == "sine":
        return Sine(vrms, fin)
    if shape == "square":
        return stimulus.square(vrms, fin)
    if shape == "triangle":
        return stimulus.triangle(vrms, fin)
    match = re.fullmatch(r"crest(\d+(?:\.\d+)?)", str(shape))
    if match:
        return pulse_train(vrms, fin, float(match.group(1)))
    raise ModelError(f"unknown shape {shape!r}: expected sine, square, triangle or crestN")


def _source(value):
    """The ngspice source text of an input: a number (DC), a Sine, a Wave or (time, volts) pairs."""
    if isinstance(value, (int, float)):
        return f"dc {float(value):.12g}"
    if isinstance(value, Sine):
        return f"sin(0 {value.vrms * math.sqrt(2):.12g} {value.fin:.12g} {value.delay:.12g})"
    if isinstance(value, stimulus.Wave):
        points = " ".join(f"{t:.12g} {v:.12g}" for t, v in zip(value.times, value.values))
        return f"pwl({points}) r=0"
    pairs = list(value)
    if not pairs:
        raise ModelError("empty input")
    return "pwl(" + " ".join(f"{float(t):.12g} {float(v):.12g}" for t, v in pairs) + ")"


def logic_pwl(levels, vlogic, edge=LOGIC_EDGE):
    """PWL text of a logic pin: None (low), 0 or 1 (held), or (time, 0 or 1) pairs, each level from its time on."""
    if levels is None:
        levels = 0
    if isinstance(levels, (bool, int)):
        if levels not in (0, 1):
            raise ModelError(f"logic level {levels!r} is not 0 or 1")
        return f"dc {levels * vlogic:.6g}"
    changes = list(levels)
    if not changes:
        raise ModelError("logic pin without levels")
    points = []
    previous = None
    for when, level in changes:
        if level not in (0, 1):
            raise ModelError(f"logic level {level!r} is not 0 or 1")
        if previous is None:
            if when != 0:
                raise ModelError("a logic pin's first level must be at time 0")
            points.append((0.0, level))
        else:
            if when <= points[-1][0]:
                raise ModelError("logic changes must be in time order, at least one edge apart")
            points.append((when, previous))
            points.append((when + edge, level))
        previous = level
    return "pwl(" + " ".join(f"{t:.12g} {level * vlogic:.6g}" for t, level in points) + ")"


def deck(params, stimulus_value, tstop, tmax, pd=None, fast=None, osdi=None, output="vout.txt"):
    """Text of a plain ngspice deck that runs the model and writes VOUT to output."""
    osdi = Path(osdi or OSDI).resolve()
    return "\n".join([
        "VINTAR model run",
        params.model_card(),
        "",
        "* input on the common mode, each through 50 ohm",
        f"Vcm cmi 0 dc {VCM}",
        f"Rcm cmi vcm {SOURCE_OHMS}",
        f"Vin vin_src cmi {_source(stimulus_value)}",
        f"Rin vin_src vin {SOURCE_OHMS}",
        "",
        "* logic pins",
        f"Vpd pd 0 {logic_pwl(pd, params.vlogic)}",
        f"Vfast fast 0 {logic_pwl(fast, params.vlogic)}",
        "",
        "Nrms vin vcm pd fast vout 0 vintar_rms",
        f"Cload vout 0 {LOAD_FARADS:g}",
        f".options reltol={RELTOL:g}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set numdgt=15",
        "save v(vout)",
        f"tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}",
        f"wrdata {output} v(vout)",
        ".endc",
        ".end",
        "",
    ])


# ngspice reports these in its log, and may still exit with status 0; a model parameter it
# does not know is only a warning, and is then ignored
LOG_FAILURES = re.compile(r"error|warning|too small|aborted|singular|not found|unknown|unrecognized|ignored|"
                          r"out of bounds|cannot|can't|could not|failed|no such|fatal", re.IGNORECASE)


def check_log(text):
    """Raise on any line of an ngspice log that reports a failure."""
    bad = [line.strip() for line in text.splitlines() if LOG_FAILURES.search(line)]
    if bad:
        raise ModelError("ngspice reported: " + " | ".join(bad[:5]))


def read_output(path, tstop):
    """Time and VOUT from a wrdata file that must reach tstop."""
    try:
        time, (vout,) = measure.read_wrdata(str(path), 1)
    except measure.MeasureError as exc:
        raise ModelError(str(exc)) from exc
    if abs(time[-1] - tstop) > 1e-6 * tstop:
        raise ModelError(f"{path}: ends at {time[-1]:.6g} s instead of {tstop:.6g} s")
    return time, vout


def run(params, workdir, stimulus, tstop, tmax, pd=None, fast=None, osdi=None, name="model"):
    """Run the model in ngspice and return time and VOUT as arrays.

    stimulus is a number (DC), a Sine, a vintar.stimulus Wave (repeated) or (time, volts)
    pairs, applied between the input and the common mode. pd and fast are logic levels
    as logic_pwl takes them.
    """
    osdi = Path(osdi or OSDI)
    if not osdi.is_file():
        raise ModelError(f"{osdi}: missing; build it with `make model`")
    if not (tstop > 0 and tmax > 0):
        raise ModelError(f"tstop {tstop} and tmax {tmax} must be positive")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / f"{name}.txt"
    if output.exists():
        output.unlink()
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck(params, stimulus, tstop, tmax, pd, fast, osdi, output.name))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True,
                                text=True, env=environment)
    except OSError as exc:
        raise ModelError(f"cannot start ngspice ({exc})") from exc
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with status {result.returncode}: {log.strip()[-300:]}")
    check_log(log)
    return read_output(output, tstop)


def max_step(fin, refine=1):
    """Largest step for an input at fin; refine divides it for a halving check."""
    return min(1.0 / (STEPS * fin), STEP_CEILING) / refine


def read_window(fin):
    """Length of one reading window: stimulus.WINDOW in whole input periods."""
    return math.ceil(stimulus.WINDOW * fin * (1 - 1e-9)) / fin


def settled_reading(params, workdir, wave, fin, refine=1, name="reading"):
    """Reading of an input and its drift over the last two windows, in percent.

    The model starts powered up in fast-settle, FAST is released at RELEASE, and VOUT
    is read over the last window once SETTLE_TAUS averaging time constants have passed.
    """
    window = read_window(fin)
    tstop = RELEASE + SETTLE_TAUS * params.tau / 2 + 2 * window
    tmax = max_step(fin, refine)
    # A corner that no short edge follows (the triangle's) is otherwise stepped at twice the
    # core pole's time constant, whose transient then decays too fast and reads 0.009 % high.
    if not isinstance(wave, Sine):
        tmax = min(tmax, 1 / (4 * math.pi * params.f_core * refine))
    time, vout = run(params, workdir, wave, tstop, tmax, pd=0, fast=[(0, 1), (RELEASE, 0)], name=name)
    return measure.settled_mean(time, vout, fin, window)


def reading(params, workdir, shape, vrms, fin, refine=1):
    """Settled reading of a waveform and its error against 2 x its exact rms, in percent."""
    wave = waveform(shape, vrms, fin)
    volts, _ = settled_reading(params, workdir, wave, fin, refine, name=f"reading_{shape}")
    return volts, measure.error_pct(volts, wave.rms())


def final_value(time, vout, window, limit_v=1e-6, limit_pct=measure.DRIFT_PCT):
    """Mean of VOUT over the last window, which must differ from the window before by less
    than limit_pct of it or limit_v, whichever is larger."""
    if time[-1] - time[0] < 2 * window:
        raise ModelError(f"record of {(time[-1] - time[0]) * 1e6:.3f} us is shorter than two windows")
    fin = 1.0 / window
    last = measure.mean_over_periods(time, vout, fin, 1)
    early = time <= time[-1] - window
    before = measure.mean_over_periods(time[early], vout[early], fin, 1)
    if abs(last - before) > max(limit_v, abs(last) * limit_pct / 100):
        raise ModelError(f"not settled: {before:.7g} V then {last:.7g} V over the last two windows")
    return last


def last_exit(time, vout, start, final, band=BAND):
    """Time after start at which VOUT last leaves the band around final (0 if it never does)."""
    if not np.any(time >= start):
        raise ModelError(f"record ends before {start * 1e6:.3f} us")
    try:
        return measure.band_exit(time, vout, start, final, band) - start
    except measure.MeasureError as exc:
        raise ModelError(str(exc)) from None


def sequence(hold_cycles, clock=CLOCK):
    """Times after the fall of PD at which FAST falls and READY rises (vintar_seq).

    FAST falls hold cycles after PD; READY rises floor(hold/2) + 1 cycles after FAST,
    the tail count plus the cycle that sees it expire. A hold of 0 is taken as 1.
    """
    hold = max(1, int(hold_cycles))
    return hold / clock, (hold + hold // 2 + 1) / clock


def wake_case(params, workdir, hold_cycles=HOLD_CYCLES, vrms=WAKE_ARMS, fin=WAKE_FIN, phase=0.0, refine=1,
              power_down=5e-6, clock=CLOCK):
    """Time in seconds from the fall of PD to VOUT's last exit from the 2 % band.

    The model sits in power-down under the input, then PD falls with FAST rising, and FAST
    falls hold_cycles clock cycles later. phase delays the input by that share of its
    period. The final value is VOUT's settled mean.
    """
    fast_fall, _ = sequence(hold_cycles, clock)
    window = read_window(fin)
    tstop = power_down + fast_fall + SETTLE_TAUS * params.tau / 2 + 2 * window
    time, vout = run(params, workdir, Sine(vrms, fin, phase / fin), tstop, max_step(fin, refine),
                     pd=[(0, 1), (power_down, 0)], fast=[(0, 0), (power_down, 1), (power_down + fast_fall, 0)],
                     name="wake")
    final, _ = measure.settled_mean(time, vout, fin, window)
    return last_exit(time, vout, power_down, final)


def zero_start_case(params, workdir, power_down=5e-6):
    """VOUT's final value with zero input after power-down and a wake-up of 60 cycles.

    With no input the mean square settles at voff^2, so VOUT ends at voff + vbuf_off,
    less the root's floor of 1 uV.
    """
    fast_fall, _ = sequence(HOLD_CYCLES)
    window = stimulus.WINDOW
    tstop = power_down + fast_fall + SETTLE_TAUS * params.tau / 2 + 2 * window
    time, vout = run(params, workdir, 0.0, tstop, STEP_CEILING,
                     pd=[(0, 1), (power_down, 0)], fast=[(0, 0), (power_down, 1), (power_down + fast_fall, 0)],
                     name="zero_start")
    return final_value(time, vout, window)
