"""The transfer bench's measurements on known answers (no simulator).

A comparator's threshold at its own input (the fixed point x = T(x) between bracketing inputs),
the worst error in LSB, the four configurations' decode against predicted words, the replay of
FB's recorded edges and the decks' step counts; garbled or missing inputs must fail.
"""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
from hatch import transfer  # noqa: E402
from hatch.common import BenchError  # noqa: E402
import tdc_map  # noqa: E402

LSB = 15.0
PAIRS = tdc_map.comparators()
IDEAL = [(5 * m - 4 * n) * LSB for m, n in PAIRS]


class OwnThreshold(unittest.TestCase):
    def test_linear_known_answer(self):
        # T(x) = 30 + 0.1 x: x* = 30 / 0.9 = 33.33 ps, whichever pair brackets it
        xs = [-90.0, 0.0, 90.0, 180.0]
        self.assertAlmostEqual(transfer.own_threshold(xs, [30 + 0.1 * x for x in xs]), 100 / 3, places=9)

    def test_bracketing_pair_only(self):
        # T = -60 up to x = 0, then falls: the fixed point lies between 0 and 90 at T(x) = x
        xs = [-180.0, -90.0, 0.0, 90.0]
        thr = [-60.0, -60.0, 30.0, 0.0]
        # between 0 and 90: T = 30 - x / 3 = x gives 22.5
        self.assertAlmostEqual(transfer.own_threshold(xs, thr), 22.5, places=9)

    def test_sign_of_the_bend(self):
        # a threshold read 4 ps low at its own input must come out 4 ps low, not high
        xs = [-100.0, 100.0]
        self.assertAlmostEqual(transfer.own_threshold(xs, [46.0, 46.0]), 46.0, places=9)
        self.assertAlmostEqual(transfer.own_threshold(xs, [50.0 - 4.0, 50.0 - 4.0]), 46.0, places=9)

    def test_on_an_input(self):
        self.assertAlmostEqual(transfer.own_threshold([-90.0, 0.0, 90.0], [10.0, 0.0, -10.0]), 0.0, places=12)

    def test_unbracketed_or_garbled_fails(self):
        for xs, thr in (([-90.0, 90.0], [200.0, 200.0]),        # beyond the inputs
                        ([-90.0, 90.0], [-300.0, -300.0]),
                        ([0.0, -90.0], [0.0, 0.0]),              # not ascending
                        ([0.0, 0.0], [0.0, 0.0]),
                        ([0.0], [0.0]), ([0.0, 90.0], [0.0]),    # too few, unequal
                        ([0.0, math.nan], [0.0, 0.0]), ([0.0, 90.0], [None, 0.0]), ([0.0, 90.0], ["1", 0.0])):
            with self.assertRaises(BenchError):
                transfer.own_threshold(xs, thr)

    def test_all_comparators_any_order(self):
        shift = [0.01 * i for i in range(52)]
        conv = [(x, [t + s - 0.02 * x for t, s in zip(IDEAL, shift)]) for x in (-270.0, -90.0, 90.0, 270.0, -180.0, 0.0, 180.0)]
        got = transfer.own_thresholds(conv)
        for t, s, g in zip(IDEAL, shift, got):
            self.assertAlmostEqual(g, (t + s) / 1.02, places=9)
        with self.assertRaises(BenchError):
            transfer.own_thresholds([(0.0, IDEAL), (90.0, IDEAL[:51])])


class Interpolate(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(transfer.interpolate([-90.0, 90.0], [1.0, 3.0], 0.0), 2.0, places=12)
        self.assertAlmostEqual(transfer.interpolate([-90.0, 0.0, 90.0], [1.0, 5.0, 3.0], 45.0), 4.0, places=12)

    def test_outside_or_garbled_fails(self):
        for args in (([-90.0, 90.0], [1.0, 3.0], 100.0), ([90.0, -90.0], [1.0, 3.0], 0.0),
                     ([-90.0, 90.0], [1.0], 0.0), ([-90.0, 90.0], [1.0, math.inf], 0.0)):
            with self.assertRaises(BenchError):
                transfer.interpolate(*args)


class WorstError(unittest.TestCase):
    def test_known_answer_in_lsb(self):
        ref = [0.0, 15.0, 30.0]
        self.assertEqual(transfer.worst_error([0.5, 15.0, 26.25], ref, LSB), (0.25, 2))

    def test_worst_in_both_orders(self):
        ref = [0.0] * 4
        a = [1.0, -6.0, 3.0, 0.0]
        b = [6.5, -1.0, 3.0, 0.0]
        self.assertEqual(transfer.worst_error(a, ref, 10.0), (0.6, 1))
        self.assertEqual(transfer.worst_error(b, ref, 10.0), (0.65, 0))
        self.assertEqual(transfer.worst_error(list(reversed(a)), ref, 10.0), (0.6, 2))
        # the reference is the subtrahend: swapping got and ref keeps the size
        self.assertEqual(transfer.worst_error(ref, a, 10.0), (0.6, 1))

    def test_garbled_fails(self):
        for got, ref, lsb in (([0.0], [0.0, 1.0], LSB), ([], [], LSB), ([0.0], [0.0], 0.0),
                              ([0.0], [0.0], -15.0), ([math.nan], [0.0], LSB), ([0.0], [0.0], None)):
            with self.assertRaises(BenchError):
                transfer.worst_error(got, ref, lsb)


class Decode(unittest.TestCase):
    def test_ideal_thermometer_every_configuration(self):
        # x in [k, k+1) LSB reads code k in all four configurations
        for k in range(-16, 16):
            x = (k + 0.5) * LSB
            word = transfer.predicted_word(x, IDEAL)
            for c in range(4):
                self.assertEqual(transfer.decode(word, c), k, (k, c))

    def test_ends(self):
        for c in range(4):
            self.assertEqual(transfer.decode([1] * 52, c), -16)
            self.assertEqual(transfer.decode([0] * 52, c), 15)

    def test_configurations_use_their_own_comparators(self):
        # q20 (m 4, n 9, threshold -16) serves configurations 2 and 3 only: read 1 at -200 ps
        word = transfer.predicted_word(-200.0, IDEAL)      # code -14
        word[20] = 1
        self.assertEqual([transfer.decode(word, c) for c in range(4)], [-14, -14, -15, -15])

    def test_garbled_fails(self):
        for word, c in (([0] * 51, 0), ([2] + [0] * 51, 0), ([0] * 52, 4), ([None] * 52, 1)):
            with self.assertRaises(BenchError):
                transfer.decode(word, c)


class CodeErrors(unittest.TestCase):
    def test_agreement_and_one_flip(self):
        xs = [-232.0, -100.0, 7.0, 80.0, 221.0]
        conv = [(x, transfer.predicted_word(x, IDEAL), IDEAL) for x in xs]
        self.assertEqual(transfer.code_errors(conv), [])
        self.assertEqual(transfer.code_errors(conv, IDEAL), [])
        # comparator q16 (m 4, n 5, threshold 0) read 1 at x = 7 ps: configurations 0 to 2 use
        # it (read -1 for 0); 3 takes threshold 0 from q45 (m 8, n 10)
        word = list(conv[2][1])
        word[16] = True
        conv[2] = (7.0, word, IDEAL)
        self.assertEqual(transfer.code_errors(conv), [(2, 0, -1, 0), (2, 1, -1, 0), (2, 2, -1, 0)])

    def test_reference_against_own_thresholds(self):
        # thresholds at the input 10 ps lower than the reference: a word read by them differs
        # from the reference's prediction where x lies within 10 ps below a threshold
        low = [t - 10.0 for t in IDEAL]
        x = 40.0                                        # thresholds 45 (code 3) read passed with low
        conv = [(x, transfer.predicted_word(x, low), low)]
        self.assertEqual(transfer.code_errors(conv), [])
        self.assertEqual(transfer.code_errors(conv, IDEAL), [(0, c, 3, 2) for c in range(4)])

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            transfer.code_errors([(0.0, [0] * 52, IDEAL[:50])])
        with self.assertRaises(BenchError):
            transfer.code_errors([(math.nan, [0] * 52, IDEAL)], IDEAL + [0.0])


class OffsetWindow(unittest.TestCase):
    def test_known_shift_both_ends(self):
        # decisions made by thresholds 7 ps above the composed ones (q = 1 while x < T + 7): the
        # window is set by the comparators nearest each input, lo = 5 (x = -100 against -105 and
        # x = 50 against 45, both read 1) and hi = 10 (x = 130 against 120, read 0)
        true = [t + 7.0 for t in IDEAL]
        xs = [-100.0, 3.0, 50.0, 130.0]
        conv = [(x, transfer.predicted_word(x, true), IDEAL) for x in xs]
        lo, hi, i_lo, i_hi = transfer.offset_window(conv)
        self.assertAlmostEqual(lo, 5.0, places=9)
        self.assertAlmostEqual(hi, 10.0, places=9)
        self.assertIn(IDEAL[i_lo], (-105.0, 45.0))
        self.assertEqual(IDEAL[i_hi], 120.0)
        # the sign: thresholds 7 ps below give a window about -7
        low = [t - 7.0 for t in IDEAL]
        lo2, hi2, _, _ = transfer.offset_window([(x, transfer.predicted_word(x, low), IDEAL) for x in xs])
        self.assertTrue(lo2 < -7.0 < hi2)

    def test_reference_and_range(self):
        conv = [(52.0, transfer.predicted_word(52.0, IDEAL), [0.0] * 52), (-300.0, [0] * 52, IDEAL)]
        lo, hi, _, _ = transfer.offset_window(conv, IDEAL)     # -300 ps left out: beyond the range
        self.assertTrue(lo < 0.0 < hi)
        with self.assertRaises(BenchError):
            transfer.offset_window([(-300.0, [0] * 52, IDEAL)])

    def test_contradiction_is_reported(self):
        word = transfer.predicted_word(52.0, IDEAL)
        word[21] = False                     # q21 (threshold 195 ps) read passed at 52 ps: s < -143
        lo, hi, _, i_hi = transfer.offset_window([(52.0, word, IDEAL)])
        self.assertGreater(lo, hi)
        self.assertEqual(i_hi, 21)
        self.assertAlmostEqual(hi, 52.0 - 195.0, places=9)

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            transfer.offset_window([(0.0, [0] * 51, IDEAL)])
        with self.assertRaises(BenchError):
            transfer.offset_window([(math.nan, [0] * 52, IDEAL)])


class Replay(unittest.TestCase):
    def test_decimate_keeps_a_ramp_as_its_ends(self):
        pts = [(k * 1e-12, 0.01 * k) for k in range(50)]
        self.assertEqual(transfer.decimate(pts, 1e-3), [pts[0], pts[-1]])

    def test_decimate_keeps_the_knee(self):
        pts = [(k * 1e-12, 0.0 if k < 20 else 0.05 * (k - 20)) for k in range(40)]
        got = transfer.decimate(pts, 1e-3)
        self.assertIn(pts[20], got)
        for t, v in pts:          # every sample within tolerance of the kept chords
            i = max(j for j, (a, _) in enumerate(got) if a <= t)
            if i + 1 < len(got):
                (ta, va), (tb, vb) = got[i], got[i + 1]
                self.assertLessEqual(abs(va + (vb - va) * (t - ta) / (tb - ta) - v), 1e-3 + 1e-12)

    def test_edge_window_and_replay(self):
        t = [k * 5e-12 for k in range(400)]
        v = [1.8 / (1 + math.exp(-(x - 1e-9) / 20e-12)) - 1.8 / (1 + math.exp(-(x - 1.6e-9) / 20e-12)) for x in t]
        rise = transfer.edge_window(t, v, 0.9, 1e-9, 100e-12)
        fall = transfer.edge_window(t, v, 0.9, 1.6e-9, 100e-12)
        pts = transfer.replay_pwl(rise, fall, 1e-9, 1.6e-9, [5e-9, 15e-9])
        # the rising crossing lands on each place
        for place in (5e-9, 15e-9):
            seg = [(a, b) for a, b in pts if abs(a - place) < 100e-12]
            up = [a + (c - a) * (0.9 - va) / (vc - va) for (a, va), (c, vc) in zip(seg, seg[1:]) if va < 0.9 <= vc]
            self.assertEqual(len(up), 1)
            self.assertAlmostEqual(up[0], place, delta=0.01e-12)
        with self.assertRaises(BenchError):                 # places closer than FB's high time
            transfer.replay_pwl(rise, fall, 1e-9, 1.6e-9, [5e-9, 5.3e-9])
        with self.assertRaises(BenchError):                 # no crossing in the window
            transfer.edge_window(t, v, 0.9, 0.5e-9, 100e-12)

    def test_acct_steps(self):
        log = "Total iterations = 9\nTransient iterations = 10062\n\nTransient timepoints = 5032\n"
        self.assertEqual(transfer.acct_steps(log), (5032, 10062))
        with self.assertRaises(BenchError):
            transfer.acct_steps("Total analysis time (seconds) = 0.02\n")


if __name__ == "__main__":
    unittest.main()


CASES = ROOT / "tests" / "cases"


class DecisionShift(unittest.TestCase):
    """tests/cases/transfer_decisions.json: decisions of thresholds T0 - 20 ps with comparator 0
    stuck at 0, at eleven inputs."""

    def setUp(self):
        import json
        case = json.loads((CASES / "transfer_decisions.json").read_text())
        self.thr = case["thresholds_ps"]
        self.dec = [(d["x_ps"], d["word"]) for d in case["decisions"]]

    def test_shift_sign_and_size(self):
        # thresholds read 20 ps low: the shift is negative, near -20 ps, and within the window
        good = [(x, [1 if x < t - 20.0 else 0 for t in self.thr]) for x, _ in self.dec]
        got = transfer.decision_shift(good, self.thr)
        self.assertLessEqual(got["lo_ps"], -20.0)
        self.assertGreaterEqual(got["hi_ps"], -20.0)
        self.assertAlmostEqual(got["shift_ps"], (got["lo_ps"] + got["hi_ps"]) / 2, places=12)
        self.assertLess(abs(got["shift_ps"] + 20.0), 3.0)
        self.assertEqual(got["worst_ps"], 0.0)

    def test_stuck_comparator_is_worst(self):
        got = transfer.decision_shift(self.dec, self.thr)
        self.assertEqual(got["worst_i"], 0)
        self.assertEqual(got["ones"][0], 0)
        # q0's threshold T0 = -12 LSB = -180 ps; read 0 at x = -232.5 and -186 and -181: it says the shift is
        # at most -181 + 180 = -1 below... the smallest x - T0 read 0 is q0's (-232.5 + 180 = -52.5 ps)
        self.assertAlmostEqual(got["hi_ps"], -52.5, places=9)
        self.assertEqual(got["hi_i"], 0)
        self.assertAlmostEqual(got["worst_ps"], (got["lo_ps"] - got["hi_ps"]) / 2, places=9)
        self.assertAlmostEqual(got["misplaced_ps"][0], got["worst_ps"], places=9)

    def test_known_answer_two_decisions(self):
        thr = [0.0] * 52
        # q = 1 at x = 10 (s > 10) and q = 0 at x = 4 (s <= 4): s = 7, worst 3 ps, both orders
        a = [(10.0, [1] * 52), (4.0, [0] * 52)]
        for dec in (a, list(reversed(a))):
            got = transfer.decision_shift(dec, thr)
            self.assertAlmostEqual(got["shift_ps"], 7.0, places=12)
            self.assertAlmostEqual(got["worst_ps"], 3.0, places=12)
        # comparator 5 reads 1 up to x = 20, the others change between 0 and 6: L = 20 (q5), H = 6, s = 13,
        # worst 7 ps; in either order of the conversions
        q5 = [1 if i == 5 else 0 for i in range(52)]
        b = [(0.0, [1] * 52), (6.0, q5), (20.0, q5)]
        for dec in (b, list(reversed(b))):
            got = transfer.decision_shift(dec, thr)
            self.assertEqual(got["lo_i"], 5)
            self.assertAlmostEqual(got["shift_ps"], 13.0, places=12)
            self.assertAlmostEqual(got["misplaced_ps"][5], 7.0, places=12)
            self.assertAlmostEqual(got["worst_ps"], 7.0, places=12)

    def test_garbled_fails(self):
        for dec in ([], [(0.0, [1] * 52)], [(0.0, [1] * 51), (1.0, [0] * 52)], [(math.nan, [1] * 52), (1.0, [0] * 52)],
                    [(0.0, [2] * 52), (1.0, [0] * 52)]):
            with self.assertRaises(BenchError):
                transfer.decision_shift(dec, [0.0] * 52)


class DecisionInputs(unittest.TestCase):
    def test_spread_and_grid(self):
        xs = transfer.decision_inputs(IDEAL, LSB, 10)
        self.assertEqual(len(xs), 10)
        self.assertLess(xs[0], -200.0)
        self.assertGreater(xs[-1], 200.0)
        frac = sorted(((x / LSB) % 1.0) for x in xs)
        self.assertEqual(len({round(f, 6) for f in frac}), 10)

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            transfer.decision_inputs(IDEAL[:50], LSB, 10)
        with self.assertRaises(BenchError):
            transfer.decision_inputs(IDEAL, LSB, 1)


class Edge2080(unittest.TestCase):
    def setUp(self):
        rows = [l.split() for l in (CASES / "edge_ramp.txt").read_text().split("\n") if l.strip()]
        self.t = [float(a) for a, _ in rows]
        self.v = [float(b) for _, b in rows]

    def test_known_answer(self):
        self.assertAlmostEqual(transfer.edge_20_80(self.t, self.v, 1.8, 1e-9) * 1e12, 60.0, places=6)
        self.assertAlmostEqual(transfer.edge_20_80(self.t, self.v, 1.8, 3e-9, rising=False) * 1e12, 30.0, places=6)

    def test_wrong_edge_fails(self):
        with self.assertRaises(BenchError):
            transfer.edge_20_80(self.t, self.v, 1.8, 2e-9)
        with self.assertRaises(BenchError):
            transfer.edge_20_80(self.t[:3], self.v[:3], 1.8, 1e-9)


class RealZero(unittest.TestCase):
    def conv(self, t_start, x_ps, fast_ps, slow_ps):
        return {"t_start": t_start, "x_ps": x_ps, "tf": [t_start + (x_ps + a) * 1e-12 for a in fast_ps],
                "ts": [t_start + a * 1e-12 for a in slow_ps]}

    def test_known_answer(self):
        fast = [100.0 + 60 * k for k in range(12)]
        slow = [100.0 + 75 * k for k in range(12)]
        pairs = {}
        for d, z in enumerate((2.0, -1.0, 3.0, 4.0)):
            real = self.conv(1e-9 + 20e-9 * d, 0.5, fast, [s + 3.75 * d for s in slow])
            # under cal_zero the fast taps come as a real conversion's at x = z
            cal = self.conv(11e-9 + 20e-9 * d, z, fast, [s + 3.75 * d for s in slow])
            cal["x_ps"] = 0.0
            pairs[d] = (real, cal)
        mean, by = transfer.real_zero(pairs)
        self.assertAlmostEqual(mean, 2.0, places=6)
        self.assertAlmostEqual(by[1]["zero_x_ps"], -1.0, places=6)

    def test_missing_step_fails(self):
        with self.assertRaises(BenchError):
            transfer.real_zero({0: None, 1: None, 2: None})
