"""divsel: prescaler45 -> counters: the div_sel race (DR-6), restart (DR-25) and the top frequency.

An ideal square clock (edges 10 % of a period, vdd/0) drives prescaler45's ck; its o clocks
counters, whose mc drives the prescaler's mc. Every count is taken edge by edge: the input
clock's rising edges between two FB rising edges. Decks:
1. start: 36 ns with div_sel = 0 and restart low, plus two copies started (.ic) in states off
   the counting rings; each copy must settle to 31 input periods a FB cycle with no restart.
   Copy 0 gives the time of its first FB rising edges.
2. race (3.2 GHz): copy 0 with div_sel driven by a PWL that toggles once every FB cycle,
   200 ps before the predicted FB rising edge in even cycles and 200 ps after it in odd ones.
   Each FB cycle must last N = 31 + div_sel as sampled at program count 4 (the falling FB
   edge) of that count. The toggles are checked to lie within 300 ps of the measured FB edges.
3. restart: eight copies, restart raised at different points of the count and released
   at eight phases spread over one 3.2 GHz period (the release stands for the REF edge); the
   even copies divide by 31 (div_sel = 0) on a 3.1 GHz clock, the odd ones by 32 on 3.2 GHz,
   each N at its DCO frequency. No FB edge may come during the hold; the FB cycle after the
   first FB must count 31 or 32. The first FB comes 29 + div_sel periods after the edge that
   first sees the release (DR-38): each copy's path, its delay from the release to the first
   FB less those periods, must spread over less than one DCO period. The first FB is judged
   against the REF edge one REF period (10 ns) after the release, where band search's first
   conversion reads it (DR-25): its offset, first FB - release - 10 ns, in ps and in DCO
   periods; the restart is aligned when each N's mean offset lies within half its DCO period
   (no other whole count of DCO periods puts the first FB nearer that REF edge), and the two
   N's means are printed side by side.
4. top frequency: divider_top_hz(corner), a bisection of short transients (two copies, N = 31
   and N = 32, started by a restart) for the highest input frequency at which every FB cycle
   counts right.
5. FB's delay (fb_delay_case): dco_buf on a 3.2 GHz sine of the tank's swing, prescaler45 and
   counters (N = 32) with the TDC's stop input on FB, 16 FB cycles: FB's delay from the tank's
   rising zero crossing before it, cycle by cycle, and its spread over the last 8 (two turns of
   the Gray count, whose flops once loaded FB by their state).
Prints miscounts, fb_cycles, power_mw (prescaler45 + counters at 3.2 GHz), fin_ghz,
restart_spread_ps, restart_delay_ps, restart_miscounts, restart_offset_ps, restart_offset_periods,
restart_offset_n31_ps, restart_offset_n32_ps, restart_early_ps, restart_late_ps,
restart_misaligned and f_div_max_ghz. restart_delay(corner, div_delay) gives the model's
restart_delay from one short transient.
"""
import math
import time

from .common import BenchError, Corner, crossings, deck, figure, measures, ngspice, read_table, say

FIN = 3.2e9              # race and restart clock, Hz
FIN31 = 3.1e9            # the restart decks' clock of the N = 31 copies, Hz
STEPS = 50               # time steps an input cycle
RACE_CYCLES = 20         # FB cycles checked in the race run
OFFSET = 200e-12         # div_sel toggle before / after the FB edge
WINDOW = 300e-12         # the race window of DR-6
START = 36e-9            # start-up deck length
SETTLE = 8e-9            # every copy must count right after this time
# States off the rings, as (node, level): prescaler q1 q2b q3, counters a b c d (Q1 -Q2 Q3 -Q4)
OFF_STATES = (
    {"q1": 1, "q2b": 1, "q3": 1, "a": 1, "b": 0, "c": 1, "d": 0},   # prescaler 101, counter 1111
    {"q1": 0, "q2b": 0, "q3": 0, "a": 0, "b": 0, "c": 0, "d": 0},   # prescaler 010, counter 0101
)
PHASES = 8               # restart releases spread over one DCO period
RS_ASSERT = 0.5e-9       # restart rises (first copy; later copies step through the count)
RS_RELEASE = 4.5e-9      # restart falls (first copy; later copies one phase step later each)
RS_HOLD = 2.0e-9         # the hold has set in this long after restart rises
RS_STEP = 0.13e-9        # restart rises this much later in each copy (~0.4 DCO period)
RS_CYCLES = 1            # FB cycles counted after the first FB following a release (31 or 32 by copy)
T_REF = 10e-9            # the REF period: the first FB after a release is judged against release + T_REF
TOP_LO, TOP_HI = 3.0e9, 6.0e9    # top-frequency bisection bracket, Hz
TOP_CEILING = 12e9               # no transistor divider of this kit counts above this, Hz
TOP_RESOLUTION = 50e6            # bisection stops when the bracket is this narrow, Hz
TOP_RELEASE = 2.5e-9             # restart release in the top-frequency decks (raised at 0.1 ns)
TOP_CYCLES = 2                   # FB cycles counted there after the first FB


def copy(tag, ds, rs, ic=None, ck="ck"):
    """One prescaler45 -> counters pair on its own supply; ic: initial levels of its flops."""
    text = f"""
vdd{tag} vdd{tag} 0 {{vdd}}
xps{tag} {ck} mc{tag} {rs} o{tag} vdd{tag} 0 prescaler45
xcn{tag} o{tag} {ds} {rs} fb{tag} mc{tag} g0{tag} g1{tag} vdd{tag} 0 counters
cfb{tag} fb{tag} 0 30f
"""
    if ic:
        levels = " ".join(f"v(x{'ps' if n.startswith('q') else 'cn'}{tag}.{n})={'{vdd}' if v else 0}"
                          for n, v in ic.items())
        text += f".ic {levels}\n"
    return text


def clock(fin, node="ck"):
    period = 1 / fin
    return f"v{node} {node} 0 pulse(0 {{vdd}} 0 {0.1 * period:.4g} {0.1 * period:.4g} {0.4 * period:.4g} {period:.4g})\n"


def clock_edges(fin, stop):
    """Mid-swing times of the ideal clock's rising edges up to stop."""
    period = 1 / fin
    return [k * period + 0.05 * period for k in range(int(stop * fin) + 2)]


def pwl(name, node, toggles, vdd_expr="{vdd}", edge=20e-12):
    """A 0/vdd source that starts at 0 and toggles at the given times."""
    points, level = ["0 0"], 0
    for t in toggles:
        points.append(f"{t:.6g} {level and vdd_expr or 0}")
        level ^= 1
        points.append(f"{t + edge:.6g} {level and vdd_expr or 0}")
    return f"{name} {node} 0 pwl({' '.join(points)})\n"


def level_at(toggles, t):
    """div_sel at time t (0 or 1) for a source that starts at 0 and toggles at toggles."""
    return sum(1 for x in toggles if x + 10e-12 < t) % 2


def run(corner, name, body, stop, fin, names=(), minutes=10):
    step = 1 / (STEPS * fin)
    text = body + f"""
.option method=trap
.tran {step:.4g} {stop:.5g} 0 {step:.4g}
.control
set wr_singlescale
run
wrdata {name}.txt {' '.join(f'v({n})' for n in names)}
.endc
"""
    path = deck(corner, name, text)
    log = ngspice(path, minutes=minutes)
    cols = read_table(corner.dir / f"{name}.txt")
    if len(cols) != len(names) + 1:
        raise BenchError(f"{name}.txt has {len(cols)} columns, not {len(names) + 1}")
    return log, cols[0], dict(zip(names, cols[1:]))


# ---------------------------------------------------------------- measures (tests/test_divsel_measures.py)

def _ordered(name, times):
    if any(not math.isfinite(x) for x in times) or any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"{name}: edge times are not finite and increasing")


def fb_cycles(ck_edges, fb_rise, fb_fall):
    """For each FB cycle (one rising edge to the next): (its length in input clock periods, or None
    when the length lies more than a quarter period from a whole number; time of the first falling
    FB edge inside it or None). Its length, not the clock edges between FB's edges: at ff FB's
    delay from its clock edge lies within ~1 ps of a whole period with the counters' output stage,
    and the count of edges between flipped by one from cycle to cycle (31 and 32 read as 30 and
    33, divsel bench at ff, CI run at 083ce99)."""
    for name, x in (("clock", ck_edges), ("fb rises", fb_rise), ("fb falls", fb_fall)):
        _ordered(name, x)
    if len(fb_rise) < 2:
        raise BenchError(f"{len(fb_rise)} FB rising edges: no whole FB cycle to count")
    if len(ck_edges) < 2 or ck_edges[0] > fb_rise[0] or ck_edges[-1] < fb_rise[-1]:
        raise BenchError("the clock edges do not span the FB edges")
    period = (ck_edges[-1] - ck_edges[0]) / (len(ck_edges) - 1)
    out = []
    for a, b in zip(fb_rise, fb_rise[1:]):
        x = (b - a) / period
        n = round(x)
        fall = next((f for f in fb_fall if a < f < b), None)
        out.append((n if abs(x - n) <= 0.25 else None, fall))
    return out


def miscounts(cycles, expected):
    """Cycles whose count differs from expected (a number, or one a cycle), or is None (no whole
    number of periods), or with no falling edge."""
    if not cycles:
        raise BenchError("no FB cycle to judge")
    if not isinstance(expected, (list, tuple)):
        expected = [expected] * len(cycles)
    if len(expected) != len(cycles):
        raise BenchError(f"{len(expected)} expected counts for {len(cycles)} FB cycles")
    return sum(1 for (n, fall), e in zip(cycles, expected) if fall is None or n != e)


def restart_delays(releases, fb_rise_lists):
    """Delay from each release to the first FB rising edge after it."""
    if not releases or len(releases) != len(fb_rise_lists):
        raise BenchError(f"{len(releases)} releases for {len(fb_rise_lists)} FB edge lists")
    out = []
    for r, rises in zip(releases, fb_rise_lists):
        after = [x for x in rises if x > r]
        if not math.isfinite(r) or not after:
            raise BenchError(f"no FB rising edge after the release at {r * 1e9:.3f} ns")
        out.append(after[0] - r)
    return out


def spread(values):
    """max - min of at least two values."""
    if len(values) < 2 or any(not math.isfinite(v) for v in values):
        raise BenchError(f"a spread needs two or more finite values, got {values}")
    return max(values) - min(values)


def restart_offsets(delays, t_ref):
    """First FB's offset from the REF edge t_ref after each release: delay - t_ref."""
    if not delays or any(not math.isfinite(d) or d <= 0 for d in delays):
        raise BenchError(f"restart delays must be finite and positive, got {delays}")
    if not (t_ref > 0):
        raise BenchError(f"the REF period must be positive, got {t_ref}")
    return [d - t_ref for d in delays]


def alignment(offsets, period):
    """(mean offset, 1 when it lies beyond half a DCO period of the REF edge, else 0)."""
    if not offsets or any(not math.isfinite(x) for x in offsets) or not (period > 0):
        raise BenchError(f"no finite offsets to judge ({offsets}, period {period})")
    mean = sum(offsets) / len(offsets)
    return mean, int(abs(mean) > period / 2)


def first_periods(n):
    """DCO periods from the edge that first sees a release to the first FB: 29 + div_sel (DR-38)."""
    if n not in (31, 32):
        raise BenchError(f"no divide ratio {n!r}: 31 or 32")
    return n - 2


def copy_n(j):
    """The restart decks' copy j divides by 31 (even, ds0 = 0) or 32 (odd, ds1 = vdd)."""
    return 31 + j % 2


def copy_fin(j):
    """... on a clock at its DCO frequency: FIN31 for N = 31, FIN for N = 32."""
    return FIN31 if copy_n(j) == 31 else FIN


def restart_paths(delays, ns, fins):
    """Each copy's path from its release to the edge that sees it: delay - (29 + div_sel) periods."""
    if not delays or not (len(delays) == len(ns) == len(fins)):
        raise BenchError(f"{len(delays)} delays for {len(ns)} ratios and {len(fins)} clocks")
    if any(not math.isfinite(d) or d <= 0 for d in delays) or any(not (f > 0) for f in fins):
        raise BenchError(f"restart delays must be finite and positive, got {delays}")
    return [d - first_periods(n) / f for d, n, f in zip(delays, ns, fins)]


def restart_stop(cycles):
    """The restart decks' length: the last copy's release, its first FB and `cycles` counts."""
    period = 1 / FIN
    return RS_RELEASE + period + 2e-9 + max((first_periods(n) + 1 + cycles * 32) / f
                                            for n, f in ((31, FIN31), (32, FIN)))


def restart_clocks():
    """The restart decks' two clocks: ck (3.2 GHz, N = 32) and ck31 (3.1 GHz, N = 31)."""
    return clock(FIN) + clock(FIN31, "ck31")


def model_restart_delay(paths, period, div_delay, t_ref=T_REF):
    """The model's restart_delay from the copies' paths (restart_paths) over one DCO period of
    release phases: min(paths) - div_delay; it must lie in 0 .. t_ref / 2."""
    if len(paths) < 2 or any(not math.isfinite(d) for d in paths) or not (period > 0):
        raise BenchError(f"the model's restart_delay needs two or more finite paths, got {paths}")
    if spread(paths) >= period:
        raise BenchError(f"the paths spread {spread(paths) * 1e12:.0f} ps, over one DCO period")
    rd = min(paths) - div_delay
    if not (0 <= rd < t_ref / 2):
        raise BenchError(f"restart_delay {rd * 1e12:.0f} ps lies outside 0 .. {t_ref / 2 * 1e12:.0f} ps")
    return rd


def count(t, fb, fin, vdd, toggles, begin, skip_near=None):
    """(checked, wrong, rises): FB cycles from begin on, each against 31 + div_sel at its falling edge."""
    rise = [x for x in crossings(t, fb, vdd / 2, True) if x > begin - 50e-12]
    fall = crossings(t, fb, vdd / 2, False)
    cycles = fb_cycles(clock_edges(fin, t[-1]), rise, fall)
    keep, expected = [], []
    for n, f in cycles:
        if f is not None and skip_near is not None and any(abs(x - f) < skip_near for x in toggles):
            continue
        keep.append((n, f))
        expected.append(31 + level_at(toggles, f) if f is not None else -1)
    return len(keep), miscounts(keep, expected), rise


# ---------------------------------------------------------------- top frequency

def _top_trial(corner, fin):
    """True when both copies (div_sel 0 and 1) count every FB cycle right at fin after a restart."""
    stop = TOP_RELEASE + 2e-9 + (first_periods(32) + 1 + TOP_CYCLES * 32) / fin
    body = clock(fin) + pwl("vrs", "rs", [0.1e-9, TOP_RELEASE]) + "vds0 ds0 0 0\nvds1 ds1 0 {vdd}\n"
    body += copy("0", "ds0", "rs") + copy("1", "ds1", "rs")
    _, t, v = run(corner, f"divtop_{fin / 1e9:.4f}ghz", body, stop, fin, names=("fb0", "fb1"))
    ok = True
    for tag, n in (("0", 31), ("1", 32)):
        rise = [x for x in crossings(t, v[f"fb{tag}"], corner.vdd / 2, True) if x > TOP_RELEASE]
        fall = crossings(t, v[f"fb{tag}"], corner.vdd / 2, False)
        if len(rise) < TOP_CYCLES + 1:
            ok = False
            continue
        cycles = fb_cycles(clock_edges(fin, t[-1]), rise[:TOP_CYCLES + 1], fall)
        ok = ok and miscounts(cycles, n) == 0
    return ok


def divider_top_hz(corner):
    """Highest input frequency (Hz) at which prescaler45 and counters count N = 31 and 32 right,
    by bisection to TOP_RESOLUTION; short transients, restart-started, counted edge by edge."""
    begin, trials = time.time(), []

    def trial(fin):
        trials.append(fin)
        return _top_trial(corner, fin)

    lo, hi = TOP_LO, TOP_HI
    if not trial(lo):
        say(f"top frequency: miscount at {lo / 1e9:g} GHz, bisecting below it")
        lo, hi = lo / 2, lo
        if not trial(lo):
            raise BenchError(f"the dividers miscount at {lo / 1e9:g} GHz")
    else:
        while trial(hi):
            say(f"top frequency: {hi / 1e9:g} GHz counts right, bracket raised")
            if hi >= TOP_CEILING:
                raise BenchError(f"the dividers still count right at {hi / 1e9:g} GHz")
            lo, hi = hi, hi * 1.5
    while hi - lo > TOP_RESOLUTION:
        mid = (lo + hi) / 2
        ok = trial(mid)
        say(f"top frequency: {mid / 1e9:.4f} GHz {'counts right' if ok else 'miscounts'}")
        lo, hi = (mid, hi) if ok else (lo, mid)
    say(f"top frequency: {lo / 1e9:.4f} GHz counts right, {hi / 1e9:.4f} GHz does not; "
        f"{len(trials)} transients, {(time.time() - begin) / 60:.1f} minutes")
    return lo


# ---------------------------------------------------------------- FB's delay, cycle by cycle

FBD_SWING = 0.7          # the tank's swing a side, V peak (run A at tt: 1.39 V differential)
FBD_CYCLES = 16          # FB cycles run
FBD_JUDGED = 8           # the last ones judged: two turns of the Gray count
# largest spread of FB's delay over them: FB clocking the Gray flops spread it 2.1 ps at tt; the
# Gray count's own clock inverter leaves 0.07 ps at tt, 0.15 ps at ss, 0.04 ps at ff (this deck)
FBD_PATTERN = 0.25e-12


def fb_delay_case(corner):
    """dco_buf -> prescaler45 -> counters at 3.2 GHz: FB's delay from its DCO edge cycle by cycle."""
    from .tdc import input_load
    from .loop_measure import divider_delay
    vdd, cm = corner.vdd, 0.42 * corner.vdd          # the loop deck's tank starts at 0.42 vdd
    stop = (FBD_CYCLES + 0.5) * 32 / FIN
    step = 1 / (STEPS * FIN)
    lines = ["* the tank as an ideal sine, dco_buf, dividers at N = 32, the TDC's stop input on FB",
             "vdd vdd 0 {vdd}", f"bp p 0 V = {{ {cm:.4f} + {FBD_SWING}*sin(2*pi*{FIN:.6g}*time) }}",
             f"bn n 0 V = {{ {cm:.4f} - {FBD_SWING}*sin(2*pi*{FIN:.6g}*time) }}",
             "vds ds 0 {vdd}", "vrs rs 0 0",
             "xbuf p n ckd ckh vdd 0 dco_buf",
             "* the divide-by-two's clock input as ~20 fF",
             "cckh ckh 0 20f",
             "xps ckd mc rs o vdd 0 prescaler45",
             "xcn o ds rs fb mc g0 g1 vdd 0 counters"]
    lines += input_load("stop", "fb")
    lines += [".option method=trap", f".tran {step:.4g} {stop:.5g} 0 {step:.4g}", ".control", "set wr_singlescale",
              "run", "wrdata divsel_fbdelay.txt v(fb) v(p)-v(n)", ".endc"]
    path = deck(corner, "divsel_fbdelay", "\n".join(lines), includes=["dco_buf"])
    ngspice(path, minutes=10)
    cols = read_table(corner.dir / "divsel_fbdelay.txt")
    if len(cols) != 3:
        raise BenchError(f"divsel_fbdelay.txt has {len(cols)} columns, not 3")
    t = cols[0]
    fb = [x for x in crossings(t, cols[1], vdd / 2) if x > 1 / FIN]
    dco = crossings(t, cols[2], 0.0)
    if len(fb) < FBD_JUDGED + 2:
        raise BenchError(f"divsel_fbdelay: {len(fb)} FB rising edges in {stop * 1e9:.0f} ns")
    _, each = divider_delay(fb, dco, 0, len(fb) - 1)
    say("FB delay: FB after the tank's rising zero crossing, FB edge by edge: "
        + ", ".join(f"{d * 1e12:.2f}" for d in each) + " ps")
    pattern = spread(each[-FBD_JUDGED:])
    say(f"FB delay: spread over the last {FBD_JUDGED} FB edges {pattern * 1e12:.3f} ps "
        f"(at most {FBD_PATTERN * 1e12:.1f} ps)")
    if pattern > FBD_PATTERN:
        raise BenchError(f"FB's delay from its DCO edge spreads {pattern * 1e12:.3f} ps over {FBD_JUDGED} cycles")


# ---------------------------------------------------------------- the bench

def restart_deck(corner, name, cycles):
    """Eight copies released at PHASES phases over one 3.2 GHz period, restart raised at different
    counts, N = 31 on ck31, N = 32 on ck (copy_n, copy_fin), run to `cycles` FB cycles after the
    first FB. Returns (releases, asserts, t, fb columns)."""
    period = 1 / FIN
    releases, asserts, body = [], [], restart_clocks()
    body += "vds0 ds0 0 0\nvds1 ds1 0 {vdd}\n"
    for j in range(PHASES):
        assert_at = RS_ASSERT + j * RS_STEP          # steps through the count
        release = RS_RELEASE + j * period / PHASES
        asserts.append(assert_at)
        releases.append(release + 10e-12)           # mid-swing of the 20 ps edge
        body += pwl(f"vrs{j}", f"rs{j}", [assert_at, release])
        body += copy(str(j), f"ds{j % 2}", f"rs{j}", ck="ck31" if copy_n(j) == 31 else "ck")
    stop = restart_stop(cycles)
    _, t, v = run(corner, name, body, stop, FIN, names=[f"fb{j}" for j in range(PHASES)], minutes=15)
    return releases, asserts, t, [v[f"fb{j}"] for j in range(PHASES)]


def restart_case(corner):
    """Restart released at PHASES phases over one DCO period, raised at different counts."""
    vdd, period = corner.vdd, 1 / FIN
    releases, asserts, t, fbs = restart_deck(corner, "divsel_restart", RS_CYCLES)
    ns = [copy_n(j) for j in range(PHASES)]
    fins = [copy_fin(j) for j in range(PHASES)]
    rises, wrong_rs, held = [], 0, 0
    for j, fb in enumerate(fbs):
        rise = crossings(t, fb, vdd / 2, True)
        fall = crossings(t, fb, vdd / 2, False)
        held += sum(1 for x in rise if asserts[j] + RS_HOLD < x < releases[j])
        after = [x for x in rise if x > releases[j]][:RS_CYCLES + 1]
        if len(after) < RS_CYCLES + 1:
            raise BenchError(f"restart copy {j}: {len(after)} FB rising edges after the release")
        wrong_rs += miscounts(fb_cycles(clock_edges(fins[j], t[-1]), after, fall), ns[j])
        rises.append(rise)
    delays = restart_delays(releases, rises)
    say("restart: release phase / 3.2 GHz period, N and delay to the first FB: " +
        ", ".join(f"{j / PHASES:.3f} N={n}: {d * 1e12:.0f} ps" for j, (n, d) in enumerate(zip(ns, delays))))
    if held:
        raise BenchError(f"{held} FB rising edges during restart holds")
    say(f"restart: no FB edge during the holds; {PHASES * RS_CYCLES} FB cycles after the releases counted")
    paths = restart_paths(delays, ns, fins)
    off = restart_offsets(delays, T_REF)
    mean, _ = alignment(off, period)
    means, misaligned = {}, 0
    for n in (31, 32):
        mine = [x for x, m in zip(off, ns) if m == n]
        means[n], bad = alignment(mine, 1 / (FIN31 if n == 31 else FIN))
        misaligned = max(misaligned, bad)
    say("restart: first FB less release less the REF period " + ", ".join(f"{x * 1e12:+.0f}" for x in off)
        + f" ps; mean at N = 31 {means[31] * 1e12:+.1f} ps ({means[31] * FIN31:+.3f} of its period), at N = 32 "
        + f"{means[32] * 1e12:+.1f} ps ({means[32] * FIN:+.3f}), N = 31 less N = 32 {(means[31] - means[32]) * 1e12:+.1f} ps"
        + f" ({'each within' if not misaligned else 'beyond'} half a DCO period); paths (delay less 29 + div_sel "
        + "periods) " + ", ".join(f"{x * 1e12:.0f}" for x in paths) + " ps")
    figure("restart_spread_ps", spread(paths) * 1e12)
    figure("restart_delay_ps", min(d for d, n in zip(delays, ns) if n == 32) * 1e12)
    figure("restart_miscounts", wrong_rs)
    figure("restart_offset_ps", mean * 1e12)
    figure("restart_offset_periods", mean / period)
    figure("restart_offset_n31_ps", means[31] * 1e12)
    figure("restart_offset_n32_ps", means[32] * 1e12)
    figure("restart_early_ps", min(off) * 1e12)
    figure("restart_late_ps", max(off) * 1e12)
    figure("restart_misaligned", misaligned)
    figure("dco_period_ps", period * 1e12)


def restart_delay(corner, div_delay):
    """The model's restart_delay (s) at this corner: the least path from a release to the edge
    that sees it over PHASES release phases (one transient, the restart deck up to the first FB:
    each delay less 29 + div_sel DCO periods), less the caller's div_delay (s), as
    model/README.md's fit table has it. Resolution: a DCO period over PHASES / 2 for each N,
    the two N's phases interleaved; the estimate on the late side."""
    releases, _, t, fbs = restart_deck(corner, "divsel_restart_delay", 0)
    rises = [crossings(t, fb, corner.vdd / 2, True) for fb in fbs]
    paths = restart_paths(restart_delays(releases, rises), [copy_n(j) for j in range(PHASES)],
                          [copy_fin(j) for j in range(PHASES)])
    return model_restart_delay(paths, 1 / FIN, div_delay)


def main():
    corner = Corner()
    say(corner.describe())
    vdd = corner.vdd
    period = 1 / FIN
    say(f"clock: ideal square, 10 % edges, 0 to vdd; {STEPS} time steps an input cycle")

    # 1. start-up from the operating point and from two states off the rings, restart low
    body = clock(FIN) + "vds ds 0 0\nvrs rs 0 0\n" + copy("0", "ds", "rs")
    for i, ic in enumerate(OFF_STATES, 1):
        body += copy(str(i), "ds", "rs", ic)
    _, t, v = run(corner, "divsel_start", body, START, FIN, names=("fb0", "fb1", "fb2"))
    edges = clock_edges(FIN, t[-1])
    for i in range(3):
        rise = [x for x in crossings(t, v[f"fb{i}"], vdd / 2, True) if x > SETTLE]
        fall = crossings(t, v[f"fb{i}"], vdd / 2, False)
        cycles = fb_cycles(edges, rise, fall)
        if len(cycles) < 2 or miscounts(cycles, 31):
            raise BenchError(f"start-up copy {i} does not settle to 31 periods a FB cycle: {cycles}")
    say(f"start-up: the operating point and both off-ring states count 31 a FB cycle after {SETTLE * 1e9:g} ns")
    first = crossings(t, v["fb0"], vdd / 2, True)
    t0 = next((a for a, b in zip(first, first[1:]) if abs((b - a) * FIN - 31) < 0.25), None)
    if t0 is None:
        raise BenchError("no regular FB cycle in the start-up deck")

    # 2. race: div_sel toggles 200 ps before / after every predicted FB rising edge
    toggles, edge, level = [], t0, 0
    for k in range(1, RACE_CYCLES + 1):
        edge += (31 + level) / FIN          # predicted FB edge k, from the rule
        toggles.append(edge - OFFSET if k % 2 == 0 else edge + OFFSET)
        level ^= 1
    stop = edge + 1e-9
    body = clock(FIN) + pwl("vds", "ds", toggles) + "vrs rs 0 0\n" + copy("0", "ds", "rs")
    body += f".meas tran i_div avg i(vdd0) from={t0:.5g} to={stop:.5g}\n"
    body += f".meas tran i_ck avg par('abs(i(vck))') from={t0:.5g} to={stop:.5g}\n"
    log, t, v = run(corner, "divsel_race", body, stop, FIN, names=("fb0", "g00", "g10"), minutes=15)
    m = measures(log, ["i_div", "i_ck"])
    checked, wrong, rise = count(t, v["fb0"], FIN, vdd, toggles, t0)
    near = [min(abs(x - r) for r in rise) for x in toggles if x < rise[-1]]
    if max(near) > WINDOW:
        raise BenchError(f"a div_sel toggle lies {max(near) * 1e12:.0f} ps from the nearest FB edge (window 300 ps)")
    say(f"race: {len(near)} toggles, {min(near) * 1e12:.0f} to {max(near) * 1e12:.0f} ps from the nearest FB rising edge")
    gray = []
    for r in rise:
        i = next(j for j, x in enumerate(t) if x > r + 2e-9) if r + 2e-9 < t[-1] else None
        if i is not None:
            gray.append((int(v["g10"][i] > vdd / 2), int(v["g00"][i] > vdd / 2)))
    order = [(0, 0), (0, 1), (1, 1), (1, 0)]
    bad = sum(1 for a, b in zip(gray, gray[1:]) if order[(order.index(a) + 1) % 4] != b)
    if bad:
        raise BenchError(f"fbcnt is not a Gray count of FB: {gray}")
    say(f"fbcnt: Gray count over {len(gray)} FB edges")
    figure("miscounts", wrong)
    figure("fb_cycles", checked)
    say(f"ck input load {m['i_ck'] / (2 * vdd * FIN) * 1e15:.1f} fF (mean abs current / 2 vdd f), driven by dco_buf")
    figure("power_mw", -m["i_div"] * vdd * 1e3)
    figure("fin_ghz", FIN / 1e9)

    # 3. restart
    restart_case(corner)

    # 4. top frequency
    figure("f_div_max_ghz", divider_top_hz(corner) / 1e9)

    # 5. FB's delay cycle by cycle
    fb_delay_case(corner)
