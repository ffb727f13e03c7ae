"""divbuf: the dividers behind dco_buf inside the DCO's range (the corner crossings' row div_count_buf).

dco_buf is driven at p, n by a differential sine of the tank's swing and common mode, measured
as the pll bench's div_margin measures them (pllrows.dco_top: cb = 0, fc = 0 with the loop's
blocks around the DCO); its ckd drives prescaler45 and counters as in the loop, FB loaded as
the TDC's stop input, ckh 30 fF. div_sel follows fbcnt1, so N runs 31, 31, 32, 32, ... and
every FB cycle after the first is counted in source periods and in ckd edges against 31 +
div_sel (pllrows.divider_run). Runs at 3.10 and 3.20 GHz, the ends of the DCO's range.
Prints miscounts (FB cycles counted wrong at either frequency), fb_cycles (cycles judged) and,
as comments, ckd's 20-80 % edges and duty.
"""
import time

from .common import BenchError, Corner, crossings, figure, read_table, say
from .pllrows import dco_top, divider_run

FREQS = (3.10e9, 3.20e9)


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


def main():
    corner = Corner()
    say(corner.describe())
    if corner.seed:
        raise BenchError("the divbuf bench has no mismatch figure: run it without samples")
    began = time.time()
    f_top, amp_p, mid_p, amp_n, mid_n = dco_top(corner)
    say(f"tank at cb = 0, fc = 0: {f_top / 1e9:.5f} GHz, p {mid_p:.3f} +- {amp_p:.3f} V, n {mid_n:.3f} +- {amp_n:.3f} V")
    swing = (amp_p, mid_p, amp_n, mid_n)
    wrong = judged = 0
    for f in FREQS:
        tag = f"buf{f / 1e9:.2f}".replace(".", "g")
        ok, text = divider_run(corner, f, swing, tag)
        if text.endswith("FB edges after the first"):
            raise BenchError(f"{f / 1e9:.2f} GHz: {text}")
        by_src, by_ckd, expect = divider_run.counts
        bad = miscounted(by_src, by_ckd, expect)
        wrong += bad
        judged += len(expect)
        cols = read_table(corner.dir / f"div_{tag}.txt")
        rise, fall, duty = edges_pct(cols[0], cols[3], corner.vdd)
        say(f"{f / 1e9:.2f} GHz: {bad} of {len(expect)} FB cycles miscounted ({text}); ckd 20-80 % rise "
            f"{rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps, duty {duty:.1f} %")
    figure("miscounts", wrong)
    figure("fb_cycles", judged)
    say(f"bench time {time.time() - began:.0f} s on one core")
