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


def end_codes(rows):
    """(ds, df, cal_fail) of a cold start's last cycle: the codes the TDC runs at once the delay
    calibration has ended (its result, or the seeds after a failure)."""
    if not rows:
        raise ColdError("the model printed no cycles")
    last = rows[-1]
    for name in ("ds", "df"):
        if not 0 <= last[name] <= 511:
            raise ColdError(f"{name} = {last[name]} in the last cycle is not a code 0..511")
    if not (last["cal_fail"] or _state(last) in ("LOCK2", "FINAL", "RUN")):
        raise ColdError(f"the run ends in {_state(last)} before the delay calibration ended")
    return last["ds"], last["df"], bool(last["cal_fail"])


def cold_row(fit_path, model=MODEL, cycles=CYCLES, settle=SETTLE, window=WINDOW, seed=1, writes=None):
    """The rows coldstart_us and spe_ps from one cold-start run, with what they were measured from."""
    return cold_figures(*run_cold(fit_path, cycles, writes, seed, model), settle=settle, window=window)


def cold_figures(lsb, rows, cpu, settle=SETTLE, window=WINDOW):
    """cold_row's figures from a run of run_cold."""
    cycles = len(rows)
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


# ---- cold starts below 31.5 (the design review, DR-38)
# The model's cold start from the same seeds to a ratio below 31.5, where band search runs at
# N = 31: integer N = 31 and fractional N = 31 + 20/64, CG each ratio's Tdco / 15 ps. Each runs at
# the fit's restart_delay_ps and LOW_STEPS - 1 steps of a DCO period / 8 later (the logic's
# clock-to-restart delay, which restart_delay_ps leaves out). A run is a miss when it never
# becomes ready, or when band search ends off the two bands whose fine-code middle (fc = 128)
# brackets f_ref x 31:
#     x = f_dco_cb + (f_dco_hz - kdco_hz (128 - f_dco_fc) - 31 f_ref_hz) / kcb_hz
#     right bands: floor(x), ceil(x)
# band search's band: cb in the first cycle of LOCK1 (seq = 3).
A_KFRAC, A_CG = 0x07, 0x0B
LOW_RATIOS = (("N = 31", None), ("N = 31 + 20/64", 20))
LOW_STEPS = 4
LOW_CYCLES = 12000
LOCK1 = SEQ.index("LOCK1")
FIT_KEYS = ("f_ref_hz", "f_dco_hz", "f_dco_cb", "f_dco_fc", "kdco_hz", "kcb_hz", "restart_delay_ps")


def fit_values(text):
    """The numbers FIT_KEYS of a fit's text; each must be there once and finite."""
    found = {}
    for line in text.split("\n"):
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line.split("#")[0])
        if m and m.group(1) in FIT_KEYS:
            if m.group(1) in found:
                raise ColdError(f"the fit gives {m.group(1)} twice")
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ColdError(f"the fit's {m.group(1)} = {m.group(2)!r} is not a number") from None
            if not math.isfinite(found[m.group(1)]):
                raise ColdError(f"the fit's {m.group(1)} is not finite")
    missing = [k for k in FIT_KEYS if k not in found]
    if missing:
        raise ColdError(f"the fit has no {', '.join(missing)}")
    if found["kcb_hz"] <= 0 or found["f_ref_hz"] <= 0:
        raise ColdError("the fit's kcb_hz and f_ref_hz must be positive")
    return found


def right_bands(values, n=31):
    """The two bands whose fc = 128 brackets n x f_ref (one when it sits on a band), within 0..31."""
    x = values["f_dco_cb"] + (values["f_dco_hz"] - values["kdco_hz"] * (128 - values["f_dco_fc"])
                              - n * values["f_ref_hz"]) / values["kcb_hz"]
    bands = sorted({min(31, max(0, math.floor(x))), min(31, max(0, math.ceil(x)))})
    return x, bands


def cg_code(ratio, f_ref_hz, lsb_ps=15.0):
    """CG for a ratio: Tdco / 15 ps with 8 fraction bits (0x14D5 at N = 32)."""
    if not (ratio > 0 and f_ref_hz > 0):
        raise ColdError(f"no CG for ratio {ratio!r} at f_ref {f_ref_hz!r}")
    return round(256 * 1e12 / (ratio * f_ref_hz) / lsb_ps)


def low_writes(ds, df, k, f_ref_hz):
    """The cold start's writes to integer N = 31 (k None) or fractional 31 + k/64: seeds, CG,
    KFRAC, then CTRL with seq_en, dsm_en, dither_en (and frac_en), nsel = 0."""
    writes = cold_writes(ds, df)[:2]
    ratio = 31 + (k or 0) / 64
    writes.append((A_CG, cg_code(ratio, f_ref_hz)))
    if k is not None:
        if not 1 <= k <= 63:
            raise ColdError(f"KFRAC {k!r} is not 1..63")
        writes.append((A_KFRAC, k))
    writes.append((A_CTRL, (CTRL_COLD & ~0x40) | (0x20 if k is not None else 0)))
    return writes


def band_searched(rows):
    """cb in the first cycle of LOCK1 (band search's band), or None when LOCK1 never comes."""
    return next((r["cb"] for r in rows if r["seq"] == LOCK1), None)


def low_outcome(rows, bands):
    """(band, ready, miss) of one run: miss when never ready (or ready fell) or off bands."""
    band = band_searched(rows)
    try:
        ready_cycle(rows)
        ready = True
    except ColdError:
        ready = False
    return band, ready, (not ready) or band not in bands


def cold_low_row(fit_path, model=MODEL, steps=LOW_STEPS, cycles=LOW_CYCLES, seed=1, work=None):
    """The cold starts below 31.5 on a fit: one run a ratio and restart delay. Returns a dict with
    the runs (ratio, added delay ps, band, ready, miss), the right bands and the misses."""
    try:
        text = Path(fit_path).read_text()
    except OSError as e:
        raise ColdError(f"can't read the fit {fit_path}: {e}") from None
    values = fit_values(text)
    ds, df = SEEDS
    x, bands = right_bands(values)
    period_ps = 1e12 / (32 * values["f_ref_hz"])
    work = Path(work) if work else Path(fit_path).parent
    runs = []
    for j in range(steps):
        added = j * period_ps / 8
        lines = [re.sub(r"^\s*restart_delay_ps\s*=.*$", f"restart_delay_ps = {values['restart_delay_ps'] + added:.3f}", ln)
                 for ln in text.split("\n")]
        path = work / f"fit_cold_low_{j}.fit"
        path.write_text("\n".join(lines))
        for name, k in LOW_RATIOS:
            writes = low_writes(ds, df, k, values["f_ref_hz"])
            _, rows, _ = run_cold(path, cycles, writes, seed, model)
            band, ready, miss = low_outcome(rows, bands)
            runs.append({"ratio": name, "added_ps": added, "band": band, "ready": ready, "miss": miss,
                         "cal_fail": bool(rows[-1]["cal_fail"]), "state": _state(rows[-1])})
    return {"x": x, "bands": bands, "runs": runs, "misses": sum(r["miss"] for r in runs)}
