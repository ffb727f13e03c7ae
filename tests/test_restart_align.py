"""Known-answer tests of the divsel bench's restart alignment measures.

restart_offsets (first FB less release less the REF period), alignment (the mean offset against
half a DCO period), restart_paths (each delay less 29 + div_sel periods of its own clock) and
model_restart_delay (the model's restart_delay from the paths), each on delays made here from
the rule the circuits follow: the first DCO edge after release + rd sees the release, and FB
comes N - 2 DCO periods after it (DR-38), div_delay later.
"""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch.common import BenchError  # noqa: E402
from hatch.divsel import (alignment, copy_fin, copy_n, first_periods, model_restart_delay,  # noqa: E402
                          restart_offsets, restart_paths, restart_stop)

T = 312.5e-12            # DCO period at 3.2 GHz
T_REF = 10e-9


def delays_by_rule(rd, dd, phases=8, start=4.5e-9, ns=None, periods=None):
    """Release-to-first-FB delays for releases spread over one 3.2 GHz period; copy j divides by
    ns[j] (N = 32 for all by default) on a clock of periods[j] (T), edges at k periods[j]."""
    ns = ns or [32] * phases
    periods = periods or [T] * phases
    out = []
    for j in range(phases):
        t = start + j * T / phases + 1e-13
        edge = math.ceil((t + rd) / periods[j]) * periods[j]
        out.append(edge + (ns[j] - 2) * periods[j] + dd - t)
    return out


def paths32(d):
    return restart_paths(d, [32] * len(d), [1 / T] * len(d))


class Offsets(unittest.TestCase):
    def test_known_answer_and_sign(self):
        off = restart_offsets([9.9e-9, 10.1e-9], T_REF)
        # first FB before the REF edge reads negative: a swapped subtraction gives +0.1 ns here
        self.assertAlmostEqual(off[0], -0.1e-9, delta=1e-18)
        self.assertAlmostEqual(off[1], 0.1e-9, delta=1e-18)

    def test_garbled_fails(self):
        for bad in ([], [math.nan], [9.9e-9, -1e-9], [0.0]):
            with self.assertRaises(BenchError):
                restart_offsets(bad, T_REF)
        with self.assertRaises(BenchError):
            restart_offsets([9.9e-9], 0.0)


class Alignment(unittest.TestCase):
    def test_mean_not_sum_or_worst(self):
        # mean -100 ps: aligned; a sum (-200) or the worst (-150) against 125 ps would not be
        mean, bad = alignment([-50e-12, -150e-12], 250e-12)
        self.assertAlmostEqual(mean, -100e-12, delta=1e-20)
        self.assertEqual(bad, 0)

    def test_beyond_half_a_period_either_side_and_order(self):
        for off in ([-100e-12, -250e-12], [-250e-12, -100e-12]):
            self.assertEqual(alignment(off, T)[1], 1)         # mean -175 ps beyond 156.25 ps
        self.assertEqual(alignment([100e-12, 250e-12], T)[1], 1)
        self.assertEqual(alignment([-100e-12, 100e-12, 150e-12], T)[1], 0)

    def test_the_bench_at_tt(self):
        # the divsel restart stage at tt (offsets in ps, release phases 0 .. 7/8)
        off = [x * 1e-12 for x in (-83, -122, -161, -200, -239, 34, -5, -44)]
        mean, bad = alignment(off, T)
        self.assertAlmostEqual(mean / T, -102.5e-12 / T, places=9)   # -0.328 of a period
        self.assertEqual(bad, 0)

    def test_garbled_fails(self):
        for off, period in (([], T), ([math.nan, 0.0], T), ([0.0], 0.0), ([math.inf], T)):
            with self.assertRaises(BenchError):
                alignment(off, period)


class ModelRestartDelay(unittest.TestCase):
    def test_recovers_the_rule_within_an_eighth_of_a_period(self):
        for rd in (50e-12, 339.45e-12, 480e-12):
            d = delays_by_rule(rd, 46e-12)
            for order in (d, d[::-1]):
                est = model_restart_delay(paths32(order), T, 46e-12)
                self.assertGreaterEqual(est, rd - 1e-15)
                self.assertLess(est, rd + T / 8)

    def test_periods_and_div_delay_counted_once(self):
        d = delays_by_rule(339.45e-12, 46e-12)
        est = model_restart_delay(paths32(d), T, 46e-12)
        # 29 periods instead of 30 would give ~650 ps, div_delay left in ~386 ps
        self.assertLess(est, 339.45e-12 + T / 8)
        self.assertAlmostEqual(model_restart_delay(paths32(d), T, 0.0) - est, 46e-12, delta=1e-18)

    def test_both_ratios_on_their_clocks(self):
        # the restart deck's copies: N = 31 on 3.1 GHz, N = 32 on 3.2 GHz, each N - 2 periods
        ns = [copy_n(j) for j in range(8)]
        fins = [copy_fin(j) for j in range(8)]
        self.assertEqual(ns, [31, 32] * 4)
        self.assertEqual(fins, [3.1e9, 3.2e9] * 4)
        d = delays_by_rule(339.45e-12, 46e-12, ns=ns, periods=[1 / f for f in fins])
        p = restart_paths(d, ns, fins)
        for order in (p, p[::-1]):
            est = model_restart_delay(order, T, 46e-12)
            self.assertGreaterEqual(est, 339.45e-12 - 1e-15)
            self.assertLess(est, 339.45e-12 + 1 / 3.1e9 / 4)
        # N = 31 taken as 30 periods (the counters before DR-38) reads a period short: spread over one
        with self.assertRaises(BenchError):
            model_restart_delay(restart_paths(d, [32] * 8, fins), T, 46e-12)
        # the clocks swapped: 29 periods of 312.5 ps for N = 31 read ~290 ps long
        swapped = restart_paths(d, ns, fins[::-1])
        self.assertGreater(max(swapped) - max(p), 250e-12)

    def test_first_periods(self):
        self.assertEqual((first_periods(31), first_periods(32)), (29, 30))
        for bad in (30, 33, None):
            with self.assertRaises(BenchError):
                first_periods(bad)
        # the decks run to the slower first FB: N = 32's 31 periods at 3.2 GHz, 9.69 ns after the last release
        self.assertAlmostEqual(restart_stop(0), 4.5e-9 + T + 2e-9 + 31 * T, delta=1e-18)
        self.assertAlmostEqual(restart_stop(1), 4.5e-9 + T + 2e-9 + 62 / 3.1e9, delta=1e-18)

    def test_garbled_or_out_of_range_fails(self):
        d = paths32(delays_by_rule(339.45e-12, 46e-12))
        with self.assertRaises(BenchError):
            model_restart_delay(d[:1], T, 46e-12)                  # one phase: no minimum over a period
        with self.assertRaises(BenchError):
            model_restart_delay(d[:3] + [math.nan], T, 46e-12)
        with self.assertRaises(BenchError):
            model_restart_delay(d + [d[0] + T], T, 46e-12)         # spread over a whole period
        with self.assertRaises(BenchError):
            model_restart_delay(d, T, 1e-9)                        # below 0
        with self.assertRaises(BenchError):
            model_restart_delay([x + 5e-9 for x in d], T, 46e-12)  # beyond half a REF period
        with self.assertRaises(BenchError):
            restart_paths([1e-8, 1e-8], [31], [3.1e9, 3.2e9])      # lists of unequal length
        with self.assertRaises(BenchError):
            restart_paths([1e-8, -1e-9], [31, 32], [3.1e9, 3.2e9])


if __name__ == "__main__":
    unittest.main()
