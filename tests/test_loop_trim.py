"""Tests of the loop benches' offset trim (benches/hatch/loop_measure.py): the dither's and the
modulator's sequences against the RTL (Verilator), OFFS as the logic's trim rounds it, the lock
point, and garbled inputs that must fail. Needs verilator for the sequences; fails without it.
Run: python3 -m unittest tests/test_loop_trim.py"""
import re
import subprocess
import sys
import tempfile
import unittest
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch.common import BenchError  # noqa: E402
from hatch import loop_measure as m  # noqa: E402

PAIRS = [(d, c) for d in range(4) for c in range(4)]
EVEN = {k: Fraction(1, 16) for k in PAIRS}


def table(f):
    return {(d, c): f(d, c) for d, c in PAIRS}


def rtl_sequences(cycles):
    """dth_gen's and cfg_dsm's outputs, one a cycle from reset (tests/rtl/tb_trim_seq.sv)."""
    with tempfile.TemporaryDirectory() as tmp:
        subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                        "--top-module", "tb_trim_seq", "--Mdir", tmp, str(ROOT / "rtl/dth_gen.sv"),
                        str(ROOT / "rtl/cfg_dsm.sv"), str(ROOT / "tests/rtl/tb_trim_seq.sv")],
                       check=True, capture_output=True)
        out = subprocess.run([str(Path(tmp) / "Vtb_trim_seq")], check=True, capture_output=True, text=True).stdout
    dth = [int(x) for x in re.findall(r"^dth \d+ (\d)$", out, re.M)]
    cfg = [int(x) for x in re.findall(r"^cfg \d+ (\d)$", out, re.M)]
    if len(dth) < cycles or len(cfg) < cycles:
        raise AssertionError(f"the RTL printed {len(dth)} dither steps and {len(cfg)} configurations")
    return dth[:cycles], cfg[:cycles]


class Sequences(unittest.TestCase):
    def test_against_the_rtl(self):
        dth, cfg = rtl_sequences(200)
        self.assertEqual(m.dither_steps(200), dth)
        self.assertEqual(m.dsm_configs(200), cfg)
        self.assertEqual(len(set(dth)), 4)          # not a sequence stuck in reset

    def test_shares(self):
        shares = m.trim_shares()
        self.assertEqual(sum(shares.values()), 1)
        dither = [sum(shares[(d, c)] for c in range(4)) for d in range(4)]
        config = [sum(shares[(d, c)] for d in range(4)) for c in range(4)]
        for s in dither:
            self.assertAlmostEqual(float(s), 0.25, delta=1e-4)
        # the modulator's mean is 1.5, mostly 1 and 2
        self.assertAlmostEqual(float(sum(c * s for c, s in enumerate(config))), 1.5, delta=1e-3)
        self.assertTrue(0.4 < config[1] < 0.5 and 0.4 < config[2] < 0.5 and config[0] < 0.1 and config[3] < 0.1)

    def test_too_few_cycles_fail(self):
        for bad in (0, 255, 1000.0, None):
            with self.assertRaises(BenchError):
                m.trim_shares(bad)


class Offs(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(m.offs_trim(table(lambda d, c: -5), EVEN), -20)
        self.assertEqual(m.offs_trim(table(lambda d, c: 5), EVEN), 20)
        # e_q = 4 code + 2 + dth at code -2: mean -4.5 LSB/4, OFFS -18 LSB/16
        self.assertEqual(m.offs_trim(table(lambda d, c: -6 + d), EVEN), -18)
        # the tt run's cal_zero reading: -2, -1, -4, -3 at the dither's steps
        self.assertEqual(m.offs_trim(table(lambda d, c: (-2, -1, -4, -3)[d]), EVEN), -10)

    def test_rounding_half_up_as_the_rtl(self):
        # 256 conversions: OFFS = (sum + 32) / 64, floored
        for e0, e1 in ((-3, -2), (1, 2), (-1, 0), (-7, 4)):
            e = table(lambda d, c: e0 if (d, c) in ((0, 0), (1, 1)) else e1)
            counts = {k: (8 if k in ((0, 0), (1, 1)) else 16) for k in PAIRS}
            counts[(2, 2)] = 32
            total = sum(counts.values())
            self.assertEqual(total, 256)
            shares = {k: Fraction(n, total) for k, n in counts.items()}
            s = sum(counts[k] * e[k] for k in PAIRS)
            self.assertEqual(m.offs_trim(e, shares), (s + 32) // 64, (e0, e1))
        # exactly half an LSB/16 rounds up at both signs
        two = ((0, 0), (1, 0))
        self.assertEqual(m.mean_e16(table(lambda d, c: -1 if (d, c) in two else 0), EVEN), Fraction(-1, 2))
        self.assertEqual(m.offs_trim(table(lambda d, c: -1 if (d, c) in two else 0), EVEN), 0)
        self.assertEqual(m.offs_trim(table(lambda d, c: 1 if (d, c) in two else 0), EVEN), 1)
        self.assertEqual(m.offs_trim(table(lambda d, c: -2 if (d, c) in two else -1), EVEN), -4)

    def test_shares_weigh_the_configurations(self):
        # a configuration that reads one code lower counts by its share, not as one in four
        e = table(lambda d, c: -8 if c == 0 else -4)
        shares = m.trim_shares()
        self.assertEqual(m.offs_trim(e, EVEN), -20)
        self.assertEqual(m.offs_trim(e, shares), -17)
        self.assertEqual(m.offs_trim(table(lambda d, c: -8 if c == 1 else -4), shares), -23)

    def test_clipped_to_eight_bits(self):
        self.assertEqual(m.offs_trim(table(lambda d, c: 65), EVEN), 127)
        self.assertEqual(m.offs_trim(table(lambda d, c: -62), EVEN), -128)

    def test_garbled_fail(self):
        good = table(lambda d, c: -5)
        bad_tables = [dict(list(good.items())[:15]), dict(good, **{}) | {(4, 0): -5}, good | {(0, 0): -5.0},
                      good | {(1, 2): 66}, good | {(1, 2): -63}, good | {(0, 0): True}, [(-5,)] * 16]
        for bad in bad_tables:
            with self.assertRaises(BenchError):
                m.offs_trim(bad, EVEN)
        for shares in (dict(EVEN, **{}) | {(0, 0): Fraction(1, 8)}, dict(list(EVEN.items())[:15]),
                       EVEN | {(0, 0): Fraction(-1, 16), (0, 1): Fraction(3, 16)}, EVEN | {(0, 0): float("nan")}):
            with self.assertRaises(BenchError):
                m.offs_trim(good, shares)


class LockPoint(unittest.TestCase):
    def test_known_answers_and_sign(self):
        x0 = {d: 0.0 for d in range(4)}
        # real conversions read 8 LSB/16 above OFFS at x = 0: the lock point is half an LSB early
        self.assertAlmostEqual(m.lock_point(x0, table(lambda d, c: -3), -20, EVEN, 15.0), -7.5, places=9)
        self.assertAlmostEqual(m.lock_point(x0, table(lambda d, c: -7), -20, EVEN, 15.0), 7.5, places=9)
        self.assertAlmostEqual(m.lock_point(x0, table(lambda d, c: -5), -20, EVEN, 15.0), 0.0, places=9)
        # the inputs' mean by the dither's shares: 2 ps and 6 ps at unequal shares, both orders
        x = {0: 2.0, 1: 2.0, 2: 6.0, 3: 6.0}
        shares = {k: (Fraction(3, 32) if k[0] < 2 else Fraction(1, 32)) for k in PAIRS}
        self.assertAlmostEqual(m.lock_point(x, table(lambda d, c: -5), -20, shares, 15.0), 3.0, places=9)
        back = {0: 6.0, 1: 6.0, 2: 2.0, 3: 2.0}
        self.assertAlmostEqual(m.lock_point(back, table(lambda d, c: -5), -20, shares, 15.0), 5.0, places=9)
        # the tt run's: real -2, -1, 0, -3 at +0.10 ps, OFFS -10, LSB 15.017 ps
        got = m.lock_point({d: 0.10 for d in range(4)}, table(lambda d, c: (-2, -1, 0, -3)[d]), -10, EVEN, 15.017)
        self.assertAlmostEqual(got, 0.10 - 4 * 15.017 / 16, places=9)

    def test_lsb_scales(self):
        a = m.lock_point({d: 0.0 for d in range(4)}, table(lambda d, c: -3), -20, EVEN, 15.0)
        b = m.lock_point({d: 0.0 for d in range(4)}, table(lambda d, c: -3), -20, EVEN, 30.0)
        self.assertAlmostEqual(b, 2 * a, places=9)

    def test_garbled_fail(self):
        e, x = table(lambda d, c: -5), {d: 0.0 for d in range(4)}
        for args in (({0: 0.0, 1: 0.0, 2: 0.0}, e, -20, EVEN, 15.0), (x | {2: float("nan")}, e, -20, EVEN, 15.0),
                     (x, e, -20, EVEN, 0.0), (x, e, -20, EVEN, float("inf")), (x, e, 200, EVEN, 15.0),
                     (x, e, -20.0, EVEN, 15.0), (x, dict(list(e.items())[:12]), -20, EVEN, 15.0)):
            with self.assertRaises(BenchError):
                m.lock_point(*args)


class RunLockPoint(unittest.TestCase):
    def test_known_answers_and_sign(self):
        # an ideal TDC (e_q LSB/4 = x, mid-bin) with OFFS -10 locks at -10 LSB/16
        x = {k: v for k, v in enumerate((-30.0, -15.0, 0.0, 15.0, 30.0))}
        e = {k: round(v / 3.75) for k, v in x.items()}
        self.assertAlmostEqual(m.run_lock_point(x, e, -10, 15.0), -10 * 15.0 / 16, places=9)
        self.assertAlmostEqual(m.run_lock_point(x, e, 10, 15.0), 10 * 15.0 / 16, places=9)
        # a TDC that reads 12 ps low locks 12 ps later
        low = {k: round((v - 11.25) / 3.75) for k, v in x.items()}
        self.assertAlmostEqual(m.run_lock_point(x, low, 0, 15.0), 11.25, places=9)
        # unequal conversions in both orders give the same mean
        a = m.run_lock_point({0: 1.0, 1: 9.0}, {0: 0, 1: 4}, 0, 15.0)
        b = m.run_lock_point({0: 9.0, 1: 1.0}, {0: 4, 1: 0}, 0, 15.0)
        self.assertAlmostEqual(a, b, places=12)
        self.assertAlmostEqual(a, (1.0 + 9.0 - 15.0) / 2, places=12)

    def test_garbled_fail(self):
        for args in (({}, {}, 0, 15.0), ({0: 1.0}, {1: 0}, 0, 15.0), ({0: float("nan")}, {0: 0}, 0, 15.0),
                     ({0: 1.0}, {0: 0.5}, 0, 15.0), ({0: 1.0}, {0: 70}, 0, 15.0), ({0: 1.0}, {0: 0}, 0, 0.0),
                     ({0: 1.0}, {0: 0}, 300, 15.0)):
            with self.assertRaises(BenchError):
                m.run_lock_point(*args)


class IntendedWithOffs(unittest.TestCase):
    def test_offs_is_taken_off_the_error(self):
        e0 = {-4: 0, -3: 0, -2: 0, -1: 0, 0: 0, 1: 0}
        e1 = {k: 1 for k in e0}
        # e_c = 4 e_q - OFFS: e_q = 0 with OFFS -4 is e_q = 1 with OFFS 0
        a = m.intended_codes(e0, 9446, 25600, 3, 5, 2, offs=-4)
        b = m.intended_codes(e1, 9446, 25600, 3, 5, 2)
        self.assertEqual(a, b)
        self.assertNotEqual(a, m.intended_codes(e0, 9446, 25600, 3, 5, 2, offs=4))
        self.assertLess(a[4], m.intended_codes(e0, 9446, 25600, 3, 5, 2)[4])   # FB late: the fine code falls (the DCO faster)
        with self.assertRaises(BenchError):
            m.intended_codes(e0, 9446, 25600, 3, 5, 2, offs=128)


if __name__ == "__main__":
    unittest.main()
