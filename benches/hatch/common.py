"""What every stage of benches/pll.py shares: the corner, the run folder, plain decks and their measures.

A stage writes plain ngspice decks into $SIGNOFF_DIR (or --dir when run by hand), each
including the corner's $SIGNOFF_HEADER (models, temperature, vdd) and the blocks of
$SIGNOFF_NETLIST, runs ngspice on one thread, checks every .meas it asked for, and
prints its figures as 'name = number' in the row's unit. Anything that fails raises
BenchError, which pll.py turns into a message on stderr and a non-zero exit.
"""
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ANALOG = ROOT / "analog"


class BenchError(RuntimeError):
    """A simulation or measurement failed: the bench exits non-zero."""


class Corner:
    """The corner that signoff asked for, from SIGNOFF_* (a bench never picks its own)."""

    def __init__(self):
        env = os.environ
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not env.get(name)]
        if missing:
            raise BenchError(f"run through signoff (signoff sim signoff/hatch.toml BENCH --corner tt): {', '.join(missing)} unset")
        self.name = env["SIGNOFF_CORNER"]
        self.process = env.get("SIGNOFF_PROCESS", "")
        self.vdd = float(env.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(env.get("SIGNOFF_TEMP", "27"))
        self.res = env.get("SIGNOFF_RES", "")
        self.cap = env.get("SIGNOFF_CAP", "")
        self.seed = env.get("SIGNOFF_SEED", "")
        self.dir = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])

    def describe(self):
        sample = f", mismatch sample {self.seed}" if self.seed else ""
        drawn = extracted_cells(self.netlist.read_text()) if self.netlist.is_file() else []
        views = f"; extracted layout: {', '.join(drawn)}, the other blocks schematics" if drawn else "; schematics"
        return (f"ran at corner {self.name}: process {self.process}, {self.vdd:.2f} V, {self.temp:g} C, "
                f"res {self.res or 'typ'}, cap {self.cap or 'typ'}{sample}{views}")


def extracted_cells(text):
    """The cells of a signoff netlist that come from an extracted layout: signoff heads each such
    subcircuit with '* CELL, extracted by ...'. A heading whose cell has no .subckt raises."""
    cells = re.findall(r"^\*\s*(\w+), extracted by\b", text, re.M)
    for cell in cells:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            raise BenchError(f"the netlist says {cell} is extracted but holds no .subckt {cell}")
    return cells


def say(text):
    """A line for the log that is no figure (it holds no 'name = number')."""
    print(f"# {text}", flush=True)


def figure(name, value, unit=""):
    """Print a figure that signoff reads; a figure that is not a finite number is an error."""
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def deck(corner, name, body, includes=()):
    """Write $SIGNOFF_DIR/name.sp: title, the corner's header, the blocks, the levels above them, body."""
    lines = [f"* {name} at corner {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ANALOG / (inc + '.spice')}" for inc in includes]
    path = corner.dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    return path


_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"Timestep too small|no such command|Undefined parameter|Unable to open|"
                     r"Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)


def ngspice(path, minutes=30):
    """Run one deck in batch mode on one thread; return its log, or raise BenchError."""
    log = path.with_suffix(".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, env=env, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {path.name} ran past {minutes} minutes") from None
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice on {path.name} exited {done.returncode}; see {log}")
    bad = [m.group(0) for m in _ERRORS.finditer(text)]
    if bad:
        line = next(l for l in text.split("\n") if _ERRORS.search(l))
        raise BenchError(f"ngspice on {path.name}: {line.strip()[:160]}; see {log}")
    return text


_MEAS = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I | re.M)


def measures(text, names, path=None):
    """{name: value} for each measure a deck asked for; a failed or missing one raises BenchError."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)
    failed = {(a or b).lower() for a, b in failed}
    found = {}
    for match in _MEAS.finditer(text):
        found[match.group(1).lower()] = float(match.group(2))
    out = {}
    for name in names:
        key = name.lower()
        if key in failed or key not in found:
            raise BenchError(f"measure {name} failed or is missing" + (f" in {path}" if path else ""))
        out[name] = found[key]
    return out


def read_table(path):
    """Columns of an ngspice wrdata file (x y x y ...), as lists of floats."""
    rows = [list(map(float, line.split())) for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows:
        raise BenchError(f"{path} is empty")
    return [list(col) for col in zip(*rows)]


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation between points); garbled input raises BenchError."""
    if len(t) != len(v) or len(t) < 2:
        raise BenchError(f"crossings: {len(t)} times for {len(v)} values")
    if not all(math.isfinite(x) for x in t) or not all(math.isfinite(x) for x in v) or not math.isfinite(level):
        raise BenchError("crossings: a time, value or level is not a finite number")
    if any(b < a for a, b in zip(t, t[1:])):
        raise BenchError("crossings: times go backwards")
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out
