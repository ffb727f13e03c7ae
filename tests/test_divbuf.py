"""Known-answer tests of the divbuf bench's measures: miscounted and edges_pct (benches/hatch/divbuf.py)."""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch.common import BenchError  # noqa: E402
from hatch.divbuf import edges_pct, miscounted  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
from test_div_measures import square  # noqa: E402


class Miscounted(unittest.TestCase):
    def test_counts_cycles_wrong_in_either_count(self):
        self.assertEqual(miscounted([32, 31, 35], [32, 35, 31], [32, 31, 31]), 2)
        self.assertEqual(miscounted([32, 31], [32, 31], [32, 31]), 0)
        self.assertEqual(miscounted([35] * 4, [35] * 4, [32, 31, 31, 32]), 4)

    def test_garbled(self):
        with self.assertRaises(BenchError):
            miscounted([32, 31], [32], [32, 31])
        with self.assertRaises(BenchError):
            miscounted([], [], [])


class Edges(unittest.TestCase):
    def test_known_rise_fall_duty(self):
        period = 312.5e-12
        t, v = square(period, 0.46, 20, points=400, edge=100e-12 / period, fall=60e-12 / period)
        rise, fall, duty = edges_pct(t, v, 1.8)
        self.assertAlmostEqual(rise * 1e12, 60.0, delta=1.0)     # 20 to 80 % of a 100 ps ramp
        self.assertAlmostEqual(fall * 1e12, 36.0, delta=1.0)
        self.assertAlmostEqual(duty, 46.0, delta=0.5)

    def test_rise_and_fall_not_swapped(self):
        period = 312.5e-12
        t, v = square(period, 0.5, 20, points=400, edge=50e-12 / period, fall=100e-12 / period)
        rise, fall, duty = edges_pct(t, v, 1.8)
        self.assertLess(rise, fall)
        self.assertAlmostEqual(duty, 50.0, delta=0.5)

    def test_flat_signal_fails(self):
        with self.assertRaises(BenchError):
            edges_pct([0, 1e-9, 2e-9], [0.9, 0.9, 0.9], 1.8)


if __name__ == "__main__":
    unittest.main()
