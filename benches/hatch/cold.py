"""The cold start on the model: the rows coldstart_us and spe_ps from one run.

One run (`hatch_model FIT --cold WRITES --long`) from reset: the writes are the seeds DS, DF
(the fit's ds, df), then CTRL with seq_en, nsel, dsm_en and dither_en (integer N = 32; CB,
FC_BASE, CG, KN, NORM keep their reset values, so the DCO starts in band 16). The logic's
sequencer runs the rest: bias 1 us, band search (restarts of the counters), integer lock, KN,
ramp, delay calibration (ds, df move: the fit's line tables), offset trim (cal_zero: the fit's
zero_x_ps), lock, the wanted ratio, ready.

    coldstart_us = (t_ref(k_ready + 1) - 0.2 ns) / 1 us
        k_ready: the first cycle whose line has ready = 1 (ready as registered at rise
        k_ready + 1), so t_ref(k_ready + 1) is the REF_CK rise that raised it; 0.2 ns is the
        reset's release (the model's bus); ready must stay high to the end of the run.
    spe_ps = mean of t_fb - t_ref over cycles k_ready + 1 + SETTLE .. + WINDOW - 1
        the static phase error in integer mode N = 32 after the logic's offset trim; > 0: FB
        lags REF at the TDC. Every cycle of the window must be locked, ready and integer
        (frac_on = 0). SETTLE = 1024 cycles (10.24 us) after ready: the loop's integral path
        settles within ~40 cycles; the rest keeps the window clear of the last ratio step.

Anything missing, garbled, unlocked or never ready raises ColdError: a figure that can't be
made is never a pass.
"""
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "hatch_model"

LONG = ("t_ref_ns", "dt_ps", "e_obs", "fc", "f_dco_hz", "e_c", "cb", "lock", "frac_on", "dco_cycles",
        "ready", "cal_fail", "seq", "ds", "df")
INTS = {"e_obs", "fc", "e_c", "cb", "lock", "frac_on", "ready", "cal_fail", "seq", "ds", "df"}
SEQ = ("IDLE", "BIAS", "BAND", "LOCK1", "STEP", "RAMP", "DCAL", "TRIM", "LOCK2", "FINAL", "RUN", "HOLD")
T_RESET_NS = 0.2           # the model's reset release
CTRL_COLD = 0x2046         # seq_en, nsel (N = 32), dsm_en, dither_en
SEEDS = (333, 245)         # DS, DF as a user writes them at every corner: the lines' tt codes
                           # of the drawn line (the tdc bench's line search at tt, design run at e7b4ba6)
A_CTRL, A_DS, A_DF = 0x00, 0x04, 0x05
SETTLE = 1024              # cycles after ready before the spe window
WINDOW = 4096              # cycles of the spe window
CYCLES = 16000             # the run: room for SETTLE + WINDOW after a ready up to ~10000


class ColdError(ValueError):
    """A run or a figure that can't be made."""


def cold_writes(ds, df):
    """The cold start's bus writes: the seeds DS, DF, then CTRL with seq_en (integer N = 32)."""
    for name, code in (("ds", ds), ("df", df)):
        if not isinstance(code, int) or not 0 <= code <= 511:
            raise ColdError(f"seed {name} = {code!r} is not a code 0..511")
    return [(A_DS, ds), (A_DF, df), (A_CTRL, CTRL_COLD)]


def fit_codes(fit_path):
    """(ds, df) of a fit file: the codes its thresholds hold at."""
    try:
        text = Path(fit_path).read_text()
    except OSError as e:
        raise ColdError(f"can't read the fit {fit_path}: {e}") from None
    found = {}
    for line in text.split("\n"):
        m = re.fullmatch(r"\s*(ds|df)\s*=\s*(\S+)\s*", line.split("#")[0])
        if m:
            if m.group(1) in found:
                raise ColdError(f"{fit_path}: {m.group(1)} given twice")
            try:
                found[m.group(1)] = int(m.group(2), 0)
            except ValueError:
                raise ColdError(f"{fit_path}: {m.group(1)} = {m.group(2)!r} is not a code") from None
    if set(found) != {"ds", "df"}:
        raise ColdError(f"{fit_path}: no ds or df")
    return found["ds"], found["df"]


def read_cold(text):
    """(lsb_ps, [row, ...]) from `hatch_model FIT --cold WRITES --long`; row k is cycle k as a dict of LONG."""
    lsb = None
    rows = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            for part in line[1:].split(","):
                words = part.split()
                if len(words) == 2 and words[0] == "lsb_ps":
                    try:
                        lsb = float(words[1])
                    except ValueError:
                        raise ColdError(f"line {number}: lsb_ps {words[1]!r} is not a number") from None
            continue
        words = line.split()
        try:
            if len(words) != 1 + len(LONG):
                raise ValueError
            k = int(words[0])
            row = {name: (int(w) if name in INTS else float(w)) for name, w in zip(LONG, words[1:])}
        except ValueError:
            raise ColdError(f"line {number} is not a --cold --long cycle: {line!r}") from None
        if k != len(rows) or not all(math.isfinite(v) for v in row.values()):
            raise ColdError(f"line {number}: cycle {k} out of order or not finite")
        rows.append(row)
    if lsb is None or not (lsb > 0):
        raise ColdError("no header with lsb_ps: not the model's output")
    if not rows:
        raise ColdError("the model printed no cycles")
    return lsb, rows


def _state(row):
    s = row["seq"]
    return SEQ[s] if 0 <= s < len(SEQ) else str(s)


def ready_cycle(rows):
    """k_ready: the first cycle whose line has ready = 1; ready must then hold to the end."""
    k = next((i for i, r in enumerate(rows) if r["ready"]), None)
    if k is None:
        last = rows[-1]
        raise ColdError(f"never ready in {len(rows)} cycles: the sequencer ends in {_state(last)}"
                        f"{', cal_fail' if last['cal_fail'] else ''}, cb {last['cb']}, lock {last['lock']}")
    fell = next((i for i in range(k, len(rows)) if not rows[i]["ready"]), None)
    if fell is not None:
        raise ColdError(f"ready in cycle {k} fell again in cycle {fell}")
    return k


def coldstart_us(rows):
    """Time from the reset's release to the REF_CK rise that raised ready, us."""
    k = ready_cycle(rows)
    if k + 1 >= len(rows):
        raise ColdError(f"ready in the run's last cycle {k}: no rise after it in the run")
    return (rows[k + 1]["t_ref_ns"] - T_RESET_NS) / 1000.0


def mean_error_ps(rows, first, count):
    """Mean t_fb - t_ref (ps) over cycles first .. first + count - 1, each locked, ready and integer."""
    if count < 1 or first < 0:
        raise ColdError(f"an error window of {count} cycles from {first}")
    if first + count > len(rows):
        raise ColdError(f"the run ends in cycle {len(rows) - 1}, before the window's end {first + count - 1}")
    for k in range(first, first + count):
        r = rows[k]
        if not (r["lock"] and r["ready"]) or r["frac_on"]:
            raise ColdError(f"cycle {k} in the window: lock {r['lock']}, ready {r['ready']}, frac_on {r['frac_on']}")
    return sum(rows[k]["dt_ps"] for k in range(first, first + count)) / count


def run_cold(fit_path, cycles=CYCLES, writes=None, seed=1, model=MODEL):
    """Run the model's cold start; returns (lsb_ps, rows, cpu_s)."""
    if not Path(model).exists():
        raise ColdError(f"{model} is not built (make model)")
    if not Path(fit_path).exists():
        raise ColdError(f"no fit file {fit_path}")
    if writes is None:
        writes = cold_writes(*fit_codes(fit_path))
    arg = ",".join(f"0x{a:02X}:0x{d:04X}" for a, d in writes)
    cmd = [str(model), str(fit_path), "--cycles", str(int(cycles)), "--seed", str(int(seed)), "--cold", arg, "--long"]
    before = os.times()
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        raise ColdError(f"the model ran past an hour: {' '.join(cmd)}") from None
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if done.returncode != 0:
        raise ColdError(f"the model failed (exit {done.returncode}): {done.stderr.strip()}")
    lsb, rows = read_cold(done.stdout)
    if len(rows) != cycles:
        raise ColdError(f"the model printed {len(rows)} cycles of {cycles}")
    return lsb, rows, cpu


def cold_row(fit_path, model=MODEL, cycles=CYCLES, settle=SETTLE, window=WINDOW, seed=1, writes=None):
    """The rows coldstart_us and spe_ps from one cold-start run, with what they were measured from."""
    lsb, rows, cpu = run_cold(fit_path, cycles, writes, seed, model)
    k = ready_cycle(rows)
    first = k + 1 + settle
    spe = mean_error_ps(rows, first, window)
    last = rows[-1]
    return {
        "coldstart_us": coldstart_us(rows),
        "spe_ps": spe,
        "ready_cycle": k,
        "t_ready_ns": rows[k + 1]["t_ref_ns"],
        "spe_window": (first, first + window - 1),
        "settle_cycles": settle,
        "cb": last["cb"], "ds": last["ds"], "df": last["df"],
        "lsb_ps": lsb,
        "cycles": cycles,
        "model_cpu_s": cpu,
    }
