"""The dco bench's measurements on signals with known answers, and on garbled ones that must fail."""
import math
import sys
import types
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch import dco  # noqa: E402
from hatch.common import BenchError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def sine(f, t_end, step=6.25e-12, phase=0.3, jitter=0.0):
    """Samples of sin(2 pi f t + phase) on a time axis with unequal steps when jitter > 0."""
    t, v, x, i = [], [], 0.0, 0
    while x <= t_end:
        t.append(x)
        v.append(math.sin(2 * math.pi * f * x + phase))
        i += 1
        x += step * (1 + jitter * math.sin(1.7 * i))
    return t, v


class Crossings(unittest.TestCase):
    def test_known_frequency(self):
        t, v = sine(3.2e9, 20e-9)
        self.assertAlmostEqual(dco.frequency_from_crossings(t, v) / 3.2e9, 1, delta=2e-5)

    def test_unequal_steps(self):
        t, v = sine(3.1e9, 20e-9, jitter=0.4)
        self.assertAlmostEqual(dco.frequency_from_crossings(t, v) / 3.1e9, 1, delta=1e-4)

    def test_rising_edges_only(self):
        # counting every crossing would read twice the frequency
        t, v = sine(3.2e9, 20e-9)
        f = dco.frequency_from_crossings(t, v)
        self.assertLess(abs(f / 3.2e9 - 1), 0.01)

    def test_settle_excluded(self):
        # 2 GHz for 8 ns, then 3.2 GHz: only the part after t_settle counts
        t, v = sine(3.2e9, 20e-9)
        v = [math.sin(2 * math.pi * 2e9 * x) if x < 8e-9 else y for x, y in zip(t, v)]
        self.assertAlmostEqual(dco.frequency_from_crossings(t, v, t_settle=8e-9) / 3.2e9, 1, delta=1e-4)

    def test_case_file(self):
        t, v = read_table(CASES / "dco_sine_3g2.txt")[:2]
        f = dco.frequency_from_crossings(t, v, t_settle=0.0, periods=5)
        self.assertAlmostEqual(f / 3.2e9, 1, delta=1e-4)

    def test_too_few_crossings(self):
        t, v = sine(3.2e9, 10e-9)
        with self.assertRaises(BenchError):
            dco.frequency_from_crossings(t, v)        # 30 periods after 8 ns need 17.7 ns

    def test_bench_reader(self):
        corner = types.SimpleNamespace(dir=CASES)
        with self.assertRaises(BenchError):
            dco._frequency(corner, "sine_garbled")     # dco_sine_garbled.txt
        with self.assertRaises(BenchError):
            dco._frequency(corner, "no_such_run")
        with self.assertRaises(BenchError):
            dco._frequency(corner, "sine_3g2")         # 2 ns: too few periods after 8 ns

    def test_garbled(self):
        t, v = sine(3.2e9, 20e-9)
        with self.assertRaises(BenchError):
            dco.frequency_from_crossings(t, v[:-1])
        with self.assertRaises(BenchError):
            dco.frequency_from_crossings(t, v[:100] + [float("nan")] + v[101:])
        with self.assertRaises(BenchError):
            dco.frequency_from_crossings(t[:100] + [t[98]] + t[101:], v)
        with self.assertRaises((BenchError, ValueError)):
            read_table(CASES / "dco_sine_garbled.txt")
        with self.assertRaises((BenchError, OSError)):
            read_table(CASES / "no_such_file.txt")


def ends(*bands):
    """{(cb, fc): Hz} from (f at fc = 0, f at fc = 255) pairs in GHz."""
    f = {}
    for cb, (f0, f1) in enumerate(bands):
        f[cb, 0], f[cb, dco.FINE_TOP] = f0 * 1e9, f1 * 1e9
    return f


class Overlap(unittest.TestCase):
    def test_known_overlap(self):
        # widths 20 and 40 MHz; band 1's top 5 MHz above band 0's bottom: 5/20 = 25 %
        got = dco.band_figures(ends((3.300, 3.280), (3.285, 3.245)))
        self.assertAlmostEqual(got["overlap"][0], 25.0, places=6)
        self.assertAlmostEqual(got["step"][0], 15e6, places=0)
        self.assertAlmostEqual(got["span"][0], 20 / 15, places=6)

    def test_worst_pair_both_orders(self):
        a = dco.band_figures(ends((3.300, 3.280), (3.290, 3.270), (3.275, 3.255)))
        b = dco.band_figures(ends((3.300, 3.280), (3.285, 3.265), (3.275, 3.255)))
        self.assertAlmostEqual(min(a["overlap"]), 25.0, places=6)     # second pair the worse
        self.assertAlmostEqual(a["overlap"][1], 25.0, places=6)
        self.assertAlmostEqual(min(b["overlap"]), 25.0, places=6)     # first pair the worse
        self.assertAlmostEqual(b["overlap"][0], 25.0, places=6)
        self.assertAlmostEqual(a["overlap"][0], 50.0, places=6)
        self.assertAlmostEqual(b["overlap"][1], 50.0, places=6)

    def test_gap_is_negative(self):
        got = dco.band_figures(ends((3.300, 3.280), (3.275, 3.255)))
        self.assertAlmostEqual(got["overlap"][0], -25.0, places=6)

    def test_garbled(self):
        with self.assertRaises(BenchError):           # fine code raises the frequency
            dco.band_figures(ends((3.280, 3.300), (3.285, 3.265)))
        with self.assertRaises(BenchError):           # band 1 above band 0
            dco.band_figures(ends((3.285, 3.265), (3.300, 3.280)))
        f = ends((3.300, 3.280), (3.285, 3.265))
        del f[1, dco.FINE_TOP]
        with self.assertRaises(BenchError):
            dco.band_figures(f)


class Pushing(unittest.TestCase):
    def test_sign_and_scale(self):
        self.assertAlmostEqual(dco.pushing(3.2e9 - 2.2e6, 3.2e9 + 2.2e6, 2.0), 1.1, places=9)
        self.assertAlmostEqual(dco.pushing(3.2e9 + 2.2e6, 3.2e9 - 2.2e6, 2.0), -1.1, places=9)
        self.assertAlmostEqual(dco.pushing(3.2e9, 3.2e9 + 1e6, 0.5), 1.0, places=9)

    def test_garbled(self):
        for args in ((3.2e9, 3.2e9, 0.0), (float("nan"), 3.2e9, 2.0), (0.0, 3.2e9, 2.0)):
            with self.assertRaises(BenchError):
                dco.pushing(*args)


class Noise(unittest.TestCase):
    def test_parse_and_split(self):
        vectors = dco.parse_noise((CASES / "dco_noise.txt").read_text())
        total, res, rest = dco.noise_split(vectors)
        self.assertAlmostEqual(total, 1.3e-9, delta=1e-15)
        self.assertAlmostEqual(res, 0.5e-9, delta=1e-15)          # rbody and rhead, not their parts
        self.assertAlmostEqual(rest, 1.2e-9, delta=1e-15)

    def test_garbled(self):
        text = (CASES / "dco_noise.txt").read_text()
        with self.assertRaises(BenchError):
            dco.parse_noise(text.replace("onoise_spectrum", "inoise_spectrum"))
        with self.assertRaises(BenchError):
            dco.parse_noise(text.replace("= 1.3000000000e-09", "= nan"))
        with self.assertRaises(BenchError):
            dco.parse_noise(text.replace("= 1.3000000000e-09", "= 1.3e-0x9"))
        with self.assertRaises(BenchError):
            dco.parse_noise("")
        with self.assertRaises(BenchError):           # no resistor of that name
            dco.noise_split(dco.parse_noise(text), prefix="onoise_r.xb.xnone.")
        with self.assertRaises(BenchError):           # a part above the total
            dco.noise_split(dco.parse_noise(text.replace("= 1.3000000000e-09", "= 4.0000000000e-10")))


class Fitting(unittest.TestCase):
    def setUp(self):
        # band 0: 3.30 to 3.27 GHz, band 1: 3.215 to 3.17 (mid 3.1925), band 2: 3.20 to 3.18 (mid 3.19)
        self.fit = dco.Fit({0: (3.30e9, 3.27e9), 1: (3.215e9, 3.17e9), 2: (3.20e9, 3.18e9)})

    def test_line_between_ends(self):
        self.assertAlmostEqual(self.fit.f(1, 0), 3.215e9, places=0)
        self.assertAlmostEqual(self.fit.f(1, 255), 3.17e9, places=0)
        self.assertAlmostEqual(self.fit.f(1, 51), 3.215e9 - 45e6 * 51 / 255, places=0)
        self.assertAlmostEqual(self.fit.kdco(1), 45e6 / 255, places=3)

    def test_band_and_steps(self):
        self.assertEqual(self.fit.band(3.2e9), 1)       # mid 3.1925 nearer than 3.19
        self.assertEqual(self.fit.band(3.185e9), 2)
        self.assertEqual(self.fit.band(3.29e9), 0)
        self.assertAlmostEqual(self.fit.kdco_hz, 45e6 / 255, places=3)
        self.assertAlmostEqual(self.fit.fine_step_hz, 45e6 / 255, places=3)
        other = dco.Fit({0: (3.30e9, 3.25e9), 1: (3.215e9, 3.17e9), 2: (3.20e9, 3.18e9)})
        self.assertAlmostEqual(other.fine_step_hz, 50e6 / 255, places=3)   # the largest, band 0

    def test_table(self):
        rows = self.fit.table()
        self.assertEqual(rows[0], "cb,fc,f_hz")
        self.assertEqual(len(rows), 7)
        self.assertEqual(rows[3], "1,0,3.215000e+09")

    def test_bow(self):
        # a band 3.215 to 3.17 GHz whose fc = 128 reads 500 kHz under the line
        u = 128 / 255
        line = 3.215e9 - 45e6 * u
        bow = dco.Fit.bow_from(3.215e9, 3.17e9, 128, line - 500e3)
        self.assertAlmostEqual(bow, -500e3 / (45e6 * u * (1 - u)), places=12)
        fit = dco.Fit({0: (3.30e9, 3.27e9), 1: (3.215e9, 3.17e9)}, bow)
        self.assertAlmostEqual(fit.f(1, 128), line - 500e3, places=0)
        self.assertAlmostEqual(fit.f(1, 0), 3.215e9, places=0)           # ends stay measured
        self.assertAlmostEqual(fit.f(1, 255), 3.17e9, places=0)
        # the same share in band 0 (30 MHz wide): 500 kHz x 30/45
        self.assertAlmostEqual(fit.f(0, 128) - (3.30e9 - 30e6 * u), -500e3 * 30 / 45, places=0)
        # local slope: steeper at fc = 0 than at 255 when the bank compresses (bow < 0)
        k = 45e6 / 255
        self.assertAlmostEqual(fit.slope(1, 0), -k * (1 - bow), places=3)
        self.assertAlmostEqual(fit.slope(1, 255), -k * (1 + bow), places=3)
        self.assertLess(fit.slope(1, 0), fit.slope(1, 255))
        # the slope is the derivative of f
        self.assertAlmostEqual((fit.f(1, 101) - fit.f(1, 99)) / 2, fit.slope(1, 100), delta=1.0)

    def test_bow_garbled(self):
        with self.assertRaises(BenchError):
            dco.Fit.bow_from(3.215e9, 3.17e9, 0, 3.2e9)
        with self.assertRaises(BenchError):
            dco.Fit.bow_from(3.17e9, 3.215e9, 128, 3.2e9)
        with self.assertRaises(BenchError):
            dco.Fit({0: (3.30e9, 3.27e9), 1: (3.215e9, 3.17e9)}, float("nan"))
        with self.assertRaises(BenchError):
            dco.Fit({0: (3.30e9, 3.27e9), 1: (3.215e9, 3.17e9)}, 0.7)

    def test_garbled(self):
        with self.assertRaises(BenchError):
            self.fit.f(3, 0)
        with self.assertRaises(BenchError):
            self.fit.f(1, 256)
        with self.assertRaises(BenchError):           # fine code raises the frequency
            dco.Fit({0: (3.30e9, 3.31e9), 1: (3.215e9, 3.17e9)})
        with self.assertRaises(BenchError):           # a band missing
            dco.Fit({0: (3.30e9, 3.27e9), 2: (3.215e9, 3.17e9)})


if __name__ == "__main__":
    unittest.main()


class CarryDnl(unittest.TestCase):
    U = 110e3

    def test_binary_bank_has_no_dnl(self):
        # binary weights: every carry steps by one unit, each weight is 2^k units
        dnl, worst, k, mono, w = dco.carry_dnl([self.U] * 8, [self.U] * 8)
        self.assertEqual(dnl, [0.0] * 8)
        self.assertEqual((worst, k, mono), (0.0, 0, True))
        self.assertEqual([round(x / self.U) for x in w], [1, 2, 4, 8, 16, 32, 64, 128])

    def test_a_bit_twice_its_weight(self):
        # bit 3 of 16 units for 8: its carry steps 16 - 7 = 9 units (DNL +8), every carry above it
        # 2^m - 23 - (2^m - 16) = -7 units (DNL -8, not monotonic); the lower order named on the tie
        u = self.U
        w = [u * (1 << k) for k in range(8)]
        w[3] = 16 * u
        steps = [w[k] - sum(w[:k]) for k in range(8)]
        dnl, worst, k, mono, weights = dco.carry_dnl(steps, [u] * 8)
        self.assertAlmostEqual(dnl[3], 8.0, places=9)
        self.assertAlmostEqual(dnl[5], -8.0, places=9)
        self.assertAlmostEqual(worst, 8.0, places=9)
        self.assertEqual(k, 3)
        self.assertFalse(mono)
        self.assertAlmostEqual(weights[3] / u, 16.0, places=9)

    def test_worst_in_both_orders(self):
        u = self.U
        steps = [u, 1.3 * u, u, 0.6 * u]
        _, worst, k, mono, _ = dco.carry_dnl(steps, [u] * 4)
        self.assertAlmostEqual(worst, 0.4, places=9)
        self.assertEqual(k, 3)
        self.assertTrue(mono)
        _, worst, k, _, _ = dco.carry_dnl(list(reversed(steps)), [u] * 4)
        self.assertAlmostEqual(worst, 0.4, places=9)
        self.assertEqual(k, 0)

    def test_local_mean_step(self):
        # a compressed bank: the same step is +10 % against a local mean of 100 kHz, -8.3 % at 120
        dnl, _, _, _, _ = dco.carry_dnl([110e3, 110e3], [100e3, 120e3])
        self.assertAlmostEqual(dnl[0], 0.1, places=9)
        self.assertAlmostEqual(dnl[1], 110 / 120 - 1, places=9)

    def test_a_step_of_the_wrong_sign_is_not_monotonic(self):
        _, worst, k, mono, _ = dco.carry_dnl([self.U, -self.U], [self.U] * 2)
        self.assertFalse(mono)
        self.assertAlmostEqual(worst, 2.0, places=9)
        self.assertEqual(k, 1)

    def test_garbled_fails(self):
        for steps, means in (([], []), ([1.0], [1.0, 1.0]), ([float("nan")], [1.0]), ([1.0], [0.0]),
                             ([1.0], [-1.0]), ([1.0], [float("inf")])):
            with self.subTest(steps=steps, means=means):
                with self.assertRaises(BenchError):
                    dco.carry_dnl(steps, means)
