"""Measurements of the loop benches, apart from any simulator: edge pairing, the per-cycle phase
error, miscounts, the correction of run A, the DCO frequency per cycle and what the logic
intends (the model comparison is benches/hatch/compare.py's). Every function takes plain lists of seconds (or codes) and raises
BenchError on an input it can't judge, so a garbled or missing input fails the bench.
"""
import math

from .common import BenchError


def _finite(name, values):
    values = list(values)
    for v in values:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"{name}: {v!r} is not a finite number")
    return values


def _ascending(name, times):
    times = _finite(name, times)
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"{name}: edge times are not strictly ascending")
    return times


def pair_edges(ref_edges, fb_edges, window):
    """t_FB - t_REF for each REF edge, with the one FB edge within +-window of it.

    No FB edge in the window, two in it, or one FB edge taken by two REF edges is an error:
    a missing or extra feedback edge must not be read as a phase error."""
    ref = _ascending("REF edges", ref_edges)
    fb = _ascending("FB edges", fb_edges)
    if not window > 0:
        raise BenchError("pairing window must be positive")
    out, used = [], set()
    for r in ref:
        near = [i for i, f in enumerate(fb) if abs(f - r) <= window]
        if len(near) != 1:
            raise BenchError(f"REF edge at {r * 1e9:.4f} ns has {len(near)} FB edges within "
                             f"{window * 1e12:.0f} ps")
        if near[0] in used:
            raise BenchError(f"FB edge at {fb[near[0]] * 1e9:.4f} ns pairs with two REF edges")
        used.add(near[0])
        out.append(fb[near[0]] - r)
    return out


def lock_error(errors, first=1, last=5):
    """Largest abs(t_FB - t_REF) over cycles first to last."""
    errors = _finite("errors", errors)
    if len(errors) <= last:
        raise BenchError(f"lock error: {len(errors)} cycles, cycle {last} needed")
    return max(abs(e) for e in errors[first:last + 1])


def static_phase_error(errors, first=1, last=5):
    """Mean t_FB - t_REF over cycles first to last: the loop's static phase error, signed."""
    errors = _finite("errors", errors)
    if not 0 <= first <= last:
        raise BenchError(f"static phase error: cycles {first} to {last}")
    if len(errors) <= last:
        raise BenchError(f"static phase error: {len(errors)} cycles, cycle {last} needed")
    span = errors[first:last + 1]
    return sum(span) / len(span)


def miscounts(fb_edges, dco_edges, n):
    """Feedback cycles that are not n DCO periods long, counted on the DCO's own rising edges
    (zero crossings of v(p) - v(n)). Each FB edge follows a DCO edge by the divider's delay; the
    cycle's bounds are put half a DCO period after that edge (the median offset of FB from its
    nearest DCO edge), midway between DCO edges, so an FB edge that falls on a DCO edge is not
    counted twice or missed. Returns (cycles whose count is not n, the counts)."""
    fb = _ascending("FB edges", fb_edges)
    dco = _ascending("DCO edges", dco_edges)
    if len(fb) < 2:
        raise BenchError(f"miscounts: {len(fb)} FB edges, at least 2 needed")
    if len(dco) < 3 or dco[0] > fb[0] or dco[-1] < fb[-1]:
        raise BenchError("miscounts: the DCO edges do not span the FB edges")
    periods = sorted(b - a for a, b in zip(dco, dco[1:]))
    t_dco = periods[len(periods) // 2]
    # FB's phase after its DCO edge, as a circular mean, and each FB edge's deviation from it
    phases = [2 * math.pi * ((f - max(d for d in dco if d <= f)) / t_dco % 1.0) for f in fb]
    mean = math.atan2(sum(math.sin(x) for x in phases), sum(math.cos(x) for x in phases))
    dev = [(x - mean + math.pi) % (2 * math.pi) - math.pi for x in phases]
    if max(abs(d) for d in dev) > math.pi / 2:
        raise BenchError("miscounts: the FB edges do not keep their place on the DCO's edges "
                         f"(up to {max(abs(d) for d in dev) / (2 * math.pi):.2f} of a DCO period)")
    offset = (mean / (2 * math.pi) % 1.0) * t_dco
    bounds = [f - offset + t_dco / 2 for f in fb]
    if dco[-1] < bounds[-1]:
        raise BenchError("miscounts: the DCO edges end before the last cycle's bound")
    counts = [sum(1 for d in dco if a <= d < b) for a, b in zip(bounds, bounds[1:])]
    return sum(1 for c in counts if c != n), counts


def correction_pct(errors, step_delay, before=5, end=10):
    """Share of a reference phase step removed by cycle `end`, in %.

    errors[k] = t_FB - t_REF at cycle k; the step delays the reference by step_delay after cycle
    `before`, which moves the error by -step_delay. Removed = what the error has come back since
    cycle `before` beyond that move: 0 % for a loop that does nothing, 100 % for the whole step,
    negative for a correction of the wrong sign."""
    errors = _finite("errors", errors)
    if len(errors) <= end:
        raise BenchError(f"correction: {len(errors)} cycles, cycle {end} needed")
    if not step_delay or not math.isfinite(step_delay):
        raise BenchError("correction: the step must be a non-zero number")
    moved = errors[end] - errors[before]
    return 100.0 * (moved + step_delay) / step_delay


def cycle_frequency(fb_edges, dco_edges):
    """The DCO's mean frequency over each feedback cycle: the DCO edges counted from the first
    one at or after FB_k-1 to the first one at or after FB_k, over their time apart."""
    fb = _ascending("FB edges", fb_edges)
    dco = _ascending("DCO edges", dco_edges)
    if len(fb) < 2 or not dco or dco[-1] < fb[-1]:
        raise BenchError("cycle frequency: too few FB edges, or the DCO edges end before the FB edges")
    out = []
    for a, b in zip(fb, fb[1:]):
        ia = next(i for i, d in enumerate(dco) if d >= a)
        ib = next(i for i, d in enumerate(dco) if d >= b)
        if ib - ia < 1:
            raise BenchError("cycle frequency: no DCO edge within a feedback cycle")
        out.append((ib - ia) / (dco[ib] - dco[ia]))
    return out


class PiFilter:
    """The logic's PI filter (pi_filter.sv) in integers, to say what the RTL intends for each
    registered error, integer mode with the canceller idle: e_c = 4 e_q - OFFS (LSB/16);
    p = G e_c in 2^-8 fine codes, G = NORM[13:4] (Q6.4); alpha p = p/16 - p/64 + p/256 - p/1024
    (2^-8), and p/16 more while |e_c| >= 48 (the gear, 3 LSB), and r = rho p = p/8 + p/32 + p/256
    (2^-16), each term floored. Each REF rise:
    fc <= sat(floor(FC_base + floor(I / 2^8) - alpha p) / 2^8) with I before this rise's update;
    I <= sat(I - r_q) (Q11.16), r_q being the r registered at the rise before, so the integral
    path is a cycle later than the proportional one; r_q <= r at every rise, the loop running or
    not. Held: fc = sat(floor(FC_base + INTEG)), I = INTEG. e_prev is the registered error of the
    rise before the first update: its r enters I at that update."""
    I_MAX = (1 << 26) - 1
    I_MIN = -(1 << 26)
    GEAR = 48                                   # |e_c| from which the gear adds p/16 (3 LSB)

    def __init__(self, norm, fc_reg, integ=0, offs=0, e_prev=0):
        if not (0 <= norm < 1 << 16 and 0 <= fc_reg < 1 << 16 and -(1 << 15) <= integ < 1 << 15
                and -128 <= offs < 128):
            raise BenchError("PI filter: a register value is out of range")
        self.g = (norm >> 4) & 0x3FF
        self.fc_base = fc_reg                   # Q8.8
        self.offs = offs
        self.i_reg = integ << 8                 # 2^-16
        self.hold = min(255, max(0, (fc_reg + integ) >> 8))
        self.r_q = self._r(self._p(e_prev))

    def _p(self, e_q):
        if not isinstance(e_q, int) or isinstance(e_q, bool) or not -128 <= e_q < 128:
            raise BenchError(f"PI filter: error {e_q!r} is not an 8-bit count of LSB/4")
        return self.g * (4 * e_q - self.offs)

    @staticmethod
    def _r(p):
        return (p >> 3) + (p >> 5) + (p >> 8)

    def step(self, e_q):
        """One registered error (LSB/4): the fine code registered from it."""
        p = self._p(e_q)
        a8 = (p >> 4) - (p >> 6) + (p >> 8) - (p >> 10)
        if abs(4 * e_q - self.offs) >= self.GEAR:
            a8 += p >> 4
        fc_q8 = self.fc_base + (self.i_reg >> 8) - a8
        self.i_reg = min(self.I_MAX, max(self.I_MIN, self.i_reg - self.r_q))
        self.r_q = self._r(p)
        return min(255, max(0, fc_q8 >> 8))


def intended_codes(e_q, norm, fc_reg, latency, cycles, first=1, integ=0, offs=0):
    """Fine code in force in each cycle 0..cycles-1 (from REF edge k to k+1) as the RTL intends:
    from cycle `first` (the first register update with the loop running) the code from
    conversion k - latency, before it the held preload. e_q maps conversion index to LSB/4, from
    conversion first - 1 - latency (registered before the loop runs, its rho term enters the
    integrator at the first update)."""
    if latency < 1:
        raise BenchError("latency must be at least one cycle")
    if first - 1 - latency not in e_q:
        raise BenchError(f"intended codes: conversion {first - 1 - latency} missing (the integrator's first term)")
    pi = PiFilter(norm, fc_reg, integ, offs, e_prev=e_q[first - 1 - latency])
    out = []
    for k in range(cycles):
        if k < first:
            out.append(pi.hold)
            continue
        j = k - latency
        if j not in e_q:
            raise BenchError(f"intended codes: conversion {j} missing")
        out.append(pi.step(e_q[j]))
    return out


def signed_bits(bits, threshold):
    """Two's complement value of bit voltages, MSB first; a bit between the logic levels is an error."""
    value = 0
    for v in _finite("bits", bits):
        if abs(v - threshold) < 0.25 * threshold:
            raise BenchError(f"a logic bit reads {v:.3f} V, between levels")
        value = (value << 1) | (1 if v > threshold else 0)
    n = len(bits)
    return value - (1 << n) if value >> (n - 1) else value


def sample(times, column, at):
    """The value of a wrdata column at time `at` (the last point at or before it)."""
    if not times or at < times[0] or at > times[-1]:
        raise BenchError(f"no sample at {at * 1e9:.3f} ns")
    lo, hi = 0, len(times) - 1
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if times[mid] <= at:
            lo = mid
        else:
            hi = mid - 1
    return column[lo]


def divider_delay(fb_edges, dco_edges, first, last):
    """FB's delay from the DCO's last rising edge at or before it, for FB edges first to last:
    (their mean, the list). An FB edge with no DCO edge within a DCO period before it is an error."""
    fb = _ascending("FB edges", fb_edges)
    dco = _ascending("DCO edges", dco_edges)
    if not 0 <= first <= last < len(fb):
        raise BenchError(f"divider delay: FB edges {first} to {last} asked of {len(fb)}")
    if len(dco) < 2:
        raise BenchError("divider delay: fewer than two DCO edges")
    t_dco = sorted(b - a for a, b in zip(dco, dco[1:]))[(len(dco) - 1) // 2]
    out = []
    for f in fb[first:last + 1]:
        before = [d for d in dco if d <= f]
        if not before or f - before[-1] > t_dco:
            raise BenchError(f"divider delay: no DCO edge within a period before the FB edge at {f * 1e9:.4f} ns")
        out.append(f - before[-1])
    return sum(out) / len(out), out


def dco_frequency_fit(fb_edges, codes, kdco, n, first, last, ref_code):
    """The DCO's frequency at fine code ref_code from the feedback edges first to last: cycle k
    (FB edge k to k + 1) is n DCO periods at f0 - kdco (codes[k] - ref_code) (the frequency falls
    as the code rises), so n sum_k 1 / (f0 - kdco (codes[k] - ref_code)) = t_last - t_first,
    solved for f0 by Newton's method. codes maps cycle to the fine code in force."""
    fb = _ascending("FB edges", fb_edges)
    if not 0 <= first < last < len(fb):
        raise BenchError(f"DCO frequency: FB edges {first} to {last} asked of {len(fb)}")
    if not isinstance(n, int) or n < 1:
        raise BenchError(f"DCO frequency: {n!r} DCO periods a cycle")
    kdco = _finite("KDCO", [kdco])[0]
    if kdco <= 0:
        raise BenchError("DCO frequency: KDCO must be positive")
    try:
        steps = [codes[k] - ref_code for k in range(first, last)]
    except (KeyError, IndexError, TypeError):
        raise BenchError(f"DCO frequency: a fine code of cycles {first} to {last - 1} is missing") from None
    _finite("fine codes", steps)
    span = fb[last] - fb[first]
    f0 = n * len(steps) / span + kdco * sum(steps) / len(steps)
    for _ in range(50):
        fk = [f0 - kdco * d for d in steps]
        if min(fk) <= 0:
            raise BenchError("DCO frequency: the codes' frequencies do not stay positive")
        g = n * sum(1 / f for f in fk) - span
        dg = -n * sum(1 / f ** 2 for f in fk)
        move = g / dg
        f0 -= move
        if abs(move) < 1e-9 * f0:
            return f0
    raise BenchError("DCO frequency: the fit did not converge")


def reference_step(ref_edges, before):
    """How far the reference edge after edge `before` moved against the period of edges 0 to
    before (their mean): t[before + 1] - t[before] - (t[before] - t[0]) / before, in seconds."""
    ref = _ascending("REF edges", ref_edges)
    if not isinstance(before, int) or not 1 <= before < len(ref) - 1:
        raise BenchError(f"reference step: edge {before!r} and the one after it, of {len(ref)} edges")
    period = (ref[before] - ref[0]) / before
    return ref[before + 1] - ref[before] - period


def widest_best_run(grid, scores):
    """The grid points where the score is highest, as the widest run of adjacent points: (first,
    last, best score). grid must be strictly ascending; equal widths go to the run nearest the
    grid's middle. Used for the TDC's common threshold offset, scored by the conversions it
    reproduces."""
    grid = _ascending("grid", grid)
    scores = _finite("scores", scores)
    if len(grid) != len(scores) or not grid:
        raise BenchError(f"{len(grid)} grid points for {len(scores)} scores")
    best = max(scores)
    runs, start = [], None
    for i, s in enumerate(scores + [None]):
        if s == best and start is None:
            start = i
        elif s != best and start is not None:
            runs.append((start, i - 1))
            start = None
    middle = (grid[0] + grid[-1]) / 2
    a, b = max(runs, key=lambda r: (r[1] - r[0], -abs((grid[r[0]] + grid[r[1]]) / 2 - middle)))
    return grid[a], grid[b], best


def deck_frequency(edges, t_from, drift_ppm):
    """A tune deck's DCO frequency from its rising zero crossings at or after t_from: (mean
    frequency, drift in ppm). The drift is the second half's mean frequency over the first
    half's, minus one (the halves share their middle edge); beyond drift_ppm either way the DCO
    was still settling or had left its start, and its frequency would tune to a wrong code."""
    e = [t for t in _ascending("DCO edges", edges) if t >= t_from]
    if len(e) < 21:
        raise BenchError(f"DCO frequency: {len(e)} rising crossings after {t_from * 1e9:.2f} ns, fewer than 21")
    if not drift_ppm > 0:
        raise BenchError(f"DCO frequency: drift limit {drift_ppm!r} ppm")
    mid = len(e) // 2
    first, second = e[:mid + 1], e[mid:]
    f1 = (len(first) - 1) / (first[-1] - first[0])
    f2 = (len(second) - 1) / (second[-1] - second[0])
    drift = (f2 / f1 - 1) * 1e6
    if abs(drift) > drift_ppm:
        raise BenchError(f"the DCO drifted {drift:+.0f} ppm within the deck ({f1 / 1e9:.5f} GHz in its first half, "
                         f"{f2 / 1e9:.5f} GHz in its second), beyond {drift_ppm:g} ppm")
    return (len(e) - 1) / (e[-1] - e[0]), drift


def within_factor(what, value, expected, factor=2.0):
    """value / expected, which must lie from 1/factor to factor (so of the same sign): a tune
    slope against the one it should match. Outside that, or not a finite number, is an error
    whose message says what and both values."""
    _finite(what, [value, expected, factor])
    if expected == 0 or not factor > 1:
        raise BenchError(f"{what}: nothing to judge against (expected {expected!r}, factor {factor!r})")
    ratio = value / expected
    if not 1 / factor <= ratio <= factor:
        raise BenchError(f"{what} is {value:.6g}, {ratio:.3g} times {expected:.6g}: outside 1/{factor:g} to {factor:g} "
                         f"times")
    return ratio


def fine_slope(code_a, f_a, code_b, f_b):
    """The fine bank's slope (Hz a code, positive: the frequency falls as the code rises) between
    two decks at fine codes code_a and code_b (either order) and their frequencies (Hz). Equal
    codes, a frequency that rises with the code or garbled values raise BenchError."""
    _finite("fine slope", [code_a, f_a, code_b, f_b])
    if code_a == code_b:
        raise BenchError(f"fine slope: both decks at fine code {code_a}")
    slope = (f_a - f_b) / (code_b - code_a)
    if not slope > 0:
        raise BenchError(f"fine slope: {f_a:.6g} Hz at fc = {code_a} and {f_b:.6g} Hz at fc = {code_b}: the frequency "
                         "does not fall as the code rises")
    return slope


def trim_matches(grid, thresholds, delays, memory, conversions, decode, configurations=4):
    """Rows for nearest_match_offset from real conversions of the whole TDC outside the run (the
    trim deck's): conversions [(x_ps, dth, word, last word)], word and last word the 52 decisions
    of the conversion and of the one before it. At each offset g of grid the model's TDC reads
    q_i = 1 when x - delays[dth] < thresholds[i] + g + memory / 2 (after a 1) or - memory / 2
    (after a 0); one row a conversion and configuration, true where decode(q, configuration) is
    decode(word, configuration), as the logic reads it. Garbled or unequal inputs raise."""
    grid = _ascending("grid", grid)
    thresholds = _finite("thresholds", thresholds)
    _finite("dither delays", delays)
    _finite("memory", [memory])
    if len(delays) != 4 or memory < 0:
        raise BenchError(f"trim rows: {len(delays)} dither delays, memory {memory!r} (four delays, a memory >= 0)")
    rows = []
    for k, (x, dth, word, last) in enumerate(conversions):
        _finite(f"trim conversion {k}", [x])
        if dth not in (0, 1, 2, 3) or len(word) != len(thresholds) or len(last) != len(thresholds):
            raise BenchError(f"trim conversion {k}: dither {dth!r}, {len(word)} and {len(last)} decisions for "
                             f"{len(thresholds)} thresholds")
        x_eff = x - delays[dth]
        for c in range(configurations):
            seen = decode(list(word), c)
            rows.append([decode([x_eff < t + g + (0.5 if b else -0.5) * memory for t, b in zip(thresholds, last)], c)
                         == seen for g in grid])
    return rows


def memory_choice(fits):
    """The comparators' memory and the thresholds' offset from {memory: (lo, hi, worst)}, each the
    offset window that nearest_match_offset found with that memory: among the memories whose worst
    distance is the least, those whose window is the widest, and of them the least memory (the
    least the decisions need); the offset is the middle of its window. Returns (memory, offset,
    (lo, hi, worst)). An empty or garbled table raises, and so does a choice at the largest memory
    tried when a smaller one was tried too: the memories tried did not bracket it."""
    if not fits:
        raise BenchError("memory fit: no memories tried")
    for h, w in fits.items():
        _finite("memory fit", [h, *w])
        if w[1] < w[0] or w[2] < 0 or h < 0:
            raise BenchError(f"memory fit: memory {h!r} with window {w!r}")
    least = min(w[2] for w in fits.values())
    widest = max(w[1] - w[0] for w in fits.values() if w[2] == least)
    h = min(h for h, w in fits.items() if w[2] == least and w[1] - w[0] == widest)
    if len(fits) > 1 and h == max(fits):
        raise BenchError(f"memory fit: the choice is the largest memory tried ({h!r} ps): widen the memories tried")
    lo, hi, worst = fits[h]
    return h, (lo + hi) / 2, (lo, hi, worst)


def model_fb_offset(first_error, d_settled, d_first):
    """t_FB - t_REF at cycle 0 (s) for a model whose FB follows its DCO edge by the settled divider
    delay d_settled from the first cycle: the run's own first_error, whose FB came d_first after
    its DCO edge, moved by d_settled - d_first."""
    _finite("model FB offset", [first_error, d_settled, d_first])
    if d_settled < 0 or d_first < 0:
        raise BenchError(f"model FB offset: a divider delay below zero ({d_settled!r}, {d_first!r})")
    return first_error + d_settled - d_first


def nearest_match_offset(grid, matches):
    """The thresholds' common offset that puts the model's conversions nearest the transistors':
    matches[k][i] is true when the model at offset grid[i] reads conversion k as the transistors
    did. Each conversion's distance at grid[i] is how far the nearest offset is at which it
    matches (0 where it does); an offset's score is its worst conversion's distance. Returns
    (first, last, worst distance) of the widest run of best scores (widest_best_run). Where some
    offsets match every conversion, these are those offsets, as a count of matches would give;
    where two conversions disagree (no offset matches both) it is the middle of the gap between
    them, where a count would leave every offset that matches all but one alike. A conversion
    that matches at no offset tried is an error: it would say nothing of the offset."""
    grid = _ascending("grid", grid)
    if not grid:
        raise BenchError("offset fit: no offsets tried")
    rows = [list(row) for row in matches]
    if not rows:
        raise BenchError("offset fit: no conversions")
    dist = []
    for k, row in enumerate(rows):
        if len(row) != len(grid) or any(not isinstance(x, bool) for x in row):
            raise BenchError(f"offset fit: conversion {k} has {len(row)} results for {len(grid)} offsets, or one is not true or false")
        at = [g for g, hit in zip(grid, row) if hit]
        if not at:
            raise BenchError(f"offset fit: the model reads conversion {k} as the transistors at no offset tried")
        dist.append([min(abs(g - a) for a in at) for g in grid])
    worst = [round(max(d[i] for d in dist), 9) for i in range(len(grid))]
    lo, hi, best = widest_best_run(grid, [-w for w in worst])
    return lo, hi, -best


# ---------------------------------------------------------------- the offset trim (rtl/tdc_cal.sv)

def dither_steps(cycles):
    """dth_gen's dither, one step a REF cycle from the logic's reset with the dither on: a
    17-bit LFSR (x^17 + x^14 + 1, seed 0x1B2C5) stepped twice a cycle, its two low bits."""
    lfsr, out = 0x1B2C5, []
    for _ in range(cycles):
        for _ in range(2):
            lfsr = ((lfsr << 1) & 0x1FFFF) | (((lfsr >> 16) ^ (lfsr >> 13)) & 1)
        out.append(lfsr & 3)
    return out


def dsm_configs(cycles):
    """cfg_dsm's configuration, one a REF cycle from the logic's reset with the modulator on:
    v = 1.5 + (2 r + 1) / 256 + 2 e[n-1] - e[n-2] (1/256 units), r the signed low four bits of
    a 23-bit LFSR (x^23 + x^18 + 1, seed 0x5A3C1F) stepped four times a cycle, y = round(v)
    within 0..3, e = v - y."""
    lfsr, e1, e2, out = 0x5A3C1F, 0, 0, []
    for _ in range(cycles):
        for _ in range(4):
            lfsr = ((lfsr << 1) & 0x7FFFFF) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)
        r = lfsr & 0xF
        v = 384 + 2 * (r - 16 if r & 8 else r) + 1 + 2 * e1 - e2
        y = 0 if v < 128 else 1 if v < 384 else 2 if v < 640 else 3
        e1, e2 = v - 256 * y, e1
        out.append(y)
    return out


SHARE_CYCLES = 1 << 17               # the shares over about one period of the dither's LFSR


def trim_shares(cycles=SHARE_CYCLES):
    """{(dither step, configuration): share} of the trim's conversions: the logic's trim runs
    cal_zero with the LFSR's dither and the loop's configurations (the modulator), two
    independent sequences, so each pair takes the product of their shares over `cycles`."""
    if not isinstance(cycles, int) or cycles < 256:
        raise BenchError(f"trim shares over {cycles!r} cycles: 256 at least")
    from fractions import Fraction
    d, c = dither_steps(cycles), dsm_configs(cycles)
    pd = {k: Fraction(d.count(k), cycles) for k in range(4)}
    pc = {k: Fraction(c.count(k), cycles) for k in range(4)}
    return {(a, b): pd[a] * pc[b] for a in range(4) for b in range(4)}


def _e_q_table(e_q):
    """A table {(dither step, configuration): e_q (LSB/4)} with all 16 pairs, integers in -62..65."""
    if not isinstance(e_q, dict) or sorted(e_q) != [(a, b) for a in range(4) for b in range(4)]:
        raise BenchError(f"the trim needs e_q at every dither step and configuration, not {sorted(e_q) if isinstance(e_q, dict) else e_q!r}")
    for k, v in e_q.items():
        if not isinstance(v, int) or isinstance(v, bool) or not -62 <= v <= 65:
            raise BenchError(f"e_q {v!r} at dither step and configuration {k} is not a count of LSB/4 in -62..65")
    return e_q


def _shares(shares):
    if not isinstance(shares, dict) or sorted(shares) != [(a, b) for a in range(4) for b in range(4)]:
        raise BenchError("trim shares: not one for each of the 16 pairs")
    _finite("trim shares", [float(s) for s in shares.values()])
    if any(s < 0 for s in shares.values()) or abs(sum(shares.values()) - 1) > 1e-9:
        raise BenchError("trim shares: not 16 pairs of shares that sum to 1")
    return shares


def mean_e16(e_q, shares):
    """The mean of 4 e_q (LSB/16) over the trim's conversions: each pair's e_q by its share (exact)."""
    e_q, shares = _e_q_table(e_q), _shares(shares)
    return sum(4 * e_q[k] * shares[k] for k in e_q)


def offs_trim(e_q, shares):
    """OFFS (LSB/16) as the logic's trim finds it from cal_zero conversions that read e_q[(dither
    step, configuration)]: the mean e_q x 4 rounded half up (tdc_cal.sv: (sum + 32) / 64 over 256
    conversions, floored), within -128..127."""
    import math as _m
    value = _m.floor(mean_e16(e_q, shares) + 1 / 2)
    return max(-128, min(127, value))


def lock_point(x_ps, e_q, offs, shares, lsb_ps):
    """t_FB - t_REF (ps) at which the loop's mean e_c = 4 e_q - OFFS is zero, from real conversions
    at inputs x_ps[d] (ps, one a dither step) that read e_q[(d, configuration)]: their mean input
    (by the dither's shares) less their mean 4 e_q - OFFS, at one LSB/16 of lsb_ps each."""
    e_q, shares = _e_q_table(e_q), _shares(shares)
    if not isinstance(x_ps, dict) or sorted(x_ps) != [0, 1, 2, 3]:
        raise BenchError(f"lock point: an input for each dither step 0..3, not {x_ps!r}")
    _finite("inputs", x_ps.values())
    lsb = _finite("LSB", [lsb_ps])[0]
    if not 5 < lsb < 50:
        raise BenchError(f"lock point: an LSB of {lsb!r} ps")
    if isinstance(offs, bool) or not isinstance(offs, int) or not -128 <= offs <= 127:
        raise BenchError(f"lock point: OFFS {offs!r}")
    x_mean = sum(float(shares[(d, c)]) * x_ps[d] for d in range(4) for c in range(4))
    return x_mean - float(mean_e16(e_q, shares) - offs) * lsb / 16


def run_lock_point(x_ps, e_q, offs, lsb_ps):
    """The lock point that a run's own conversions read: conversion k made at t_FB - t_REF = x_ps[k]
    (ps) read e_q[k] (LSB/4, e_c = 4 e_q - OFFS in LSB/16); at unit gain each says the loop's mean
    e_c is zero at x_k - e_c,k LSB/16, and their mean is returned. Conversions spread over the
    dither's steps and inputs average the quantisation out; a check of the trim's lock point."""
    if not isinstance(x_ps, dict) or not isinstance(e_q, dict) or not x_ps or sorted(x_ps) != sorted(e_q):
        raise BenchError("run lock point: inputs and errors of the same conversions, at least one")
    _finite("inputs", x_ps.values())
    for k, v in e_q.items():
        if not isinstance(v, int) or isinstance(v, bool) or not -62 <= v <= 65:
            raise BenchError(f"run lock point: e_q {v!r} of conversion {k} is not a count of LSB/4 in -62..65")
    lsb = _finite("LSB", [lsb_ps])[0]
    if not 5 < lsb < 50:
        raise BenchError(f"run lock point: an LSB of {lsb!r} ps")
    if isinstance(offs, bool) or not isinstance(offs, int) or not -128 <= offs <= 127:
        raise BenchError(f"run lock point: OFFS {offs!r}")
    return sum(x_ps[k] - (4 * e_q[k] - offs) * lsb / 16 for k in x_ps) / len(x_ps)
