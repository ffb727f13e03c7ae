"""divbuf: the dividers behind the tank and dco_buf inside the DCO's range (the corner crossings'
row div_count_buf).

The DCO on transistors (bias, coil_pi, dco, dco_buf) is tuned to 3.10 and then to 3.20 GHz, the
ends of its range (pllrows.tune_dco: band by bisection, fine code by interpolation, at the loop
deck's step). At each, one transient holds the tank with its codes, dco_buf's ckd driving
prescaler45 and counters as in the loop (FB loaded as the TDC's stop input), and ckh driving
clkdiv2 and clkbuf with the ADC's 150 fF on each pin. The dividers' restart is held until
RELEASE, after the tank has settled, and released with a 50 ps edge. div_sel follows fbcnt1,
so N runs 31, 31, 32, 32, ...; every FB cycle after the first FB past the release is counted
in the tank's rising zero crossings and in ckd's edges against 31 + div_sel (pllrows.fb_counts).
Prints miscounts (FB cycles counted wrong at either frequency), fb_cycles (cycles judged) and,
as comments, the tank's frequency from its zero crossings and ckd's 20-80 % edges and duty.
"""
import time

from .common import BenchError, Corner, crossings, deck, figure, ngspice, read_table, say
from .loop import bank_start, start_state, stop_load, tank_start
from .pllrows import STEP_LOOP, dco_nodes, fb_counts, instance, tune_dco

TARGETS = (3.10e9, 3.20e9)
RELEASE = 25e-9            # the dividers' restart released after the tank has settled
EDGE = 50e-12              # the release's edge
FB_CYCLES = 8              # whole FB cycles after the first FB past the release


def miscounted(by_src, by_ckd, expect):
    """FB cycles whose count in source periods or in ckd edges is not the expected N."""
    if not (len(by_src) == len(by_ckd) == len(expect)) or not expect:
        raise BenchError(f"counts of unequal length or none: {len(by_src)}, {len(by_ckd)}, {len(expect)}")
    return sum(1 for s, c, e in zip(by_src, by_ckd, expect) if s != e or c != e)


def edges_pct(t, v, vdd, lo=0.2, hi=0.8):
    """ckd's mean rise and fall times between lo and hi of vdd (s), and its duty at vdd / 2 (%),
    over the second half of the run."""
    half = t[-1] / 2
    up_lo, up_hi = crossings(t, v, lo * vdd, True), crossings(t, v, hi * vdd, True)
    dn_hi, dn_lo = crossings(t, v, hi * vdd, False), crossings(t, v, lo * vdd, False)
    rise = [min(b for b in up_hi if b > a) - a for a in up_lo if a > half and any(b > a for b in up_hi)]
    fall = [min(b for b in dn_lo if b > a) - a for a in dn_hi if a > half and any(b > a for b in dn_lo)]
    r, f = crossings(t, v, vdd / 2, True), crossings(t, v, vdd / 2, False)
    r = [x for x in r if x > half]
    highs = [min(x for x in f if x > a) - a for a, b in zip(r, r[1:]) if any(a < x < b for x in f)]
    if not rise or not fall or len(r) < 3 or not highs:
        raise BenchError("ckd: too few edges in the run's second half")
    period = (r[-1] - r[0]) / (len(r) - 1)
    return sum(rise) / len(rise), sum(fall) / len(fall), 100 * sum(highs) / len(highs) / period


def tank_run(corner, bias, cb, fc, tag):
    """The tank at (cb, fc) driving the dividers and the clock output; returns
    (t, p - n, fb, ckd, fbcnt1) from RELEASE on."""
    vdd = corner.vdd
    t_stop = RELEASE + (FB_CYCLES + 2.5) * 32 / 3.0e9
    common = {"vdd": "vdd", "vss": "0", "restart": "rst"}
    lines = [f"* the tank at cb = {cb}, fc = {fc} driving the dividers and the clock output", "Vdd vdd 0 {vdd}",
             f"Vbias_en bias_en 0 {vdd}",
             f"Vrst rst 0 pwl(0 {vdd} {RELEASE:.6g} {vdd} {RELEASE + EDGE:.6g} 0)",
             instance(corner, "bias", "Xbias", {"en": "bias_en", "vbp": "vbp", "vdd": "vdd", "vss": "0"}),
             instance(corner, "coil_pi", "Xcoil", {"p": "p", "n": "n", "vss": "0"}),
             instance(corner, "dco", "Xdco", dco_nodes("p", "n", "vbp", "code_cb", "code_fc")),
             instance(corner, "dco_buf", "Xdcobuf", {"p": "p", "n": "n", "ckd": "ckd", "ckh": "ckh", "vdd": "vdd", "vss": "0"}),
             "* div_sel from fbcnt1: it changes just after FB rises, and the counters sample it mid-count",
             instance(corner, "prescaler45", "Xpre", dict(common, ck="ckd", mc="mc", o="pre_o")),
             instance(corner, "counters", "Xcnt", dict(common, ck="pre_o", div_sel="fbcnt1", fb="fb", mc="mc",
                                                       fbcnt0="fbcnt0", fbcnt1="fbcnt1")),
             instance(corner, "clkdiv2", "Xdiv2", {"ck": "ckh", "o": "d2o", "ob": "d2ob", "vdd": "vdd", "vss": "0"}),
             instance(corner, "clkbuf", "Xclkbuf", {"i": "d2o", "ib": "d2ob", "o": "clk_adc_p", "ob": "clk_adc_n",
                                                    "vdd": "vdd", "vss": "0"}),
             "* the ADC's clock pins", "Cadcp clk_adc_p 0 150f", "Cadcn clk_adc_n 0 150f"]
    lines += [f"Vcb{i} code_cb{i} 0 {vdd if (cb >> i) & 1 else 0}" for i in range(5)]
    lines += [f"Vfc{i} code_fc{i} 0 {vdd if (fc >> i) & 1 else 0}" for i in range(8)]
    lines += stop_load()
    lines += tank_start(set(), bias) + bank_start(set(), cb, vdd)
    lines += [".option method=trap",
              f".tran {STEP_LOOP:.4g} {t_stop:.5g} 0 {STEP_LOOP:.4g} uic",
              ".control", "run", f"wrdata divbuf_{tag}.txt v(p)-v(n) v(fb) v(ckd) v(fbcnt1)", ".endc"]
    path = deck(corner, f"divbuf_{tag}", "\n".join(lines))
    ngspice(path, minutes=20)
    cols = read_table(corner.dir / f"divbuf_{tag}.txt")
    if len(cols) != 8:
        raise BenchError(f"divbuf_{tag}.txt has {len(cols)} columns, not 8")
    keep = [i for i, x in enumerate(cols[0]) if x >= RELEASE]
    return tuple([cols[k][i] for i in keep] for k in (0, 1, 3, 5, 7))


def main():
    corner = Corner()
    say(corner.describe())
    if corner.seed:
        raise BenchError("the divbuf bench has no mismatch figure: run it without samples")
    began = time.time()
    vdd = corner.vdd
    bias = start_state(corner)
    wrong = judged = 0
    for target in TARGETS:
        cb, fc, _ = tune_dco(corner, bias["vbp"], target, label="divbuf")
        tag = f"{target / 1e9:.2f}".replace(".", "g")
        t, vd, fb, ckd, sel = tank_run(corner, bias, cb, fc, tag)
        src_rise = crossings(t, vd, 0.0)
        if len(src_rise) < 20:
            raise BenchError(f"{target / 1e9:.2f} GHz: {len(src_rise)} rising zero crossings of the tank after the release")
        f_dco = (len(src_rise) - 1) / (src_rise[-1] - src_rise[0])
        fb_rise = crossings(t, fb, vdd / 2)
        if len(fb_rise) < FB_CYCLES + 1:
            raise BenchError(f"{target / 1e9:.2f} GHz: {len(fb_rise)} FB rising edges after the release, "
                             f"{FB_CYCLES + 1} needed")
        by_src, by_ckd, expect = fb_counts(t, fb_rise, ckd, sel, src_rise, vdd)
        bad = miscounted(by_src, by_ckd, expect)
        wrong += bad
        judged += len(expect)
        rise, fall, duty = edges_pct(t, ckd, vdd)
        say(f"{target / 1e9:.2f} GHz: the tank at cb = {cb}, fc = {fc} runs at {f_dco / 1e9:.4f} GHz; {bad} of "
            f"{len(expect)} FB cycles miscounted (tank periods {by_src}, ckd edges {by_ckd}, expected {expect}); "
            f"ckd 20-80 % rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps, duty {duty:.1f} %")
        if min(expect.count(31), expect.count(32)) < 3:
            raise BenchError(f"{target / 1e9:.2f} GHz: fewer than three FB cycles of each N ({expect})")
    figure("miscounts", wrong)
    figure("fb_cycles", judged)
    say(f"bench time {time.time() - began:.0f} s on one core")
