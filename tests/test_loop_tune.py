"""Tests of the loop tune's self-checks and the model's DCO fit (benches/hatch/loop_measure.py:
deck_frequency, within_factor, fine_slope, model_fb_offset) on numbers, with no simulator: known
frequencies and drifts, the failure of the CI run at 45276bf at ss (a fine-code slope a fourth of
the band's), values in both orders, and garbled inputs that must fail.
Run: python3 -m unittest tests/test_loop_tune.py"""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch.common import BenchError  # noqa: E402
from hatch import loop_measure as m  # noqa: E402
from hatch.loop import OP_FAILED  # noqa: E402

CASES = ROOT / "tests" / "cases"


def edges(f1, f2, t0=6e-9, n=16):
    """Rising crossings from t0: n periods at f1, then n at f2 (the change at the middle edge)."""
    out = [t0]
    for k in range(2 * n):
        out.append(out[-1] + 1 / (f1 if k < n else f2))
    return out


class DeckFrequency(unittest.TestCase):
    def test_steady(self):
        f, drift = m.deck_frequency(edges(3.2e9, 3.2e9), 6e-9, 200)
        self.assertAlmostEqual(f / 3.2e9, 1, delta=1e-9)
        self.assertAlmostEqual(drift, 0, delta=1e-3)

    def test_edges_before_the_window_left_out(self):
        early = [1e-9 + k / 2.9e9 for k in range(10)]
        f, _ = m.deck_frequency(early + edges(3.2e9, 3.2e9), 6e-9, 200)
        self.assertAlmostEqual(f / 3.2e9, 1, delta=1e-9)

    def test_drift_sign_and_size(self):
        # +100 ppm in the second half reads about +100 (the halves share the middle edge)
        _, up = m.deck_frequency(edges(3.2e9, 3.2e9 * (1 + 100e-6)), 6e-9, 200)
        _, down = m.deck_frequency(edges(3.2e9 * (1 + 100e-6), 3.2e9), 6e-9, 200)
        self.assertAlmostEqual(up, 100, delta=0.1)
        self.assertAlmostEqual(down, -100, delta=0.1)

    def test_drift_beyond_the_limit_fails_both_ways(self):
        # the CI run's band-3 deck at ss: 3.21798 GHz in its first half, 3.20149 in its second
        with self.assertRaisesRegex(BenchError, "drifted -5"):
            m.deck_frequency(edges(3.21798e9, 3.20149e9), 6e-9, 200)
        with self.assertRaisesRegex(BenchError, r"drifted \+2"):
            m.deck_frequency(edges(3.2e9, 3.2e9 * (1 + 250e-6)), 6e-9, 200)
        with self.assertRaisesRegex(BenchError, "drifted -2"):
            m.deck_frequency(edges(3.2e9 * (1 + 250e-6), 3.2e9), 6e-9, 200)

    def test_within_the_limit_passes(self):
        # the CI run's decks at tt and ff drifted +35 to +54 ppm
        m.deck_frequency(edges(3.2e9, 3.2e9 * (1 + 54e-6)), 6e-9, 200)
        m.deck_frequency(edges(3.2e9, 3.2e9 * (1 + 150e-6)), 6e-9, 200)

    def test_garbled_or_missing_input_fails(self):
        good = edges(3.2e9, 3.2e9)
        with self.assertRaises(BenchError):
            m.deck_frequency(good[:15], 6e-9, 200)          # too few edges
        with self.assertRaises(BenchError):
            m.deck_frequency(good, 20e-9, 200)              # none in the window
        with self.assertRaises(BenchError):
            m.deck_frequency(list(reversed(good)), 6e-9, 200)
        with self.assertRaises(BenchError):
            m.deck_frequency(good[:10] + [float("nan")] + good[10:], 6e-9, 200)
        with self.assertRaises(BenchError):
            m.deck_frequency(good, 6e-9, 0)
        with self.assertRaises(BenchError):
            m.deck_frequency([], 6e-9, 200)


class WithinFactor(unittest.TestCase):
    def test_ratio(self):
        self.assertAlmostEqual(m.within_factor("x", -18.1e6, -15.5e6), 18.1 / 15.5)
        self.assertAlmostEqual(m.within_factor("x", 109.3e3, 120e3), 109.3 / 120)

    def test_the_ci_run_at_ss(self):
        # band 4's fine-code deck: KDCO = (3.19064 GHz - 3.2 GHz) / (128 - (-257)) ~ 24.3 kHz a code
        kdco = (3.2e9 - 3.19064e9) / (128 + 257)
        with self.assertRaisesRegex(BenchError, r"KDCO.*0\.20\d times"):
            m.within_factor("KDCO", kdco, 120e3)

    def test_the_ci_runs_that_tuned_pass(self):
        for kdco in (109.3e3, 112.9e3, 118.9e3):              # tt, ss at 0cfd01c, ff
            m.within_factor("KDCO", kdco, 120e3)
        for step, before in ((-16.8e6, -15.5e6), (-15.47e6, -16.8e6), (-18.8e6, -15.47e6), (-9.24e6, -15.5e6)):
            m.within_factor("band step", step, before)

    def test_a_factor_beyond_two_fails_in_both_orders(self):
        with self.assertRaisesRegex(BenchError, "outside"):
            m.within_factor("band step", -31.1e6, -15.5e6)
        with self.assertRaisesRegex(BenchError, "outside"):
            m.within_factor("band step", -15.5e6, -31.1e6)
        with self.assertRaisesRegex(BenchError, "outside"):
            m.within_factor("KDCO", 59e3, 120e3)
        with self.assertRaisesRegex(BenchError, "outside"):
            m.within_factor("KDCO", 241e3, 120e3)
        m.within_factor("KDCO", 61e3, 120e3)
        m.within_factor("KDCO", 239e3, 120e3)

    def test_wrong_sign_fails(self):
        with self.assertRaisesRegex(BenchError, "outside"):
            m.within_factor("band step", 15.5e6, -15.5e6)

    def test_garbled_input_fails(self):
        for args in ((float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0), ("1", 1.0), (None, 1.0)):
            with self.assertRaises(BenchError):
                m.within_factor("x", *args)
        with self.assertRaises(BenchError):
            m.within_factor("x", 1.0, 1.0, factor=1.0)


class OperatingPoint(unittest.TestCase):
    """tune_deck stops on a log whose operating point fell back to ngspice's transient start."""

    def test_fallback_found(self):
        # the CI run's band-3 deck at ss: gmin and source stepping failed, then the transient op
        text = (CASES / "tune_op_fallback.log").read_text()
        self.assertEqual(len(OP_FAILED.findall(text)), 2)

    def test_gmin_stepping_that_ends_well_passes(self):
        # the CI run's band-9 deck at tt: dynamic gmin failed, true gmin completed
        text = (CASES / "tune_op_gmin.log").read_text()
        self.assertIsNone(OP_FAILED.search(text))

    def test_each_sign_alone(self):
        self.assertIsNotNone(OP_FAILED.search("Warning: source stepping failed\n"))
        self.assertIsNotNone(OP_FAILED.search("Note: Transient op started\n"))
        self.assertIsNone(OP_FAILED.search("Note: Dynamic gmin stepping completed\n"))


if __name__ == "__main__":
    unittest.main()


class FineSlope(unittest.TestCase):
    """The model's KDCO about the lock code (loop.fit_kdco)."""

    def test_known_slope_either_order(self):
        # 64 codes apart, 7.0 MHz lower at the higher code: 109.375 kHz a code
        self.assertAlmostEqual(m.fine_slope(112, 3.2035e9, 176, 3.1965e9), 109375.0, places=3)
        self.assertAlmostEqual(m.fine_slope(176, 3.1965e9, 112, 3.2035e9), 109375.0, places=3)

    def test_half_the_span_doubles_it(self):
        self.assertAlmostEqual(m.fine_slope(144, 3.2035e9, 176, 3.1965e9), 218750.0, places=3)

    def test_rising_frequency_fails(self):
        with self.assertRaises(BenchError):
            m.fine_slope(112, 3.1965e9, 176, 3.2035e9)

    def test_equal_codes_or_garbled_fail(self):
        for args in ((144, 3.2e9, 144, 3.1e9), (112, float("nan"), 176, 3.1e9), (112, None, 176, 3.1e9),
                     (112, 3.2e9, 176, float("inf"))):
            with self.assertRaises(BenchError):
                m.fine_slope(*args)


class ModelFbOffset(unittest.TestCase):
    """Cycle 0's t_FB - t_REF for the model, whose divider delay is the settled one (loop.run_fit)."""

    def test_known_answer(self):
        # tt at af51915: -8.081 ps with FB 31.487 ps after its DCO edge, settled 31.752: -7.816 ps
        self.assertAlmostEqual(m.model_fb_offset(-8.081e-12, 31.752e-12, 31.487e-12) * 1e12, -7.816, places=6)

    def test_sign_of_each_delay(self):
        # a later settled delay moves the model's FB later; a later first one moves it earlier
        self.assertGreater(m.model_fb_offset(0.0, 32e-12, 31e-12), 0)
        self.assertLess(m.model_fb_offset(0.0, 31e-12, 32e-12), 0)

    def test_garbled_or_negative_fails(self):
        for args in ((float("nan"), 31e-12, 31e-12), (0.0, None, 31e-12), (0.0, 31e-12, -1e-12), (0.0, -1e-12, 1e-12)):
            with self.assertRaises(BenchError):
                m.model_fb_offset(*args)
