"""Tests of benches/hatch/modes.py: the peak error after the canceller, the worst over the
residues, the model's mode switch end to end, and failures.
Run: python3 -m unittest tests/test_modes.py (the end-to-end case needs make model)."""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from benches.hatch import modes  # noqa: E402


def rows(errors):
    return [{"e_c": e} for e in errors]


class PeakError(unittest.TestCase):
    def test_peak_in_ps_of_either_sign(self):
        # e_c in LSB/16: 40 of a 15 ps LSB is 37.5 ps; the larger magnitude wins, either sign, either order
        self.assertEqual(modes.peak_error_ps(rows([1, -40, 30]), 15.0, 0, 2), (37.5, 1))
        self.assertEqual(modes.peak_error_ps(rows([1, 30, -40]), 15.0, 0, 2), (37.5, 2))
        self.assertEqual(modes.peak_error_ps(rows([1, 40, -30]), 15.0, 0, 2), (37.5, 1))
        self.assertEqual(modes.peak_error_ps(rows([1, -30, 40]), 15.0, 0, 2), (37.5, 2))
        # the window: cycles outside it do not count
        self.assertEqual(modes.peak_error_ps(rows([100, 3, -2, 100]), 16.0, 1, 2), (3.0, 1))

    def test_worst_of_the_residues_in_both_orders(self):
        a, b = (12.5, 3057), (31.0, 3121)
        self.assertEqual(modes.worst_run({0: a, 9: b}), (9, 31.0, 3121))
        self.assertEqual(modes.worst_run({9: b, 0: a}), (9, 31.0, 3121))
        self.assertEqual(modes.worst_run({0: b, 9: a}), (0, 31.0, 3121))

    def test_bad_inputs_fail(self):
        with self.assertRaises(modes.ModeError):
            modes.peak_error_ps(rows([1, 2]), 15.0, 0, 2)          # beyond the run
        with self.assertRaises(modes.ModeError):
            modes.peak_error_ps(rows([1, None]), 15.0, 0, 1)
        with self.assertRaises(modes.ModeError):
            modes.peak_error_ps(rows([1, 2.5]), 15.0, 0, 1)
        with self.assertRaises(modes.ModeError):
            modes.peak_error_ps(rows([1, 2]), 0.0, 0, 1)
        with self.assertRaises(modes.ModeError):
            modes.worst_run({})
        with self.assertRaises(modes.ModeError):
            modes.worst_run({3: (float("nan"), 5)})

    def test_garbled_output_fails(self):
        for name in ("long_garbled.txt", "long_no_lsb.txt", "long_gap.txt", "long_short_line.txt"):
            with self.subTest(name=name):
                with self.assertRaises(modes.ModeError):
                    modes.read_long((CASES / name).read_text())


class ColdStart(unittest.TestCase):
    @staticmethod
    def rows_of(locks):
        return [{"t_ref_ns": 31.75 + 10 * k, "lock": v} for k, v in enumerate(locks)]

    def test_time_to_the_lock_that_holds(self):
        # lock from cycle 5 on: its rise at 81.75 ns, 0.08155 us after the release at 0.2 ns
        self.assertAlmostEqual(modes.coldstart_us(self.rows_of([0] * 5 + [1] * 70)), 0.08155, delta=1e-12)
        # a lock lost and found again counts from the second: cycle 20
        got = modes.coldstart_us(self.rows_of([0] * 3 + [1] * 10 + [0] * 7 + [1] * 70))
        self.assertAlmostEqual(got, (31.75 + 200 - 0.2) / 1e3, delta=1e-12)
        # locked from the start
        self.assertAlmostEqual(modes.coldstart_us(self.rows_of([1] * 64)), (31.75 - 0.2) / 1e3, delta=1e-12)

    def test_no_lock_fails(self):
        for locks in ([0] * 100, [0] * 10 + [1] * 63, [1] * 80 + [0], []):
            with self.subTest(n=len(locks)):
                with self.assertRaises(modes.ModeError):
                    modes.coldstart_us(self.rows_of(locks))
        with self.assertRaises(modes.ModeError):
            modes.coldstart_us([{"t_ref_ns": 1.0, "lock": None}] * 70)
        with self.assertRaises(modes.ModeError):
            modes.coldstart_us([{"t_ref_ns": float("nan"), "lock": 1}] * 70)


class ModelSwitch(unittest.TestCase):
    def test_switch_in_and_back_at_two_residues(self):
        got = modes.switch_row(CASES / "fit_nominal.fit", residues=(0, 37))
        self.assertEqual(sorted(got["per_r"]), [0, 37])
        # the switch back waits for the residue 32/64: within 64 cycles and the synchroniser
        for r, cycle in got["back"].items():
            out = modes.IN + modes.HOLD + r
            self.assertTrue(0 < cycle - out <= 70, (r, cycle, out))
        # the nominal fit switches within a few LSB after the canceller, and the TDC's
        # quantisation alone keeps it above zero
        self.assertGreater(got["switch_error_ps"], 0)
        self.assertLess(got["switch_error_ps"], 30)

    def test_the_widest_change_steps_bands_monotonically(self):
        # N = 32 to 31 + 1/64 and back: 63 ratio steps each way, cb stepped by band_auto; the
        # DCO stays within one fine code of 3.1015625 .. 3.2 GHz and the error within 2 LSB
        got = modes.switch_row(CASES / "fit_nominal.fit", residues=(0,), k=1, hold=5000, after=5000)
        self.assertLess(got["switch_error_ps"], 30)
        self.assertGreater(got["f_dco_min_hz"], 3.1015625e9 - 2 * 130e3)
        self.assertLess(got["f_dco_max_hz"], 3.2e9 + 2 * 130e3)
        self.assertLess(got["f_dco_min_hz"], 3.1016e9 + 2 * 130e3)

    def test_a_switch_without_its_fc_step_shows(self):
        # the switch in by hand with KN = 0: fc is not stepped, and the loop takes the 1.5625 MHz
        # step through the PI filter alone: a peak well over the row's 60 ps
        # (CG = 256 T_dco / 15 ps at 3.1984375 GHz = 0x14D8; CTRL = preload's 0x57 + frac_en,
        # canc_en, canc_lms)
        writes = ("1000:0x0B:0x14D8", "1000:0x09:0", "1000:0x07:63", "1000:0x00:0xC77")
        args = [a for w in writes for a in ("--write", w)]
        lsb, r = modes.run_long(CASES / "fit_nominal.fit", 3000, args)
        self.assertTrue(any(row["frac_on"] for row in r[1000:1100]))
        ps, _ = modes.peak_error_ps(r, lsb, 1000, 2999)
        self.assertGreater(ps, 60)

    def test_a_failing_run_fails(self):
        with self.assertRaises(modes.ModeError):
            modes.run_long(CASES / "fit_missing_kdco.fit", 10)
        with self.assertRaises(modes.ModeError):
            modes.run_long(CASES / "fit_nominal.fit", 10, ("--switch", "64:5:9"))


if __name__ == "__main__":
    unittest.main()
