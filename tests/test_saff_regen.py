"""The saff's regeneration fit and the rate of unresolved codes (tools/saff_regen.py):
python3 -m unittest tests/test_saff_regen.py. No simulator run."""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import saff_regen  # noqa: E402
from hatch.common import BenchError  # noqa: E402


class RegenerationFitTest(unittest.TestCase):
    def test_known_law(self):
        # t_d = 120 ps - 25 ps ln(e / 1 ps), lags either side of the flip
        pts = [(e, 120e-12 - 25e-12 * math.log(e)) for e in (1e-4, 1e-3, 1e-2, 0.1, 1.0) for _ in (0, 1)]
        t0, tau = saff_regen.fit_log(pts)
        self.assertAlmostEqual(tau * 1e12, 25.0, places=6)
        self.assertAlmostEqual(t0 * 1e12, 120.0, places=6)

    def test_order_does_not_matter(self):
        pts = [(1e-3, 300e-12), (1.0, 110e-12), (1e-2, 240e-12), (0.1, 180e-12)]
        for a, b in zip(saff_regen.fit_log(pts), saff_regen.fit_log(pts[::-1])):
            self.assertAlmostEqual(a / b, 1.0, places=12)

    def test_garbled_points_fail(self):
        good = [(1e-3, 300e-12), (1e-2, 240e-12), (0.1, 180e-12)]
        for bad in ([], good[:2], [(0.0, 1e-10)] + good, [(1e-3, float("nan"))] + good,
                    [(1e-3, None)] + good, [(-1e-3, 1e-10)] + good,
                    [(1e-3, 100e-12), (1e-2, 200e-12), (0.1, 300e-12)]):   # faster near the flip: no tau
            with self.assertRaises(BenchError, msg=repr(bad)):
                saff_regen.fit_log(bad)


class UnresolvedRateTest(unittest.TestCase):
    def test_known_answer(self):
        # window exp((100 - 1000) / 25) ps = exp(-36) ps; 1e8 x 2 x 2 x window / 15 ps
        rate = saff_regen.unresolved_rate(100e-12, 25e-12, 1e-9)
        self.assertAlmostEqual(rate / (4e8 * math.exp(-36) / 15), 1.0, places=9)

    def test_scales_with_time_and_constant(self):
        base = saff_regen.unresolved_rate(100e-12, 25e-12, 1e-9)
        # 25 ps more time: e times fewer; a twice longer tau: many more
        self.assertAlmostEqual(saff_regen.unresolved_rate(100e-12, 25e-12, 1.025e-9) * math.e / base, 1.0, places=9)
        self.assertGreater(saff_regen.unresolved_rate(100e-12, 50e-12, 1e-9), 1e6 * base)
        self.assertAlmostEqual(saff_regen.unresolved_rate(100e-12, 25e-12, 1e-9, per_code=1) * 2 / base, 1.0)

    def test_bad_inputs_fail(self):
        for args in ((100e-12, 0.0, 1e-9), (100e-12, -25e-12, 1e-9), (float("nan"), 25e-12, 1e-9)):
            with self.assertRaises(BenchError):
                saff_regen.unresolved_rate(*args)
        with self.assertRaises(BenchError):
            saff_regen.unresolved_rate(100e-12, 25e-12, 1e-9, lsb_ps=0)


class MeasuresTest(unittest.TestCase):
    def test_read_and_checked(self):
        log = "t0                  =   1.19100e-09\nt1 = 1.2e-09 targ= 1.2e-09\n"
        self.assertEqual(saff_regen.measures_of(log, ["t0", "t1"]), {"t0": 1.191e-09, "t1": 1.2e-09})
        with self.assertRaises(BenchError):
            saff_regen.measures_of(log, ["t0", "t2"])                   # missing
        with self.assertRaises(BenchError):
            saff_regen.measures_of(log + " .meas tran t2 when v(dd2)=0.9 rise=1 failed!\n", ["t0"])


if __name__ == "__main__":
    unittest.main()
