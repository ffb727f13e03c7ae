"""Tests of benches/hatch/cold.py: the cold start's ready time, the mean phase error after it, the
reading of the model's output and the failures; one run of the built model on a case fit."""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.hatch import cold, compare  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = ("# hatch model, corner tt, f_ref_hz 100000000, lsb_ps 15, noise: none, seed 1\n"
          "# cycle t_ref_ns t_fb-t_ref_ps e_obs_lsb/4 fc f_dco_hz e_c_lsb/16 cb lock frac_on dco_cycles "
          "ready cal_fail seq ds df\n")
T0 = 31.791394             # cycle 0's REF_CK rise, ns


def line(k, dt=0.0, lock=1, ready=0, frac=0, seq=10, cal_fail=0):
    return (f"{k} {T0 + 10 * k:.6f} {dt:+.4f} 0 128 3200000000.000 0 9 {lock} {frac} 32 "
            f"{ready} {cal_fail} {seq} 314 282")


def text(n, ready_from=None, dt=lambda k: 0.0, unlocked=(), frac=(), ready_off=()):
    """n cycles; ready from cycle ready_from on (except ready_off), t_fb - t_ref dt(k)."""
    out = [line(k, dt(k), lock=0 if k in unlocked else 1,
                ready=1 if ready_from is not None and k >= ready_from and k not in ready_off else 0,
                frac=1 if k in frac else 0, seq=10 if ready_from is not None and k >= ready_from else 6)
           for k in range(n)]
    return HEADER + "\n".join(out) + "\n"


class ReadyTime(unittest.TestCase):
    def test_known_answer(self):
        # ready first in cycle 2776's line: raised at rise 2777, 31.791394 + 27770 ns from 0 ns
        _, rows = cold.read_cold(text(3000, ready_from=2776))
        self.assertEqual(cold.ready_cycle(rows), 2776)
        self.assertAlmostEqual(cold.coldstart_us(rows), (T0 + 27770 - 0.2) / 1000, places=9)
        # the rise before (cycle 2776's own) would be 10 ns early: the test tells them apart
        self.assertGreater(abs(cold.coldstart_us(rows) - (T0 + 27760 - 0.2) / 1000), 0.009)

    def test_earlier_ready_is_earlier(self):
        _, a = cold.read_cold(text(2000, ready_from=500))
        _, b = cold.read_cold(text(2000, ready_from=1500))
        self.assertAlmostEqual(cold.coldstart_us(b) - cold.coldstart_us(a), 10.0, places=9)

    def test_never_ready_fails(self):
        _, rows = cold.read_cold(text(100))
        with self.assertRaisesRegex(cold.ColdError, "never ready in 100 cycles: the sequencer ends in DCAL"):
            cold.ready_cycle(rows)

    def test_ready_that_falls_fails(self):
        _, rows = cold.read_cold(text(100, ready_from=20, ready_off=(60,)))
        with self.assertRaisesRegex(cold.ColdError, "fell again in cycle 60"):
            cold.coldstart_us(rows)

    def test_ready_in_the_last_cycle_fails(self):
        _, rows = cold.read_cold(text(100, ready_from=99))
        with self.assertRaisesRegex(cold.ColdError, "last cycle"):
            cold.coldstart_us(rows)


class MeanError(unittest.TestCase):
    def test_known_answer_and_sign(self):
        # alternating 1 and 3 ps: mean 2 ps; negated: -2 ps
        _, rows = cold.read_cold(text(200, ready_from=0, dt=lambda k: 1.0 + 2 * (k % 2)))
        self.assertAlmostEqual(cold.mean_error_ps(rows, 100, 64), 2.0, places=12)
        _, rows = cold.read_cold(text(200, ready_from=0, dt=lambda k: -1.0 - 2 * (k % 2)))
        self.assertAlmostEqual(cold.mean_error_ps(rows, 100, 64), -2.0, places=12)

    def test_window_is_where_asked(self):
        # a ramp dt = k ps: the mean over first .. first + n - 1 is first + (n - 1) / 2
        _, rows = cold.read_cold(text(300, ready_from=0, dt=float))
        self.assertAlmostEqual(cold.mean_error_ps(rows, 100, 100), 149.5, places=9)

    def test_unlocked_or_fractional_or_not_ready_fails(self):
        _, rows = cold.read_cold(text(300, ready_from=0, unlocked=(150,)))
        with self.assertRaisesRegex(cold.ColdError, "cycle 150 in the window: lock 0"):
            cold.mean_error_ps(rows, 100, 100)
        _, rows = cold.read_cold(text(300, ready_from=0, frac=(170,)))
        with self.assertRaisesRegex(cold.ColdError, "cycle 170 in the window"):
            cold.mean_error_ps(rows, 100, 100)
        _, rows = cold.read_cold(text(300, ready_from=120))
        with self.assertRaisesRegex(cold.ColdError, "cycle 100 in the window: lock 1, ready 0"):
            cold.mean_error_ps(rows, 100, 100)

    def test_short_run_fails(self):
        _, rows = cold.read_cold(text(150, ready_from=0))
        with self.assertRaisesRegex(cold.ColdError, "before the window's end"):
            cold.mean_error_ps(rows, 100, 100)


class EndCodes(unittest.TestCase):
    """end_codes: the codes the TDC runs at once the delay calibration has ended."""

    def rows(self, seq, cal_fail=0, ds=314, df=282):
        _, rows = cold.read_cold(text(3))
        rows[-1].update(seq=cold.SEQ.index(seq), cal_fail=cal_fail, ds=ds, df=df)
        return rows

    def test_known_answer(self):
        self.assertEqual(cold.end_codes(self.rows("RUN", ds=301, df=277)), (301, 277, False))
        self.assertEqual(cold.end_codes(self.rows("LOCK2", ds=277, df=301)), (277, 301, False))
        self.assertEqual(cold.end_codes(self.rows("HOLD", cal_fail=1, ds=333, df=245)), (333, 245, True))

    def test_before_the_end_fails(self):
        for seq in ("BAND", "DCAL", "TRIM"):
            with self.subTest(seq=seq), self.assertRaises(cold.ColdError):
                cold.end_codes(self.rows(seq))
        # a hold that is not the calibration's failure
        with self.assertRaises(cold.ColdError):
            cold.end_codes(self.rows("HOLD"))

    def test_garbled_codes_or_no_rows_fail(self):
        for ds in (-1, 512):
            with self.subTest(ds=ds), self.assertRaises(cold.ColdError):
                cold.end_codes(self.rows("RUN", ds=ds))
        with self.assertRaises(cold.ColdError):
            cold.end_codes([])


class Reading(unittest.TestCase):
    def test_garbled_line_fails(self):
        bad = text(10, ready_from=5).replace("\n3 ", "\n3 x", 1)
        with self.assertRaisesRegex(cold.ColdError, "line 6 is not a --cold --long cycle"):
            cold.read_cold(bad)

    def test_short_line_fails(self):
        short = HEADER + "0 31.791394 +0.0000 0 128 3200000000.000 0 9 1 0 32\n"
        with self.assertRaisesRegex(cold.ColdError, "not a --cold --long cycle"):
            cold.read_cold(short)

    def test_no_header_or_empty_fails(self):
        with self.assertRaisesRegex(cold.ColdError, "no header with lsb_ps"):
            cold.read_cold(text(5).split("\n", 1)[1])
        with self.assertRaisesRegex(cold.ColdError, "no cycles"):
            cold.read_cold(HEADER)

    def test_cycle_out_of_order_or_nan_fails(self):
        t = HEADER + line(0) + "\n" + line(2) + "\n"
        with self.assertRaisesRegex(cold.ColdError, "out of order"):
            cold.read_cold(t)
        with self.assertRaisesRegex(cold.ColdError, "not finite"):
            cold.read_cold(HEADER + line(0).replace("+0.0000", "nan") + "\n")

    def test_case_file_garbled(self):
        with self.assertRaisesRegex(cold.ColdError, "not a --cold --long cycle"):
            cold.read_cold((CASES / "cold_garbled.txt").read_text())


class Inputs(unittest.TestCase):
    def test_fit_codes(self):
        self.assertEqual(cold.fit_codes(CASES / "fit_cold_band0.fit"), (314, 282))
        with self.assertRaisesRegex(cold.ColdError, "can't read the fit"):
            cold.fit_codes(CASES / "no_such.fit")
        with self.assertRaisesRegex(cold.ColdError, "no ds or df"):
            cold.fit_codes(CASES / "fit_empty.fit")

    def test_writes(self):
        self.assertEqual(cold.cold_writes(314, 282), [(0x04, 314), (0x05, 282), (0x00, 0x2046)])
        with self.assertRaises(cold.ColdError):
            cold.cold_writes(512, 282)

    def test_missing_model_or_fit_fails(self):
        with self.assertRaisesRegex(cold.ColdError, "not built"):
            cold.cold_row(CASES / "fit_cold_band0.fit", model=ROOT / "build" / "no_such_model")
        with self.assertRaisesRegex(cold.ColdError, "no fit file"):
            cold.cold_row(CASES / "no_such.fit")

    def test_fit_text_writes_line_tables(self):
        fields = {"corner": "tt", "f_ref_hz": 1e8, "ref_delay_ps": 0.0, "refbuf_delay_ps": 0.0,
                  "div_delay_ps": 0.0, "fb_offset_ps": 0.0, "f_dco_hz": 3.2e9, "f_dco_cb": 9, "f_dco_fc": 128,
                  "kdco_hz": 1e5, "kcb_hz": 1.5e7, "t_dth_ps": 3.75, "ds": 314, "df": 282,
                  "preload": [(0, 0x57)], "tau_s_ps": 75.0, "tau_f_ps": 60.0,
                  "line_s_ps": [(0, 98.1), (511, 70.3)], "line_f_ps": [(0, 80.0), (511, 52.0)], "zero_x_ps": 3.0}
        t = compare.fit_text(fields)
        self.assertIn("line_s_ps = 0:98.1 511:70.3\n", t)
        self.assertIn("zero_x_ps = 3.0\n", t)
        with self.assertRaises(compare.CompareError):
            compare.fit_text(dict(fields, line_f_ps=[(0, 80.0)]))
        with self.assertRaises(compare.CompareError):
            compare.fit_text(dict(fields, line_f_ps=[(0, 80.0), (511, math.nan)]))


class ModelRun(unittest.TestCase):
    """The built model (make model) on the case fits."""

    def test_cold_start_band0(self):
        r = cold.cold_row(CASES / "fit_cold_band0.fit")
        self.assertTrue(20 < r["coldstart_us"] < 30, r)
        # the trim reads zero_x = 3 ps to the dither's LSB/4, and the loop's mean sits within such
        # a step of what the trim read: FB lags, by less than zero_x + LSB/4 (4.89 ps when written;
        # 0.9 to 7.2 ps over the 32 starting bands of fit_cold_tt.fit in a sweep, so not a bound there)
        self.assertTrue(0 < r["spe_ps"] < 3 + 15 / 4, r)
        self.assertEqual(r["cb"], 0)

    def test_run_too_short_never_ready(self):
        # 1000 cycles end in the band search's aftermath, long before the sequencer's ready
        with self.assertRaisesRegex(cold.ColdError, "never ready in 1000 cycles"):
            cold.cold_row(CASES / "fit_cold_band0.fit", cycles=1000)

    def test_cold_low_runs(self):
        # eight runs, two ratios at four restart delays, written beside the fit's copy
        import shutil
        import tempfile
        with tempfile.TemporaryDirectory() as tmp:
            fit = Path(tmp) / "fit.fit"
            shutil.copy(CASES / "fit_cold_tt.fit", fit)
            r = cold.cold_low_row(fit)
            self.assertEqual(len(r["runs"]), 2 * cold.LOW_STEPS)
            self.assertEqual(r["misses"], sum(run["miss"] for run in r["runs"]))
            self.assertEqual([run["added_ps"] for run in r["runs"][::2]], [j * 312.5 / 8 for j in range(cold.LOW_STEPS)])
            text = (Path(tmp) / "fit_cold_low_3.fit").read_text()
            self.assertIn("restart_delay_ps = 456.637", text)               # 339.45 + 3 x 39.0625
        with self.assertRaises(cold.ColdError):
            cold.cold_low_row(CASES / "fit_empty.fit")

    def test_window_past_the_run_fails(self):
        with self.assertRaisesRegex(cold.ColdError, "before the window's end"):
            cold.cold_row(CASES / "fit_cold_band0.fit", cycles=5000)


# a fit's DCO and restart fields (the pll bench's fit at tt in the CI run at 586678d)
FIT_LOW = ("f_ref_hz = 100000000.0\nf_dco_hz = 3199976172.8789864\nf_dco_cb = 9\nf_dco_fc = 128\n"
           "kdco_hz = 111653.27126784995\nkcb_hz = 15858293.545542717\nrestart_delay_ps = 368.7774371185709\n")


def seq_text(states, ready_from=None):
    """One line a cycle with the given sequencer states and cb = 10 + cycle."""
    out = []
    for k, st in enumerate(states):
        r = 1 if ready_from is not None and k >= ready_from else 0
        out.append(f"{k} {T0 + 10 * k:.6f} +0.0000 0 128 3200000000.000 0 {10 + k} 1 0 32 {r} 0 {st} 333 245")
    return HEADER + "\n".join(out) + "\n"


class LowStart(unittest.TestCase):
    def test_right_bands_known_answer(self):
        # x = 9 + 99,976,173 / 15,858,294 = 15.304: bands 15 and 16 (3.10 GHz at fc = 128)
        x, bands = cold.right_bands(cold.fit_values(FIT_LOW))
        self.assertAlmostEqual(x, 9 + 99976172.8789864 / 15858293.545542717, places=9)
        self.assertEqual(bands, [15, 16])
        # N = 32 sits at band 8.9985: 8 and 9; f_dco - 32 f_ref with its sign swapped gives 9.0015
        self.assertEqual(cold.right_bands(cold.fit_values(FIT_LOW), n=32)[1], [8, 9])
        # fc0 above 128 raises f at fc = 128, so the band moves up
        moved = FIT_LOW.replace("f_dco_fc = 128", "f_dco_fc = 270")
        self.assertEqual(cold.right_bands(cold.fit_values(moved))[1], [16, 17])

    def test_right_bands_clipped(self):
        low = FIT_LOW.replace("f_dco_cb = 9", "f_dco_cb = 30")
        self.assertEqual(cold.right_bands(cold.fit_values(low))[1], [31])
        self.assertEqual(cold.right_bands(cold.fit_values(FIT_LOW.replace("f_dco_cb = 9", "f_dco_cb = -9")))[1], [0])

    def test_fit_values_garbled_or_missing_fails(self):
        for bad in (FIT_LOW.replace("kcb_hz = ", "kcb_hz = x"), FIT_LOW.replace("f_dco_cb = 9\n", ""),
                    FIT_LOW + "f_dco_cb = 9\n", FIT_LOW.replace("kcb_hz = 15858293.545542717", "kcb_hz = nan"),
                    FIT_LOW.replace("kcb_hz = 15858293.545542717", "kcb_hz = -1")):
            with self.assertRaises(cold.ColdError):
                cold.fit_values(bad)

    def test_cg_code(self):
        self.assertEqual(cold.cg_code(32, 1e8), 0x14D5)                 # 20.83, the register's reset value
        self.assertEqual(cold.cg_code(31, 1e8), round(256 * 322.58064516 / 15))
        self.assertGreater(cold.cg_code(31, 1e8), cold.cg_code(32, 1e8))
        with self.assertRaises(cold.ColdError):
            cold.cg_code(0, 1e8)

    def test_low_writes(self):
        n31 = dict(cold.low_writes(333, 245, None, 1e8))
        self.assertEqual(n31[cold.A_CTRL], 0x2006)                        # seq_en dsm_en dither_en, nsel 0
        self.assertNotIn(cold.A_KFRAC, n31)
        k20 = cold.low_writes(333, 245, 20, 1e8)
        self.assertEqual(k20[-1], (cold.A_CTRL, 0x2026))                  # frac_en, and CTRL last
        self.assertEqual(dict(k20)[cold.A_KFRAC], 20)
        self.assertEqual(dict(k20)[cold.A_CG], cold.cg_code(31 + 20 / 64, 1e8))
        with self.assertRaises(cold.ColdError):
            cold.low_writes(333, 245, 64, 1e8)

    def test_band_and_outcome(self):
        # states BIAS BAND BAND LOCK1 LOCK1 ... RUN: band search's band is cb in the first LOCK1
        states = [1, 2, 2, 3, 3, 4, 10, 10, 10, 10]
        _, rows = cold.read_cold(seq_text(states, ready_from=6))
        self.assertEqual(cold.band_searched(rows), 13)
        self.assertEqual(cold.low_outcome(rows, [13, 14]), (13, True, False))
        self.assertEqual(cold.low_outcome(rows, [11, 12]), (13, True, True))    # off the bands
        _, never = cold.read_cold(seq_text(states))
        self.assertEqual(cold.low_outcome(never, [13, 14]), (13, False, True))  # never ready
        _, no_lock1 = cold.read_cold(seq_text([1, 2, 2, 2]))
        self.assertEqual(cold.low_outcome(no_lock1, [13]), (None, False, True))

if __name__ == "__main__":
    unittest.main()
