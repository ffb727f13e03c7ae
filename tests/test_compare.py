"""Tests of benches/hatch/compare.py: the model-against-transistors step error, the model's
output reader and the fit file writer. Run: python3 -m unittest tests/test_compare.py"""
import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
from hatch import compare  # noqa: E402
from hatch.compare import CompareError, step_error_pct  # noqa: E402

SERIES = json.loads((CASES / "compare_steps.json").read_text())
A = compare.RUN_A_FIRST


class StepError(unittest.TestCase):
    def test_known_answers(self):
        t = SERIES["transistors"]
        self.assertAlmostEqual(compare.change(t, A), 2.0 + 1 / 6, places=9)
        self.assertAlmostEqual(step_error_pct(SERIES["dead"], t, A), -100.0, places=9)
        self.assertAlmostEqual(step_error_pct(SERIES["equal"], t, A), 0.0, places=9)
        self.assertAlmostEqual(step_error_pct(SERIES["double"], t, A), 100.0, places=9)
        self.assertAlmostEqual(step_error_pct(SERIES["wrong_sign"], t, A), -200.0, places=9)
        self.assertAlmostEqual(step_error_pct(SERIES["plus_20"], t, A), 20.0, places=9)

    def test_both_orders(self):
        # model half the transistors' change reads -50 %, the transistors half the model's +100 %
        t = SERIES["transistors"]
        half = [t[A] + (v - t[A]) / 2 for v in t]
        self.assertAlmostEqual(step_error_pct(half, t, A), -50.0, places=9)
        self.assertAlmostEqual(step_error_pct(t, half, A), 100.0, places=9)

    def test_counted_from_first_cycle_after_the_step(self):
        # a model that moves only before cycle 6 reads as the transistors do
        t = SERIES["transistors"]
        early = list(t)
        early[5] += 40.0
        self.assertAlmostEqual(step_error_pct(early, t, A), 0.0, places=9)
        moved = list(t)
        moved[A] += 1.0
        self.assertNotAlmostEqual(step_error_pct(moved, t, A), 0.0, places=3)

    def test_dict_series_and_frequency(self):
        # run B: DCO frequency by cycle, counted from cycle 3
        f0 = 3.2e9
        t = {c: f0 + (2.0e6 if c >= 5 else 0.0) + 1e5 * c for c in range(11)}
        m = {c: f0 + (1.0e6 if c >= 5 else 0.0) + 0.5e5 * c for c in range(11)}
        self.assertAlmostEqual(step_error_pct(m, t, compare.RUN_B_FIRST), -50.0, places=9)

    def test_garbled_inputs_fail(self):
        t = SERIES["transistors"]
        for bad in (t[:10], t[:6] + [None] + t[7:], t[:8] + [float("nan")] + t[9:], t[:9] + ["-55.4"] + t[10:],
                    t[:6] + [True] + t[7:], {}, None):
            with self.subTest(bad=bad):
                with self.assertRaises(CompareError):
                    step_error_pct(bad, t, A)
                with self.assertRaises(CompareError):
                    step_error_pct(t, bad, A)
        with self.assertRaises(CompareError):
            step_error_pct(t, SERIES["dead"], A)          # transistors did not move
        with self.assertRaises(CompareError):
            step_error_pct(t, t, A, window=())


class ModelOutput(unittest.TestCase):
    def test_reads_the_run_a_output(self):
        table = compare.read_model((CASES / "model_output_run_a.txt").read_text())
        self.assertEqual(sorted(table), list(range(11)))
        self.assertEqual(table[6]["dt_ps"], -59.2046)
        self.assertEqual(table[9]["fc"], 144)
        self.assertEqual(table[6]["e_obs"], -16)
        self.assertEqual(table[10]["f_dco_hz"], 3198050000.0)

    def test_garbled_output_fails(self):
        for name in ("model_output_garbled.txt", "model_output_gap.txt"):
            with self.subTest(name=name):
                with self.assertRaises(CompareError):
                    compare.read_model((CASES / name).read_text())
        for text in ("", "# only a comment\n", "0 31.75 +0.0 -1 128 nan\n", "0 31.75 +0.0 -1 128\n"):
            with self.subTest(text=text):
                with self.assertRaises(CompareError):
                    compare.read_model(text)


class FitText(unittest.TestCase):
    FIELDS = dict(corner="tt", f_ref_hz=100e6, ref_delay_ps=1500.0, refbuf_delay_ps=250.0, div_delay_ps=350.0,
                  fb_offset_ps=2.0, f_dco_hz=3.2e9, f_dco_cb=13, f_dco_fc=128, kdco_hz=130e3, kcb_hz=14.6e6,
                  tau_s_ps=75.0, tau_f_ps=60.0, t_dth_ps=3.75, ds=197, df=324,
                  preload=[(0, 0x57), (1, 13), (2, 0x8000), (3, 0), (4, 197), (5, 324), (6, 0x24EC)])

    def test_missing_and_unknown_fields_fail(self):
        for name in ("kdco_hz", "preload", "tau_f_ps"):
            fields = dict(self.FIELDS)
            del fields[name]
            with self.subTest(name=name):
                with self.assertRaisesRegex(CompareError, name):
                    compare.fit_text(fields)
        with self.assertRaisesRegex(CompareError, "kdco"):
            compare.fit_text(dict(self.FIELDS, kdco=1.0))
        with self.assertRaises(CompareError):
            compare.fit_text(dict(self.FIELDS, kdco_hz=math.inf))

    def test_the_model_runs_the_written_fit_as_the_nominal_case(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "tt.fit"
            path.write_text(compare.fit_text(self.FIELDS))
            table = compare.run_model(path, cycles=11, phase_step_ps=60, step_at=5.25)
        expected = compare.read_model((CASES / "model_output_run_a.txt").read_text())
        self.assertEqual(table, expected)

    def test_noise_fields_and_four_dither_delays_are_written(self):
        fields = dict(self.FIELDS, t_dth_ps=(0.0, 3.7, 7.6, 11.2), dco_pn_1mhz_dbc=-111.5,
                      dco_flicker_corner_hz=150e3, ref_jitter_fs=240.0, tdc_noise_ps=1.2, div_jitter_fs=90.0)
        text = compare.fit_text(fields)
        self.assertIn("t_dth_ps = 0.0 3.7 7.6 11.2\n", text)
        self.assertIn("dco_pn_1mhz_dbc = -111.5\n", text)
        self.assertIn("tdc_noise_ps = 1.2\n", text)
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "tt.fit"
            path.write_text(text)
            self.assertEqual(len(compare.run_model(path, cycles=11)), 11)

    def test_a_failing_model_run_fails(self):
        with self.assertRaisesRegex(CompareError, "f_dco_hz"):
            compare.run_model(CASES / "fit_garbled_f_dco.fit")
        with self.assertRaisesRegex(CompareError, "not built"):
            compare.run_model(CASES / "fit_nominal.fit", model=ROOT / "build" / "no_such_model")


if __name__ == "__main__":
    unittest.main()
