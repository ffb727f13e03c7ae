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
    runs = json.loads((CASES / "pi_filter_runs.json").read_text())

    def test_hand_worked_case(self):
        c = self.case
        e = {int(k): v for k, v in c["e_q"].items()}
        got = m.intended_codes(e, c["norm"], c["fc_reg"], c["latency"], len(c["fc"]), c["first"])
        self.assertEqual(got, c["fc"])

    def test_what_the_logic_did_in_the_transistor_runs(self):
        # the RTL in d_cosim: every cycle's code of runs A and B at two corners, run A's geared
        # code at cycle 9 among them (tools/pi_filter_runs.py wrote the case from their logs)
        c = self.runs
        for run in c["runs"]:
            e = {int(k): v for k, v in run["e_q"].items()}
            got = m.intended_codes(e, run["norm"], run["fc_reg"], c["latency"], len(run["fc"]), c["first"],
                                   offs=run["offs"])
            self.assertEqual(got, run["fc"], run["run"])

    def test_the_integrator_takes_the_conversion_before_the_first_update(self):
        # e_q(-2) = 100: p = 590 x 400 = 236000, r = 29500 + 7375 + 921 = 37796 enters I at cycle 1's
        # rise, so cycle 2's fc = (25728 - 148) >> 8 = 99; of the other sign (r = -37797) 101
        down = m.intended_codes({-2: 100, -1: 0, 0: 0}, 9446, 25728, 2, 3, 1)
        up = m.intended_codes({-2: -100, -1: 0, 0: 0}, 9446, 25728, 2, 3, 1)
        self.assertEqual(down, [100, 100, 99])
        self.assertEqual(up, [100, 100, 101])

    def test_the_integral_path_a_cycle_later(self):
        # e_q = 8 throughout (e_c = 32, under the gear), G = 1023/16: p = 32736, alpha p = 2046 - 511
        # + 127 - 31 = 1631, r = 4092 + 1023 + 127 = 5242. fc from I before the rise's update:
        # (25696 - 1631) >> 8 = 94 (with I updated first, -5242: (25696 - 21 - 1631) >> 8 = 93),
        # then I = -5242: (25696 - 21 - 1631) >> 8 = 93, then 93, 93; the error gone,
        # (25696 - 82) >> 8 = 100 (I = -20968), then (25696 - 103) >> 8 = 99
        e = {-2: 8, -1: 8, 0: 8, 1: 8, 2: 8, 3: 0, 4: 0}
        self.assertEqual(m.intended_codes(e, 16368, 25696, 2, 7, 1), [100, 94, 93, 93, 93, 100, 99])

    def test_the_gear_from_three_lsb(self):
        # e_q = 12 (e_c = 48, 3 LSB): p = 590 x 48 = 28320, alpha p = 1770 - 442 + 110 - 27 = 1411
        # and the gear's 1770: (25600 - 3181) >> 8 = 87; e_q = 11 (e_c = 44): p = 25960, alpha p
        # = 1622 - 405 + 101 - 25 = 1293, no gear: (25600 - 1293) >> 8 = 94. OFFS = -4 moves the
        # threshold: e_q = 11 gives e_c = 48, the gear on: p = 28320, (25600 - 3181) >> 8 = 87
        for e_q, offs, want in ((12, 0, 87), (11, 0, 94), (-12, 0, 112), (11, -4, 87)):
            with self.subTest(e_q=e_q, offs=offs):
                got = m.intended_codes({-1: 0, 0: e_q}, 9446, 25600, 1, 2, 1, offs=offs)
                self.assertEqual(got, [100, want])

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
        up = m.intended_codes({-1: 0, 0: 40}, 36 * 256, 100 << 8, 1, 2)
        down = m.intended_codes({-1: 0, 0: -40}, 36 * 256, 100 << 8, 1, 2)
        self.assertLess(up[1], 100)
        self.assertGreater(down[1], 100)

    def test_garbled(self):
        with self.assertRaises(BenchError):
            m.intended_codes({-1: 0, 0: 1.5}, 9000, 100 << 8, 1, 2)
        with self.assertRaises(BenchError):
            m.intended_codes({-1: 0, 0: 1}, 9000, 100 << 8, 1, 5)
        with self.assertRaises(BenchError):
            m.intended_codes({0: 1}, 9000, 100 << 8, 1, 2)                # the integrator's first term
        with self.assertRaises(BenchError):
            m.intended_codes({-1: 0, 0: 1}, 9000, 100 << 8, 0, 1)
        with self.assertRaises(BenchError):
            m.intended_codes({-1: 0, 0: 300}, 9000, 100 << 8, 1, 2)
        with self.assertRaises(BenchError):
            m.intended_codes({-1: True, 0: 1}, 9000, 100 << 8, 1, 2)

    def test_bits(self):
        self.assertEqual(m.signed_bits([1.8, 1.8, 1.8, 0.0], 0.9), -2)
        self.assertEqual(m.signed_bits([0.0, 1.8, 0.0, 1.8], 0.9), 5)
        with self.assertRaises(BenchError):
            m.signed_bits([0.0, 0.95, 0.0], 0.9)


def dco_edges_at(freqs, n, t0=40e-9, delay=46e-12):
    """A DCO whose cycle k (n periods) runs at freqs[k]: its rising edges, and FB edges `delay`
    after every n-th one."""
    dco, t = [], t0
    for f in freqs:
        for _ in range(n):
            dco.append(t)
            t += 1 / f
    dco.append(t)
    dco.append(t + 1 / freqs[-1])
    fb = [dco[k * n] + delay for k in range(len(freqs) + 1)]
    return dco, fb


class DividerDelay(unittest.TestCase):
    def test_known_delays_in_both_orders(self):
        dco, fb = dco_edges_at([3.2e9] * 4, 32)
        fb = [f + d for f, d in zip(fb, [0, 1e-12, -2e-12, 0, 3e-12])]
        mean, each = m.divider_delay(fb, dco, 0, 4)
        self.assertAlmostEqual(mean, 46.4e-12, delta=1e-16)
        for got, want in zip(each, [46e-12, 47e-12, 44e-12, 46e-12, 49e-12]):
            self.assertAlmostEqual(got, want, delta=1e-16)
        # a sub-range: edges 1 to 2 only
        mean, each = m.divider_delay(fb, dco, 1, 2)
        self.assertAlmostEqual(mean, 45.5e-12, delta=1e-16)
        fb[1], fb[2] = fb[1] - 3e-12, fb[2] + 3e-12
        mean, each = m.divider_delay(fb, dco, 1, 2)
        self.assertAlmostEqual(each[0], 44e-12, delta=1e-16)
        self.assertAlmostEqual(each[1], 47e-12, delta=1e-16)

    def test_a_delay_past_a_dco_period_is_the_next_edges(self):
        dco, fb = dco_edges_at([3.2e9] * 2, 32, delay=46e-12 + 1 / 3.2e9)
        _, each = m.divider_delay(fb, dco, 0, 2)
        for d in each:
            self.assertAlmostEqual(d, 46e-12, delta=1e-16)

    def test_garbled(self):
        dco, fb = dco_edges_at([3.2e9] * 3, 32)
        with self.assertRaises(BenchError):
            m.divider_delay(fb, dco, 0, 4)             # edge 4 of 4
        with self.assertRaises(BenchError):
            m.divider_delay(fb, dco, 2, 1)
        with self.assertRaises(BenchError):
            m.divider_delay(fb, [], 0, 1)
        with self.assertRaises(BenchError):
            m.divider_delay([fb[0], float("nan")], dco, 0, 1)
        with self.assertRaises(BenchError):
            m.divider_delay([dco[0] - 1e-9] + fb[1:], dco, 0, 1)      # an FB edge before the DCO's
        with self.assertRaises(BenchError):
            m.divider_delay(fb, dco[:40], 0, 2)                        # the DCO edges end before FB 2


class DcoFrequencyFit(unittest.TestCase):
    KDCO = 109e3

    def test_known_frequency_at_steady_code(self):
        dco, fb = dco_edges_at([3.2e9 + 51.0] * 5, 32)
        f0 = m.dco_frequency_fit(fb, {k: 156 for k in range(5)}, self.KDCO, 32, 0, 5, 156)
        self.assertAlmostEqual(f0, 3.2e9 + 51.0, delta=0.01)

    def test_dithered_codes_fall_with_the_code(self):
        f0 = 3.2e9 + 51.0
        codes = {0: 156, 1: 157, 2: 156, 3: 157, 4: 155}
        dco, fb = dco_edges_at([f0 - self.KDCO * (codes[k] - 156) for k in range(5)], 32)
        self.assertAlmostEqual(m.dco_frequency_fit(fb, codes, self.KDCO, 32, 0, 5, 156), f0, delta=0.01)
        # the same edges referred to code 157: one step lower
        self.assertAlmostEqual(m.dco_frequency_fit(fb, codes, self.KDCO, 32, 0, 5, 157), f0 - self.KDCO, delta=0.01)
        # codes swapped in sign (frequency taken to rise with the code) give another answer
        flipped = {k: 312 - c for k, c in codes.items()}
        self.assertGreater(abs(m.dco_frequency_fit(fb, flipped, self.KDCO, 32, 0, 5, 156) - f0), 0.3 * self.KDCO / 5)

    def test_only_its_cycles_count(self):
        """Cycles after `last` (the step's) do not move the fit; a faster cycle before it does."""
        f0 = 3.2e9
        freqs = [f0] * 5 + [f0 + 1e6] * 3
        dco, fb = dco_edges_at(freqs, 32)
        codes = {k: 156 for k in range(8)}
        self.assertAlmostEqual(m.dco_frequency_fit(fb, codes, self.KDCO, 32, 0, 5, 156), f0, delta=0.01)
        self.assertAlmostEqual(m.dco_frequency_fit(fb, codes, self.KDCO, 32, 5, 8, 156), f0 + 1e6, delta=0.01)
        self.assertAlmostEqual(m.dco_frequency_fit(fb, codes, self.KDCO, 32, 3, 7, 156), f0 + 0.5e6, delta=1.0e3)

    def test_a_miscount_shows_as_a_wrong_n(self):
        dco, fb = dco_edges_at([3.2e9] * 5, 32)
        f = m.dco_frequency_fit(fb, {k: 156 for k in range(5)}, self.KDCO, 31, 0, 5, 156)
        self.assertAlmostEqual(f / 3.2e9, 31 / 32, delta=1e-9)

    def test_garbled(self):
        dco, fb = dco_edges_at([3.2e9] * 5, 32)
        codes = {k: 156 for k in range(5)}
        for args in ((fb, codes, self.KDCO, 32, 0, 6, 156),        # edge 6 of 6
                     (fb, codes, self.KDCO, 32, 3, 3, 156),        # no cycle
                     (fb, {0: 156, 1: 156}, self.KDCO, 32, 0, 5, 156),   # codes missing
                     (fb, codes, -self.KDCO, 32, 0, 5, 156),
                     (fb, codes, float("nan"), 32, 0, 5, 156),
                     (fb, codes, self.KDCO, 0, 0, 5, 156),
                     (fb, codes, self.KDCO, 32.5, 0, 5, 156),
                     (fb[::-1], codes, self.KDCO, 32, 0, 5, 156),
                     (fb, {k: "x" for k in range(5)}, self.KDCO, 32, 0, 5, 156)):
            with self.assertRaises(BenchError, msg=repr(args[2:])):
                m.dco_frequency_fit(*args)


class ReferenceStep(unittest.TestCase):
    def test_known_step_both_signs(self):
        ref = [40e-9 + k * T for k in range(6)] + [40e-9 + 6 * T + 60.57e-12]
        self.assertAlmostEqual(m.reference_step(ref, 5), 60.57e-12, delta=1e-17)
        ref[-1] = 40e-9 + 6 * T - 12e-12
        self.assertAlmostEqual(m.reference_step(ref, 5), -12e-12, delta=1e-17)

    def test_against_the_edges_own_period(self):
        period = T * (1 + 3e-6)
        ref = [k * period for k in range(6)] + [6 * period + 60e-12]
        self.assertAlmostEqual(m.reference_step(ref, 5), 60e-12, delta=1e-17)
        # the step taken after edge 2 instead
        ref = [k * period for k in range(3)] + [3 * period + 60e-12 + k * period for k in range(4)]
        self.assertAlmostEqual(m.reference_step(ref, 2), 60e-12, delta=1e-17)
        # asked after edge 5, the earlier step is in the period: a fifth of it, the wrong sign
        self.assertAlmostEqual(m.reference_step(ref, 5), -12e-12, delta=1e-17)

    def test_garbled(self):
        ref = [k * T for k in range(7)]
        for before in (0, 6, 7, 2.0, -1):
            with self.assertRaises(BenchError):
                m.reference_step(ref, before)
        with self.assertRaises(BenchError):
            m.reference_step(ref[:3] + [float("inf")] + ref[4:], 5)
        with self.assertRaises(BenchError):
            m.reference_step(ref[::-1], 5)


class WidestBestRun(unittest.TestCase):
    GRID = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]

    def test_one_run(self):
        self.assertEqual(m.widest_best_run(self.GRID, [1, 2, 4, 4, 4, 2, 1]), (-1.0, 1.0, 4))

    def test_the_wider_of_two_runs_in_both_orders(self):
        self.assertEqual(m.widest_best_run(self.GRID, [5, 5, 5, 1, 5, 5, 0]), (-3.0, -1.0, 5))
        self.assertEqual(m.widest_best_run(self.GRID, [0, 5, 5, 1, 5, 5, 5]), (1.0, 3.0, 5))

    def test_equal_widths_go_to_the_middle(self):
        self.assertEqual(m.widest_best_run(self.GRID, [3, 1, 3, 3, 1, 3, 3]), (-1.0, 0.0, 3))
        self.assertEqual(m.widest_best_run(self.GRID, [3, 3, 1, 3, 3, 1, 3]), (0.0, 1.0, 3))

    def test_a_lone_best_point(self):
        self.assertEqual(m.widest_best_run(self.GRID, [0, 0, 0, 0, 0, 0, 2]), (3.0, 3.0, 2))

    def test_garbled(self):
        with self.assertRaises(BenchError):
            m.widest_best_run(self.GRID, [1, 2, 3])
        with self.assertRaises(BenchError):
            m.widest_best_run(self.GRID[::-1], [1] * 7)
        with self.assertRaises(BenchError):
            m.widest_best_run([], [])
        with self.assertRaises(BenchError):
            m.widest_best_run(self.GRID, [1, 2, float("nan"), 1, 1, 1, 1])


class NearestMatchOffset(unittest.TestCase):
    GRID = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]

    @staticmethod
    def hits(grid, lo, hi):
        return [lo <= g <= hi for g in grid]

    def test_offsets_that_match_all_are_the_answer(self):
        rows = [self.hits(self.GRID, -2, 2), self.hits(self.GRID, -1, 3)]
        self.assertEqual(m.nearest_match_offset(self.GRID, rows), (-1.0, 2.0, 0.0))

    def test_two_that_disagree_give_the_middle_of_their_gap_in_both_orders(self):
        # conversion a matches from +2 up, b up to -1: the gap -1..+2, middle +0.5, worst 1.5 away there
        a, b = self.hits(self.GRID, 2, 3), self.hits(self.GRID, -3, -1)
        for rows in ([a, b], [b, a]):
            self.assertEqual(m.nearest_match_offset(self.GRID, rows), (0.0, 1.0, 2.0))
        fine = [k / 4 for k in range(-12, 13)]
        lo, hi, worst = m.nearest_match_offset(fine, [self.hits(fine, 2, 3), self.hits(fine, -3, -1)])
        self.assertEqual(((lo + hi) / 2, worst), (0.5, 1.5))

    def test_not_the_count_of_matches(self):
        # a count would take the plateau -3..+1 where two of three match; the third pulls to its edge
        rows = [self.hits(self.GRID, -3, 1), self.hits(self.GRID, -3, 1), self.hits(self.GRID, 2, 3)]
        self.assertEqual(m.nearest_match_offset(self.GRID, rows), (1.0, 2.0, 1.0))

    def test_garbled(self):
        with self.assertRaises(BenchError):
            m.nearest_match_offset(self.GRID, [[False] * 7])          # matches nowhere
        with self.assertRaises(BenchError):
            m.nearest_match_offset(self.GRID, [[True] * 6])           # a result missing
        with self.assertRaises(BenchError):
            m.nearest_match_offset(self.GRID, [])
        with self.assertRaises(BenchError):
            m.nearest_match_offset(self.GRID[::-1], [[True] * 7])
        with self.assertRaises(BenchError):
            m.nearest_match_offset(self.GRID, [[1, 0, 0, 0, 0, 0, 0]])  # not true or false


class StaticPhaseErrorTest(unittest.TestCase):
    def test_mean_of_cycles_one_to_five_signed(self):
        # cycle 0 and cycle 6 are left out; a sign slip or a max in place of the mean is caught
        e = [9e-12, 1e-12, -3e-12, 2e-12, 4e-12, 1e-12, 50e-12]
        self.assertAlmostEqual(m.static_phase_error(e), 1e-12, delta=1e-18)
        self.assertAlmostEqual(m.static_phase_error([-x for x in e]), -1e-12, delta=1e-18)

    def test_too_few_or_garbled_fail(self):
        with self.assertRaises(BenchError):
            m.static_phase_error([0.0] * 5)
        with self.assertRaises(BenchError):
            m.static_phase_error([0.0, float("nan")] + [0.0] * 5)
        with self.assertRaises(BenchError):
            m.static_phase_error([0.0] * 7, first=4, last=2)


if __name__ == "__main__":
    unittest.main()


class TrimMatches(unittest.TestCase):
    """The trim deck's real conversions as rows of the loop's threshold fit (loop.threshold_offset)."""
    GRID = [float(g) for g in range(-15, 16)]

    @classmethod
    def setUpClass(cls):
        sys.path.insert(0, str(ROOT / "tools"))
        import tdc_map
        from hatch import transfer
        cls.decode = staticmethod(transfer.decode)
        # ideal thresholds: (5 m - 4 n) LSB of 15 ps
        cls.thr = [(5 * mm - 4 * n) * 15.0 for mm, n in tdc_map.comparators()]
        # a conversion at x = -20 ps read with the thresholds 4 ps up: the comparators at -15 ps read 1,
        # those at -30 ps read 0
        cls.word = [-20.0 < t + 4.0 for t in cls.thr]

    def window(self, dth=0, delays=(0.0, 3.0, 7.0, 10.0), memory=0.0, last=False, config=0):
        rows = m.trim_matches(self.GRID, self.thr, list(delays), memory,
                              [(-20.0, dth, self.word, [last] * len(self.thr))], self.decode)
        self.assertEqual(len(rows), 4)
        return [g for g, hit in zip(self.GRID, rows[config]) if hit]

    def test_known_window_in_every_configuration(self):
        # read alike while -15 + g > -20 and -30 + g <= -20: g from -4 to 10
        for c in range(4):
            self.assertEqual(self.window(config=c), [float(g) for g in range(-4, 11)])

    def test_dither_moves_the_window_down_by_its_delay(self):
        self.assertEqual(self.window(dth=2), [float(g) for g in range(-11, 4)])

    def test_memory_sign_after_a_one_and_a_zero(self):
        # after a 1 the thresholds sit 3 ps up (the window 3 ps down); after a 0, 3 ps down
        self.assertEqual(self.window(memory=6.0, last=True), [float(g) for g in range(-7, 8)])
        self.assertEqual(self.window(memory=6.0, last=False), [float(g) for g in range(-1, 14)])

    def test_garbled_fails(self):
        conv = [(-20.0, 0, self.word, [False] * len(self.thr))]
        with self.assertRaises(BenchError):
            m.trim_matches(self.GRID, self.thr, [0.0, 3.0, 7.0, 10.0], -1.0, conv, self.decode)
        with self.assertRaises(BenchError):
            m.trim_matches(self.GRID, self.thr, [0.0, 3.0, 7.0], 0.0, conv, self.decode)
        with self.assertRaises(BenchError):
            m.trim_matches(self.GRID, self.thr, [0.0, 3.0, 7.0, 10.0], 0.0, [(-20.0, 4, self.word, self.word)],
                           self.decode)
        with self.assertRaises(BenchError):
            m.trim_matches(self.GRID, self.thr, [0.0, 3.0, 7.0, 10.0], 0.0, [(-20.0, 0, self.word[:51], self.word)],
                           self.decode)
        with self.assertRaises(BenchError):
            m.trim_matches(self.GRID, self.thr, [0.0, 3.0, 7.0, 10.0], 0.0, [(float("nan"), 0, self.word, self.word)],
                           self.decode)


class MemoryChoice(unittest.TestCase):
    """The comparators' memory and the offset (loop.threshold_offset): windows as ss gave them at
    af51915 (design run loop, the fit rerun on its folder)."""
    SS = {0: (17.75, 18.0, 2.5), 4: (17.75, 18.0, 0.5), 5: (17.75, 18.0, 0.0), 6: (17.25, 18.5, 0.0),
          8: (16.5, 19.5, 0.0), 9: (17.0, 20.0, 0.0), 12: (18.5, 21.5, 0.0)}

    def test_the_least_memory_of_the_widest_window(self):
        self.assertEqual(m.memory_choice(self.SS), (8, 18.0, (16.5, 19.5, 0.0)))

    def test_in_either_order(self):
        self.assertEqual(m.memory_choice(dict(reversed(list(self.SS.items())))), (8, 18.0, (16.5, 19.5, 0.0)))

    def test_a_wider_window_with_a_worse_distance_loses(self):
        fits = {0: (0.0, 10.0, 0.25), 3: (1.0, 2.0, 0.0), 6: (1.0, 1.5, 0.0)}
        self.assertEqual(m.memory_choice(fits), (3, 1.5, (1.0, 2.0, 0.0)))

    def test_every_memory_alike_takes_none(self):
        self.assertEqual(m.memory_choice({h: (11.0, 13.0, 0.0) for h in range(5)})[:2], (0, 12.0))

    def test_a_choice_at_the_largest_memory_tried_fails(self):
        with self.assertRaises(BenchError):
            m.memory_choice({0: (1.0, 2.0, 0.5), 4: (1.0, 2.0, 0.25), 8: (1.0, 3.0, 0.0)})
        self.assertEqual(m.memory_choice({8: (1.0, 3.0, 0.0)})[0], 8)

    def test_garbled_fails(self):
        for fits in ({}, {0: (2.0, 1.0, 0.0)}, {0: (1.0, 2.0, -1.0)}, {-1: (1.0, 2.0, 0.0)},
                     {0: (float("nan"), 2.0, 0.0)}, {0: (1.0, None, 0.0)}):
            with self.assertRaises(BenchError):
                m.memory_choice(fits)
