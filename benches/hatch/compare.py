"""The model against the transistor loop on a step (second review SR-6, design review DR-28).

For one quantity a cycle (t_fb - t_ref in run A, the DCO frequency in run B):
    change    = mean(x[c] for c in window) - x[first]
    error_pct = 100 (change_model - change_transistors) / change_transistors
first is the first cycle after the step (run A: 6; run B, its step at cycle 2: 3) and the
window cycles 8 to 10. A dead model reads -100 %, one of twice the response +100 %, one of
the wrong sign -200 %. Anything missing, not a number or a transistor loop that did not move
raises CompareError: a comparison that can't be made is never a pass.

Also here: fit_text, the model's fit file from the bench's figures, and read_model and
run_model for the model's output (formats in model/README.md).
"""
import math
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "hatch_model"

RUN_A_FIRST = 6            # run A: 60 ps phase step after cycle 5
RUN_B_FIRST = 3            # run B: 1000 ppm frequency step at cycle 2
WINDOW = (8, 9, 10)

FIT_FIELDS = ("corner", "f_ref_hz", "ref_delay_ps", "refbuf_delay_ps", "div_delay_ps", "fb_offset_ps",
              "f_dco_hz", "f_dco_cb", "f_dco_fc", "kdco_hz", "kcb_hz", "t_dth_ps", "ds", "df", "preload")
FIT_OPTIONAL = ("tau_s_ps", "tau_f_ps", "thresholds_ps", "cmp_offset_ps",
                "dco_pn_1mhz_dbc", "dco_flicker_corner_hz", "ref_jitter_fs", "tdc_noise_ps", "div_jitter_fs",
                "clk_jitter_fs", "line_s_ps", "line_f_ps", "zero_x_ps", "restart_delay_ps", "cmp_memory_ps")
COLUMNS = ("t_ref_ns", "dt_ps", "e_obs", "fc", "f_dco_hz")


class CompareError(ValueError):
    """A comparison or a model run that can't be made."""


def _value(series, cycle, name):
    try:
        v = series[cycle]
    except (KeyError, IndexError, TypeError):
        raise CompareError(f"{name}: no value for cycle {cycle}") from None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise CompareError(f"{name}: cycle {cycle} holds {v!r}, not a finite number")
    return float(v)


def change(series, first, window=WINDOW, name="series"):
    """mean of series over window minus series[first]; series is indexed by cycle (list or dict)."""
    if not window:
        raise CompareError("empty window")
    return sum(_value(series, c, name) for c in window) / len(window) - _value(series, first, name)


def step_error_pct(model, transistors, first, window=WINDOW):
    """100 (change_model - change_transistors) / change_transistors, both changes since `first`."""
    ref = change(transistors, first, window, "transistors")
    if ref == 0:
        raise CompareError(f"the transistor loop did not change between cycle {first} and cycles {window}")
    return 100.0 * (change(model, first, window, "model") - ref) / ref


def fit_text(fields):
    """The model's fit file from {field: value}; lists (thresholds, offsets, preload) as sequences,
    the delay-line tables (line_s_ps, line_f_ps) as sequences of (code, tau_ps) pairs."""
    missing = [f for f in FIT_FIELDS if f not in fields]
    if "thresholds_ps" not in fields:
        missing += [f for f in ("tau_s_ps", "tau_f_ps") if f not in fields]
    if missing:
        raise CompareError(f"fit: fields missing: {', '.join(missing)}")
    unknown = sorted(set(fields) - set(FIT_FIELDS) - set(FIT_OPTIONAL))
    if unknown:
        raise CompareError(f"fit: unknown fields: {', '.join(unknown)}")
    lines = []
    for name, value in fields.items():
        if name == "preload":
            text = " ".join(f"0x{a:02X}:0x{d:04X}" for a, d in value)
        elif name in ("line_s_ps", "line_f_ps"):
            pairs = [(int(c), float(t)) for c, t in value]
            if len(pairs) < 2 or any(not math.isfinite(t) for _, t in pairs):
                raise CompareError(f"fit: {name} needs two (code, tau) pairs or more, finite")
            text = " ".join(f"{c}:{t!r}" for c, t in pairs)
        elif name in ("thresholds_ps", "cmp_offset_ps") or (name == "t_dth_ps" and isinstance(value, (list, tuple))):
            text = " ".join(repr(float(v)) for v in value)
        elif isinstance(value, float):
            if not math.isfinite(value):
                raise CompareError(f"fit: {name} is {value}")
            text = repr(value)
        else:
            text = str(value)
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


def read_model(text):
    """{cycle: {t_ref_ns, dt_ps, e_obs, fc, f_dco_hz}} from the model's output; cycles 0, 1, ... in order."""
    out = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 6:
                raise ValueError
            cycle = int(words[0])
            row = dict(zip(COLUMNS, (float(words[1]), float(words[2]), int(words[3]), int(words[4]),
                                     float(words[5]))))
        except ValueError:
            raise CompareError(f"model output line {number} is not a cycle: {line!r}") from None
        if cycle != len(out) or not all(math.isfinite(v) for v in row.values()):
            raise CompareError(f"model output line {number}: cycle {cycle} out of order or not finite")
        out[cycle] = row
    if not out:
        raise CompareError("the model printed no cycles")
    return out


def run_model(fit_path, cycles=11, phase_step_ps=None, freq_step_ppm=None, step_at=None, model=MODEL,
              start_rise=None):
    """Run the model (built by `make model`) on a fit file; returns read_model's table. start_rise:
    cycle 0 at that REF_CK rise after the reset's release, loop_en written as the decks write it."""
    args = [str(model), str(fit_path), "--cycles", str(cycles)]
    if start_rise is not None:
        args += ["--start-rise", str(int(start_rise))]
    if phase_step_ps is not None:
        args += ["--phase-step", repr(float(phase_step_ps))]
    if freq_step_ppm is not None:
        args += ["--freq-step", repr(float(freq_step_ppm))]
    if step_at is not None:
        args += ["--step-at", repr(float(step_at))]
    if not Path(model).exists():
        raise CompareError(f"{model} is not built (make model)")
    done = subprocess.run(args, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise CompareError(f"the model failed: {done.stderr.strip()}")
    table = read_model(done.stdout)
    if len(table) != cycles:
        raise CompareError(f"the model printed {len(table)} cycles, not {cycles}")
    return table
