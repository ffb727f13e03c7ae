"""Tests of the loop benches' measurements (benches/hatch/loop_measure.py): signals with known
answers, unequal values in both orders, and garbled inputs that must fail.
Run: python3 -m unittest tests/test_loop_measure.py"""
import json
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch.common import BenchError  # noqa: E402
from hatch import loop_measure as m  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = 10e-9
TD = T / 32


def fb_train(errors, t0=40e-9):
    """REF edges at t0 + kT and FB edges at REF + errors[k]."""
    ref = [t0 + k * T for k in range(len(errors))]
    return ref, [r + e for r, e in zip(ref, errors)]


def dco_train(fb, per_cycle):
    """DCO edges: per_cycle[k] edges evenly spread from FB_k (inclusive) to FB_k+1."""
    out = []
    for (a, b), n in zip(zip(fb, fb[1:]), per_cycle):
        out += [a + (b - a) * i / n for i in range(n)]
    out.append(fb[-1])
    out.append(fb[-1] + TD)
    return out


class PairEdges(unittest.TestCase):
    def test_known_errors_and_sign(self):
        errors = [3e-12, -57e-12, 12e-12, -1e-12]
        ref, fb = fb_train(errors)
        got = m.pair_edges(ref, fb, 1e-9)
        for g, e in zip(got, errors):
            self.assertAlmostEqual(g, e, delta=1e-16)
        # swapping REF and FB flips every sign
        back = m.pair_edges(fb, ref, 1e-9)
        for g, e in zip(back, errors):
            self.assertAlmostEqual(g, -e, delta=1e-16)

    def test_missing_fb_edge_fails(self):
        ref, fb = fb_train([0.0] * 5)
        del fb[2]
        with self.assertRaises(BenchError):
            m.pair_edges(ref, fb, 1e-9)

    def test_extra_fb_edge_fails(self):
        ref, fb = fb_train([0.0] * 5)
        fb = sorted(fb + [ref[2] + 0.5e-9])
        with self.assertRaises(BenchError):
            m.pair_edges(ref, fb, 1e-9)

    def test_garbled(self):
        ref, fb = fb_train([0.0] * 3)
        with self.assertRaises(BenchError):
            m.pair_edges(ref, [fb[1], fb[0], fb[2]], 1e-9)
        with self.assertRaises(BenchError):
            m.pair_edges(ref, fb[:1] + [float("nan")] + fb[2:], 1e-9)
        with self.assertRaises(BenchError):
            m.pair_edges(ref, [], 1e-9)


class LockError(unittest.TestCase):
    def test_worst_in_both_orders(self):
        a = [50e-12, 3e-12, -7e-12, 1e-12, 2e-12, 0.0, 90e-12]
        self.assertAlmostEqual(m.lock_error(a), 7e-12, delta=1e-18)      # cycles 0 and 6 not counted
        b = [50e-12, -7e-12, 3e-12, 1e-12, 2e-12, 0.0, 90e-12]
        self.assertAlmostEqual(m.lock_error(b), 7e-12, delta=1e-18)
        c = [0.0, 6e-12, 1e-12, 1e-12, 1e-12, -6.5e-12]
        self.assertAlmostEqual(m.lock_error(c), 6.5e-12, delta=1e-18)   # the last cycle counts

    def test_garbled(self):
        with self.assertRaises(BenchError):
            m.lock_error([0.0] * 5)
        with self.assertRaises(BenchError):
            m.lock_error([0.0, float("inf"), 0.0, 0.0, 0.0, 0.0])


class Miscounts(unittest.TestCase):
    def test_all_right(self):
        _, fb = fb_train([0.0] * 11)
        bad, counts = m.miscounts(fb, dco_train(fb, [32] * 10), 32)
        self.assertEqual(bad, 0)
        self.assertEqual(counts, [32] * 10)

    def test_one_short_one_long(self):
        _, fb = fb_train([0.0] * 11)
        per = [32] * 10
        per[3], per[7] = 31, 33
        bad, counts = m.miscounts(fb, dco_train(fb, per), 32)
        self.assertEqual(bad, 2)
        self.assertEqual((counts[3], counts[7]), (31, 33))
        per[3], per[7] = 33, 31
        self.assertEqual(m.miscounts(fb, dco_train(fb, per), 32)[0], 2)

    def test_fb_after_its_dco_edge_with_jitter(self):
        # FB 0.45 of a DCO period after its edge, +-20 ps of jitter, one cycle of 33
        dco = [i * TD for i in range(32 * 12 + 40)]
        trig = [32 * k for k in range(11)]
        trig[6:] = [t + 1 for t in trig[6:]]
        jit = [20e-12 * (-1) ** k for k in range(11)]
        fb = [dco[i] + 0.45 * TD + j for i, j in zip(trig, jit)]
        bad, counts = m.miscounts(fb, dco, 32)
        self.assertEqual(bad, 1)
        self.assertEqual(counts[5], 33)

    def test_fb_not_tied_to_the_dco_fails(self):
        dco = [i * TD for i in range(32 * 4 + 40)]
        fb = [dco[0] + 0.05 * TD, dco[32] + 0.55 * TD, dco[64] + 0.05 * TD]
        with self.assertRaises(BenchError):
            m.miscounts(fb, dco, 32)

    def test_half_rate_is_every_cycle(self):
        _, fb = fb_train([0.0] * 6)
        self.assertEqual(m.miscounts(fb, dco_train(fb, [16] * 5), 32)[0], 5)

    def test_garbled(self):
        _, fb = fb_train([0.0] * 4)
        dco = dco_train(fb, [32] * 3)
        with self.assertRaises(BenchError):
            m.miscounts(fb[:1], dco, 32)
        with self.assertRaises(BenchError):
            m.miscounts(fb, [], 32)
        with self.assertRaises(BenchError):
            m.miscounts(fb, dco[: len(dco) // 2], 32)       # the DCO record ends early
        with self.assertRaises(BenchError):
            m.miscounts(fb, dco[::-1], 32)


class Correction(unittest.TestCase):
    def test_known_answers(self):
        base = [1e-12] * 6
        # nothing removed: the error stays 60 ps lower
        self.assertAlmostEqual(m.correction_pct(base + [-59e-12] * 5, 60e-12), 0.0, delta=1e-9)
        # 15 ps of 60 removed by cycle 10
        self.assertAlmostEqual(m.correction_pct(base + [-59e-12] * 4 + [-44e-12], 60e-12), 25.0, delta=1e-9)
        # whole step removed
        self.assertAlmostEqual(m.correction_pct(base + [-59e-12] * 4 + [1e-12], 60e-12), 100.0, delta=1e-9)

    def test_wrong_sign_is_negative(self):
        errors = [0.0] * 6 + [-60e-12, -62e-12, -66e-12, -70e-12, -75e-12]
        self.assertAlmostEqual(m.correction_pct(errors, 60e-12), -25.0, delta=1e-9)

    def test_relative_to_error_before_the_step(self):
        # a 20 ps offset before the step moves nothing
        errors = [20e-12] * 6 + [-40e-12] * 4 + [-25e-12]
        self.assertAlmostEqual(m.correction_pct(errors, 60e-12), 25.0, delta=1e-9)

    def test_garbled(self):
        with self.assertRaises(BenchError):
            m.correction_pct([0.0] * 10, 60e-12)
        with self.assertRaises(BenchError):
            m.correction_pct([0.0] * 5 + [float("nan")] * 6, 60e-12)
        with self.assertRaises(BenchError):
            m.correction_pct([0.0] * 11, 0.0)


class CycleFrequency(unittest.TestCase):
    def test_known_frequency(self):
        _, fb = fb_train([0.0] * 4)
        dco = dco_train(fb, [32] * 3)
        for f in m.cycle_frequency(fb, dco):
            self.assertAlmostEqual(f / 3.2e9, 1.0, delta=1e-9)

    def test_a_faster_cycle_shows(self):
        fb = [0.0, 10e-9, 19.99e-9, 29.99e-9]
        got = m.cycle_frequency(fb, dco_train(fb, [32] * 3))
        self.assertAlmostEqual(got[1] / 3.2e9 - 1, 10 / 9.99 - 1, delta=1e-9)
        self.assertAlmostEqual(got[0] / 3.2e9 - 1, 0.0, delta=1e-9)

    def test_garbled(self):
        with self.assertRaises(BenchError):
            m.cycle_frequency([0.0], [0.0, 1e-9])
        with self.assertRaises(BenchError):
            m.cycle_frequency([0.0, 10e-9], [0.0, 5e-9])


class Intent(unittest.TestCase):
    case = json.loads((CASES / "pi_filter_step.json").read_text())

    def test_hand_worked_case(self):
        c = self.case
        e = {int(k): v for k, v in c["e_q"].items()}
        got = m.intended_codes(e, c["norm"], c["fc_reg"], c["latency"], len(c["fc"]), c["first"])
        self.assertEqual(got, c["fc"])

    def test_latency_shifts(self):
        c = self.case
        e = {int(k): v for k, v in c["e_q"].items()}
        e[3] = 0
        one = m.intended_codes(e, c["norm"], c["fc_reg"], 1, 5, 0)
        two = m.intended_codes(e, c["norm"], c["fc_reg"], 2, 6, 1)
        self.assertEqual(one, two[1:])
        self.assertNotEqual(one, two)

    def test_sign(self):
        # a late FB (e > 0) lowers the fine code, an early one raises it
        up = m.intended_codes({0: 40}, 36 * 256, 100 << 8, 1, 2)
        down = m.intended_codes({0: -40}, 36 * 256, 100 << 8, 1, 2)
        self.assertLess(up[1], 100)
        self.assertGreater(down[1], 100)

    def test_garbled(self):
        with self.assertRaises(BenchError):
            m.intended_codes({0: 1.5}, 9000, 100 << 8, 1, 2)
        with self.assertRaises(BenchError):
            m.intended_codes({0: 1}, 9000, 100 << 8, 1, 5)
        with self.assertRaises(BenchError):
            m.intended_codes({0: 1}, 9000, 100 << 8, 0, 1)
        with self.assertRaises(BenchError):
            m.intended_codes({0: 300}, 9000, 100 << 8, 1, 2)

    def test_bits(self):
        self.assertEqual(m.signed_bits([1.8, 1.8, 1.8, 0.0], 0.9), -2)
        self.assertEqual(m.signed_bits([0.0, 1.8, 0.0, 1.8], 0.9), 5)
        with self.assertRaises(BenchError):
            m.signed_bits([0.0, 0.95, 0.0], 0.9)


if __name__ == "__main__":
    unittest.main()
