"""The tdc bench's measurements on signals with known answers (no simulator).

Line delay from tap crossings (slope), comparator thresholds, LSB and range (thresholds,
common_range), the delay-line code search (search_codes), the saff's offset from its decisions,
the transfer check, and the netlist reads (tap wires, input loads, .meas values); garbled or
missing inputs must fail.
"""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
from hatch import tdc  # noqa: E402
from hatch.common import BenchError, measures  # noqa: E402
import tdc_map  # noqa: E402

PS = 1e-12
CASES = ROOT / "tests" / "cases"


def taps(t0, tau, d_buf=20 * PS):
    return [t0 + d_buf + k * tau for k in range(12)]


class Slope(unittest.TestCase):
    def test_known_delay(self):
        self.assertAlmostEqual(tdc.slope(taps(1e-9, 75 * PS)) / PS, 75.0, places=9)
        self.assertAlmostEqual(tdc.slope(taps(0, 60 * PS)) / PS, 60.0, places=9)

    def test_least_squares_through_noise(self):
        times = [k * 75 * PS + (1 if k % 2 else -1) * 0.5 * PS for k in range(12)]
        self.assertAlmostEqual(tdc.slope(times) / PS, 75.0, delta=0.1)

    def test_reversed_edge_fails(self):
        with self.assertRaises(BenchError):
            tdc.slope(list(reversed(taps(0, 75 * PS))))

    def test_garbled_fails(self):
        for bad in ([], [1e-10, 2e-10], taps(0, 75 * PS)[:11] + [math.nan], [None] * 12, ["1e-10"] * 12):
            with self.assertRaises(BenchError):
                tdc.slope(bad)


class Thresholds(unittest.TestCase):
    pairs = tdc_map.comparators()

    def test_ideal_lines(self):
        # tauS = 75, tauF = 60 ps, equal input buffers: T = (5m - 4n) x 15 ps
        t_start, x = 0.5e-9, 30 * PS
        thr = tdc.thresholds(taps(t_start, 75 * PS), taps(t_start + x, 60 * PS), t_start, t_start + x)
        for (m, n), t in zip(self.pairs, thr):
            self.assertAlmostEqual(t, (5 * m - 4 * n) * 15.0, places=6)

    def test_offset_sign(self):
        thr0 = tdc.thresholds(taps(0, 75 * PS), taps(0, 60 * PS), 0, 0)
        thr = tdc.thresholds(taps(0, 75 * PS), taps(0, 60 * PS), 0, 0, offsets_ps=3.0)
        self.assertTrue(all(abs(b - a - 3.0) < 1e-9 for a, b in zip(thr0, thr)))
        each = [0.1 * i for i in range(52)]
        thr = tdc.thresholds(taps(0, 75 * PS), taps(0, 60 * PS), 0, 0, offsets_ps=each)
        self.assertAlmostEqual(thr[51] - thr0[51], 5.1, places=9)

    def test_swapped_edges_move_thresholds(self):
        x = 40 * PS
        right = tdc.thresholds(taps(0, 75 * PS), taps(x, 60 * PS), 0, x)
        swapped = tdc.thresholds(taps(0, 75 * PS), taps(x, 60 * PS), x, 0)
        self.assertAlmostEqual(right[0] - swapped[0], 80.0, places=6)

    def test_lsb_from_slopes(self):
        lsb = (tdc.slope(taps(0, 75 * PS)) - tdc.slope(taps(0, 60 * PS))) / PS
        self.assertAlmostEqual(lsb, 15.0, places=9)

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            tdc.thresholds(taps(0, 75 * PS)[:11], taps(0, 60 * PS), 0, 0)
        with self.assertRaises(BenchError):
            tdc.thresholds(taps(0, 75 * PS), taps(0, 60 * PS), 0, 0, offsets_ps=[0.0] * 51)


class Range(unittest.TestCase):
    ideal = tdc.thresholds(taps(0, 75 * PS), taps(0, 60 * PS), 0, 0)

    def broken(self, config, code, by):
        """thresholds with the comparator of (config, code) moved by `by` ps."""
        thr = list(self.ideal)
        thr[tdc_map.table()[config][code + 16]] += by
        return thr

    def test_ideal_is_32_codes(self):
        self.assertEqual(tdc.common_range(self.ideal), 32)

    def test_worst_configuration_either_way(self):
        # a fold at code +8 of one configuration and at code -12 of another (comparators used only
        # there): the worst configuration's run counts, in both orders
        table = tdc_map.table()
        only = lambda c, t: all(table[c][t + 16] not in table[o] for o in range(4) if o != c)
        c1, t1 = next((c, t) for c in range(4) for t in (8, 9, 10) if only(c, t))
        c2, t2 = next((c, t) for c in range(4) for t in (-12, -11, -10) if c != c1 and only(c, t))
        thr = list(self.ideal)
        thr[table[c1][t1 + 16]] -= 20.0           # below its lower neighbour: run splits at t1
        thr[table[c2][t2 + 16]] -= 20.0
        expect = min(max(t1 + 16, 31 - (t1 + 16) + 1), max(t2 + 16, 31 - (t2 + 16) + 1))
        self.assertEqual(tdc.common_range(thr), expect)
        self.assertLess(tdc.common_range(thr), 32)


class CodeSearch(unittest.TestCase):
    @staticmethod
    def model(code):
        """tau (s) of a line: 1/current, current = 16 + 96 (3 - r) + (127 - f) units, overlapping ranges."""
        r, f = code >> 7, code & 127
        return 9e-9 / (16 + 96 * (3 - r) + (127 - f) + 80)

    def run_search(self, targets, model=None):
        model = model or self.model
        calls = []

        def tau_of(name, pairs):
            calls.append(name)
            return [model(code) for _, code in pairs]
        return tdc.search_codes(tau_of, targets), calls

    def test_nearest_code(self):
        found, calls = self.run_search({"slow": 75 * PS, "fast": 60 * PS})
        self.assertEqual(len(calls), 8)
        for kind, target in (("slow", 75 * PS), ("fast", 60 * PS)):
            code, tau, step, per_code = found[kind]
            r = code >> 7
            best = min(range(128 * r, 128 * r + 128), key=lambda c: abs(self.model(c) - target))
            self.assertEqual(code, best)
            self.assertAlmostEqual(tau, self.model(best))
            self.assertAlmostEqual(step, abs(self.model(best + 1) - self.model(best)), delta=0.2 * step)
            self.assertAlmostEqual(per_code, self.model(best + 1) - self.model(best), delta=0.3 * step)
        self.assertGreater(found["slow"][1], found["fast"][1])

    def test_trim(self):
        # 3.2 ps fast at 0.16 ps a code: 20 codes longer; kept in its range; a slope of wrong sign fails
        self.assertEqual(tdc.trimmed_code(299, 71.8 * PS, 75 * PS, 0.16 * PS), 319)
        self.assertEqual(tdc.trimmed_code(299, 78.2 * PS, 75 * PS, 0.16 * PS), 279)
        self.assertEqual(tdc.trimmed_code(380, 60 * PS, 75 * PS, 0.16 * PS), 383)
        self.assertEqual(tdc.trimmed_code(260, 90 * PS, 75 * PS, 0.16 * PS), 256)
        with self.assertRaises(BenchError):
            tdc.trimmed_code(299, 71.8 * PS, 75 * PS, -0.16 * PS)

    def test_unreachable_fails(self):
        with self.assertRaises(BenchError):
            self.run_search({"slow": 75 * PS, "fast": 10 * PS})
        with self.assertRaises(BenchError):
            self.run_search({"slow": 900 * PS, "fast": 60 * PS})


class SaffOffset(unittest.TestCase):
    lags = [-8, -4, 0, 4, 8, 12]

    def test_known(self):
        self.assertEqual(tdc.offset_from_decisions(self.lags, [1, 1, 1, 0, 0, 0]), 2.0)
        self.assertEqual(tdc.offset_from_decisions(self.lags, [1, 0, 0, 0, 0, 0]), -6.0)

    def test_garbled_fails(self):
        for ones in ([1, 1, 0, 1, 0, 0], [1] * 6, [0] * 6, [0, 0, 0, 1, 1, 1], [1, 0]):
            with self.assertRaises(BenchError):
                tdc.offset_from_decisions(self.lags, ones)


class Transfer(unittest.TestCase):
    def test_errors_and_margin(self):
        thr = [-30.0, -10.0, 2.0, 10.0, 30.0]
        self.assertEqual(tdc.transfer_errors(0.0, [0, 0, 1, 1, 1], thr), ([], 1))
        self.assertEqual(tdc.transfer_errors(0.0, [1, 0, 0, 1, 0], thr, margin_ps=1.0), ([0, 2, 4], 0))
        with self.assertRaises(BenchError):
            tdc.transfer_errors(0.0, [1, 1], thr)


class NetlistReads(unittest.TestCase):
    def test_tap_wires(self):
        text = tdc.TDC_NETLIST.read_text()
        self.assertGreater(tdc.tap_wire_ff("slow", text), 0)
        self.assertEqual(tdc.tap_wire_ff("slow", text), tdc.tap_wire_ff("fast", text))
        bad = (CASES / "tdc_wires_missing.spice").read_text()
        with self.assertRaises(BenchError):
            tdc.tap_wire_ff("slow", bad)                     # ts11 has none
        with self.assertRaises(BenchError):
            tdc.tap_wire_ff("slow", bad + "Cwts11 ts11 vss 20f\n")   # unequal
        with self.assertRaises(BenchError):
            tdc.tap_wire_ff("slow", bad + "Cwts11 ts11 vss 0.02p\n")  # not in fF

    def test_input_load(self):
        text = tdc.TDC_NETLIST.read_text()
        start = tdc.input_load("start", "ref_ck", text=text)
        stop = tdc.input_load("stop", "fb", text=text)
        gates = lambda lines: sorted(l.split()[-6] for l in lines if l.startswith("X"))  # w= of each gate
        self.assertEqual(gates(start), gates(stop))
        self.assertTrue(all(" start" not in l and " vss" not in l for l in start if not l.startswith("*")))
        with self.assertRaises(BenchError):
            tdc.input_load("start", "ref_ck", text=(CASES / "tdc_wires_missing.spice").read_text())
        with self.assertRaises(BenchError):
            tdc.input_load("cal_zero", "x", text=text)

    def test_measures(self):
        log = (CASES / "tdc_meas.log").read_text()
        got = measures(log, ["l0_t0", "l0_t2"])
        self.assertEqual(got, {"l0_t0": 1.4e-10, "l0_t2": 2.9e-10})
        with self.assertRaises(BenchError):
            measures(log, ["l0_t3"])                          # failed: its 0 is no value
        with self.assertRaises(BenchError):
            measures(log, ["l0_t4"])                          # missing


class ZeroOffset(unittest.TestCase):
    """zero_input_offset: the input that the TDC converts under cal_zero, from tap times (ps)."""
    fast = [20.0 + 60.0 * k for k in range(12)]
    slow = [20.0 + 75.0 * k for k in range(12)]

    def test_known_shift(self):
        # the cal path 2.5 ps slower than the stop path: the TDC reads x = +2.5 ps
        got = tdc.zero_input_offset(self.fast, [t + 2.5 for t in self.fast], self.slow, list(self.slow))
        self.assertAlmostEqual(got["zero_x_ps"], 2.5, places=9)
        self.assertAlmostEqual(got["spread_ps"], 0.0, places=9)
        # the reference conversion at x = 10 ps: its fast taps 10 ps later, the same cal run reads 2.5
        got = tdc.zero_input_offset([t + 10 for t in self.fast], [t + 2.5 for t in self.fast], self.slow,
                                    list(self.slow), x_ref_ps=10.0)
        self.assertAlmostEqual(got["zero_x_ps"], 2.5, places=9)

    def test_sign(self):
        faster = tdc.zero_input_offset(self.fast, [t - 4.0 for t in self.fast], self.slow, list(self.slow))
        self.assertAlmostEqual(faster["zero_x_ps"], -4.0, places=9)
        # swapping the two conversions turns the sign
        swapped = tdc.zero_input_offset([t - 4.0 for t in self.fast], list(self.fast), self.slow, list(self.slow))
        self.assertAlmostEqual(swapped["zero_x_ps"], 4.0, places=9)

    def test_slow_line_moves_the_thresholds(self):
        # the slow line 1 ps later under cal_zero: every threshold 1 ps later, so x reads 1 ps less
        got = tdc.zero_input_offset(self.fast, [t + 2.5 for t in self.fast], self.slow, [t + 1.0 for t in self.slow])
        self.assertAlmostEqual(got["zero_x_ps"], 1.5, places=9)
        self.assertAlmostEqual(got["slow_shift_ps"], 1.0, places=9)
        self.assertAlmostEqual(got["fast_shift_ps"], 2.5, places=9)

    def test_mean_and_spread(self):
        cal = [t + (1.0 if k % 2 else 3.0) for k, t in enumerate(self.fast)]
        got = tdc.zero_input_offset(self.fast, cal, self.slow, list(self.slow))
        self.assertAlmostEqual(got["zero_x_ps"], 2.0, places=9)
        self.assertAlmostEqual(got["spread_ps"], 2.0, places=9)

    def test_bad_inputs_fail(self):
        good = (self.fast, [t + 2.5 for t in self.fast], self.slow, list(self.slow))
        for i in range(4):
            for bad in (good[i][:11], good[i] + [900.0], good[i][:11] + [math.nan], good[i][:11] + [None],
                        good[i][:11] + ["800"], None):
                args = list(good)
                args[i] = bad
                with self.assertRaises(BenchError, msg=f"argument {i}: {bad!r}"):
                    tdc.zero_input_offset(*args)
        with self.assertRaises(BenchError):
            tdc.zero_input_offset(*good, x_ref_ps=math.nan)
        # one tap from another conversion (10 ns off): not one offset
        cal = list(good[1])
        cal[5] += 10000.0
        with self.assertRaises(BenchError):
            tdc.zero_input_offset(self.fast, cal, self.slow, list(self.slow))


class TableCodes(unittest.TestCase):
    def test_covers_every_range_and_the_code(self):
        codes = tdc.table_codes(345)
        self.assertEqual(codes, sorted(set(codes)))
        for r in range(4):
            for f in (0, 64, 127):
                self.assertIn(128 * r + f, codes)
        for c in (337, 345, 353):
            self.assertIn(c, codes)
        self.assertEqual((codes[0], codes[-1]), (0, 511))

    def test_near_codes_stay_in_range(self):
        codes = tdc.table_codes(130)                 # 122 lies in range 0: left out
        self.assertIn(138, codes)
        self.assertNotIn(122, codes)
        self.assertEqual(len(tdc.table_codes(511)), 13)   # 503 is in, 519 is not a code

    def test_bad_code_fails(self):
        for bad in (-1, 512, 3.0, None, True):
            with self.assertRaises(BenchError):
                tdc.table_codes(bad)


if __name__ == "__main__":
    unittest.main()
