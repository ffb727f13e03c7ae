"""Bench transfer: the whole TDC's thresholds at their own inputs, with REF from refbuf and FB's real edge.

The model, the spur and the INL figures take thresholds composed at x = 0 from ideal 20 ps edges
(tdc.characterise, as the pll bench calls it). This bench holds them against the TDC as the loop
drives it (the design review, DR-29 and DR-39):

1. tdc.characterise(corner, taps_first=True, whole=False): the line codes, trimmed on the whole
   TDC, its 52 thresholds at x = 0 (T0_i) and the saff's offset, as the pll bench finds them,
   from the tap times of the last taps-only deck.
2. Deck transfer_ref: the reference source (tdc.ref_source) and refbuf, the TDC's start input as
   their load, give REF_CK's real edges; deck transfer_fb: dco_buf on a 3.2 GHz sine of the tank's
   swing, prescaler45 and counters (N = 32, the TDC's stop input on FB) give FB's, as the loop's
   dividers make them. Neither deck holds the TDC.
3. Deck transfer_real: the whole TDC (analog/tdc.spice) with those recorded edges replayed at its
   start and stop ports (B sources), start every REF period, stop x later for each input x of
   INPUTS_PS. x is measured at the ports at vdd/2; every conversion gives every tap time and the
   52-bit word. Replayed rather than simulated with the TDC: refbuf's sine in the whole deck's
   200 ps steps moved REF_CK's edge by up to 25 ps and slow tap 0 by up to 18 ps against it
   (design runs at tt), and the dividers at 3.2 GHz would set the whole deck's step.
4. Deck transfer_ideal: the same TDC with ideal 20 ps edges at IDEAL_PS (the loading alone).
5. For each conversion the thresholds composed from its own tap times (tdc.thresholds, the saff
   offset as the tdc bench takes it); for each comparator its threshold at its own input, the
   fixed point x = T_i(x) of T_i interpolated between the two inputs that bracket it.

Prints transfer_err_lsb (largest |T_i(own input) - T0_i| over the 52, in the corner's LSB), the
codes of each conversion decoded in each of the four configurations as rtl/tdc_decode.sv does,
against the codes the x = 0 thresholds predict (transfer_code_errors_x0) and those the thresholds
at that input predict (transfer_code_errors), the common shift of either set that every decision
within the range agrees with (transfer_shift_own_*, transfer_shift_x0_*), and the error split by
cause: the real edges at x = 0 (transfer_edges_lsb), the real edges' bend from x = 0 to the own
inputs (transfer_real_bend_lsb), ideal edges away from 0 (transfer_loading_lsb, three inputs
only), the two ideal-edge decks at x = 0 against each other (transfer_repeat_lsb) and the saff
offset at the real deck's tap edge rates (transfer_saff_ps). Prints each deck's time points and
seconds, and the bench's time.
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
    say(f"{name}: rising edge {take} at {r * 1e9:.4f} ns replayed ({len(rise)} and {len(fall)} PWL points), "
        f"high {(f - r) * 1e9:.3f} ns" + (f", after a cycle of {(r - up[take - 1]) * 1e9:.4f} ns" if take else ""))
    return rise, fall, r, f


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


def conversion_deck(corner, name, ds, df, sources, planned, fall_after):
    """The whole TDC at codes ds, df, its start and stop inputs driven by `sources` (SPICE lines
    on nodes start and stop). planned: the start edges' times (s), one conversion each; every
    measure of conversion c looks from 1 ns before planned[c]: the ports' and every tap's rising
    crossing at vdd/2, the middle taps' 20-80 % edge, and the word READ_AFTER_FALL after the start
    input falls (fall_after after its rise). Returns a dict a conversion."""
    pairs = tdc_map.comparators()
    body = ["Vdd vdd 0 {vdd}", tdc.WHOLE_TDC_OPTIONS, ".options acct", *sources,
            "Vcal cal_zero 0 0", "Vdth0 dth0 0 0", "Vdth1 dth1 0 0"]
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
            for lvl in (20, 80):
                body.append(f".meas tran t{line}5_{lvl}_c{c} when v(xt.t{line}5)='vdd*{lvl / 100:g}' rise=1 {td}")
                names.append(f"t{line}5_{lvl}_c{c}")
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
        out.append({"t_start": got[f"st_c{c}"], "t_stop": got[f"sp_c{c}"],
                    "x_ps": (got[f"sp_c{c}"] - got[f"st_c{c}"]) * 1e12, "ts": ts, "tf": tf,
                    "ramp_ck": (got[f"ts5_80_c{c}"] - got[f"ts5_20_c{c}"]) / 0.6,
                    "ramp_d": (got[f"tf5_80_c{c}"] - got[f"tf5_20_c{c}"]) / 0.6,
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

def main():
    corner = Corner()
    say(corner.describe())
    if corner.name not in INPUTS_PS:
        raise BenchError(f"no inputs for corner {corner.name}")
    begin = time.time()
    xs = INPUTS_PS[corner.name]
    pairs = tdc_map.comparators()
    fit = tdc.characterise(corner, taps_first=True, whole=False)
    ds, df, lsb, delta = fit["ds"], fit["df"], fit["lsb_ps"], fit["saff_offset_ps"]
    thr0 = fit["thresholds_ps"]
    say(f"x = 0, ideal edges (tdc.characterise): LSB {lsb:.3f} ps, saff offset {delta:.1f} ps, "
        f"in {time.time() - begin:.0f} s")

    ref_rise, ref_fall, ref_r, ref_f = ref_deck(corner)
    fb_rise, fb_fall, fb_r, fb_f = fb_deck(corner)
    starts = [T_FIRST + c * tdc.PERIOD for c in range(len(xs))]
    stops = [t + x * 1e-12 for t, x in zip(starts, xs)]
    real_src = b_pwl("start", "start", replay_pwl(ref_rise, ref_fall, ref_r, ref_f, starts)) + \
        b_pwl("stop", "stop", replay_pwl(fb_rise, fb_fall, fb_r, fb_f, stops)) + \
        comb([t + o for t in starts for o in REF_COMB] + [t + o for t in stops for o in FB_COMB])
    real = conversion_deck(corner, "transfer_real", ds, df, real_src, starts, ref_f - ref_r)
    istarts = [T_FIRST + c * tdc.PERIOD for c in range(len(IDEAL_PS))]
    ideal = conversion_deck(corner, "transfer_ideal", ds, df, ideal_sources(istarts, IDEAL_PS), istarts,
                            tdc.PERIOD / 2)

    def composed(convs):
        return [(c["x_ps"], tdc.thresholds(c["ts"], c["tf"], c["t_start"], c["t_stop"], delta, pairs)) for c in convs]
    thr_real, thr_ideal = composed(real), composed(ideal)
    for tag, convs, thr in (("real", real, thr_real), ("ideal", ideal, thr_ideal)):
        for c, (x, t) in zip(convs, thr):
            say(f"{tag} x = {x:+8.2f} ps: tauS {tdc.slope(c['ts']) * 1e12:.2f}, tauF {tdc.slope(c['tf']) * 1e12:.2f} ps, "
                f"slow tap 0 {(c['ts'][0] - c['t_start']) * 1e12:.2f} ps after start, fast tap 0 "
                f"{(c['tf'][0] - c['t_stop']) * 1e12:.2f} ps after stop, tap edges slow {c['ramp_ck'] * 0.6e12:.1f} / "
                f"fast {c['ramp_d'] * 0.6e12:.1f} ps (20-80 %), "
                f"q51..q0 = {''.join('1' if q else '0' for q in reversed(c['word']))}")

    own_real, own_ideal = own_thresholds(thr_real), own_thresholds(thr_ideal)
    xr = [x for x, _ in sorted(thr_real)]
    xi = [x for x, _ in sorted(thr_ideal)]
    at0_real = [interpolate(xr, [t[i] for _, t in sorted(thr_real)], 0.0) for i in range(len(pairs))]
    at0_ideal = [interpolate(xi, [t[i] for _, t in sorted(thr_ideal)], 0.0) for i in range(len(pairs))]
    err, worst = worst_error(own_real, thr0, lsb)
    say("q (m, n) code: T0 (x = 0, ideal, characterise) | real edges: own input, at x = 0 | "
        "ideal edges: own input, at x = 0 | own real - T0 (ps)")
    for i, (m, n) in enumerate(pairs):
        mark = "  over" if abs(own_real[i] - thr0[i]) > LIMIT_LSB * lsb else ""
        say(f"q{i:2d} ({m:2d},{n:2d}) {5 * m - 4 * n:+3d}: {thr0[i]:+8.2f} | {own_real[i]:+8.2f} {at0_real[i]:+8.2f} "
            f"| {own_ideal[i]:+8.2f} {at0_ideal[i]:+8.2f} | {own_real[i] - thr0[i]:+6.2f}{mark}")
    say(f"worst: q{worst} {pairs[worst]}: {own_real[worst] - thr0[worst]:+.2f} ps; "
        f"{sum(1 for a, b in zip(own_real, thr0) if abs(a - b) > LIMIT_LSB * lsb)} comparators over {LIMIT_LSB} LSB")
    figure("transfer_err_lsb", err)
    say("by cause (largest over the 52, LSB): the real edges at x = 0 against T0; ideal edges at their own "
        "inputs against ideal edges at x = 0 (the loading); the ideal deck at x = 0 against T0 (deck to deck)")
    figure("transfer_edges_lsb", worst_error(at0_real, thr0, lsb)[0])
    figure("transfer_loading_lsb", worst_error(own_ideal, at0_ideal, lsb)[0])
    figure("transfer_real_bend_lsb", worst_error(own_real, at0_real, lsb)[0])
    figure("transfer_repeat_lsb", worst_error(at0_ideal, thr0, lsb)[0])
    # the saff's offset at the tap edge rates the real deck's conversions show
    ramps_d = [c["ramp_d"] for c in real]
    ramp_ck = sum(c["ramp_ck"] for c in real) / len(real)
    offs = [tdc.saff_offset(corner, ramp_ck, r) for r in (min(ramps_d), max(ramps_d))]
    say(f"saff offset at the real deck's fast tap edges {min(ramps_d) * 0.6e12:.1f} and {max(ramps_d) * 0.6e12:.1f} ps "
        f"(20-80 %), slow {ramp_ck * 0.6e12:.1f} ps: {offs[0]:.1f} and {offs[1]:.1f} ps against {delta:.1f} ps "
        f"(40 lags 4 ps apart)")
    figure("transfer_saff_ps", max(abs(o - delta) for o in offs))

    convs_real = [(c["x_ps"], c["word"], t) for c, (_, t) in zip(real, thr_real)]
    convs_ideal = [(c["x_ps"], c["word"], t) for c, (_, t) in zip(ideal, thr_ideal)]
    e_x0, e_own = code_errors(convs_real, thr0), code_errors(convs_real)
    for tag, errs in (("the x = 0 thresholds predict", e_x0), ("the thresholds at the input predict", e_own)):
        for k, c, got, want in errs:
            say(f"real conversion {k} (x = {convs_real[k][0]:+.2f} ps), configuration {c}: read {got:+d}, {tag} {want:+d}")
    # the decisions themselves: the common shift of each set of thresholds that they all agree with
    for tag, ref, name in (("the thresholds composed at each input (saff offset as characterised)", None, "own"),
                           ("the x = 0 thresholds from ideal edges", thr0, "x0")):
        lo, hi, i_lo, i_hi = offset_window(convs_real, ref)
        say(f"real decisions within +-{RANGE_PS} ps agree with {tag} shifted by {lo:+.2f} to {hi:+.2f} ps "
            f"(set by q{i_lo} and q{i_hi})" + ("" if lo <= hi else ": no common shift fits"))
        figure(f"transfer_shift_{name}_lo_ps", lo)
        figure(f"transfer_shift_{name}_hi_ps", hi)
    figure("transfer_code_errors_x0", len(e_x0))
    figure("transfer_code_errors", len(e_own))
    figure("transfer_code_errors_ideal", len(code_errors(convs_ideal)))
    figure("transfer_conversions", len(real))
    say(f"bench time {time.time() - begin:.0f} s on one core")
