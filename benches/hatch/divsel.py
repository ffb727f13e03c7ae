"""divsel: prescaler45 -> counters with div_sel toggled within 300 ps of FB (DR-6).

An ideal square clock (edges 10 % of a period, vdd/0) drives prescaler45's ck; its o clocks
counters, whose mc drives the prescaler's mc. Three decks a frequency:
1. start: 36 ns with div_sel = 0 and two more copies started (.ic) in states off the
   counting rings; each copy must settle to 31 input periods a FB cycle (no reset port).
   Copy 0 gives the time of its first FB rising edges.
2. race (3.2 GHz): the same copy 0 with div_sel driven by a PWL that toggles once every
   FB cycle, 200 ps before the predicted FB rising edge in even cycles and 200 ps after it
   in odd ones. The input periods between successive FB rising edges are compared with
   the rule: N = 31 + div_sel as sampled at program count 4 (the falling FB edge) of that
   count. The toggles are checked to lie within 300 ps of the measured FB edges.
3. margin: at 3.5, 3.8, ... 4.7 GHz, runs of ~7 FB cycles after 5 ns of start-up with
   div_sel toggled every 1.5 FB cycles, counted by the same rule (counts whose sampling edge lies within 300 ps of a toggle are
   skipped); max_freq_ghz is the highest frequency before the first one that miscounts.
Prints miscounts, fb_cycles, power_mw (prescaler45 + counters at 3.2 GHz), fin_ghz and
max_freq_ghz.
"""
from .common import BenchError, Corner, crossings, deck, figure, measures, ngspice, read_table, say

FIN = 3.2e9              # race-test clock, Hz
STEPS = 50               # time steps an input cycle
RACE_CYCLES = 20         # FB cycles checked in the race run
OFFSET = 200e-12         # div_sel toggle before / after the FB edge
WINDOW = 300e-12         # the race window of DR-6
SEARCH = (3.5, 3.8, 4.1, 4.4, 4.7)   # GHz, margin runs above FIN
MARGIN_START = 5e-9      # margin runs: start-up allowed before the first counted FB cycle
START = 36e-9            # start-up deck length
SETTLE = 8e-9            # every copy must count right after this time
# States off the rings, as (node, level): prescaler q1 q2b q3, counters a b c d (Q1 -Q2 Q3 -Q4)
OFF_STATES = (
    {"q1": 1, "q2b": 1, "q3": 1, "a": 1, "b": 0, "c": 1, "d": 0},   # prescaler 101, counter 1111
    {"q1": 0, "q2b": 0, "q3": 0, "a": 0, "b": 0, "c": 0, "d": 0},   # prescaler 010, counter 0101
)


def copy(tag, ds, ic=None):
    """One prescaler45 -> counters pair on its own supply; ic: initial levels of its flops."""
    text = f"""
vdd{tag} vdd{tag} 0 {{vdd}}
xps{tag} ck mc{tag} o{tag} vdd{tag} 0 prescaler45
xcn{tag} o{tag} {ds} fb{tag} mc{tag} g0{tag} g1{tag} vdd{tag} 0 counters
cfb{tag} fb{tag} 0 30f
"""
    if ic:
        levels = " ".join(f"v(x{'ps' if n.startswith('q') else 'cn'}{tag}.{n})={'{vdd}' if v else 0}"
                          for n, v in ic.items())
        text += f".ic {levels}\n"
    return text


def clock(fin):
    period = 1 / fin
    return f"vck ck 0 pulse(0 {{vdd}} 0 {0.1 * period:.4g} {0.1 * period:.4g} {0.4 * period:.4g} {period:.4g})\n"


def pwl(name, node, toggles, vdd_expr="{vdd}", edge=20e-12):
    """A 0/vdd source that starts at 0 and toggles at the given times."""
    points, level = ["0 0"], 0
    for t in toggles:
        points.append(f"{t:.5g} {level and vdd_expr or 0}")
        level ^= 1
        points.append(f"{t + edge:.5g} {level and vdd_expr or 0}")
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
    return log, cols[0], dict(zip(names, cols[1:]))


def count(t, fb, fin, vdd, toggles, begin, skip_near=None):
    """(checked, wrong, edges): input periods of each FB cycle from begin on, against 31 + div_sel
    at FB's falling edge."""
    rise = [x for x in crossings(t, fb, vdd / 2, True) if x > begin - 50e-12]
    fall = crossings(t, fb, vdd / 2, False)
    checked = wrong = 0
    for k in range(len(rise) - 1):
        n_meas = (rise[k + 1] - rise[k]) * fin
        later = [f for f in fall if f > rise[k]]
        if not later or later[0] > rise[k + 1]:
            wrong += 1          # no falling FB edge inside the cycle: not a count at all
            checked += 1
            continue
        sample = later[0]
        if skip_near is not None and any(abs(x - sample) < skip_near for x in toggles):
            continue
        n_rule = 31 + level_at(toggles, sample)
        checked += 1
        if abs(n_meas - n_rule) > 0.25:
            wrong += 1
    return checked, wrong, rise


def main():
    corner = Corner()
    say(corner.describe())
    vdd = corner.vdd
    say(f"clock: ideal square, 10 % edges, 0 to vdd; {STEPS} time steps an input cycle")

    # 1. start-up from the operating point and from two states off the rings
    body = clock(FIN) + "vds ds 0 0\n" + copy("0", "ds")
    for i, ic in enumerate(OFF_STATES, 1):
        body += copy(str(i), "ds", ic)
    _, t, v = run(corner, "divsel_start", body, START, FIN, names=("fb0", "fb1", "fb2"))
    for i in range(3):
        rise = [x for x in crossings(t, v[f"fb{i}"], vdd / 2, True) if x > SETTLE]
        gaps = [round((b - a) * FIN, 2) for a, b in zip(rise, rise[1:])]
        if len(gaps) < 2 or any(abs(g - 31) > 0.25 for g in gaps):
            raise BenchError(f"start-up copy {i} does not settle to 31 periods a FB cycle: {gaps}")
    say(f"start-up: the operating point and both off-ring states count 31 a FB cycle after {SETTLE * 1e9:g} ns")
    # t0: the first FB edge of copy 0 that starts a regular count (31 periods to the next)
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
    body = clock(FIN) + pwl("vds", "ds", toggles) + copy("0", "ds")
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

    # 3. margin: the highest clock that still divides by the rule
    best = FIN / 1e9 if wrong == 0 else 0.0
    if wrong == 0:
        for f_ghz in SEARCH:
            fin = f_ghz * 1e9
            period_fb = 31.5 / fin
            toggles = [MARGIN_START + (0.5 + 1.5 * k) * period_fb for k in range(4)]
            stop = MARGIN_START + 7.3 * period_fb
            body = clock(fin) + pwl("vds", "ds", toggles) + copy("0", "ds")
            _, t, v = run(corner, f"divsel_{f_ghz:g}ghz", body, stop, fin, names=("fb0",))
            checked, wrong_f, rise = count(t, v["fb0"], fin, vdd, toggles, MARGIN_START, skip_near=WINDOW)
            ok = wrong_f == 0 and checked >= 4
            say(f"margin {f_ghz:g} GHz: {checked} FB cycles checked, {wrong_f} wrong -> {'pass' if ok else 'fail'}")
            if not ok:
                break
            best = f_ghz
    figure("max_freq_ghz", best)
