"""The tdc bench on a mismatch sample: the TDC's INL by separable characterisation (row tdc_inl).

The plan of the design review (DR-15): no sweep of whole conversions, but
1. the calibration: both lines' codes searched on the whole TDC, one transient a step (taps_deck:
   every comparator loading the taps, x = 0, the tap times alone), the sample's own mismatch in
   every step; the last step's tap times are the sample's;
2. the comparators' offsets by bisection of independent edge pairs (bank_deck): the 52 saffs,
   each with its own d and ck edge, ramps as long as the taps' edges, all bisected together, a
   warm-up decision and a few lags a deck (LAGS), four decks to a 0.25 ps bracket;
3. the thresholds composed from 1 and 2 as the nominal bench and the model compose them
   (tdc.thresholds), and the INL of each folding configuration (inl): the largest deviation of a
   threshold from its ideal place, in LSB, worst of the four.

Offset and gain as the calibration leaves them. Gain: the sample's LSB, tauS - tauF from the
least-squares slopes of its last calibration step's tap times (the figure that row tdc_lsb
judges), not 15 ps: the delay calibration sets the mean code width by code density against the
DCO period and the canceller adapts its gain to what is left, so a residual gain is a loop-gain
error, not a bend of the transfer; judged against 15 ps the code's step (up to 0.6 ps a cell,
~9 ps at code 15) would pass for INL. The fold error (4 tauS - 5 tauF), which the calibration
nulls only to its code step, stays in. Offset: one for all four configurations, as the trim's
OFFS is one for the loop's mix of them, placed at the mean of the 128 thresholds' deviations
from k LSB (a least-squares fit with the gain held). The trim reads the mean conversion at zero
input through the dither and the configurations, so it sees the thresholds near code 0 alone;
what it leaves there is the static phase error's (row spe), not a bend of the transfer.
Referred to code 0's own threshold instead, one comparator's mismatch at code 0 (q16, in three
configurations) moved every other code by as much: at ss, sample 2, code 0 lay 18 ps below the
thresholds' mean and the worst code read 1.57 LSB against 1.15 or so from the mean.

Mismatch, as ngspice and the kit draw it (runs at tt with the signoff header's tt_mm section and
.option seed): every kit transistor is a subcircuit whose parameters call AGAUSS, evaluated when
the netlist is expanded, instance after instance in the deck's order, from one generator seeded
by .option seed; an nfet_01v8 or pfet_01v8 instance takes four draws, an nfet_01v8_lvt three.
Two decks with the same header draw the same values for instances in the same place of that
order, and other values once the order differs: the same three transistors listed in reverse
swap their values, and analog/tdc.spice's comparator XC0 drew other values in a deck of 52 lone
saffs than inside the TDC, where the input paths and both lines (1,478 extracted transistors)
come before it. alterparam with reset keeps the draws. So the bench builds every deck of a
sample from one order: tdc_first() copies analog/tdc.spice with its 52 comparators moved to the
head of the subcircuit (the same devices and nets, so the same circuit), each TDC deck's first
instance is that copy, and the offset deck instantiates the 52 saffs first, in map order: the
comparators then draw the same values in both, and the lines the same values in every TDC deck.
Each deck prints delvto of every comparator's input pair, and the bench fails unless the offset
deck's equal the last calibration step's (same_devices). The composed thresholds are thus those
of one circuit, the reordered TDC, and a whole-TDC deck that checks them against real decisions
must be built from the same copy to see the same devices (no such check deck is written yet).
The line-code search of the nominal bench (bare lines, other draws) is not used: one sample's
lines lie up to ~20 % from the nominal delay at one code (the slow line at j = 352 at tt: 77.3 ps
nominal, 74.8 to 93.2 ps in the samples run here), so each sample is calibrated on its own TDC.

The figure holds only where the whole TDC's decisions agree with thresholds composed this way:
row tdc_transfer (the transfer bench) judges that at each corner; a bench reads no other's result.

Checked once against whole conversions (sweep_check, at e7f6d3e, signoff's mismatch sample 1 at
tt, run outside signoff's bench limit): 53 conversions midway between neighbouring composed
thresholds; no common shift fits every decision (they conflict by 12.9 ps), and after the best
one (+4.0 ps) the worst comparator is misplaced by 6.4 ps (0.43 LSB), 22 of 52 by more than 1 ps,
with a trend along the slow line (the decisions' thresholds above the composed ones by ~12 ps at
slow tap 0, ~-4 ps at tap 11, each to the inputs' half-gaps of ~4.5 ps). Composing at each
conversion's own tap times (the taps' move with x, DR-29) left 7.3 ps, each comparator's own
taps' edges in the bisection 6.7 ps. So inl_lsb is not yet held to the decisions.

inl_lsb is printed only when every stage ran; any failure raises BenchError.
"""
import math
import re
import sys
import time
from pathlib import Path

from . import tdc
from .common import BenchError, deck, figure, measures, ngspice, say

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import tdc_map  # noqa: E402

NAME = "tdc_first"                     # the reordered copy's subcircuit
J_TOP = 415                            # a line's DAC step j = 96 r + f runs 0..415 (vdl_line, tdc_cal.sv)
J_UNITS = 431                          # its current: 431 - j units
FIRST_J = {"slow": 352, "fast": 256}   # the first step's codes: the nominal search's range trials 3 and 2
CAL_STEPS = 6                          # calibration steps (whole-TDC transients), at most
TARGETS = {"slow": tdc.TAU_S * 1e12, "fast": tdc.TAU_F * 1e12}
TAPS_STOP = 3e-9                       # the first calibration step stops here (tdc.TAPS_STOP)
NEAR_STOP = 2.4e-9                     # later steps, near the targets: slow tap 11 at ~1.7 ns
LAGS = (11, 3, 3, 3)                   # lags a bank deck (beside its warm-up), each deck splitting the last bracket
WINDOW_PS = 72.0                       # the first bank deck's lags split +-WINDOW_PS: 11 lags, +-60 ps at the ends
WARM_LAG_PS = -100.0                   # the warm-up decision (the first after the operating point is unreliable)
BANK_PERIOD = 4e-9                     # a bank decision each 4 ns: ck and d high 2 ns, low 2 ns
BANK_T0 = 1e-9
BANK_READ = 1e-9                       # q read this long after ck's crossing
BANK_STEP = 200e-12                    # the bank decks' largest step (edges take truncation-error steps)


# ---------------------------------------------------------------- netlist

def tdc_first(text, name=NAME):
    """analog/tdc.spice as subcircuit `name` with its 52 comparators (XC0..XC51, map order) moved to
    the head of the body, every other line kept in its order: the same devices and nets, but the
    52 retiming flops (XR0..XR51, last in the netlist, so no other device's draws move), which
    copy the decisions at REF's fall and load no tap: each gives way to 2 fF on its comparator's
    output (its input) and 1 Mohm on its q port (a DC path). Without them a calibration step takes
    ~30 % less (design run at tt). Each comparator must take d from fast tap n and ck from slow tap
    m of its map entry; a missing, doubled or miswired comparator or flop, or no .subckt tdc /
    .ends, raises BenchError."""
    pairs = tdc_map.comparators()
    lines = text.split("\n")
    starts = [k for k, l in enumerate(lines) if re.match(r"\.subckt\s+tdc\s", l, re.I)]
    ends = [k for k, l in enumerate(lines) if re.match(r"\.ends\b", l, re.I)]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise BenchError("the TDC netlist has no single .subckt tdc ... .ends")
    head = re.sub(r"(?i)^\.subckt\s+tdc\s", f".subckt {name} ", lines[starts[0]])
    comps, flops, body = {}, {}, []
    for line in lines[starts[0] + 1:ends[-1]]:
        f = line.split("$")[0].split()
        if f and re.fullmatch(r"(?i)XC(\d+)", f[0]):
            i = int(f[0][2:])
            if i in comps or i >= len(pairs):
                raise BenchError(f"comparator {f[0]} doubled or beyond the map's {len(pairs)}")
            m, n = pairs[i]
            if len(f) != 8 or f[1] != f"tf{n}" or f[2] != f"ts{m}" or f[-1].lower() != "saff":
                raise BenchError(f"comparator {f[0]} is not saff(d = tf{n}, ck = ts{m}): {line.strip()}")
            comps[i] = line
        elif f and re.fullmatch(r"(?i)XR(\d+)", f[0]):
            i = int(f[0][2:])
            if i in flops or len(f) != 7 or f[1:4] != [f"sq{i}", "rc", f"q{i}"] or f[-1].lower() != "retime":
                raise BenchError(f"retiming flop {f[0]} doubled or not retime(sq{i}, rc, q{i}): {line.strip()}")
            flops[i] = [f"Crt{i} sq{i} vss 2f", f"Rrt{i} q{i} vss 1meg"]
        else:
            body.append(line)
    if sorted(comps) != list(range(len(pairs))) or sorted(flops) != list(range(len(pairs))):
        raise BenchError(f"the TDC netlist has comparators {sorted(comps)} and flops {sorted(flops)}, "
                         f"not 0..{len(pairs) - 1}")
    body += [x for i in range(len(pairs)) for x in flops[i]]
    return "\n".join([head, "* comparators first: the order in which the kit draws their mismatch"]
                     + [comps[i] for i in range(len(pairs))] + body + [f".ends {name}"])


def delvto_lines(prefix):
    """Control lines that print delvto of every comparator's input pair (XM1: d, XM2: ck) as
    dvt{i}_{1,2}; prefix "xt.xc" inside the TDC copy, "xc" in the bank deck."""
    out = []
    for i in range(len(tdc_map.comparators())):
        for k in (1, 2):
            out.append(f"let dvt{i}_{k} = @m.{prefix}{i}.xm{k}.msky130_fd_pr__nfet_01v8[delvto]")
    names = [f"dvt{i}_{k}" for i in range(len(tdc_map.comparators())) for k in (1, 2)]
    out += [f"print {' '.join(names[k:k + 8])}" for k in range(0, len(names), 8)]
    return out, names


def same_devices(a, b, tol=1e-9):
    """Check that two decks' delvto prints (dicts dvt{i}_{k} -> V) hold the same comparators: equal
    keys, each within tol (V). Returns the count; unequal keys, a value that is not a finite
    number or a difference raise BenchError (the decks drew other mismatch for them)."""
    if not a or set(a) != set(b):
        raise BenchError(f"delvto of {len(a)} and {len(b)} devices: not the same comparators")
    for key in sorted(a):
        x, y = a[key], b[key]
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in (x, y)):
            raise BenchError(f"delvto {key}: {x!r} / {y!r}")
        if abs(x - y) > tol:
            raise BenchError(f"{key}: delvto {x:.6g} V in one deck, {y:.6g} V in the other: the decks drew "
                             "other mismatch for the same comparator")
    return len(a)


# ---------------------------------------------------------------- calibration

def j_of(code):
    """A line's DAC step j = 96 r + f of its code 128 r + f (tdc_cal.sv)."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 511:
        raise BenchError(f"code {code!r} is not 0..511")
    return 96 * (code >> 7) + (code & 127)


def code_of(j):
    """The code the logic gives step j (tdc_cal.sv's code_of): the highest range r with 96 r <= j."""
    if isinstance(j, bool) or not isinstance(j, int) or not 0 <= j <= J_TOP:
        raise BenchError(f"DAC step {j!r} is not 0..{J_TOP}")
    r = 3 if j >= 288 else 2 if j >= 192 else 1 if j >= 96 else 0
    return 128 * r + j - 96 * r


def _u(j):
    return 1.0 / (J_UNITS - j)


def _j_at(u):
    """The nearest step j (0..J_TOP) to the DAC's 1 / current u."""
    if not u > 0:
        return 0
    return int(min(J_TOP, max(0, round(J_UNITS - 1.0 / u))))


def shared_guess(p_slow, p_fast, targets=None):
    """The second step's codes from the first step's two points, one a line, (j, tau_ps): a starved
    line's delay goes as a + b / current, tau = a + b u with u = 1 / (431 - j); both lines share the
    cell, so one (a, b) through both points. Returns {"slow": j, "fast": j}; points at one u or a
    delay that falls with j raise BenchError."""
    targets = targets or TARGETS
    (js, ts), (jf, tf) = p_slow, p_fast
    du = _u(js) - _u(jf)
    if du == 0 or (ts - tf) / du <= 0:
        raise BenchError(f"first calibration step: delays {ts:.2f} ps at j = {js} and {tf:.2f} ps at j = {jf} "
                         "do not rise with j")
    b = (ts - tf) / du
    a = ts - b * _u(js)
    return {kind: _j_at((targets[kind] - a) / b) for kind in ("slow", "fast")}


def secant_j(points, target):
    """A line's next step from its measured points [(j, tau_ps), ...]: the secant in u = 1 / (431 - j)
    through the two points nearest the target (by delay), rounded to a step; returns (j, slope in ps
    per unit of u). Fewer than two points, two at one j, or delays that fall with j raise BenchError."""
    pts = sorted(set(points), key=lambda p: abs(p[1] - target))
    if len({p[0] for p in pts}) < 2:
        raise BenchError(f"secant step: points {points} at fewer than two codes")
    (j1, t1), (j2, t2) = pts[0], next(p for p in pts[1:] if p[0] != pts[0][0])
    slope = (t2 - t1) / (_u(j2) - _u(j1))
    if not slope > 0:
        raise BenchError(f"the line's delay does not rise with j ({t1:.2f} ps at {j1}, {t2:.2f} ps at {j2})")
    return _j_at(_u(j1) + (target - t1) / slope), slope


def settled(j, tau, target, slope):
    """True when step j's delay tau lies within half a step of the target (the step being the
    secant's slope times the change of u to the next j): no other step comes nearer."""
    if not slope > 0 or j >= J_TOP:
        return abs(tau - target) <= 0.0
    return abs(tau - target) <= 0.5 * slope * (_u(j + 1) - _u(j))


def best_j(points, target):
    """The measured step nearest the target: (j, tau_ps)."""
    if not points:
        raise BenchError("no calibration points")
    return min(points, key=lambda p: abs(p[1] - target))


def calibrate(corner, tdc_text):
    """The sample's line codes by the calibration's search on its own whole TDC: a taps deck a step
    (first at FIRST_J, then shared_guess, then secant_j on each line) until each line's next step is
    one already measured; then the codes are the measured ones nearest the targets, and the last
    deck must have measured them together (or one more deck does). At most CAL_STEPS decks, else
    BenchError. Returns (ds, df, the last deck's taps dict, [(j_s, j_f, tau_s, tau_f)] a step)."""
    points = {"slow": [], "fast": []}
    steps = []
    js = dict(FIRST_J)
    last = None
    for step in range(CAL_STEPS):
        got = taps_deck(corner, f"inl_cal{step}", code_of(js["slow"]), code_of(js["fast"]), tdc_text,
                        TAPS_STOP if step == 0 else NEAR_STOP)
        tau = {"slow": got["tau_s_ps"], "fast": got["tau_f_ps"]}
        for kind in points:
            points[kind].append((js[kind], tau[kind]))
        steps.append((js["slow"], js["fast"], tau["slow"], tau["fast"]))
        say(f"calibration step {step}: ds = {code_of(js['slow'])} (j {js['slow']}), tauS = {tau['slow']:.3f} ps; "
            f"df = {code_of(js['fast'])} (j {js['fast']}), tauF = {tau['fast']:.3f} ps, in {got['seconds']:.0f} s")
        last = (dict(js), got)
        if step == 0:
            js = shared_guess(points["slow"][0], points["fast"][0])
            for kind in js:           # a second code a line, for the secant: one step toward the target
                if js[kind] == points[kind][0][0]:
                    js[kind] += 1 if tau[kind] < TARGETS[kind] and js[kind] < J_TOP else -1
            continue
        sec = {kind: secant_j(points[kind], TARGETS[kind]) for kind in points}
        nxt = {kind: sec[kind][0] for kind in points}
        if all(settled(js[kind], tau[kind], TARGETS[kind], sec[kind][1]) for kind in points):
            return code_of(js["slow"]), code_of(js["fast"]), got, steps
        done = {kind: any(j == nxt[kind] for j, _ in points[kind]) for kind in points}
        if all(done.values()):
            best = {kind: best_j(points[kind], TARGETS[kind])[0] for kind in points}
            if best == last[0]:
                return code_of(best["slow"]), code_of(best["fast"]), got, steps
            js = best
            continue
        js = nxt
    raise BenchError(f"the calibration search did not settle in {CAL_STEPS} whole-TDC steps: {steps}")


def taps_deck(corner, name, ds, df, tdc_text, stop=TAPS_STOP):
    """One calibration step: the reordered TDC at codes ds, df converting x = 0 (tdc.tdc_deck's
    taps-only deck, KLU), its tap times, the middle taps' 20-80 % edges and the comparators' delvto.
    Returns {ts, tf: [s] * 12, t_start, t_stop (s), tau_s_ps, tau_f_ps, ramp_ck, ramp_d (s, 0-100 %),
    delvto: {dvt..: V}, seconds}."""
    body, names = tdc.tdc_deck(corner, ds, df, (0,), taps_only=True)
    body = re.sub(r"(?m)^(XT .* vdd 0) tdc$", rf"\1 {NAME}", body)
    if f" {NAME}" not in body:
        raise BenchError("the taps deck's TDC instance was not found to replace")
    body = body.replace(tdc.WHOLE_TDC_OPTIONS, tdc.WHOLE_TDC_OPTIONS + "\n.options klu")
    body, hits = re.subn(r"(?m)^\.tran 5p \S+ 0 20p$", f".tran 5p {stop:.6g} 0 20p", body)
    if hits != 1:
        raise BenchError("the taps deck's .tran line was not found")
    dv, dv_names = delvto_lines("xt.xc")
    text = tdc_text + "\n" + body + "\n.control\nrun\n" + "\n".join(dv) + "\n.endc"
    path = deck(corner, name, text)
    t1 = time.time()
    got = measures(ngspice(path, minutes=10), names + dv_names, path)
    ts = [got[f"ts{k}"] for k in range(12)]
    tf = [got[f"tf{k}"] for k in range(12)]
    return {"ts": ts, "tf": tf, "t_start": tdc.T0, "t_stop": tdc.T0,
            "tau_s_ps": tdc.slope(ts) * 1e12, "tau_f_ps": tdc.slope(tf) * 1e12,
            "ramp_ck": (got["ts5_80"] - got["ts5_20"]) / 0.6, "ramp_d": (got["tf5_80"] - got["tf5_20"]) / 0.6,
            "delvto": {k: got[k] for k in dv_names}, "seconds": time.time() - t1}


# ---------------------------------------------------------------- comparator offsets

def first_lags(count, window=WINDOW_PS):
    """The first bank deck's lags: count points splitting -window..+window into count + 1 equal parts."""
    return [-window + 2 * window * (k + 1) / (count + 1) for k in range(count)]


def split(lo, hi, count):
    """count lags splitting the bracket lo..hi (ps) into count + 1 equal parts."""
    if not hi > lo:
        raise BenchError(f"bracket {lo}..{hi} ps is empty")
    return [lo + (hi - lo) * (k + 1) / (count + 1) for k in range(count)]


def narrow(lo, hi, lags, ones):
    """The new bracket (lo, hi) of one comparator from its decisions: ones[k] is True where d lagging
    ck by lags[k] ps was still read as 1 (d leads). lo rises to the largest lag read 1, hi falls to the
    smallest read 0. Decisions not one step from 1 to 0 as the lag grows, or unequal in number to the
    lags, raise BenchError; a bracket left open at an end (every decision alike in the first deck,
    lo or hi infinite) is the caller's to judge."""
    if len(lags) != len(ones) or not lags:
        raise BenchError(f"{len(ones)} decisions for {len(lags)} lags")
    if any(b <= a for a, b in zip(lags, lags[1:])):
        raise BenchError("lags not ascending")
    one = [lag for lag, q in zip(lags, ones) if q]
    zero = [lag for lag, q in zip(lags, ones) if not q]
    if one and zero and max(one) > min(zero):
        raise BenchError(f"decisions not monotonic in the d - ck lag: 1 at {one}, 0 at {zero}")
    return (max(one) if one else lo), (min(zero) if zero else hi)


def bank_deck(corner, name, lags, ramp_ck, ramp_d):
    """The 52 saffs in map order, first in the deck (so they draw what the TDC copy's comparators
    draw), each with its own ck and d sources: ideal ramps of ramp_ck and ramp_d (0-100 %, s), a
    decision every BANK_PERIOD, the first at WARM_LAG_PS (not judged), then comparator i at
    lags[i][k] (ps, d - ck at vdd/2). Returns ([[q read 1] * K] * 52, delvto dict)."""
    n = len(tdc_map.comparators())
    if len(lags) != n or len({len(l) for l in lags}) != 1:
        raise BenchError(f"bank deck: lags for {len(lags)} comparators, not {n} of equal count")
    count = len(lags[0])
    body = ["Vdd vdd 0 {vdd}", tdc.WHOLE_TDC_OPTIONS, ".options klu"]
    body += [f"XC{i} d{i} ck{i} q{i} qb{i} vdd 0 saff" for i in range(n)]
    body += [f"Cq{i} q{i} 0 2f" for i in range(n)]       # the retiming flop's input
    high = BANK_PERIOD / 2
    for i in range(n):
        ck, d = ["0 0"], ["0 0"]
        for c, lag in enumerate([WARM_LAG_PS] + list(lags[i])):
            t = BANK_T0 + c * BANK_PERIOD
            td = t + lag * 1e-12
            ck += [f"{t - ramp_ck / 2:.9g} 0", f"{t + ramp_ck / 2:.9g} {{vdd}}", f"{t + high:.9g} {{vdd}}",
                   f"{t + high + ramp_ck:.9g} 0"]
            d += [f"{td - ramp_d / 2:.9g} 0", f"{td + ramp_d / 2:.9g} {{vdd}}", f"{t + high:.9g} {{vdd}}",
                  f"{t + high + ramp_d:.9g} 0"]
        body.append(f"Vck{i} ck{i} 0 pwl({' '.join(ck)})")
        body.append(f"Vd{i} d{i} 0 pwl({' '.join(d)})")
    names = []
    for c in range(1, count + 1):
        for i in range(n):
            body.append(f".meas tran q{i}_c{c} find v(q{i}) at={BANK_T0 + c * BANK_PERIOD + BANK_READ:.9g}")
            names.append(f"q{i}_c{c}")
    stop = BANK_T0 + count * BANK_PERIOD + BANK_READ + 0.1e-9
    body += [f".tran 5p {stop:.9g} 0 {BANK_STEP:.4g}", ".save " + " ".join(f"v(q{i})" for i in range(n))]
    dv, dv_names = delvto_lines("xc")
    body += [".control", "run"] + dv + [".endc"]
    path = deck(corner, name, "\n".join(body))
    got = measures(ngspice(path, minutes=10), names + dv_names, path)
    ones = [[got[f"q{i}_c{c}"] > corner.vdd / 2 for c in range(1, count + 1)] for i in range(n)]
    return ones, {k: got[k] for k in dv_names}


def offsets(corner, ramp_ck, ramp_d):
    """Each comparator's offset (ps): the lag of d behind ck still read as 1, the middle of its last
    bracket, by LAGS decks of bank_deck. Returns (offsets, brackets [(lo, hi)], delvto of the first
    deck); an offset beyond the first deck's outer lags (+-60 ps) raises BenchError."""
    n = len(tdc_map.comparators())
    lo, hi = [-math.inf] * n, [math.inf] * n
    dv = None
    for step, count in enumerate(LAGS):
        t1 = time.time()
        lags = [first_lags(count) if step == 0 else split(lo[i], hi[i], count) for i in range(n)]
        ones, got_dv = bank_deck(corner, f"inl_bank{step}", lags, ramp_ck, ramp_d)
        if dv is None:
            dv = got_dv
        else:
            same_devices(dv, got_dv)
        for i in range(n):
            try:
                lo[i], hi[i] = narrow(lo[i], hi[i], lags[i], ones[i])
            except BenchError as error:
                raise BenchError(f"comparator q{i} {tdc_map.comparators()[i]}, bank deck {step}: {error}") from None
        if step == 0:
            bad = [i for i in range(n) if math.isinf(lo[i]) or math.isinf(hi[i])]
            if bad:
                raise BenchError(f"comparators {bad}: offset beyond the first deck's lags, +-{max(first_lags(LAGS[0])):.1f} ps "
                                 "(every decision alike)")
        say(f"bank deck {step}: {count} decisions a comparator after a warm-up, brackets now "
            f"{max(h - l for l, h in zip(lo, hi)):.3f} ps wide, in {time.time() - t1:.0f} s")
    return [(a + b) / 2 for a, b in zip(lo, hi)], list(zip(lo, hi)), dv


# ---------------------------------------------------------------- composition and INL

def inl(thr, lsb_ps, table=None):
    """INL of the composed thresholds thr (ps, one a comparator in map order) with gain lsb_ps and
    one offset o for the four configurations, the mean of T - k lsb over their 128 thresholds; a
    code k's threshold in configuration c deviates by T - o - k lsb. Returns {"inl_lsb": worst over the four,
    "by_config": [largest |deviation| / lsb] * 4, "offset_ps": o, "worst": (config, code, comparator),
    "deviations_lsb": {c: [deviation / lsb for codes -16..15]}}. Thresholds not 52 finite numbers or
    an LSB that is not a positive number raise BenchError."""
    table = table or tdc_map.table()
    n = len(tdc_map.comparators())
    if not isinstance(thr, (list, tuple)) or len(thr) != n:
        raise BenchError(f"INL: {len(thr) if isinstance(thr, (list, tuple)) else thr!r} thresholds, not {n}")
    for t in thr:
        if isinstance(t, bool) or not isinstance(t, (int, float)) or not math.isfinite(t):
            raise BenchError(f"INL: threshold {t!r} is not a finite number")
    if isinstance(lsb_ps, bool) or not isinstance(lsb_ps, (int, float)) or not (math.isfinite(lsb_ps) and lsb_ps > 0):
        raise BenchError(f"INL: LSB {lsb_ps!r} ps")
    codes = list(range(tdc_map.T_MIN, tdc_map.T_MAX + 1))
    o = sum(thr[table[c][k]] - code * lsb_ps for c in range(4) for k, code in enumerate(codes)) / (4 * len(codes))
    dev = {c: [(thr[table[c][k]] - o - code * lsb_ps) / lsb_ps for k, code in enumerate(codes)] for c in range(4)}
    by = [max(abs(v) for v in dev[c]) for c in range(4)]
    c = max(range(4), key=lambda c: by[c])
    k = max(range(len(codes)), key=lambda k: abs(dev[c][k]))
    return {"inl_lsb": by[c], "by_config": by, "offset_ps": o, "worst": (c, codes[k], table[c][k]),
            "deviations_lsb": dev}


def compose(taps, offs):
    """The thresholds (ps) of a calibration step's taps (taps_deck's dict) with the comparators'
    offsets offs (ps): tdc.thresholds, as the nominal bench and the model compose them."""
    return tdc.thresholds(taps["ts"], taps["tf"], taps["t_start"], taps["t_stop"], offs)


# ---------------------------------------------------------------- the sample

def sample(corner):
    """Every stage for one mismatch sample; prints inl_lsb and each configuration's, else raises."""
    begin = time.time()
    text = tdc_first(tdc.TDC_NETLIST.read_text())
    ds, df, taps, steps = calibrate(corner, text)
    lsb = taps["tau_s_ps"] - taps["tau_f_ps"]
    say(f"calibrated in {len(steps)} whole-TDC steps: ds = {ds}, df = {df}, tauS = {taps['tau_s_ps']:.3f} ps, "
        f"tauF = {taps['tau_f_ps']:.3f} ps, LSB {lsb:.3f} ps, fold error 4 tauS - 5 tauF = "
        f"{4 * taps['tau_s_ps'] - 5 * taps['tau_f_ps']:+.2f} ps; tap edges (20-80 %) slow "
        f"{taps['ramp_ck'] * 0.6e12:.1f} ps, fast {taps['ramp_d'] * 0.6e12:.1f} ps")
    for kind, key in (("slow", "ts"), ("fast", "tf")):
        t = taps[key]
        say(f"{kind} line, delay of each cell (ps): " + " ".join(f"{(b - a) * 1e12:.1f}" for a, b in zip(t, t[1:])))
    t_cal = time.time() - begin
    offs, brackets, dv = offsets(corner, taps["ramp_ck"], taps["ramp_d"])
    checked = same_devices(taps["delvto"], dv)
    say(f"the offset decks and the last calibration step drew the same {checked} delvto values "
        "(every comparator's input pair)")
    mean = sum(offs) / len(offs)
    sd = math.sqrt(sum((o - mean) ** 2 for o in offs) / (len(offs) - 1))
    say(f"comparator offsets (lag of d behind ck still read 1): mean {mean:.2f} ps, sigma {sd:.2f} ps, "
        f"{min(offs):+.2f} to {max(offs):+.2f} ps; brackets <= {max(h - l for l, h in brackets):.3f} ps")
    say("offsets (ps, q0..q51): " + " ".join(f"{o:.2f}" for o in offs))
    write_offsets(corner.dir / "inl_offsets.txt", offs, corner.seed)
    thr = compose(taps, offs)
    got = inl(thr, lsb)
    c, code, i = got["worst"]
    zero = [thr[tdc_map.table()[k][-tdc_map.T_MIN]] for k in range(4)]
    say(f"gain {lsb:.3f} ps (tauS - tauF), offset {got['offset_ps']:.2f} ps (the thresholds' mean less k LSB; "
        f"code 0's threshold {sum(zero) / 4:.2f} ps over the configurations); worst: configuration {c}, code {code:+d}, "
        f"q{i} {tdc_map.comparators()[i]}, "
        f"{got['deviations_lsb'][c][code - tdc_map.T_MIN]:+.3f} LSB")
    for k in range(4):
        say(f"configuration {k}, deviation by code -16..15 (LSB): "
            + " ".join(f"{v:+.2f}" for v in got["deviations_lsb"][k]))
    for k in range(4):
        figure(f"inl_cfg{k}_lsb", got["by_config"][k])
    figure("inl_lsb", got["inl_lsb"])
    say(f"sample time {time.time() - begin:.0f} s on one core (calibration {t_cal:.0f} s)")
    return {"ds": ds, "df": df, "taps": taps, "offsets": offs, "thresholds": thr, "inl": got, "text": text}


# ---------------------------------------------------------------- the check against whole conversions

SWEEP_ENV = "HATCH_TDC_SWEEP"          # set (to 1): the sample goes on to sweep_check (make tdc-sweep)
SWEEP_DECK = 14                        # conversions a check deck
SWEEP_READ = 3e-9                      # the comparators' outputs read this long after each start edge


def sweep_inputs(thr, lsb_ps):
    """Inputs x (ps) of the check: midway between each pair of neighbouring composed thresholds
    (sorted), and half an LSB outside the lowest and the highest, so that every comparator is
    judged just below and just above its threshold, by the margin of half the gap to its
    neighbours. Thresholds not 52 finite numbers raise BenchError."""
    inl(thr, lsb_ps)                                  # the same checks of its input
    t = sorted(thr)
    return [t[0] - lsb_ps / 2] + [(a + b) / 2 for a, b in zip(t, t[1:])] + [t[-1] + lsb_ps / 2]


def sweep_deck(corner, name, ds, df, xs, tdc_text):
    """Whole conversions of the reordered TDC (tdc_first: comparators first, so the same devices as
    the sample's decks) at codes ds, df, one a REF period at each x (ps), ideal 20 ps edges as
    tdc.tdc_deck, KLU; every comparator's own output (the retiming flops are out) read SWEEP_READ
    after each start edge, with the conversion's tap times; a warm-up conversion at x = 0 first,
    not returned. Returns [(x, [q] * 52, ts, tf)]. It runs past the bench's 30 minutes in signoff
    (~60 conversions): run it as tdc_inl's own check, benches/pll.py tdc with a sample run's
    SIGNOFF_* settings and HATCH_TDC_SWEEP=1."""
    xs = [0.0] + list(xs)            # a warm-up conversion: the first from the operating point is not judged
    body, names = tdc.tdc_deck(corner, ds, df, tuple(xs))
    body = re.sub(r"(?m)^(XT .* vdd 0) tdc$", rf"\1 {NAME}", body)
    body = body.replace(tdc.WHOLE_TDC_OPTIONS, tdc.WHOLE_TDC_OPTIONS + "\n.options klu")
    n = len(tdc_map.comparators())
    for c in range(len(xs)):
        for i in range(n):
            body, hits = re.subn(rf"(?m)^\.meas tran q{i}_c{c} find v\(q{i}\) at=\S+$",
                                 f".meas tran q{i}_c{c} find v(xt.sq{i}) at={tdc.T0 + c * tdc.PERIOD + SWEEP_READ:.6g}", body)
            if hits != 1:
                raise BenchError(f"the check deck's read of q{i} in conversion {c} was not found")
    body = body.replace(".save ", ".save " + " ".join(f"v(xt.sq{i})" for i in range(n)) + " ", 1)
    path = deck(corner, name, tdc_text + "\n" + body)
    t1 = time.time()
    got = measures(ngspice(path, minutes=60), names, path)
    out = []
    for c, x in enumerate(xs):
        tag = "" if c == 0 else f"_c{c}"
        ts = [got[f"ts{k}{tag}"] - c * tdc.PERIOD for k in range(12)]
        tf = [got[f"tf{k}{tag}"] - c * tdc.PERIOD for k in range(12)]
        out.append((x, [got[f"q{i}_c{c}"] > corner.vdd / 2 for i in range(n)], ts, tf))
    say(f"check deck {name}: {len(xs)} conversions (the first a warm-up) in {time.time() - t1:.0f} s")
    return out[1:]


def sweep_check(corner, done):
    """The sample's composed thresholds against its whole TDC's own decisions (sweep_inputs, decks
    of SWEEP_DECK conversions): transfer.decision_shift gives the common shift that fits them best
    and each comparator's misplacement after it; prints sweep_err_lsb (the worst), sweep_shift_ps,
    sweep_window_lsb and the conversions' count."""
    from . import transfer
    thr, lsb = done["thresholds"], done["taps"]["tau_s_ps"] - done["taps"]["tau_f_ps"]
    xs = sweep_inputs(thr, lsb)
    convs = []
    for k in range(0, len(xs), SWEEP_DECK):
        convs += sweep_deck(corner, f"inl_sweep{k // SWEEP_DECK}", done["ds"], done["df"], xs[k:k + SWEEP_DECK],
                            done["text"])
    for x, word, ts, tf in convs:
        say(f"x = {x:+8.2f} ps: tauS {tdc.slope(ts) * 1e12:.2f}, tauF {tdc.slope(tf) * 1e12:.2f} ps, "
            f"q51..q0 = {''.join('1' if q else '0' for q in reversed(word))}")
    fit = transfer.decision_shift([(x, word) for x, word, _, _ in convs], thr)
    pairs = tdc_map.comparators()
    for i in sorted(range(len(thr)), key=lambda i: thr[i]):
        say(f"q{i:2d} {pairs[i]}: composed {thr[i]:+8.2f} ps, read 1 / 0 in {fit['ones'][i]} / {fit['zeros'][i]}, "
            f"misplaced {fit['misplaced_ps'][i]:.2f} ps after the common shift")
    say(f"common shift {fit['shift_ps']:+.2f} ps (decisions agree within a window of {fit['window_ps']:.2f} ps); "
        f"worst q{fit['worst_i']} {fit['worst_ps']:.2f} ps")
    figure("sweep_conversions", len(convs))
    figure("sweep_shift_ps", fit["shift_ps"])
    figure("sweep_window_lsb", fit["window_ps"] / lsb)
    figure("sweep_err_lsb", fit["worst_ps"] / lsb)


def main(corner):
    """The tdc bench on a mismatch sample (tdc.main hands it over when SIGNOFF_SEED is set); with
    HATCH_TDC_SWEEP set, the check against the sample's whole conversions follows."""
    import os
    say(corner.describe())
    done = sample(corner)
    if os.environ.get(SWEEP_ENV):
        sweep_check(corner, done)


def write_offsets(path, offs, seed):
    """The sample's comparator offsets, one a line (ps, q0..q51), under a comment naming the sample."""
    Path(path).write_text(f"# comparator offsets (ps, lag of d behind ck still read 1), q0..q51, mismatch sample {seed}\n"
                          + "\n".join(f"{o:.4f}" for o in offs) + "\n")


def read_offsets(text):
    """Comparator offsets from write_offsets' text: 52 finite numbers, comments (#) and blank lines
    skipped; another count or a word that is not a number raises BenchError."""
    out = []
    for line in text.split("\n"):
        word = line.split("#")[0].strip()
        if not word:
            continue
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"comparator offset {word!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"comparator offset {word!r} is not finite")
        out.append(value)
    if len(out) != len(tdc_map.comparators()):
        raise BenchError(f"{len(out)} comparator offsets, not {len(tdc_map.comparators())}")
    return out
