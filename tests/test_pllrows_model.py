"""Tests of the pll bench's model runs (benches/hatch/pllrows.py model_jitter) on build/hatch_model
(built by make model; a missing model fails). Run: python3 -m unittest tests/test_pllrows_model.py"""
import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch import compare, pllrows as p  # noqa: E402
from hatch.common import BenchError  # noqa: E402
from hatch.noise import NoiseError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "build" / "hatch_model"


class ModelJitter(unittest.TestCase):
    def run_fit(self, meas):
        if not MODEL.exists():
            raise AssertionError(f"{MODEL} is not built (make model)")
        fields = p.fit_fields(meas)
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "fit.fit"
            path.write_text(compare.fit_text(fields))
            return p.model_jitter(path, fields, MODEL)

    def test_runs_and_names_what_it_left_out(self):
        meas = json.loads((CASES / "pll_measurements.json").read_text())
        got, left = self.run_fit(meas)
        self.assertEqual(left, ["tdc_noise_ps", "div_jitter_fs", "clk_jitter_fs"])
        self.assertTrue(0.3 < got["jitter_ps"] < 5.0, got)
        self.assertEqual(got["cycles"], p.JITTER_CYCLES)
        # a reference jitter four times larger (16 times the power) raises the figure
        meas["ref_jitter_s"] *= 4
        more, _ = self.run_fit(meas)
        self.assertGreater(more["jitter_ps"], got["jitter_ps"] * 1.2)

    def test_missing_model_fails(self):
        meas = json.loads((CASES / "pll_measurements.json").read_text())
        fields = p.fit_fields(meas)
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "fit.fit"
            path.write_text(compare.fit_text(fields))
            with self.assertRaises((NoiseError, BenchError)):
                p.model_jitter(path, fields, Path(tmp) / "no_model")


class ModelThresholds(unittest.TestCase):
    """A fit with 52 thresholds in place of tauS and tauF, as the bench writes it, runs the model in lock."""

    def test_thresholds_fit_locks(self):
        if not MODEL.exists():
            raise AssertionError(f"{MODEL} is not built (make model)")
        sys.path.insert(0, str(ROOT / "tools"))
        import tdc_map
        from hatch import noise
        meas = json.loads((CASES / "pll_measurements.json").read_text())
        del meas["tau_s_ps"], meas["tau_f_ps"]
        # thresholds of lines 75 and 60 ps a cell, 2 ps of common offset
        meas["thresholds_ps"] = [75.0 * m - 60.0 * n + 2.0 for m, n in tdc_map.comparators()]
        meas["t_dth_ps"] = 3.75
        fields = p.fit_fields(meas)
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "fit.fit"
            path.write_text(p.fit_file_text(fields, compare))
            self.assertIn("thresholds_ps", path.read_text())
            self.assertNotIn("tau_s_ps", path.read_text())
            run = noise.run_phase(path, 3000, 1, extra=("--frac", "5"), model=MODEL)
            run = noise.PhaseRun(run.f_ref_hz, run.cycles[1000:], run.header)
            noise.check_locked(run, 31 + 5 / 64, "k = 5")


class ColdRows(unittest.TestCase):
    """cold_rows: figures from a cold start that becomes ready; none, said so, from one that never does."""

    def setUp(self):
        self.asked = []

    def run_rows(self, fit, model=MODEL, real_zero=-2.0):
        import contextlib
        import io
        if not MODEL.exists():
            raise AssertionError(f"{MODEL} is not built (make model)")
        out = io.StringIO()
        self.asked = []
        with contextlib.redirect_stdout(out):
            p.cold_rows(CASES / fit, model, real_zero, self.at_codes)
        return out.getvalue()

    def at_codes(self, ds, df):
        # a stand-in for the transistor deck: the codes it was asked for are kept
        self.asked.append((ds, df))
        return 14.5, 26, 377.0

    def figures(self, text):
        return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in text.split("\n") if l and not l.startswith("#")}

    def test_ready_prints_both(self):
        from hatch import cold
        # cold_rows starts from the seeds DS, DF as a user writes them, not the fit's codes
        row = cold.cold_row(CASES / "fit_cold_band0.fit", model=MODEL, writes=cold.cold_writes(*cold.SEEDS))
        # the fit's zero_x_ps is 3.0: a real-edge zero 5 ps below it (FB earlier), then 5 ps above it
        for real_zero, offset in ((-2.0, -5.0), (8.0, 5.0)):
            with self.subTest(real_zero=real_zero):
                text = self.run_rows("fit_cold_band0.fit", real_zero=real_zero)
                got = self.figures(text)
                spe = row["spe_ps"] + offset
                self.assertAlmostEqual(got["coldstart_us"], row["coldstart_us"], places=4)
                self.assertAlmostEqual(got["spe_model_ps"], row["spe_ps"], places=4)
                self.assertAlmostEqual(got["real_edge_offset_ps"], offset, places=9)
                self.assertAlmostEqual(got["spe_ps"], abs(spe), places=4)
                self.assertIn("FB lags" if spe > 0 else "FB leads", text)
                # the TDC is measured at the codes where the run's calibration ended
                self.assertEqual(self.asked, [(row["ds"], row["df"])])
                self.assertEqual((got["cal_ds"], got["cal_df"]), (row["ds"], row["df"]))
                self.assertEqual((got["cal_lsb_ps"], got["cal_range_ps"], got["cal_fail"]), (14.5, 377.0, 0))

    def test_missing_or_garbled_real_zero_fails(self):
        for bad in (None, math.nan, "-1.66"):
            with self.assertRaises(BenchError, msg=repr(bad)):
                self.run_rows("fit_cold_band0.fit", real_zero=bad)

    def test_fit_without_zero_x_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "fit.fit"
            path.write_text("\n".join(l for l in (CASES / "fit_cold_band0.fit").read_text().split("\n")
                                       if not l.startswith("zero_x_ps")))
            with self.assertRaises(BenchError):
                p.cold_rows(path, MODEL, -2.0, self.at_codes)

    def test_never_ready_prints_none(self):
        text = self.run_rows("fit_cold_unreachable_lines.fit")
        # the calibration fails: the seeds hold, and the TDC is measured there; no spe or coldstart
        got = self.figures(text)
        self.assertEqual(got, {"cal_ds": 333, "cal_df": 245, "cal_fail": 1, "cal_lsb_ps": 14.5, "cal_range_ps": 377.0})
        self.assertIn("never ready", text)
        self.assertIn("both rows fail", text)

    def test_missing_model_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(BenchError):
                p.cold_rows(CASES / "fit_cold_band0.fit", Path(tmp) / "no_model", -2.0, self.at_codes)


if __name__ == "__main__":
    unittest.main()
