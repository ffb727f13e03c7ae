"""saff_regen: the saff's regeneration time constant at one corner, and the rate of unresolved codes.

    python3 tools/saff_regen.py HEADER DIR [RAMP_CK_PS RAMP_D_PS]

HEADER is a corner's model header from a signoff run (build/signoff/<run>/spec/<bench>/<corner>/
header.spice); DIR a scratch folder for the decks; RAMP_CK_PS and RAMP_D_PS the 0-100 % times
of the ck and d edges (159 and 109 ps: the slow and fast taps' 20-80 % times of 95.3 and 65.3 ps
in the tdc bench at tt, over 0.6). Set SPICE_USERINIT_DIR to a signoff run's spice/ folder, or
loading the kit takes minutes.

Decks of 41 saffs (analog/saff.spice, 2 fF on q and qb) each, d lagging ck by spread lags, find
the lag where the decision flips (the saff's systematic offset) by parallel bisection, down to
the simulator's resolution (~1e-3 ps: finer decks no longer agree); a last deck times the
decision, ck at vdd/2 to |sb - rb| = vdd/2, at lags from ten brackets to 3 ps either side of it. The decision time near the flip follows

    t_d(e) = t0 - tau ln(e / 1 ps),     e = |lag - offset|,

fitted by least squares over e <= FIT_MAX_PS (fit_log). A comparator clocked T before the retime
latch closes is unresolved when e < exp((t0 - T) / tau) ps; with the input's density near a
threshold at most 1/LSB per comparator and at most two comparators a code,

    rate = f_REF x 2 x 2 exp((t0 - T) / tau) ps / LSB          (unresolved_rate)
"""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch.common import BenchError  # noqa: E402

N = 41                      # saffs a deck
T_CK = 1e-9                 # ck crosses vdd/2 here
FIT_MAX_PS = 1.0            # fit the log law over e up to this (the linear regime is beyond)
EPS_PS = (1e-4, 3e-4, 1e-3, 3e-3, 1e-2, 3e-2, 0.1, 0.3, 1.0, 3.0)   # those over 10 brackets are used


def fit_log(points):
    """(t0, tau) in s from [(e_ps, t_d_s), ...] with e_ps > 0: least squares of t_d = t0 - tau ln(e_ps).
    Fewer than three distinct e, a value that is not a finite positive e or finite time, or a tau that
    is not positive (the decision does not slow down near the flip) raise BenchError."""
    pts = list(points)
    for e, t in pts:
        if isinstance(e, bool) or isinstance(t, bool) or not isinstance(e, (int, float)) or \
                not isinstance(t, (int, float)) or not math.isfinite(e) or not math.isfinite(t) or e <= 0:
            raise BenchError(f"regeneration fit: unusable point ({e!r}, {t!r})")
    if len({e for e, _ in pts}) < 3:
        raise BenchError(f"regeneration fit: {len(pts)} points, fewer than three distinct lags")
    xs = [math.log(e) for e, _ in pts]
    ys = [t for _, t in pts]
    xm, ym = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sum((x - xm) ** 2 for x in xs)
    tau = -slope
    if not tau > 0:
        raise BenchError(f"regeneration fit: tau {tau:.3g} s is not positive")
    return ym + tau * xm, tau


def unresolved_rate(t0, tau, t_avail, lsb_ps=15.0, f_ref=100e6, per_code=2):
    """Unresolved decisions a second: f_ref x per_code x 2 exp((t0 - t_avail) / tau) ps / lsb_ps
    (times in s). A time constant or LSB that is not positive raises BenchError."""
    if not tau > 0 or not lsb_ps > 0 or not math.isfinite(t0) or not math.isfinite(t_avail):
        raise BenchError(f"unresolved rate: tau {tau!r}, lsb {lsb_ps!r}, t0 {t0!r}, T {t_avail!r}")
    window_ps = math.exp((t0 - t_avail) / tau)
    return f_ref * per_code * 2 * window_ps / lsb_ps


def deck(header, lags_ps, ramp_ck, ramp_d, timed):
    vdd = "{vdd}"
    lines = [f"* saff regeneration", f".include {header}", f".include {ROOT / 'analog' / 'saff.spice'}",
             "Vdd vdd 0 {vdd}", ".option method=trap",
             f"Vck ck 0 pwl(0 0 {T_CK - ramp_ck / 2:.9g} 0 {T_CK + ramp_ck / 2:.9g} {vdd})"]
    for i, lag in enumerate(lags_ps):
        t = T_CK + lag * 1e-12
        lines += [f"Vd{i} d{i} 0 pwl(0 0 {t - ramp_d / 2:.15g} 0 {t + ramp_d / 2:.15g} {vdd})",
                  f"X{i} d{i} ck q{i} qb{i} vdd 0 saff", f"Cq{i} q{i} 0 2f", f"Cb{i} qb{i} 0 2f",
                  f".ic v(q{i})=0 v(qb{i})={vdd}"]
        if timed:
            lines += [f"Bdd{i} dd{i} 0 v=abs(v(x{i}.sb)-v(x{i}.rb))",
                      f".meas tran t{i} when v(dd{i})='vdd/2' rise=1"]
        else:
            lines.append(f".meas tran q{i} find v(q{i}) at={T_CK + 2.5e-9:.6g}")
    saves = " ".join(f"v(dd{i})" for i in range(len(lags_ps))) if timed else "v(ck)"
    lines += [f".tran 1p {T_CK + 3e-9 if timed else T_CK + 2.6e-9:.6g} 0 5p", f".save {saves}", ".end"]
    return "\n".join(lines) + "\n"


def run(path, text, names):
    """Run one deck; {name: value} of its measures `names`, every one checked."""
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", log):
        raise BenchError(f"ngspice on {path} failed")
    return measures_of(log, names, path)


def measures_of(log, names, where="the log"):
    """{name: value} of the measures `names` in an ngspice log; a failed or missing one raises BenchError."""
    if "failed!" in log:
        raise BenchError(f"a measure failed in {where}")
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", log)}
    missing = [n for n in names if n not in vals]
    if missing:
        raise BenchError(f"measures {missing[:4]} missing in {where}")
    return vals


def main(argv):
    if len(argv) not in (3, 5):
        print(__doc__)
        return 1
    header, folder = Path(argv[1]), Path(argv[2])
    ramp_ck, ramp_d = (float(argv[3]) * 1e-12, float(argv[4]) * 1e-12) if len(argv) == 5 else (159e-12, 109e-12)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(re.search(r"\.param vdd=([\d.]+)", header.read_text()).group(1))
    lo, hi = -40.0, 40.0
    for step in range(7):
        lags = [lo + (hi - lo) * k / (N - 1) for k in range(N)]
        got = run(folder / f"bisect{step}.sp", deck(header, lags, ramp_ck, ramp_d, False), [f"q{i}" for i in range(N)])
        ones = [got[f"q{i}"] > vdd / 2 for i in range(N)]     # q = 1: d read as leading
        flips = [k for k in range(N - 1) if ones[k] != ones[k + 1]]
        if len(flips) != 1 and step >= 2:
            break       # below the simulator's resolution (~1e-3 ps): the last bracket stands
        if len(flips) != 1:
            raise BenchError(f"bisection {step}: {len(flips)} flips over {lo:g} to {hi:g} ps")
        lo, hi = lags[flips[0]], lags[flips[0] + 1]
        if hi - lo < 1e-6:
            break
    offset = (lo + hi) / 2
    lags = [offset + s * e for e in EPS_PS if e >= 10 * (hi - lo) for s in (-1, 1)]
    got = run(folder / "timed.sp", deck(header, lags, ramp_ck, ramp_d, True), [f"t{i}" for i in range(len(lags))])
    points = []
    for i, lag in enumerate(lags):
        points.append((abs(lag - offset), got[f"t{i}"] - T_CK))
    for e, t in sorted(points):
        print(f"e = {e:8.1e} ps: t_d = {t * 1e12:7.1f} ps")
    t0, tau = fit_log([(e, t) for e, t in points if e <= FIT_MAX_PS])
    print(f"offset_ps = {offset:.7f}")
    print(f"tau_ps = {tau * 1e12:.2f}")
    print(f"t0_ps = {t0 * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as err:
        print(f"saff_regen: {err}")
        sys.exit(1)
