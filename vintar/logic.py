"""Logic bench: the sequencer's self-checking bench and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench, its sources, and the count that it must print once
BENCHES = (
    ("vintar_seq_tb", ("rtl/vintar_seq_tb.sv", "rtl/vintar_macro_model.sv", "rtl/vintar_seq.sv"), "failures"),
    ("vintar_seq_reset_tb", ("rtl/vintar_seq_reset_tb.sv", "rtl/vintar_seq.sv"), "x_outputs"),
)


class LogicError(RuntimeError):
    """A bench that could not be built or run, or whose output can't be read."""


def count(output, name):
    """The one whole number printed as 'name = N' in a bench's output."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\b(.*)$")
    values = []
    for line in output.splitlines():
        found = pattern.match(line)
        if not found:
            continue
        value = re.fullmatch(r"\s*=\s*(\d+)\s*", found.group(1))
        if not value:
            raise LogicError(f"garbled line for {name}: {line.strip()!r}")
        values.append(int(value.group(1)))
    if not values:
        raise LogicError(f"no line '{name} = N' in the output")
    if len(values) > 1:
        raise LogicError(f"'{name} = N' printed {len(values)} times")
    return values[0]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH; Icarus Verilog is needed")
    return path


def _run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise LogicError(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")
    return result.stdout


def run_bench(name, sources, folder):
    """Compile one bench with iverilog -g2012 into folder, run it with vvp, return its output."""
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    image = folder / name
    print(f"compiling {name}", flush=True)
    _run([iverilog, "-g2012", "-o", str(image), *sources], folder / f"{name}.build.log")
    print(f"running {name}", flush=True)
    return _run([vvp, "-n", str(image)], folder / f"{name}.log")


def run(folder):
    """Run both benches in folder; return the failures and x_outputs that they printed."""
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for name, sources, figure in BENCHES:
        output = run_bench(name, sources, folder)
        for line in output.splitlines():
            if line.startswith("FAIL") or line.startswith("unknown"):
                print(f"  {line}")
        try:
            figures[figure] = count(output, figure)
            if figure == "failures":
                checks = count(output, "checks")
                if checks == 0:
                    raise LogicError("the bench ran no check")
                print(f"{name}: {checks} checks")
        except LogicError as exc:
            raise LogicError(f"{name}: {exc}") from exc
    return figures


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m vintar.logic [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = run(Path(folder).resolve())
    except (LogicError, OSError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    print(f"failures = {figures['failures']}")
    print(f"x_outputs = {figures['x_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
