"""Bench transfer: the whole TDC's decisions with REF from refbuf and FB's real edge.

The model, the spur and the INL figures take thresholds composed at x = 0 from ideal 20 ps edges
(tdc.characterise, as the pll bench calls it: T0_i). This bench holds the whole TDC's own
decisions against them as the loop drives it (the design review, DR-29, DR-39 and DR-40):

1. tdc.characterise(corner, taps_first=True, whole=False): the trimmed line codes, T0_i and the
   saff's offset, from the last taps-only deck.
2. Deck transfer_ref: the reference source and refbuf, the TDC's start input as load, give
   REF_CK's real edge; deck transfer_fb: dco_buf on a 3.2 GHz sine, prescaler45 and counters
   (N = 32, the TDC's stop input on FB) give FB's. Their 20-80 % rise and fall are printed.
3. Deck transfer_decide: the whole TDC (analog/tdc.spice, KLU) with those edges replayed at its
   start and stop ports (B sources), a warm-up conversion and DECISIONS conversions at inputs
   near the T0 of comparators spread over the range, a configuration each in turn, at fractions of
   an LSB apart (decision_inputs). Every conversion decides all 52 comparators; decision_shift
   finds the common shift of T0 that minimises the worst decision misplacement, and
   transfer_err_lsb is that worst misplacement in the corner's LSB; each comparator's is printed.
4. Deck transfer_zero: a warm-up, then for each dither step a real conversion and a cal_zero
   conversion (REF_CK's real edge down both lines); real_zero gives the input at which each step
   reads as its cal_zero conversion, and real_zero_offset_ps, their mean: t_stop - t_start at the
   ports where the trimmed TDC reads zero, the offset the trim can't remove.

Prints each deck's time points and seconds, and the bench's time.
"""
import math
import re
import sys
import time
from pathlib import Path

from . import tdc
from .common import BenchError, Corner, crossings, deck, figure, measures, ngspice, read_table, say
from .divsel import FBD_SWING

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import tdc_map  # noqa: E402

# inputs x = t_stop - t_start (ps) by corner, and the ideal-edge deck's: the thresholds span
# -240..+225 ps, and the ends reach past them so that every comparator's own input is bracketed.
# Four a corner: at trtol = 1 a conversion cost 2.4 times the points (~100 s at tt on a loaded
# machine, with tap buffers then tried: CI's design run at b93492d), and six with the ideal deck
# ran past the bench's time
INPUTS_PS = {"tt": (-270, -90, 90, 270),
             "ss": (-270, -90, 90, 270),
             "ff": (-270, -90, 90, 270)}
IDEAL_PS = (-260, 0, 260)
F_DCO = 3.2e9                  # the FB deck's tank: FB every 32 periods, 10 ns
STEPS = 50                     # the FB deck's steps a DCO period
REF_STEP = 2e-12               # the REF deck's step
REF_TAKE = 2                   # REF_CK's rising edge replayed, from 0 (the deck starts at its operating point)
FB_TAKE = 3                    # FB's rising edge replayed, after dco_buf's bias settling (~11 ns)
REF_FIRST = 2e-9               # REF_CK edges before this are the operating point's settling
EDGE_HALF = 300e-12            # an edge replayed within this of its vdd/2 crossing, flat in between
EDGE_TOL = 2e-3                # and its recorded samples thinned to this (V) of the PWL's chords
T_FIRST = 1e-9                 # first start edge of the whole-TDC decks; one conversion a REF period
# breakpoints about each start and stop crossing of the whole-TDC decks (s from the crossing): the
# replayed edges (B sources) have none of their own; with REF_CK from refbuf's sine in the deck a
# step of up to MAX_STEP across it moved slow tap 0 by up to 18 ps against the start crossing
# (design run at tt); after each breakpoint ngspice starts again at a tenth of the gap
REF_COMB = (-60e-12, -30e-12, 0.0, 30e-12, 60e-12)
FB_COMB = (-100e-12, -50e-12, 0.0, 50e-12, 100e-12)
MAX_STEP = 200e-12             # whole-TDC decks' largest step (the edges take truncation-error steps)
READ_AFTER_FALL = 1e-9         # q read this long after the start input falls
LIMIT_LSB = 0.25               # the row's limit, for the log's comparator table
RANGE_PS = 240                 # decisions judged within the TDC's range (beyond it every code saturates)


# ---------------------------------------------------------------- measures (tests/test_transfer.py)

def _finite(name, values):
    values = list(values)
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"{name}: {v!r} is not a finite number")
    return values


def own_threshold(xs, thr):
    """The threshold of one comparator at its own input: x* with x* = T(x*), T interpolated
    linearly between the measured inputs xs (ps, strictly ascending) and its thresholds thr (ps)
    there. Between two inputs that bracket the fixed point (T - x from >= 0 to <= 0) it is
    T_a + (x* - x_a) (T_b - T_a) / (x_b - x_a). Returns x* (= T(x*)). No bracket, fewer than two
    inputs, unequal lists or a garbled value raise BenchError."""
    xs, thr = _finite("inputs", xs), _finite("thresholds", thr)
    if len(xs) != len(thr) or len(xs) < 2:
        raise BenchError(f"own threshold: {len(xs)} inputs for {len(thr)} thresholds")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise BenchError("own threshold: inputs are not strictly ascending")
    for (xa, ta), (xb, tb) in zip(zip(xs, thr), zip(xs[1:], thr[1:])):
        fa, fb = ta - xa, tb - xb
        if fa >= 0 >= fb:
            if fa == fb:                       # T - x zero over the whole span
                return xa
            return xa + (xb - xa) * fa / (fa - fb)
    raise BenchError(f"own threshold: T(x) - x keeps its sign over {xs[0]:.1f}..{xs[-1]:.1f} ps "
                     f"(T from {thr[0]:.1f} to {thr[-1]:.1f} ps)")


def interpolate(xs, values, x):
    """values (ps) interpolated linearly at x between the measured inputs xs (strictly ascending)
    that bracket it; x outside xs raises BenchError."""
    xs, values = _finite("inputs", xs), _finite("values", values)
    if len(xs) != len(values) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise BenchError("interpolate: inputs unequal in number, fewer than two or not ascending")
    for (xa, va), (xb, vb) in zip(zip(xs, values), zip(xs[1:], values[1:])):
        if xa <= x <= xb:
            return va + (vb - va) * (x - xa) / (xb - xa)
    raise BenchError(f"interpolate: {x:.2f} ps outside {xs[0]:.2f}..{xs[-1]:.2f} ps")


def own_thresholds(conversions):
    """Each comparator's threshold at its own input (own_threshold) from conversions
    [(x_ps, [T_i at that input] * 52), ...] in any order; two conversions at one input raise."""
    conv = sorted(conversions, key=lambda c: c[0])
    xs = [c[0] for c in conv]
    if len({len(c[1]) for c in conv}) != 1:
        raise BenchError("own thresholds: conversions with unequal comparator counts")
    return [own_threshold(xs, [c[1][i] for c in conv]) for i in range(len(conv[0][1]))]


def worst_error(got, ref, lsb_ps):
    """(largest |got_i - ref_i| / lsb_ps, its index i) over the comparators."""
    got, ref = _finite("thresholds", got), _finite("reference thresholds", ref)
    if len(got) != len(ref) or not got:
        raise BenchError(f"worst error: {len(got)} thresholds against {len(ref)}")
    if not (isinstance(lsb_ps, (int, float)) and math.isfinite(lsb_ps) and lsb_ps > 0):
        raise BenchError(f"worst error: LSB {lsb_ps!r} ps")
    i = max(range(len(got)), key=lambda k: abs(got[k] - ref[k]))
    return abs(got[i] - ref[i]) / lsb_ps, i


def decode(word, config, table=None):
    """rtl/tdc_decode.sv's code: p = ones among configuration `config`'s 32 comparators (table
    from tools/tdc_map.py), code = 15 - p, p = 32 read as -16."""
    table = table or tdc_map.table()
    if config not in table:
        raise BenchError(f"configuration {config!r} is not one of 0..3")
    if len(word) != len(tdc_map.comparators()) or any(q not in (0, 1, True, False) for q in word):
        raise BenchError(f"a word of {len(word)} bits that are not all 0 or 1")
    p = sum(1 for i in table[config] if word[i])
    return tdc_map.T_MIN if p == 32 else tdc_map.T_MAX - p


def predicted_word(x_ps, thr):
    """q_i = 1 while x < T_i."""
    return [x_ps < t for t in _finite("thresholds", thr)]


def code_errors(conversions, thr_ref=None):
    """[(conversion index, configuration, code read, code predicted)] where the decoded word of a
    conversion (x_ps, word, thresholds at that input) differs from the code that thr_ref (or, when
    None, the conversion's own thresholds) predicts at x, in each of the four configurations."""
    table = tdc_map.table()
    out = []
    for k, (x, word, thr) in enumerate(conversions):
        pred = predicted_word(x, thr if thr_ref is None else thr_ref)
        for c in range(4):
            got, want = decode(word, c, table), decode(pred, c, table)
            if got != want:
                out.append((k, c, got, want))
    return out


def offset_window(conversions, thr_ref=None, x_limit=RANGE_PS):
    """The common shift s (ps) of the thresholds that every decision agrees with: q_i = 1 at input
    x needs x < T_i + s (s > x - T_i), q_i = 0 needs s < x - T_i. conversions [(x_ps, word,
    thresholds at that input), ...]; thr_ref (one list for all) in place of each conversion's own.
    Conversions beyond +-x_limit are left out. Returns (lo, hi, the comparator that sets lo, the one
    that sets hi); lo > hi means that no common shift fits every decision. No conversion within
    the limit raises BenchError."""
    lo, hi, i_lo, i_hi = -math.inf, math.inf, None, None
    judged = 0
    for x, word, thr in conversions:
        x = _finite("input", [x])[0]
        ref = _finite("thresholds", thr if thr_ref is None else thr_ref)
        if len(word) != len(ref):
            raise BenchError(f"offset window: {len(word)} decisions for {len(ref)} thresholds")
        if abs(x) > x_limit:
            continue
        judged += 1
        for i, (q, t) in enumerate(zip(word, ref)):
            if q and x - t > lo:
                lo, i_lo = x - t, i
            elif not q and x - t < hi:
                hi, i_hi = x - t, i
    if not judged:
        raise BenchError(f"offset window: no conversion within +-{x_limit} ps")
    return lo, hi, i_lo, i_hi


def edge_window(t, v, level, center, half):
    """The samples (t, v) within half of center, for replaying one edge; fewer than four raise."""
    pts = [(a, b) for a, b in zip(t, v) if abs(a - center) <= half]
    if len(pts) < 4:
        raise BenchError(f"edge at {center * 1e9:.4f} ns: {len(pts)} samples within {half * 1e12:.0f} ps")
    if not (pts[0][1] < level < pts[-1][1] or pts[0][1] > level > pts[-1][1]):
        raise BenchError(f"edge at {center * 1e9:.4f} ns does not cross {level:.3f} V within its window")
    return pts


def decimate(pts, tol):
    """The fewest samples of pts [(t, v), ...] (first and last kept) whose chords pass within tol
    (V) of every sample dropped: a PWL of FB's edge without a breakpoint at every recorded step."""
    if len(pts) < 2 or not tol > 0:
        raise BenchError(f"decimate: {len(pts)} samples, tolerance {tol!r}")
    keep, i = [pts[0]], 0
    while i < len(pts) - 1:
        j = i + 1
        while j + 1 < len(pts):
            (ta, va), (tb, vb) = pts[i], pts[j + 1]
            if any(abs(va + (vb - va) * (t - ta) / (tb - ta) - v) > tol for t, v in pts[i + 1:j + 1]):
                break
            j += 1
        keep.append(pts[j])
        i = j
    return keep


def replay_pwl(rise, fall, t_rise, t_fall, places):
    """PWL points of FB's recorded edges replayed: rise and fall are (t, v) windows about the
    recorded crossings t_rise and t_fall; each place puts the rising crossing at that time with
    the fall following as recorded. Points must come out strictly ascending (edges overlap: raise)."""
    pts = [(0.0, rise[0][1])]
    for p in places:
        shift = p - t_rise
        pts += [(a + shift, b) for a, b in rise] + [(a + shift, b) for a, b in fall]
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise BenchError("replayed FB edges overlap: inputs too close for FB's high time")
    return pts


def comb(times):
    """Lines of a source that holds 0 V with a corner at each time (s): ngspice takes a time point
    at every corner and a small step after it, so an edge with no breakpoints of its own is
    stepped as the ideal decks' PWL edges are."""
    times = sorted({round(t * 1e15) for t in times})
    if not times or times[0] <= 0:
        raise BenchError("breakpoint comb: a time at or before t = 0")
    return ["Vcomb comb 0 pwl(0 0 " + " ".join(f"{t * 1e-15:.9g} 0" for t in times) + ")", "Rcomb comb 0 1meg"]


def b_pwl(name, node, pts):
    """A B source that follows the points [(t, v), ...] (pwl of time): no breakpoint at each point."""
    body = [f"B{name} {node} 0 V = pwl(time"]
    body += [f"+ , {a:.7g}, {b:.5g}" for a, b in pts]
    body.append("+ )")
    return body


def acct_steps(log):
    """(time points, accepted steps' Newton iterations) of a transient from ngspice's acct summary;
    a log without them raises BenchError."""
    pts = re.search(r"(?im)^\s*Transient timepoints\s*=?\s*(\d+)", log)
    its = re.search(r"(?im)^\s*Transient iterations\s*=?\s*(\d+)", log)
    if not pts or not its:
        raise BenchError("ngspice's log holds no transient time points (acct)")
    return int(pts.group(1)), int(its.group(1))


def edge_20_80(t, v, vdd, center, rising=True, half=EDGE_HALF):
    """The 20-80 % time (s) of the edge of a recorded 0/vdd signal (t, v) that crosses vdd/2 at
    center: from its last crossing of the first level before center to its first crossing of the
    second after it, within half of center. Fewer samples or no crossing raise BenchError."""
    pts = edge_window(t, v, vdd / 2, center, half)
    ts, vs = [a for a, _ in pts], [b for _, b in pts]
    lo, hi = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    first = [x for x in crossings(ts, vs, lo, rising) if x <= center]
    second = [x for x in crossings(ts, vs, hi, rising) if x >= center]
    if not first or not second:
        raise BenchError(f"edge at {center * 1e9:.4f} ns: no 20-80 % crossings within {half * 1e12:.0f} ps")
    return second[0] - first[-1]


def decision_inputs(thr0, lsb_ps, count, table=None):
    """count inputs x (ps) placed near the x = 0 thresholds of comparators spread over the range:
    input k sits at the threshold that configuration k mod 4 uses for code -15 + 30 k / (count - 1)
    (rounded), plus (k / count - 1/2) LSB, so that the inputs less the thresholds of all 52
    comparators fall on a grid finer than an LSB and every configuration's comparators are met."""
    thr0 = _finite("thresholds", thr0)
    table = table or tdc_map.table()
    if len(thr0) != len(tdc_map.comparators()) or not count >= 2:
        raise BenchError(f"decision inputs: {len(thr0)} thresholds, {count} inputs")
    out = []
    for k in range(count):
        code = round(-15 + 30 * k / (count - 1))
        out.append(thr0[table[k % 4][code - tdc_map.T_MIN]] + (k / count - 0.5) * lsb_ps)
    return out


def decision_shift(decisions, thr0):
    """The common shift s (ps) of the x = 0 thresholds thr0 that minimises the worst decision
    misplacement, and each comparator's misplacement after it. decisions [(x_ps, word), ...]: q_i = 1
    at input x says x < T0_i + s, q_i = 0 says x >= T0_i + s. A decision's misplacement is how far s
    would have to move for it to agree: q = 1: max(0, x - T0_i - s); q = 0: max(0, s - (x - T0_i)).
    With L the largest x - T0_i read 1 and H the smallest read 0, the worst misplacement
    max(L - s, s - H, 0) is least at s = (L + H) / 2: zero when L <= H (every decision agrees
    within the window L..H, whose width sizes s), else (L - H) / 2.
    Returns {shift_ps, lo_ps (L), hi_ps (H), window_ps (H - L), worst_ps, worst_i,
    misplaced_ps [52], lo_i, hi_i (comparators that set L and H), ones [52], zeros [52]}.
    No decision read 1 or none read 0, unequal words or garbled values raise BenchError."""
    thr0 = _finite("thresholds", thr0)
    if not decisions:
        raise BenchError("decision shift: no conversions")
    lo = hi = None
    for x, word in decisions:
        x = _finite("input", [x])[0]
        if len(word) != len(thr0) or any(q not in (0, 1, True, False) for q in word):
            raise BenchError(f"decision shift: a word of {len(word)} decisions for {len(thr0)} thresholds")
        for i, (q, t) in enumerate(zip(word, thr0)):
            d = x - t
            if q and (lo is None or d > lo[0]):
                lo = (d, i)
            if not q and (hi is None or d < hi[0]):
                hi = (d, i)
    if lo is None or hi is None:
        raise BenchError("decision shift: every decision alike (all 1 or all 0): no shift can be sized")
    s = (lo[0] + hi[0]) / 2
    mis = [0.0] * len(thr0)
    ones, zeros = [0] * len(thr0), [0] * len(thr0)
    for x, word in decisions:
        for i, (q, t) in enumerate(zip(word, thr0)):
            m = max(0.0, x - t - s) if q else max(0.0, s - (x - t))
            mis[i] = max(mis[i], m)
            ones[i] += bool(q)
            zeros[i] += not q
    worst = max(range(len(mis)), key=lambda k: mis[k])
    return {"shift_ps": s, "lo_ps": lo[0], "hi_ps": hi[0], "window_ps": hi[0] - lo[0], "worst_ps": mis[worst],
            "worst_i": worst, "misplaced_ps": mis, "lo_i": lo[1], "hi_i": hi[1], "ones": ones, "zeros": zeros}


def real_zero(pairs_by_step):
    """The real-edge zero of the trimmed TDC: {step: zero_input_offset's dict} for each dither step
    from its pair (real conversion, cal_zero conversion), each a dict of tap times "ts", "tf" (s),
    "t_start" (s) and "x_ps" (the real conversion's input at the ports). The input at which step d
    reads as its cal_zero conversion reads is z_d (tdc.zero_input_offset); the trim takes the mean
    of the four cal_zero readings, so the trimmed TDC reads zero, over the dither's cycle, at the
    mean of z_d. Returns (mean z_d, {step: dict}); steps not 0..3 each once raise BenchError."""
    if sorted(pairs_by_step) != [0, 1, 2, 3]:
        raise BenchError(f"real-edge zero: dither steps {sorted(pairs_by_step)}, not 0..3")
    out = {}
    for d, (real, cal) in sorted(pairs_by_step.items()):
        rel = lambda c, line: [(t - c["t_start"]) * 1e12 for t in c[line]]
        out[d] = tdc.zero_input_offset(rel(real, "tf"), rel(cal, "tf"), rel(real, "ts"), rel(cal, "ts"), real["x_ps"])
    return sum(z["zero_x_ps"] for z in out.values()) / 4, out


# ---------------------------------------------------------------- decks

def _run(corner, name, lines, columns, minutes=10):
    """Run a small deck that writes its columns with wrdata; (time, [column, ...])."""
    lines = lines + [".options acct", ".control", "set wr_singlescale", "run",
                     f"wrdata {name}.txt {' '.join(columns)}", "rusage traniter tranpoints", ".endc"]
    path = deck(corner, name, "\n".join(lines))
    t1 = time.time()
    log = ngspice(path, minutes=minutes)
    cols = read_table(corner.dir / f"{name}.txt")
    if len(cols) != len(columns) + 1:
        raise BenchError(f"{name}.txt has {len(cols)} columns, not {len(columns) + 1}")
    say(f"deck {name}: {acct_steps(log)[0]} time points in {time.time() - t1:.0f} s")
    return cols[0], cols[1:]


def recorded_edge(name, t, v, vdd, take, after=0.0):
    """(rise window, fall window, t_rise, t_fall) of rising edge `take` (from 0, crossings after
    `after`) of a recorded 0/vdd signal and the fall that follows it, each window thinned (decimate)."""
    up = [x for x in crossings(t, v, vdd / 2) if x > after]
    if len(up) <= take:
        raise BenchError(f"{name}: {len(up)} rising edges, edge {take} asked for")
    r = up[take]
    down = [x for x in crossings(t, v, vdd / 2, rising=False) if x > r + EDGE_HALF]
    if not down or down[0] + EDGE_HALF > t[-1]:
        raise BenchError(f"{name}: no fall within the deck after rising edge {take}")
    f = down[0]
    rise, fall = (decimate(edge_window(t, v, vdd / 2, e, EDGE_HALF), EDGE_TOL) for e in (r, f))
    recorded_edge.edges[name] = (edge_20_80(t, v, vdd, r), edge_20_80(t, v, vdd, f, rising=False))
    say(f"{name} at the TDC's input: rise {recorded_edge.edges[name][0] * 1e12:.1f} ps, fall "
        f"{recorded_edge.edges[name][1] * 1e12:.1f} ps (20-80 %)")
    say(f"{name}: rising edge {take} at {r * 1e9:.4f} ns replayed ({len(rise)} and {len(fall)} PWL points), "
        f"high {(f - r) * 1e9:.3f} ns" + (f", after a cycle of {(r - up[take - 1]) * 1e9:.4f} ns" if take else ""))
    return rise, fall, r, f


recorded_edge.edges = {}


def ref_deck(corner):
    """REF_CK's real edges from deck transfer_ref: the reference source (tdc.ref_source) and refbuf
    from their operating point, the TDC's start input as load, REF_STEP steps (recorded_edge)."""
    stop = (REF_TAKE + 1.8) * tdc.PERIOD              # REF_CK rises ~1 ns after the sine falls through zero
    lines = ["Vdd vdd 0 {vdd}", ".option method=trap", "* reference source and buffer, the TDC's start input as load"]
    lines += tdc.ref_source("ref", "pad", 0.0) + ["Xrb pad ref_ck vdd 0 refbuf"] + tdc.input_load("start", "ref_ck")
    lines += [f".tran {REF_STEP:.4g} {stop:.5g} 0 {REF_STEP:.4g}"]
    t, (ref,) = _run(corner, "transfer_ref", lines, ["v(ref_ck)"])
    return recorded_edge("REF_CK", t, ref, corner.vdd, REF_TAKE, REF_FIRST)


def fb_deck(corner):
    """FB's real edges from deck transfer_fb: dco_buf on a 3.2 GHz sine of the tank's swing,
    prescaler45 and counters at N = 32, the TDC's stop input on FB (as divsel's FB-delay deck)
    (recorded_edge)."""
    vdd = corner.vdd
    cm = 0.42 * vdd                                  # the loop deck's tank starts at 0.42 vdd
    stop = (FB_TAKE + 1.9) * tdc.PERIOD               # FB first rises 3.8 ns in at tt, 8.3 at ss
    step = 1 / (STEPS * F_DCO)
    lines = ["Vdd vdd 0 {vdd}", ".option method=trap",
             "* the tank as an ideal sine, dco_buf, the dividers at N = 32, the TDC's stop input on FB",
             f"bp p 0 V = {{ {cm:.4f} + {FBD_SWING}*sin(2*pi*{F_DCO:.6g}*time) }}",
             f"bn n 0 V = {{ {cm:.4f} - {FBD_SWING}*sin(2*pi*{F_DCO:.6g}*time) }}",
             "Xbuf p n ckd ckh vdd 0 dco_buf", "Cckh ckh 0 20f", "Vds ds 0 {vdd}", "Vrs rs 0 0",
             "Xps ckd mc rs o vdd 0 prescaler45", "Xcn o ds rs fb mc g0 g1 vdd 0 counters"]
    lines += tdc.input_load("stop", "fb") + [f".tran {step:.4g} {stop:.5g} 0 {step:.4g}"]
    t, (fb,) = _run(corner, "transfer_fb", lines, ["v(fb)"])
    return recorded_edge("FB", t, fb, vdd, FB_TAKE)


def control_sources(planned, modes):
    """PWL sources of cal_zero, dth0 and dth1 (SPICE lines): conversion c takes modes[c] = (dither
    step 0..3, cal_zero), each set 2 ns before its start edge (both inputs low then)."""
    if len(planned) != len(modes) or any(d not in (0, 1, 2, 3) or cal not in (0, 1) for d, cal in modes):
        raise BenchError(f"conversion modes {modes!r} for {len(planned)} conversions")
    lines = []
    for name, bit in (("cal_zero", lambda d, cal: cal), ("dth0", lambda d, cal: d & 1), ("dth1", lambda d, cal: d >> 1)):
        level = bit(*modes[0])
        pts = [f"0 {'{vdd}' if level else 0}"]
        for t, m in zip(planned[1:], modes[1:]):
            new = bit(*m)
            if new != level:
                t0 = t - 2e-9
                pts += [f"{t0:.6g} {'{vdd}' if level else 0}", f"{t0 + 100e-12:.6g} {'{vdd}' if new else 0}"]
                level = new
        lines.append(f"V{name} {name} 0 pwl({' '.join(pts)})")
    return lines


def conversion_deck(corner, name, ds, df, sources, planned, fall_after, modes=None):
    """The whole TDC at codes ds, df, its start and stop inputs driven by `sources` (SPICE lines
    on nodes start and stop), KLU. planned: the start edges' times (s), one conversion each; modes:
    (dither step, cal_zero) of each conversion (control_sources; default step 0, cal_zero low);
    every measure of conversion c looks from 0.5 ns before planned[c]: the ports' and every tap's
    rising crossing at vdd/2, the middle taps' 20-80 % edge, and the word READ_AFTER_FALL after
    the start input falls (fall_after after its rise). Returns a dict a conversion."""
    pairs = tdc_map.comparators()
    modes = modes or [(0, 0)] * len(planned)
    body = ["Vdd vdd 0 {vdd}", tdc.WHOLE_TDC_OPTIONS, ".options klu", ".options acct", *sources,
            *control_sources(planned, modes)]
    body += tdc.code_sources("ds", "ds", ds) + tdc.code_sources("df", "df", df)
    qs = " ".join(f"q{i}" for i in range(len(pairs)))
    body.append(f"XT start stop cal_zero dth0 dth1 {' '.join(f'ds{k}' for k in range(9))} "
                f"{' '.join(f'df{k}' for k in range(9))} {qs} vdd 0 tdc")
    body += [f"Cq{i} q{i} 0 2f" for i in range(len(pairs))]      # a logic input each
    names = []
    for c, t in enumerate(planned):
        td = f"td={t - 0.5e-9:.6g}"
        for node, nm in (("start", "st"), ("stop", "sp")):
            body.append(f".meas tran {nm}_c{c} when v({node})='vdd/2' rise=1 {td}")
            names.append(f"{nm}_c{c}")
        for line in "sf":
            for k in range(12):
                body.append(f".meas tran t{line}{k}_c{c} when v(xt.t{line}{k})='vdd/2' rise=1 {td}")
                names.append(f"t{line}{k}_c{c}")
            for tap in (0, 5):
                for lvl in (20, 80):
                    body.append(f".meas tran t{line}{tap}_{lvl}_c{c} when v(xt.t{line}{tap})='vdd*{lvl / 100:g}' "
                                f"rise=1 {td}")
                    names.append(f"t{line}{tap}_{lvl}_c{c}")
        for i in range(len(pairs)):
            body.append(f".meas tran q{i}_c{c} find v(q{i}) at={t + fall_after + READ_AFTER_FALL:.6g}")
            names.append(f"q{i}_c{c}")
    body.append(f".tran 5p {planned[-1] + fall_after + READ_AFTER_FALL + 0.2e-9:.6g} 0 {MAX_STEP:.6g}")
    body.append(".save " + " ".join(["v(start)", "v(stop)"] + [f"v(q{i})" for i in range(len(pairs))] +
                                    [f"v(xt.t{line}{k})" for line in "sf" for k in range(12)]))
    path = deck(corner, name, "\n".join(body), includes=["tdc"])
    t1 = time.time()
    log = ngspice(path, minutes=20)
    got = measures(log, names, path)
    points, iters = acct_steps(log)
    say(f"deck {name}: {len(planned)} conversions, {points} time points, {iters} iterations, "
        f"in {time.time() - t1:.0f} s ({(time.time() - t1) / len(planned):.0f} s a conversion)")
    out = []
    for c in range(len(planned)):
        ts = [got[f"ts{k}_c{c}"] for k in range(12)]
        tf = [got[f"tf{k}_c{c}"] for k in range(12)]
        edge = lambda line, tap: got[f"t{line}{tap}_80_c{c}"] - got[f"t{line}{tap}_20_c{c}"]
        out.append({"t_start": got[f"st_c{c}"], "t_stop": got[f"sp_c{c}"], "mode": modes[c],
                    "x_ps": (got[f"sp_c{c}"] - got[f"st_c{c}"]) * 1e12, "ts": ts, "tf": tf,
                    "ramp_ck": edge("s", 5) / 0.6, "ramp_d": edge("f", 5) / 0.6,
                    "edge_ts0": edge("s", 0), "edge_tf0": edge("f", 0),
                    "word": [got[f"q{i}_c{c}"] > corner.vdd / 2 for i in range(len(pairs))]})
    return out


def ideal_sources(starts, xs):
    """Ideal 20 ps edges (as tdc.tdc_deck's): start at each of starts (s), stop x (ps) later, high
    half a REF period."""
    start, stop = ["0 0"], ["0 0"]
    high = tdc.PERIOD / 2
    for t, x in zip(starts, xs):
        for wave, e in ((start, t), (stop, t + x * 1e-12)):
            wave += [f"{e:.6g} 0", f"{e + 20e-12:.6g} {{vdd}}", f"{e + high:.6g} {{vdd}}", f"{e + high + 20e-12:.6g} 0"]
    return [f"Vstart start 0 pwl({' '.join(start)})", f"Vstop stop 0 pwl({' '.join(stop)})"]


# ---------------------------------------------------------------- the bench

DECISIONS = 10                 # decision conversions a corner (deck transfer_decide, after a warm-up)
WARM_X_PS = 0.0                # the warm-up conversion's input: the first from the operating point is not judged
ZERO_X_PS = 0.0                # the real conversions' input in the zero deck


def real_sources(edges, starts, xs):
    """B sources replaying REF_CK's edge at each start (s) and FB's x (ps) later, with their comb."""
    (ref_rise, ref_fall, ref_r, ref_f), (fb_rise, fb_fall, fb_r, fb_f) = edges
    stops = [t + x * 1e-12 for t, x in zip(starts, xs)]
    return b_pwl("start", "start", replay_pwl(ref_rise, ref_fall, ref_r, ref_f, starts)) + \
        b_pwl("stop", "stop", replay_pwl(fb_rise, fb_fall, fb_r, fb_f, stops)) + \
        comb([t + o for t in starts for o in REF_COMB] + [t + o for t in stops for o in FB_COMB])


def zero_deck(corner, ds, df, edges):
    """Deck transfer_zero: a warm-up, then for each dither step d a real conversion at ZERO_X_PS and a
    cal_zero conversion (REF_CK's real edge on both lines, FB still arriving ZERO_X_PS after it);
    returns (mean z_d, {d: zero_input_offset dict}, the deck's conversions) (real_zero)."""
    modes = [(0, 0)] + [m for d in range(4) for m in ((d, 0), (d, 1))]
    starts = [T_FIRST + c * tdc.PERIOD for c in range(len(modes))]
    convs = conversion_deck(corner, "transfer_zero", ds, df, real_sources(edges, starts, [ZERO_X_PS] * len(modes)),
                            starts, edges[0][3] - edges[0][2], modes)
    mean, by_step = real_zero({d: (convs[1 + 2 * d], convs[2 + 2 * d]) for d in range(4)})
    for d, z in by_step.items():
        say(f"real edges, dither step {d}: the cal_zero conversion reads as a real conversion at "
            f"{z['zero_x_ps']:+.2f} ps (fast taps {z['fast_shift_ps']:+.2f} ps, spread {z['spread_ps']:.2f}, "
            f"slow taps {z['slow_shift_ps']:+.2f} ps)")
    return mean, by_step, convs


def main():
    corner = Corner()
    say(corner.describe())
    begin = time.time()
    pairs = tdc_map.comparators()
    fit = tdc.characterise(corner, taps_first=True, whole=False)
    ds, df, lsb, delta = fit["ds"], fit["df"], fit["lsb_ps"], fit["saff_offset_ps"]
    thr0 = fit["thresholds_ps"]
    say(f"x = 0, ideal edges (tdc.characterise): LSB {lsb:.3f} ps, saff offset {delta:.1f} ps, "
        f"in {time.time() - begin:.0f} s")
    t1 = time.time()
    edges = (ref_deck(corner), fb_deck(corner))
    for tag, key in (("ref", "REF_CK"), ("fb", "FB")):
        figure(f"{tag}_rise_ps", recorded_edge.edges[key][0] * 1e12)
        figure(f"{tag}_fall_ps", recorded_edge.edges[key][1] * 1e12)
    say(f"edge decks in {time.time() - t1:.0f} s")

    # 1. decisions: the whole TDC's words at inputs near the composed thresholds, against T0
    xs = [WARM_X_PS] + decision_inputs(thr0, lsb, DECISIONS)
    starts = [T_FIRST + c * tdc.PERIOD for c in range(len(xs))]
    convs = conversion_deck(corner, "transfer_decide", ds, df, real_sources(edges, starts, xs), starts,
                            edges[0][3] - edges[0][2])[1:]
    for c in convs:
        say(f"real x = {c['x_ps']:+8.2f} ps: tauS {tdc.slope(c['ts']) * 1e12:.2f}, tauF {tdc.slope(c['tf']) * 1e12:.2f} ps, "
            f"tap edges (20-80 %) slow 0 / 5 {c['edge_ts0'] * 1e12:.1f} / {c['ramp_ck'] * 0.6e12:.1f} ps, fast 0 / 5 "
            f"{c['edge_tf0'] * 1e12:.1f} / {c['ramp_d'] * 0.6e12:.1f} ps, codes (configurations 0..3) "
            f"{[decode(c['word'], k) for k in range(4)]}, q51..q0 = {''.join('1' if q else '0' for q in reversed(c['word']))}")
    fitd = decision_shift([(c["x_ps"], c["word"]) for c in convs], thr0)
    s = fitd["shift_ps"]
    say(f"decisions against T0 (x = 0, ideal edges, characterise) shifted by s: q = 1 needs s > x - T0_i, q = 0 "
        f"s <= x - T0_i; largest x - T0 read 1 {fitd['lo_ps']:+.2f} ps (q{fitd['lo_i']}), smallest read 0 "
        f"{fitd['hi_ps']:+.2f} ps (q{fitd['hi_i']}): common shift {s:+.2f} ps, "
        + (f"every decision agrees within a window of {fitd['window_ps']:.2f} ps ({fitd['window_ps'] / lsb:.3f} LSB)"
           if fitd["window_ps"] >= 0 else f"no shift fits every decision (they overlap by {-fitd['window_ps']:.2f} ps)"))
    say("q (m, n) code: T0 (ps) | decisions read 1 / 0 | misplacement after the common shift (ps, LSB)")
    for i, (m, n) in enumerate(pairs):
        mis = fitd["misplaced_ps"][i]
        mark = "  over" if mis > LIMIT_LSB * lsb else ""
        stuck = "  never 1" if not fitd["ones"][i] else "  never 0" if not fitd["zeros"][i] else ""
        say(f"q{i:2d} ({m:2d},{n:2d}) {5 * m - 4 * n:+3d}: {thr0[i]:+8.2f} | {fitd['ones'][i]:2d} / {fitd['zeros'][i]:2d} "
            f"| {mis:6.2f} {mis / lsb:.3f}{mark}{stuck}")
    others = max(v for k, v in enumerate(fitd["misplaced_ps"]) if k != fitd["worst_i"])
    say(f"worst: q{fitd['worst_i']} {pairs[fitd['worst_i']]}: {fitd['worst_ps']:.2f} ps; the next worst "
        f"{others:.2f} ps ({others / lsb:.3f} LSB); {sum(1 for v in fitd['misplaced_ps'] if v > LIMIT_LSB * lsb)} "
        f"comparators over {LIMIT_LSB} LSB")
    figure("transfer_err_lsb", fitd["worst_ps"] / lsb)
    figure("transfer_shift_ps", s)
    figure("transfer_shift_window_lsb", fitd["window_ps"] / lsb)
    if fitd["window_ps"] > LIMIT_LSB * lsb:
        say(f"miss: the decisions size the common shift only within {fitd['window_ps'] / lsb:.3f} LSB, not {LIMIT_LSB}")
    figure("transfer_conversions", len(convs))

    # 2. the real-edge zero of the trimmed TDC against its cal_zero conversions
    mean, by_step, _ = zero_deck(corner, ds, df, edges)
    for d, z in by_step.items():
        figure(f"real_zero_step{d}_ps", z["zero_x_ps"])
    say("real_zero_offset_ps: t_stop - t_start at the ports (vdd/2) at which the trimmed TDC reads zero over the "
        "dither's cycle with REF_CK's and FB's real edges, against its cal_zero conversions: the offset the trim "
        "can't remove")
    figure("real_zero_offset_ps", mean)
    say(f"bench time {time.time() - begin:.0f} s on one core")
