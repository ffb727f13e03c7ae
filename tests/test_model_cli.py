"""Tests of the model's driver build/hatch_model (built by make model): its comparator map
against tools/tdc_map.py, and its failures. Run: python3 -m unittest tests/test_model_cli.py"""
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "build" / "hatch_model"
sys.path.insert(0, str(ROOT / "tools"))
import tdc_map  # noqa: E402


def model(*args):
    if not MODEL.exists():
        raise AssertionError(f"{MODEL} is not built (make model)")
    return subprocess.run([str(MODEL), *map(str, args)], capture_output=True, text=True, timeout=120)


class Driver(unittest.TestCase):
    def test_map_is_tools_tdc_map(self):
        done = model("--map")
        self.assertEqual(done.returncode, 0)
        rows = [tuple(map(int, line.split())) for line in done.stdout.split("\n") if line.strip()]
        self.assertEqual(rows, [(i, m, n) for i, (m, n) in enumerate(tdc_map.comparators())])

    def test_garbled_fit_fails_naming_the_field(self):
        for name, field in (("fit_garbled_f_dco.fit", "f_dco_hz"), ("fit_missing_kdco.fit", "kdco_hz"),
                            ("fit_empty.fit", "corner"), ("fit_garbled_preload.fit", "preload")):
            with self.subTest(name=name):
                done = model(CASES / name)
                self.assertEqual(done.returncode, 1)
                self.assertIn(f"field {field}", done.stderr)
                self.assertEqual(done.stdout, "")
        done = model(CASES / "no_such.fit")
        self.assertEqual(done.returncode, 1)
        self.assertIn("can't read", done.stderr)

    def test_bad_arguments_fail(self):
        fit = CASES / "fit_nominal.fit"
        for args in ((), (fit, "--cycles"), (fit, "--cycles", "ten"), (fit, "--phase-step", "60"),
                     (fit, "--phase-step", "60", "--freq-step", "1000", "--step-at", "5.25"), (fit, "--fast"),
                     (fit, "--frac", "0"), (fit, "--frac", "64"), (fit, "--frac", "5.5"), (fit, "--frac"),
                     (fit, "--seed", "-1"), (fit, "--seed", "x")):
            with self.subTest(args=args):
                self.assertEqual(model(*args).returncode, 2)
        self.assertEqual(model(fit, "--phase-step", "60", "--step-at", "0").returncode, 1)

    def test_one_line_a_cycle(self):
        done = model(CASES / "fit_nominal.fit", "--cycles", "11")
        self.assertEqual(done.returncode, 0)
        lines = [l for l in done.stdout.split("\n") if l.strip() and not l.startswith("#")]
        self.assertEqual([int(l.split()[0]) for l in lines], list(range(11)))
        rate = model(CASES / "fit_nominal.fit", "--cycles", "1000", "--quiet", "--rate")
        self.assertEqual(rate.returncode, 0)
        self.assertRegex(rate.stdout, r"(?m)^rate = [0-9.e+]+$")

    def test_phase_lines_and_header(self):
        done = model(CASES / "fit_open_loop_pn.fit", "--cycles", "5", "--phase", "--seed", "2")
        self.assertEqual(done.returncode, 0)
        head = [l for l in done.stdout.split("\n") if l.startswith("#")]
        self.assertIn("noise: dco -100.00 dBc/Hz at 1 MHz, flicker corner 2e+05 Hz, seed 2", head[0])
        rows = [l.split() for l in done.stdout.split("\n") if l.strip() and not l.startswith("#")]
        self.assertEqual([int(r[0]) for r in rows], list(range(5)))
        self.assertTrue(all(abs(float(r[1]) - 32.0032) < 0.01 for r in rows))
        plain = model(CASES / "fit_nominal.fit", "--cycles", "2")
        self.assertIn("noise: none, seed 1", plain.stdout)


if __name__ == "__main__":
    unittest.main()
