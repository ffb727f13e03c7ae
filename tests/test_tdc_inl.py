"""The tdc_inl stage's measurements on known answers (no simulator).

The INL of composed thresholds (gain, trimmed offset, worst configuration), the composition's
signs (a comparator's offset, the d and ck edges), the offset bisection's brackets, the
calibration search on a model line, the reordered TDC netlist and the same-devices check;
garbled or missing inputs must fail.
"""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
from hatch import tdc, tdc_inl  # noqa: E402
from hatch.common import BenchError  # noqa: E402
import tdc_map  # noqa: E402

PS = 1e-12
CASES = ROOT / "tests" / "cases"
PAIRS = tdc_map.comparators()
TABLE = tdc_map.table()
NETLIST = (ROOT / "analog" / "tdc.spice").read_text()


def ideal_taps(tau_s=75.0, tau_f=60.0, x=0.0, t0=0.5e-9):
    """Taps of one conversion as taps_deck returns them: buffers of 20 ps, edges at t0 and t0 + x ps."""
    return {"ts": [t0 + (20 + k * tau_s) * PS for k in range(12)],
            "tf": [t0 + (x + 20 + k * tau_f) * PS for k in range(12)], "t_start": t0, "t_stop": t0 + x * PS}


def index(config, code):
    return TABLE[config][code - tdc_map.T_MIN]


class Compose(unittest.TestCase):
    def test_ideal_lines_and_common_offset(self):
        thr = tdc_inl.compose(ideal_taps(), [10.0] * 52)
        for (m, n), t in zip(PAIRS, thr):
            self.assertAlmostEqual(t, (5 * m - 4 * n) * 15.0 + 10.0, places=6)

    def test_offset_sign(self):
        # q = 1 while d lags ck by less than the offset: a larger offset is a higher threshold
        offs = [0.0] * 52
        offs[16] = 4.0
        thr = tdc_inl.compose(ideal_taps(), offs)
        self.assertAlmostEqual(thr[16] - 0.0, 4.0, places=6)
        self.assertAlmostEqual(thr[45], 0.0, places=6)

    def test_input_does_not_move_thresholds(self):
        # taps of a conversion at x = 40 ps give the thresholds of x = 0: t_stop goes with the fast line
        a = tdc_inl.compose(ideal_taps(x=0.0), [0.0] * 52)
        b = tdc_inl.compose(ideal_taps(x=40.0), [0.0] * 52)
        self.assertTrue(all(abs(p - q) < 1e-6 for p, q in zip(a, b)))

    def test_swapped_lines_move_thresholds(self):
        taps = ideal_taps()
        swapped = dict(taps, ts=taps["tf"], tf=taps["ts"])
        thr = tdc_inl.compose(swapped, [0.0] * 52)
        m, n = PAIRS[51]
        self.assertAlmostEqual(thr[51], m * 60.0 - n * 75.0, places=6)

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            tdc_inl.compose(ideal_taps(), [0.0] * 51)
        with self.assertRaises(BenchError):
            tdc_inl.compose(dict(ideal_taps(), ts=ideal_taps()["ts"][:11]), [0.0] * 52)


class Inl(unittest.TestCase):
    def offsets(self):
        return tdc_inl.read_offsets((CASES / "inl_offsets.txt").read_text())

    def test_ideal_is_zero(self):
        got = tdc_inl.inl(tdc_inl.compose(ideal_taps(), [7.0] * 52), 15.0)
        self.assertAlmostEqual(got["inl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(got["offset_ps"], 7.0, places=9)

    def test_known_pattern(self):
        # thresholds k x 15 ps + the case's offsets: one offset, the mean over the four
        # configurations' 128 thresholds (a comparator in two configurations counts twice)
        offs = self.offsets()
        got = tdc_inl.inl(tdc_inl.compose(ideal_taps(), offs), 15.0)
        o = sum(offs[i] for c in range(4) for i in TABLE[c]) / 128
        self.assertAlmostEqual(got["offset_ps"], o, places=9)
        for c in range(4):
            want = max(abs(offs[i] - o) for i in TABLE[c]) / 15.0
            self.assertAlmostEqual(got["by_config"][c], want, places=9)
        self.assertAlmostEqual(got["inl_lsb"], max(got["by_config"]), places=12)
        self.assertAlmostEqual(max(abs(o_ - o) for o_ in offs) / 15.0,
                               max(got["by_config"]), places=9)
        self.assertAlmostEqual(got["inl_lsb"], 0.412057291666667, places=9)   # by hand from the case file

    def test_one_threshold_known_value(self):
        # one comparator of configuration 3 alone (code +15's, q51) 12.8 ps late: the offset moves by
        # 12.8 / 128 = 0.1 ps, so it deviates by 12.7 ps (0.84667 LSB) and every other by -0.1 ps
        offs = [0.0] * 52
        i = index(3, 15)
        self.assertEqual([c for c in range(4) if i in TABLE[c]], [3])
        offs[i] = 12.8
        got = tdc_inl.inl(tdc_inl.compose(ideal_taps(), offs), 15.0)
        self.assertAlmostEqual(got["offset_ps"], 0.1, places=9)
        self.assertAlmostEqual(got["by_config"][3], 12.7 / 15.0, places=9)
        for c in range(3):
            self.assertAlmostEqual(got["by_config"][c], 0.1 / 15.0, places=9)
        self.assertEqual(got["worst"], (3, 15, i))
        self.assertAlmostEqual(got["deviations_lsb"][3][15 - tdc_map.T_MIN], 12.7 / 15.0, places=9)

    def test_late_and_early_have_signs(self):
        offs = [0.0] * 52
        offs[index(3, 15)] = -12.8
        got = tdc_inl.inl(tdc_inl.compose(ideal_taps(), offs), 15.0)
        self.assertAlmostEqual(got["deviations_lsb"][3][15 - tdc_map.T_MIN], -12.7 / 15.0, places=9)
        self.assertAlmostEqual(got["inl_lsb"], 12.7 / 15.0, places=9)

    def test_common_offset_is_no_inl(self):
        # every threshold 40 ps late (a common offset, the trim's): no INL, whatever code 0 reads
        got = tdc_inl.inl(tdc_inl.compose(ideal_taps(), [40.0] * 52), 15.0)
        self.assertAlmostEqual(got["inl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(got["offset_ps"], 40.0, places=9)

    def test_worst_configuration_either_order(self):
        # configuration 0 alone holds q0 (code -12), configuration 3 alone q51: the larger wins, both ways
        for a, b, worst in ((3.2, 9.6, 3), (9.6, 3.2, 0)):
            offs = [0.0] * 52
            offs[index(0, -12)], offs[index(3, 15)] = a, b
            self.assertEqual([c for c in range(4) if index(0, -12) in TABLE[c]], [0])
            got = tdc_inl.inl(tdc_inl.compose(ideal_taps(), offs), 15.0)
            self.assertEqual(got["worst"][0], worst)
            self.assertAlmostEqual(got["inl_lsb"], (9.6 - 0.1) / 15.0, places=9)

    def test_gain_from_the_lines(self):
        # tauS = 76.25, tauF = 61: LSB 15.25 ps, tauS = 5 LSB and tauF = 4 LSB: no INL at that gain,
        # but judged at 15 ps they would bend by up to 16 x 0.25 ps less the fitted offset
        taps = ideal_taps(76.25, 61.0)
        thr = tdc_inl.compose(taps, [0.0] * 52)
        self.assertAlmostEqual(tdc_inl.inl(thr, 15.25)["inl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(tdc_inl.inl(thr, 15.0)["inl_lsb"], (16 * 0.25 - 0.125) / 15.0, places=9)   # offset: mean of 0.25 k

    def test_fold_error_stays(self):
        # tauS 0.5 ps long at tauF = 60 (LSB 15.5): threshold 5m - 4n reads m (75.5) - 60 n, so the
        # deviation from k x 15.5 ps is 0.5 m - 0.5 (5m - 4n) + ... = -2 (m - n) x 0.5 ps... worked out:
        taps = ideal_taps(75.5, 60.0)
        thr = tdc_inl.compose(taps, [0.0] * 52)
        lsb = 15.5
        got = tdc_inl.inl(thr, lsb)
        o = got["offset_ps"]
        want = max(abs(m * 75.5 - n * 60.0 - o - (5 * m - 4 * n) * lsb) for c in range(4)
                   for (m, n) in (PAIRS[i] for i in TABLE[c])) / lsb
        self.assertAlmostEqual(got["inl_lsb"], want, places=9)
        self.assertGreater(got["inl_lsb"], 0.2)

    def test_garbled_fails(self):
        good = tdc_inl.compose(ideal_taps(), [0.0] * 52)
        for thr, lsb in ((good[:51], 15.0), (good + [0.0], 15.0), (good[:51] + [math.nan], 15.0),
                         (good[:51] + [None], 15.0), (good[:51] + ["3"], 15.0), (good, 0.0), (good, -15.0),
                         (good, math.inf), (good, None), ("thresholds", 15.0)):
            with self.assertRaises(BenchError):
                tdc_inl.inl(thr, lsb)


class OffsetFile(unittest.TestCase):
    def test_round_trip(self):
        offs = tdc_inl.read_offsets((CASES / "inl_offsets.txt").read_text())
        self.assertEqual(len(offs), 52)
        self.assertAlmostEqual(offs[0], -0.57, places=9)

    def test_written_and_read(self):
        import tempfile
        offs = [0.125 * i - 3.0 for i in range(52)]
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "inl_offsets.txt"
            tdc_inl.write_offsets(path, offs, "7")
            self.assertEqual(tdc_inl.read_offsets(path.read_text()), offs)

    def test_garbled_or_short_fails(self):
        for name in ("inl_offsets_garbled.txt", "inl_offsets_short.txt"):
            with self.assertRaises(BenchError):
                tdc_inl.read_offsets((CASES / name).read_text())
        with self.assertRaises(BenchError):
            tdc_inl.read_offsets("")


class Bisection(unittest.TestCase):
    def decide(self, offset, lags):
        return [lag < offset for lag in lags]

    def test_brackets_close_on_the_offset(self):
        # the bench's deck sequence on a comparator of known offset, both signs
        for true in (-59.2, -37.3, -0.04, 0.0, 5.55, 11.7, 59.0):
            lo, hi = -math.inf, math.inf
            for step, count in enumerate(tdc_inl.LAGS):
                lags = tdc_inl.first_lags(count) if step == 0 else tdc_inl.split(lo, hi, count)
                lo, hi = tdc_inl.narrow(lo, hi, lags, self.decide(true, lags))
            self.assertLessEqual(lo, true)
            self.assertGreaterEqual(hi, true)
            self.assertLess(hi - lo, 0.25)
            self.assertLess(abs((lo + hi) / 2 - true), 0.125)

    def test_swapped_edges_fail_or_flip(self):
        # ck and d swapped read 1 where d lags: not a step from 1 to 0, so it fails
        lags = tdc_inl.first_lags(11)
        with self.assertRaises(BenchError):
            tdc_inl.narrow(-math.inf, math.inf, lags, [lag > 5.0 for lag in lags])

    def test_open_bracket_is_left_open(self):
        lags = tdc_inl.first_lags(11)
        lo, hi = tdc_inl.narrow(-math.inf, math.inf, lags, [True] * 11)
        self.assertEqual(hi, math.inf)
        self.assertEqual(lo, max(lags))

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            tdc_inl.narrow(0.0, 1.0, [0.2, 0.5], [True])
        with self.assertRaises(BenchError):
            tdc_inl.narrow(0.0, 1.0, [0.5, 0.2], [True, False])
        with self.assertRaises(BenchError):
            tdc_inl.split(1.0, 1.0, 3)

    def test_offsets_on_a_model_bank(self):
        # offsets() with bank_deck replaced by ideal comparators of known offsets (the case file)
        truth = tdc_inl.read_offsets((CASES / "inl_offsets.txt").read_text())
        dv = {f"dvt{i}_{k}": 1e-3 * i + k * 1e-4 for i in range(52) for k in (1, 2)}
        saved = tdc_inl.bank_deck
        tdc_inl.bank_deck = lambda corner, name, lags, rc, rd: (
            [[lag < truth[i] for lag in lags[i]] for i in range(52)], dict(dv))
        try:
            offs, brackets, got_dv = tdc_inl.offsets(None, 60e-12, 40e-12)
        finally:
            tdc_inl.bank_deck = saved
        self.assertEqual(got_dv, dv)
        for o, t, (lo, hi) in zip(offs, truth, brackets):
            self.assertLess(abs(o - t), 0.125)
            self.assertTrue(lo <= t <= hi)

    def test_offset_beyond_window_fails(self):
        truth = [0.0] * 52
        truth[7] = 80.0
        saved = tdc_inl.bank_deck
        tdc_inl.bank_deck = lambda corner, name, lags, rc, rd: ([[lag < truth[i] for lag in lags[i]] for i in range(52)], {"dvt0_1": 0.0})
        try:
            with self.assertRaises(BenchError):
                tdc_inl.offsets(None, 60e-12, 40e-12)
        finally:
            tdc_inl.bank_deck = saved


class Calibration(unittest.TestCase):
    def test_codes(self):
        self.assertEqual(tdc_inl.code_of(346), 442)
        self.assertEqual(tdc_inl.code_of(317), 413)
        self.assertEqual(tdc_inl.j_of(381), 317)
        for j in range(0, 416):
            self.assertEqual(tdc_inl.j_of(tdc_inl.code_of(j)), j)
        for bad in (-1, 416, 3.0, True, None):
            with self.assertRaises(BenchError):
                tdc_inl.code_of(bad)
        for bad in (-1, 512, None, 2.5):
            with self.assertRaises(BenchError):
                tdc_inl.j_of(bad)

    def test_shared_guess_known_answer(self):
        # both lines on tau = 30 + 3800 u: the targets' steps exactly
        line = lambda j: 30 + 3800 / (431 - j)
        want = {kind: round(431 - 3800 / (t - 30)) for kind, t in tdc_inl.TARGETS.items()}
        got = tdc_inl.shared_guess((352, line(352)), (256, line(256)))
        self.assertEqual(got, want)
        with self.assertRaises(BenchError):
            tdc_inl.shared_guess((352, 50.0), (256, 60.0))     # falls with j

    def test_secant_exact_on_the_model(self):
        line = lambda j: 25 + 4000 / (431 - j)
        j, slope = tdc_inl.secant_j([(300, line(300)), (350, line(350)), (100, line(100))], 75.0)
        self.assertEqual(j, round(431 - 4000 / 50))
        self.assertAlmostEqual(slope, 4000.0, places=6)
        with self.assertRaises(BenchError):
            tdc_inl.secant_j([(300, 70.0), (300, 70.0)], 75.0)
        with self.assertRaises(BenchError):
            tdc_inl.secant_j([(300, 70.0), (320, 65.0)], 75.0)

    def test_best_either_order(self):
        pts = [(339, 74.959), (340, 75.52)]
        self.assertEqual(tdc_inl.best_j(pts, 75.0), (339, 74.959))
        self.assertEqual(tdc_inl.best_j(list(reversed(pts)), 75.0), (339, 74.959))
        self.assertEqual(tdc_inl.best_j([(1, 75.3), (2, 74.8)], 75.0), (2, 74.8))
        self.assertEqual(tdc_inl.best_j([(2, 74.8), (1, 75.3)], 75.0), (2, 74.8))

    def test_search_from_a_first_step_on_target(self):
        # the slow line's first code already on its target: the second step still moves it, by one
        lines = {"slow": lambda j: 75.0 + 0.5 * (j - 352), "fast": lambda j: 60.0 + 0.3 * (j - 320)}
        calls = []

        def fake(corner, name, ds, df, text, stop=None):
            js, jf = tdc_inl.j_of(ds), tdc_inl.j_of(df)
            calls.append((js, jf))
            return {"tau_s_ps": lines["slow"](js), "tau_f_ps": lines["fast"](jf), "seconds": 0.0}
        saved = tdc_inl.taps_deck
        tdc_inl.taps_deck = fake
        try:
            ds, df, got, steps = tdc_inl.calibrate(None, "")
        finally:
            tdc_inl.taps_deck = saved
        self.assertEqual((tdc_inl.j_of(ds), tdc_inl.j_of(df)), (352, 320))
        self.assertNotEqual(calls[1][0], 352)

    def test_search_on_model_lines(self):
        # calibrate() with taps_deck replaced by two model lines of unlike gains (the fast line's
        # slope in u half the slow one's): it must end on the steps nearest the targets
        lines = {"slow": lambda j: 20 + 4500 / (431 - j), "fast": lambda j: 38 + 2000 / (431 - j)}
        want = {}
        for kind, f in lines.items():
            want[kind] = min(range(416), key=lambda j: abs(f(j) - tdc_inl.TARGETS[kind]))
        calls = []

        def fake(corner, name, ds, df, text, stop=None):
            js, jf = tdc_inl.j_of(ds), tdc_inl.j_of(df)
            calls.append((js, jf))
            return {"tau_s_ps": lines["slow"](js), "tau_f_ps": lines["fast"](jf), "seconds": 0.0}
        saved = tdc_inl.taps_deck
        tdc_inl.taps_deck = fake
        try:
            ds, df, got, steps = tdc_inl.calibrate(None, "")
        finally:
            tdc_inl.taps_deck = saved
        self.assertEqual((tdc_inl.j_of(ds), tdc_inl.j_of(df)), (want["slow"], want["fast"]))
        self.assertEqual(calls[-1], (want["slow"], want["fast"]))
        self.assertLessEqual(len(calls), tdc_inl.CAL_STEPS)


class Netlist(unittest.TestCase):
    def test_comparators_first_same_lines(self):
        text = tdc_inl.tdc_first(NETLIST)
        lines = text.split("\n")
        self.assertTrue(lines[0].startswith(f".subckt {tdc_inl.NAME} start stop "))
        xc = [l.split()[0] for l in lines if l.startswith("XC")]
        self.assertEqual(xc, [f"XC{i}" for i in range(52)])
        first = next(k for k, l in enumerate(lines) if l.startswith("X"))
        self.assertTrue(lines[first].startswith("XC0 "))
        # every other device and wire in its order, the flops replaced by their loads
        orig = [l for l in NETLIST.split("\n")[1:-1] if l and not l.startswith(("XC", "XR", ".ends"))]
        kept = [l for l in lines[1:-1] if l in orig]
        self.assertEqual(kept, [l for l in orig if l in kept])
        self.assertEqual(len([l for l in lines if l.startswith("Crt")]), 52)
        self.assertFalse(any(l.split()[-1:] == ["retime"] for l in lines))

    def test_miswired_or_missing_fails(self):
        swapped = NETLIST.replace("XC5 tf3 ts2 sq5", "XC5 ts2 tf3 sq5")
        self.assertNotEqual(swapped, NETLIST)
        dropped = "\n".join(l for l in NETLIST.split("\n") if not l.startswith("XC17 "))
        doubled = NETLIST.replace("XC51 tf10 ts11", "XC50 tf10 ts10 sq50 sqb50 vdd vss saff\nXC51 tf10 ts11")
        for bad in (swapped, dropped, doubled, NETLIST.replace(".subckt tdc ", ".subckt tdcx "), ""):
            with self.assertRaises(BenchError):
                tdc_inl.tdc_first(bad)


class SweepInputs(unittest.TestCase):
    def test_midpoints_bracket_every_threshold(self):
        thr = tdc_inl.compose(ideal_taps(), tdc_inl.read_offsets((CASES / "inl_offsets.txt").read_text()))
        xs = tdc_inl.sweep_inputs(thr, 15.0)
        self.assertEqual(len(xs), 53)
        t = sorted(thr)
        self.assertAlmostEqual(xs[0], t[0] - 7.5, places=9)
        self.assertAlmostEqual(xs[-1], t[-1] + 7.5, places=9)
        for k, x in enumerate(xs[1:-1]):
            self.assertAlmostEqual(x, (t[k] + t[k + 1]) / 2, places=9)
        for v in thr:                                  # an input below and one above each
            self.assertTrue(any(x < v for x in xs) and any(x > v for x in xs))

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            tdc_inl.sweep_inputs([0.0] * 51, 15.0)
        with self.assertRaises(BenchError):
            tdc_inl.sweep_inputs([0.0] * 51 + [math.nan], 15.0)


class SameDevices(unittest.TestCase):
    def test_equal_and_unequal(self):
        a = {f"dvt{i}_{k}": 0.01 * i - 0.002 * k for i in range(52) for k in (1, 2)}
        self.assertEqual(tdc_inl.same_devices(a, dict(a)), 104)
        b = dict(a, dvt7_2=a["dvt7_2"] + 1e-4)
        with self.assertRaises(BenchError):
            tdc_inl.same_devices(a, b)
        with self.assertRaises(BenchError):
            tdc_inl.same_devices(b, a)
        with self.assertRaises(BenchError):
            tdc_inl.same_devices(a, {k: v for k, v in a.items() if k != "dvt0_1"})
        with self.assertRaises(BenchError):
            tdc_inl.same_devices(a, dict(a, dvt3_1=math.nan))
        with self.assertRaises(BenchError):
            tdc_inl.same_devices({}, {})


if __name__ == "__main__":
    unittest.main()
