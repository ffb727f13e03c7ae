"""Known-answer tests of the measures of the clkout and divsel benches and of their netlists.

crossings (benches/hatch/common.py), duty_pct and worse_duty (clkout), fb_cycles, miscounts,
restart_delays and spread (divsel), each on signals made here with a known answer; the
netlists of the dividers and clock output for junction areas on every transistor and ports.
"""
import math
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch.clkout import complementary, duty_pct, worse_duty  # noqa: E402
from hatch.common import BenchError, crossings  # noqa: E402
from hatch import divsel  # noqa: E402
from hatch.divsel import fb_cycles, miscounts, restart_delays, spread  # noqa: E402


def square(period, duty, cycles, points=200, delay=0.0, edge=0.05, vdd=1.8, fall=None):
    """A trapezoid clock: rises at k*period + delay over edge (a share of the period), falls over
    fall (edge if None) so that its mid-swing high time is duty*period, linear edges."""
    fall = edge if fall is None else fall
    down = duty + (edge - fall) / 2             # the fall's start
    t, v = [], []
    for i in range(cycles * points + 1):
        x = i * period / points
        phase = ((x - delay) % period) / period
        if phase < edge:
            y = phase / edge
        elif phase < down:
            y = 1.0
        elif phase < down + fall:
            y = 1 - (phase - down) / fall
        else:
            y = 0.0
        t.append(x)
        v.append(y * vdd)
    return t, v


class Complementary(unittest.TestCase):
    """clkout.complementary: o against ob, with edge pairs that straddle the start."""
    TOUT = 625e-12

    def pair(self, delay_o, delay_ob, cycles=24):
        t, o = square(self.TOUT, 0.5, cycles, delay=delay_o)
        _, ob = square(self.TOUT, 0.5, cycles, delay=delay_ob)
        return t, o, ob

    def test_complementary_with_a_pair_straddling_start(self):
        # ob falls half a period after its rise, o rises 5 ps after that fall; start between them
        t, o, ob = self.pair(0.5 * self.TOUT + 5e-12, 0.0)
        start = 8.525 * self.TOUT + 2e-12          # mid-swing of the fall, then 2 ps
        period, worst = complementary("x", t, o, ob, 0.9, start, cycles=10, tout=self.TOUT)
        self.assertAlmostEqual(period, self.TOUT, delta=0.5e-12)
        self.assertAlmostEqual(worst, 5e-12, delta=0.5e-12)

    def test_in_phase_outputs_fail(self):
        t, o, ob = self.pair(0.0, 0.0)
        with self.assertRaises(BenchError):
            complementary("x", t, o, ob, 0.9, 2e-9, cycles=10, tout=self.TOUT)

    def test_wrong_period_fails(self):
        t, o, ob = self.pair(0.5 * self.TOUT, 0.0)
        with self.assertRaises(BenchError):
            complementary("x", t, o, ob, 0.9, 2e-9, cycles=10, tout=2 * self.TOUT)

    def test_too_few_edges_fails(self):
        t, o, ob = self.pair(0.5 * self.TOUT, 0.0, cycles=6)
        with self.assertRaises(BenchError):
            complementary("x", t, o, ob, 0.9, 0.0, cycles=10, tout=self.TOUT)


class Crossings(unittest.TestCase):
    def test_interpolates_between_points(self):
        # 0 -> 2 V over 1 s crosses 0.5 V at 0.25 s (not 0.5 or 0.125: a factor of 2 either way fails)
        self.assertAlmostEqual(crossings([0, 1], [0, 2], 0.5)[0], 0.25, places=12)
        self.assertAlmostEqual(crossings([0, 1], [2, 0], 0.5, rising=False)[0], 0.75, places=12)

    def test_direction(self):
        t, v = [0, 1, 2, 3], [0, 1, 0, 1]
        self.assertEqual(crossings(t, v, 0.5, True), [0.5, 2.5])
        self.assertEqual(crossings(t, v, 0.5, False), [1.5])

    def test_square_wave_edges(self):
        t, v = square(1.0, 0.3, 5)
        rise, fall = crossings(t, v, 0.9, True), crossings(t, v, 0.9, False)
        self.assertEqual(len(rise), 5)
        self.assertEqual(len(fall), 5)
        for k, (r, f) in enumerate(zip(rise, fall)):
            self.assertAlmostEqual(r, k + 0.025, places=9)
            self.assertAlmostEqual(f, k + 0.325, places=9)

    def test_no_crossing(self):
        self.assertEqual(crossings([0, 1, 2], [0.1, 0.2, 0.3], 0.5), [])

    def test_garbled_input_fails(self):
        with self.assertRaises(BenchError):
            crossings([0, 1, 2], [0, 1], 0.5)
        with self.assertRaises(BenchError):
            crossings([], [], 0.5)
        with self.assertRaises(BenchError):
            crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
        with self.assertRaises(BenchError):
            crossings([0, 2, 1], [0, 1, 0], 0.5)


class Duty(unittest.TestCase):
    def test_known_duty(self):
        for duty in (0.3, 0.5, 0.7):
            t, v = square(1e-9, duty, 30, delay=0.1e-9)
            self.assertAlmostEqual(duty_pct(t, v, 0.9, 2e-9, 20), 100 * duty, places=6)

    def test_inverted_signal(self):
        t, v = square(1e-9, 0.3, 30)
        vb = [1.8 - x for x in v]
        self.assertAlmostEqual(duty_pct(t, vb, 0.9, 2e-9, 20), 70.0, places=6)

    def test_level_matters_with_slow_edges(self):
        # edges of 20 % of a period: at a quarter of the swing the high time is 10 % longer
        t, v = square(1e-9, 0.5, 30, edge=0.2)
        self.assertAlmostEqual(duty_pct(t, v, 0.9, 2e-9, 20), 50.0, places=6)
        self.assertAlmostEqual(duty_pct(t, v, 0.45, 2e-9, 20), 60.0, places=6)

    def test_worse_duty_both_orders(self):
        self.assertEqual(worse_duty(49.0, 52.5), 52.5)
        self.assertEqual(worse_duty(52.5, 49.0), 52.5)
        self.assertEqual(worse_duty(50.5, 48.8), 48.8)
        self.assertEqual(worse_duty(48.8, 50.5), 48.8)

    def test_missing_or_garbled_fails(self):
        t, v = square(1e-9, 0.5, 10)
        with self.assertRaises(BenchError):
            duty_pct(t, v, 0.9, 2e-9, 20)            # too few cycles after start
        with self.assertRaises(BenchError):
            duty_pct(t, v[:-5], 0.9, 0, 5)           # lengths differ
        with self.assertRaises(BenchError):
            duty_pct(t, [1.8] * len(t), 0.9, 0, 5)   # no edges at all
        v2 = list(v)
        v2[300] = float("nan")
        with self.assertRaises(BenchError):
            duty_pct(t, v2, 0.9, 0, 5)


class Counts(unittest.TestCase):
    def setUp(self):
        self.ck = [k + 0.05 for k in range(200)]          # clock rising edges, period 1

    def fb(self, counts, start=3, delay=0.4):
        """FB rising edges after the given numbers of clock edges, falls 10 edges after each rise."""
        rise, k = [start + delay], start
        for n in counts:
            k += n
            rise.append(k + delay)
        fall = [r + 10 for r in rise]
        return rise, fall

    def test_counts_edge_by_edge(self):
        rise, fall = self.fb([31, 32, 31])
        cycles = fb_cycles(self.ck, rise, fall)
        self.assertEqual([n for n, _ in cycles], [31, 32, 31])
        self.assertEqual(miscounts(cycles, [31, 32, 31]), 0)

    def test_swapped_order_is_caught(self):
        rise, fall = self.fb([31, 32, 31])
        cycles = fb_cycles(self.ck, rise, fall)
        self.assertEqual(miscounts(cycles, [32, 31, 31]), 2)
        self.assertEqual(miscounts(cycles, 31), 1)
        self.assertEqual(miscounts(cycles, 32), 2)

    def test_half_count_is_caught(self):
        rise, fall = self.fb([16, 31])
        self.assertEqual(miscounts(fb_cycles(self.ck, rise, fall), 31), 1)
        rise, fall = self.fb([62])
        self.assertEqual(miscounts(fb_cycles(self.ck, rise, fall), 31), 1)

    def test_edge_on_the_boundary(self):
        # an FB edge one clock edge late moves one count from this cycle to the next
        rise, fall = self.fb([31, 31])
        rise[1] += 1.0
        self.assertEqual([n for n, _ in fb_cycles(self.ck, rise, fall)], [32, 30])

    def test_edge_near_a_clock_edge(self):
        # FB's delay within a hair of a whole period, a little more in one cycle than the next:
        # the lengths stay 31, 32, 31 where a count of the edges between reads 32, 31, 32 or 30, 33, 30
        rise, fall = self.fb([31, 32, 31], delay=0.05)
        rise = [r + (0.002 if k % 2 else -0.002) for k, r in enumerate(rise)]
        self.assertEqual([n for n, _ in fb_cycles(self.ck, rise, fall)], [31, 32, 31])
        rise, fall = self.fb([31, 32, 31], delay=0.05)
        rise = [r + (-0.002 if k % 2 else 0.002) for k, r in enumerate(rise)]
        self.assertEqual([n for n, _ in fb_cycles(self.ck, rise, fall)], [31, 32, 31])

    def test_half_period_is_a_miscount(self):
        rise, fall = self.fb([31, 31])
        rise[1] += 0.5
        cycles = fb_cycles(self.ck, rise, fall)
        self.assertEqual([n for n, _ in cycles], [None, None])
        self.assertEqual(miscounts(cycles, 31), 2)

    def test_missing_fall_is_a_miscount(self):
        rise, fall = self.fb([31, 31])
        cycles = fb_cycles(self.ck, rise, fall[1:])
        self.assertIsNone(cycles[0][1])
        self.assertEqual(miscounts(cycles, 31), 1)

    def test_missing_or_garbled_fails(self):
        rise, fall = self.fb([31])
        with self.assertRaises(BenchError):
            fb_cycles(self.ck, rise[:1], fall)                   # no whole cycle
        with self.assertRaises(BenchError):
            fb_cycles(self.ck[:10], rise, fall)                  # clock does not span FB
        with self.assertRaises(BenchError):
            fb_cycles(self.ck, [rise[1], rise[0]], fall)         # edges out of order
        with self.assertRaises(BenchError):
            fb_cycles(self.ck, [rise[0], float("nan")], fall)
        with self.assertRaises(BenchError):
            miscounts([], 31)
        with self.assertRaises(BenchError):
            miscounts(fb_cycles(self.ck, rise, fall), [31, 32])  # expected list of another length


class Restart(unittest.TestCase):
    def test_delays_and_spread(self):
        releases = [10.0, 10.1, 10.2, 10.3]
        fb = [[5.0, 12.5, 22.5], [12.5, 22.5], [5.0, 12.75], [12.8]]
        d = restart_delays(releases, fb)
        for got, want in zip(d, [2.5, 2.4, 2.55, 2.5]):
            self.assertAlmostEqual(got, want, places=12)
        self.assertAlmostEqual(spread(d), 0.15, places=12)

    def test_spread_both_orders(self):
        self.assertAlmostEqual(spread([1.0, 3.5, 2.0]), 2.5)
        self.assertAlmostEqual(spread([3.5, 1.0, 2.0]), 2.5)
        self.assertAlmostEqual(spread([-1.0, 1.0]), 2.0)

    def test_edge_before_release_is_not_taken(self):
        # an FB edge before the release (from the hold) must not count as the first FB after it
        self.assertAlmostEqual(restart_delays([10.0], [[9.9, 12.0]])[0], 2.0)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(BenchError):
            restart_delays([10.0], [[5.0]])              # no FB after the release
        with self.assertRaises(BenchError):
            restart_delays([10.0, 11.0], [[12.0]])       # lists of unequal length
        with self.assertRaises(BenchError):
            restart_delays([], [])
        with self.assertRaises(BenchError):
            spread([1.0])
        with self.assertRaises(BenchError):
            spread([1.0, float("inf")])


class TopFrequency(unittest.TestCase):
    """divider_top_hz's bisection against a stand-in for the transient: counts right below f_top."""

    def top(self, f_top):
        calls = []

        def fake(corner, fin):
            calls.append(fin)
            return fin <= f_top

        saved, saved_say = divsel._top_trial, divsel.say
        divsel._top_trial, divsel.say = fake, lambda text: None
        try:
            return divsel.divider_top_hz(None), calls
        finally:
            divsel._top_trial, divsel.say = saved, saved_say

    def test_finds_the_top_within_the_resolution(self):
        for f_top in (3.37e9, 4.92e9, 5.99e9, 7.3e9, 2.2e9):
            got, calls = self.top(f_top)
            self.assertLessEqual(got, f_top)
            self.assertGreater(got, f_top - divsel.TOP_RESOLUTION)
            self.assertLess(len(calls), 12)

    def test_never_reports_a_failing_frequency(self):
        got, calls = self.top(4.0e9)
        self.assertLessEqual(got, 4.0e9)
        got, _ = self.top(4.0e9 - 1)
        self.assertLess(got, 4.0e9)

    def test_no_top_in_reach_fails(self):
        with self.assertRaises(BenchError):
            self.top(1.0e9)           # miscounts everywhere in reach
        with self.assertRaises(BenchError):
            self.top(float("inf"))    # counts right everywhere


class Netlists(unittest.TestCase):
    PORTS = {
        "prescaler45": "ck mc restart o vdd vss",
        "counters": "ck div_sel restart fb mc fbcnt0 fbcnt1 vdd vss",
        "dco_buf": "p n ckd ckh vdd vss",
        "clkdiv2": "ck o ob vdd vss",
        "clkbuf": "i ib o ob vdd vss",
        "refbuf": "in out vdd vss",
    }

    def test_ports_and_junctions(self):
        for cell, ports in self.PORTS.items():
            text = (ROOT / "analog" / f"{cell}.spice").read_text()
            self.assertTrue(text.startswith(f".subckt {cell} {ports}\n"), cell)
            fets = [l for l in text.split("\n") if re.match(r"X\S+ .*fet_01v8", l)]
            self.assertTrue(fets, cell)
            for line in fets:
                vals = dict(re.findall(r"\b(w|nf|ad|as|pd|ps)=([\d.]+)", line))
                for key in ("ad", "as", "pd", "ps"):
                    self.assertIn(key, vals, line)
                nf = int(vals.get("nf", 1))
                wf = float(vals["w"]) / nf
                # a share of a stack's inner diffusion at least, at most nf + 1 regions of 0.29 um
                self.assertGreater(float(vals["ad"]), 0, line)
                self.assertGreater(float(vals["as"]), 0, line)
                self.assertGreaterEqual(float(vals["ad"]) + float(vals["as"]), 0.5 * 0.29 * wf - 1e-3, line)
                self.assertLessEqual(float(vals["ad"]) + float(vals["as"]), (nf + 1) * 0.29 * wf + 1e-3, line)
                self.assertGreater(float(vals["pd"]) + float(vals["ps"]), wf, line)


if __name__ == "__main__":
    unittest.main()
