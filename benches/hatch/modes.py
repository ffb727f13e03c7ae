"""The mode switch on the model: integer N = 32 to fractional N = 31 + 63/64 and back; the
cold start's time to lock.

One run a residue r = 0..63 (`hatch_model FIT --switch 63:IN:OUT --long`): the switch into
fractional mode is requested in cycle IN, the switch back in cycle OUT = IN + HOLD + r, so the
64 runs ask to leave at each of the accumulator's 64 residues (k = 63 steps it by -1 a
cycle); the logic holds the change until the residue is 32/64 (at most 64 cycles).
The figure is the peak phase error after the canceller, the logic's e_c, from the request in
to the end of the run (AFTER cycles past OUT):
    switch_error_ps = max |e_c| LSB / 16
e_c is in LSB/16 of the calibrated LSB, taken as the fit's LSB (the header's lsb_ps). It
holds the TDC's quantisation, so a quiet switch reads about an LSB.

Anything missing, garbled or a run that ends early raises ModeError: a figure that can't be
made is never a pass.
"""
import math
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "hatch_model"

LONG = ("t_ref_ns", "dt_ps", "e_obs", "fc", "f_dco_hz", "e_c", "cb", "lock", "frac_on", "dco_cycles")
INTS = {"e_obs", "fc", "e_c", "cb", "lock", "frac_on"}
SWITCH_K = 63
IN, HOLD, AFTER = 1000, 2000, 1000


class ModeError(ValueError):
    """A run or a figure that can't be made."""


def read_long(text):
    """(lsb_ps, [row, ...]) from `hatch_model FIT --long`; row k is cycle k as a dict of LONG."""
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
                        raise ModeError(f"line {number}: lsb_ps {words[1]!r} is not a number") from None
            continue
        words = line.split()
        try:
            if len(words) != 1 + len(LONG):
                raise ValueError
            k = int(words[0])
            row = {name: (int(w) if name in INTS else float(w)) for name, w in zip(LONG, words[1:])}
        except ValueError:
            raise ModeError(f"line {number} is not a --long cycle: {line!r}") from None
        if k != len(rows) or not all(math.isfinite(v) for v in row.values()):
            raise ModeError(f"line {number}: cycle {k} out of order or not finite")
        rows.append(row)
    if lsb is None or not (lsb > 0):
        raise ModeError("no header with lsb_ps: not the model's --long output")
    if not rows:
        raise ModeError("the model printed no cycles")
    return lsb, rows


def run_long(fit_path, cycles, args=(), seed=1, model=MODEL):
    """Run the model with --long and `args`; returns read_long's (lsb_ps, rows)."""
    if not Path(model).exists():
        raise ModeError(f"{model} is not built (make model)")
    cmd = [str(model), str(fit_path), "--cycles", str(int(cycles)), "--seed", str(int(seed)), "--long", *args]
    done = subprocess.run(cmd, capture_output=True, text=True, timeout=3600)
    if done.returncode != 0:
        raise ModeError(f"the model failed: {done.stderr.strip()}")
    lsb, rows = read_long(done.stdout)
    if len(rows) != cycles:
        raise ModeError(f"the model printed {len(rows)} cycles, not {cycles}")
    return lsb, rows


def peak_error_ps(rows, lsb_ps, first, last):
    """max |e_c| lsb_ps / 16 over cycles first..last (both included): (ps, cycle of the peak)."""
    if not (0 <= first <= last < len(rows)):
        raise ModeError(f"cycles {first}..{last} are not all in a run of {len(rows)}")
    if not (isinstance(lsb_ps, (int, float)) and math.isfinite(lsb_ps) and lsb_ps > 0):
        raise ModeError(f"LSB {lsb_ps!r}")
    worst, at = -1.0, None
    for k in range(first, last + 1):
        e = rows[k].get("e_c") if isinstance(rows[k], dict) else None
        if isinstance(e, bool) or not isinstance(e, int):
            raise ModeError(f"cycle {k}: e_c {e!r} is not a whole number")
        if abs(e) > worst:
            worst, at = abs(e), k
    return worst * lsb_ps / 16, at


def worst_run(per_r):
    """(r, ps, cycle) of the largest peak in {r: (ps, cycle)}."""
    if not per_r:
        raise ModeError("no switch runs")
    best = None
    for r, (ps, at) in per_r.items():
        if not isinstance(ps, (int, float)) or math.isnan(ps):
            raise ModeError(f"residue {r}: peak {ps!r}")
        if best is None or ps > best[1]:
            best = (r, ps, at)
    return best


def switch_row(fit_path, residues=range(64), k=SWITCH_K, first_in=IN, hold=HOLD, after=AFTER, seed=1, model=MODEL):
    """The worst peak error after the canceller over the residues at the request back:
    {switch_error_ps, r, cycle, per_r: {r: (ps, cycle)}, back: {r: cycle frac_on fell},
     f_dco_min_hz, f_dco_max_hz (the DCO's range from the request in to the end, all runs)}."""
    per_r, back = {}, {}
    f_lo, f_hi = math.inf, -math.inf
    for r in residues:
        out = first_in + hold + r
        cycles = out + after
        lsb, rows = run_long(fit_path, cycles, ("--switch", f"{k}:{first_in}:{out}"), seed, model)
        on = [i for i in range(first_in, out) if rows[i]["frac_on"]]
        off = [i for i in range(out, cycles) if not rows[i]["frac_on"]]
        if not on or not off:
            raise ModeError(f"residue {r}: fractional mode {'never began' if not on else 'never ended'}")
        if k == SWITCH_K and off[0] - out > 70:
            raise ModeError(f"residue {r}: the switch back took {off[0] - out} cycles, over 64 and the synchroniser")
        per_r[r] = peak_error_ps(rows, lsb, first_in, cycles - 1)
        back[r] = off[0]
        f = [row["f_dco_hz"] for row in rows[first_in:]]
        f_lo, f_hi = min(f_lo, min(f)), max(f_hi, max(f))
    r, ps, at = worst_run(per_r)
    return {"switch_error_ps": ps, "r": r, "cycle": at, "per_r": per_r, "back": back,
            "f_dco_min_hz": f_lo, "f_dco_max_hz": f_hi}


RESET_RELEASE_NS = 0.2          # the model's reset release (the loop bench's)


def coldstart_us(rows, hold=64):
    """Time from the reset's release to lock, us: the REF_CK rise of the cycle from which the lock
    detector's output stays 1 to the end of the run, which must hold it for `hold` cycles or more.

    A run that never locks, or whose last lock is shorter than `hold`, raises ModeError.
    """
    if not rows:
        raise ModeError("no cycles")
    first = None
    for k, row in enumerate(rows):
        lock = row.get("lock") if isinstance(row, dict) else None
        if lock not in (0, 1) or isinstance(lock, float):
            raise ModeError(f"cycle {k}: lock {lock!r} is not 0 or 1")
        if lock and first is None:
            first = k
        elif not lock:
            first = None
    if first is None:
        raise ModeError("the run ends out of lock")
    if len(rows) - first < hold:
        raise ModeError(f"locked for the last {len(rows) - first} cycles only, not {hold}")
    t = rows[first].get("t_ref_ns")
    if not isinstance(t, (int, float)) or not math.isfinite(t):
        raise ModeError(f"cycle {first}: t_ref_ns {t!r}")
    return (t - RESET_RELEASE_NS) / 1e3
