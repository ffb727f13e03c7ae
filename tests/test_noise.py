"""Tests of benches/hatch/noise.py: spectrum scaling, integrated jitter, the DCO's folded noise,
spur levels, the worst spur, the model's DCO noise end to end, and failures.
Run: python3 -m unittest tests/test_noise.py (the end-to-end case needs make model)."""
import math
import random
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from benches.hatch import noise  # noqa: E402

FS = 100e6
N = 32


def run_from_clock_phase(theta, n=N, fs=FS):
    """A PhaseRun whose sampling-clock phase (rad) at the rises is theta (its last sample closes the run)."""
    cycles = [n + (b - a) * noise.CLOCK_DIVIDE / (2 * math.pi) for a, b in zip(theta, theta[1:])]
    return noise.PhaseRun(fs, cycles)


def white_fm_run(l1_dbc, count, seed, n=N, fs=FS):
    """DCO cycles a REF period of a free-running DCO with white FM of L(1 MHz) = l1_dbc."""
    sigma = math.sqrt(10 ** (l1_dbc / 10) * 1e12 / fs)
    rng = random.Random(seed)
    return noise.PhaseRun(fs, [n + sigma * rng.gauss(0, 1) for _ in range(count)])


NO_DCO = {"dco_pn_1mhz_dbc": "-400"}


class Spectrum(unittest.TestCase):
    def test_white_phase_integrates_to_its_variance(self):
        sigma = 0.01
        rng = random.Random(11)
        x = [sigma * rng.gauss(0, 1) for _ in range(2 ** 16)]
        freqs, psd = noise.welch(x, FS, 2 ** 12)
        total = noise.integrate(freqs, psd, 0, FS / 2)
        self.assertAlmostEqual(total / sigma ** 2, 1, delta=0.03)
        # flat at sigma^2 / (fs / 2): the mean over the inner bins
        inner = psd[10:-10]
        self.assertAlmostEqual(sum(inner) / len(inner) / (sigma ** 2 / (FS / 2)), 1, delta=0.03)
        half = noise.integrate(freqs, psd, FS / 4, FS / 2)
        self.assertAlmostEqual(half / total, 0.5, delta=0.03)

    def test_white_phase_gives_its_jitter(self):
        # 0.01 rad rms white at the sampling clock (N = 32: 1.6 GHz): over 10 kHz..50 MHz,
        # (1 - 2e-4) of it, 0.99990 ps... = 0.01 / (2 pi 1.6e9) s
        sigma = 0.01
        rng = random.Random(12)
        theta = [sigma * rng.gauss(0, 1) for _ in range(2 ** 17 + 1)]
        j = noise.jitter(run_from_clock_phase(theta), NO_DCO)
        want = sigma * math.sqrt(1 - 10e3 / 50e6) / (2 * math.pi * 1.6e9) * 1e12
        self.assertAlmostEqual(j["jitter_ps"] / want, 1, delta=0.02)
        self.assertAlmostEqual(j["f_clk_hz"] / 1.6e9, 1, delta=1e-8)
        # twice the noise, twice the jitter
        j2 = noise.jitter(run_from_clock_phase([2 * v for v in theta]), NO_DCO)
        self.assertAlmostEqual(j2["jitter_ps"] / j["jitter_ps"], 2, delta=1e-6)

    def test_white_fm_gives_its_phase_noise_and_jitter(self):
        # a free-running DCO at -100 dBc/Hz (1 MHz): at the clock -106.02 dBc/Hz at 1 MHz, 1/f^2
        run = white_fm_run(-100, 2 ** 17, 13)
        freqs, pn = noise.phase_noise_dbc(run, 2 ** 12)
        for f in (1e6, 4e6):
            near = [10 ** (p / 10) for fr, p in zip(freqs, pn) if 0.8 * f <= fr <= 1.25 * f]
            # mean of (f/1MHz)^2 L over the bins, against -106.02 dBc/Hz
            lvl = [10 ** (p / 10) * (fr / 1e6) ** 2 for fr, p in zip(freqs, pn) if 0.8 * f <= fr <= 1.25 * f]
            self.assertTrue(near)
            self.assertAlmostEqual(10 * math.log10(sum(lvl) / len(lvl)), -106.02, delta=0.5, msg=f"at {f} Hz")
        # the folded part: over 10..50 MHz it is a fifth of the band's own, so it must go
        fit = {"dco_pn_1mhz_dbc": "-100"}
        j = noise.jitter(run, fit, f_lo=10e6, f_hi=50e6, nperseg=2 ** 12)
        want = math.sqrt(noise.dco_band(fit, 10e6, 50e6)) / (2 * math.pi * 1.6e9) * 1e12
        self.assertAlmostEqual(j["jitter_ps"] / want, 1, delta=0.03)
        self.assertGreater(j["model_ps"] / want, 1.08)
        # the whole band, 10 kHz to 50 MHz, against the continuous DCO's
        j = noise.jitter(run, fit)
        want = math.sqrt(noise.dco_band(fit, 10e3, 50e6)) / (2 * math.pi * 1.6e9) * 1e12
        self.assertAlmostEqual(j["jitter_ps"] / want, 1, delta=0.15)

    def test_dco_band_closed_form(self):
        # 2 L1 (1 MHz)^2 (1/a - 1/b) / 4, and the flicker term f_c / 2 (1/a^2 - 1/b^2) beside it
        fit = {"dco_pn_1mhz_dbc": "-110", "dco_flicker_corner_hz": "1e6"}
        got = noise.dco_band(fit, 1e6, 2e6)
        want = 2 * 1e-11 * 1e12 * ((1 / 1e6 - 1 / 2e6) + 1e6 / 2 * (1 / 1e12 - 1 / 4e12)) / 4
        self.assertAlmostEqual(got / want, 1, delta=1e-12)
        self.assertAlmostEqual(noise.dco_band({"dco_pn_1mhz_dbc": "-110"}, 1e6, 2e6) / 2.5e-6, 1, delta=1e-12)


class Spurs(unittest.TestCase):
    @staticmethod
    def tones(parts, count=2 ** 16):
        # sum of A sin(2 pi m f_ref / 64 k) for (m, A); count + 1 samples, count a multiple of 64
        return [sum(a * math.sin(2 * math.pi * m * k / 64 + 0.3 * m) for m, a in parts) for k in range(count + 1)]

    def test_tone_gives_20log_a_over_2(self):
        for a in (0.01, 0.02, 1e-3):
            with self.subTest(a=a):
                run = run_from_clock_phase(self.tones([(3, a)]))
                self.assertAlmostEqual(noise.spur_dbc(run, 2 ** 12), 20 * math.log10(a / 2), delta=0.05)
        got = dict(noise.spurs(run_from_clock_phase(self.tones([(3, 0.01)])), 2 ** 12))
        self.assertAlmostEqual(got[3 * FS / 64], -46.02, delta=0.05)

    def test_worst_of_two_in_both_orders(self):
        for big, small in ((5, 21), (21, 5)):
            with self.subTest(big=big):
                run = run_from_clock_phase(self.tones([(big, 0.01), (small, 0.004)]))
                spurs = dict(noise.spurs(run, 2 ** 12))
                self.assertAlmostEqual(spurs[big * FS / 64], -46.02, delta=0.05)
                self.assertAlmostEqual(spurs[small * FS / 64], 20 * math.log10(0.002), delta=0.05)
                self.assertAlmostEqual(noise.spur_dbc(run, 2 ** 12), -46.02, delta=0.05)

    def test_dco_cycles_phase_is_at_the_clock(self):
        # a tone of A rad in the DCO's phase is A / 2 at the sampling clock: 6.02 dB lower
        dco = self.tones([(7, 0.02)])
        run = noise.PhaseRun(FS, [N + (b - a) / (2 * math.pi) for a, b in zip(dco, dco[1:])])
        self.assertAlmostEqual(noise.spur_dbc(run, 2 ** 12), 20 * math.log10(0.01 / 2), delta=0.05)

    def test_segments_off_the_grid_fail(self):
        run = run_from_clock_phase(self.tones([(3, 0.01)], 2 ** 12))
        with self.assertRaises(noise.NoiseError):
            noise.spurs(run, 96 * 8)
        with self.assertRaises(noise.NoiseError):
            noise.spur_dbc(run, 2 ** 13)       # fewer samples than a segment


class ModelSpurs(unittest.TestCase):
    def test_the_canceller_keeps_the_spurs_down(self):
        # the nominal fit at k = 3 and 45: under -55 dBc with the canceller (-61.5 dBc when
        # measured); with canc_en cleared in cycle 0 (CTRL 0x877) the ripple reaches the DCO
        got = noise.spur_row(CASES / "fit_nominal.fit", ks=(3, 45))
        self.assertLess(got["spur_dbc"], -55)
        off = noise.spur_row(CASES / "fit_nominal.fit", ks=(3,), extra=("--write", "0:0x00:0x877"))
        self.assertGreater(off["spur_dbc"], -40)


class WorstSpur(unittest.TestCase):
    def test_worst_over_k_in_both_orders(self):
        a = [(1.5625e6, -52.0), (3.125e6, -61.0)]
        b = [(4.6875e6, -47.5), (1.5625e6, -70.0)]
        self.assertEqual(noise.worst_spur({3: a, 9: b}), (9, -47.5, 4.6875e6))
        self.assertEqual(noise.worst_spur({9: b, 3: a}), (9, -47.5, 4.6875e6))
        self.assertEqual(noise.worst_spur({3: b, 9: a}), (3, -47.5, 4.6875e6))

    def test_empty_or_garbled_fails(self):
        for bad in ({}, {5: []}, {5: [(1.5625e6, float("nan"))]}, {5: [(1.5625e6, None)]}):
            with self.subTest(bad=bad):
                with self.assertRaises(noise.NoiseError):
                    noise.worst_spur(bad)


class ModelRun(unittest.TestCase):
    def test_model_dco_noise_end_to_end(self):
        # the model's free-running DCO, -100 dBc/Hz at 1 MHz, corner 200 kHz: at the clock
        # L(f) = -106.02 + 20 log10(1 MHz / f) + 10 log10(1 + 200 kHz / f)
        # (within 1 dB over bins from 0.8 f to 1.25 f: a 2^18-cycle run's spread is about +-0.6 dB;
        # twice the white level is 3 dB off, twice the corner 2.7 dB at 30 kHz)
        run = noise.run_phase(CASES / "fit_open_loop_pn.fit", 2 ** 18, seed=5)
        self.assertIn("dco -100.00 dBc/Hz at 1 MHz, flicker corner 2e+05 Hz", run.header)
        freqs, pn = noise.phase_noise_dbc(run, 2 ** 15)
        for f in (30e3, 200e3, 2e6):
            lvl = [10 ** (p / 10) / ((1e6 / fr) ** 2 * (1 + 200e3 / fr))
                   for fr, p in zip(freqs, pn) if 0.8 * f <= fr <= 1.25 * f]
            self.assertAlmostEqual(10 * math.log10(sum(lvl) / len(lvl)), -106.02, delta=1.0, msg=f"at {f} Hz")


class DcoFields(unittest.TestCase):
    def test_from_the_timing_rates(self):
        # -112 dBc/Hz at 1 MHz from 3.2 GHz: a = 2 L1 (1 MHz)^2 / f0^2; b = 20 a at 10 kHz: corner 200 kHz
        a = 2 * 10 ** -11.2 * 1e12 / 3.2e9 ** 2
        got = noise.dco_noise_fields(3.2e9, a, 20 * a, 10e3)
        self.assertAlmostEqual(got["dco_pn_1mhz_dbc"], -112.0, delta=1e-9)
        self.assertAlmostEqual(got["dco_flicker_corner_hz"], 200e3, delta=1e-6)
        self.assertAlmostEqual(noise.dco_noise_fields(3.2e9, 2 * a)["dco_pn_1mhz_dbc"], -108.99, delta=0.01)
        self.assertNotIn("dco_flicker_corner_hz", noise.dco_noise_fields(3.2e9, a))
        for bad in ((0, a), (3.2e9, -a), (3.2e9, float("nan"))):
            with self.assertRaises(noise.NoiseError):
                noise.dco_noise_fields(*bad)
        with self.assertRaises(noise.NoiseError):
            noise.dco_noise_fields(3.2e9, a, a)               # a flicker rate without its frequency


class BySource(unittest.TestCase):
    def test_fit_with_keeps_only_the_named_noise_fields(self):
        text = noise.fit_with(CASES / "fit_nominal_noise.fit", ("ref_jitter_fs",))
        names = [l.split("=")[0].strip() for l in text.split("\n") if "=" in l.split("#")[0]]
        self.assertIn("ref_jitter_fs", names)
        for gone in ("dco_pn_1mhz_dbc", "dco_flicker_corner_hz", "tdc_noise_ps", "div_jitter_fs", "clk_jitter_fs"):
            self.assertNotIn(gone, names)
        self.assertIn("preload", names)
        with self.assertRaises(noise.NoiseError):
            noise.fit_with(CASES / "no_such.fit", ())

    def test_each_source_alone_and_all(self):
        got = noise.jitter_by_source(CASES / "fit_nominal_noise.fit", cycles=2 ** 15)
        self.assertEqual(sorted(got), ["all", "clk", "dco", "div", "quantisation", "ref", "tdc"])
        # the comparators' noise and all sources stand out of a short run's spread; the DCO's, which
        # the 1.6 MHz loop suppresses more than the 1.2 MHz one did, adds ~5 %; ref and div a few
        for name in ("tdc", "all"):
            self.assertGreater(got[name], 1.1 * got["quantisation"], name)
        self.assertGreater(got["dco"], 1.03 * got["quantisation"])
        self.assertGreater(got["all"], got["dco"])


class Failures(unittest.TestCase):
    def test_garbled_output_fails(self):
        for name in ("phase_garbled.txt", "phase_no_header.txt", "phase_gap.txt", "phase_nan.txt"):
            with self.subTest(name=name):
                with self.assertRaises(noise.NoiseError):
                    noise.read_phase((CASES / name).read_text())
        with self.assertRaises(noise.NoiseError):
            noise.read_phase("")

    def test_missing_fit_fields_fail(self):
        run = white_fm_run(-100, 2 ** 15, 3)
        with self.assertRaises(noise.NoiseError):
            noise.jitter(run, {})                                  # no DCO level
        with self.assertRaises(noise.NoiseError):
            noise.jitter(run, {"dco_pn_1mhz_dbc": "-100x"})
        with self.assertRaises(noise.NoiseError):
            noise.jitter_row(CASES / "fit_open_loop_pn.fit")       # no ref, tdc, div noise fields
        with self.assertRaises(noise.NoiseError):
            noise.read_fit(CASES / "no_such.fit")

    def test_fit_dco_noise_not_the_runs_fails(self):
        # a run with less noise in the band than the fit's DCO folds into it can't be from that fit
        run = white_fm_run(-130, 2 ** 15, 3)
        with self.assertRaises(noise.NoiseError):
            noise.jitter(run, {"dco_pn_1mhz_dbc": "-80"}, f_lo=10e6)

    def test_a_run_out_of_lock_fails(self):
        noise.check_locked(noise.PhaseRun(FS, [32.0, 32.000002, 31.999998]), 32, "case")
        with self.assertRaises(noise.NoiseError):
            noise.check_locked(noise.PhaseRun(FS, [32.0, 32.0001, 32.0]), 32, "case")
        with self.assertRaises(noise.NoiseError):
            noise.check_locked(noise.PhaseRun(FS, [31.0, 31.0]), 31 + 1 / 64, "case")

    def test_spur_row_needs_the_randomisation_on(self):
        self.assertEqual(noise.preload_ctrl(noise.read_fit(CASES / "fit_nominal.fit")), 0x57)
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "plain.fit"                   # CTRL 0x53: the dither off
            path.write_text((CASES / "fit_nominal.fit").read_text().replace("0x00:0x0057", "0x00:0x0053"))
            with self.assertRaisesRegex(noise.NoiseError, "dither"):
                noise.spur_row(path, ks=[1])
        with self.assertRaises(noise.NoiseError):
            noise.preload_ctrl({"preload": "0x01:13"})
        with self.assertRaises(noise.NoiseError):
            noise.preload_ctrl({"preload": "0x00-13"})

    def test_bad_runs_fail(self):
        with self.assertRaises(noise.NoiseError):
            noise.PhaseRun(FS, [32.0])
        with self.assertRaises(noise.NoiseError):
            noise.PhaseRun(FS, [32.0, float("inf")])
        with self.assertRaises(noise.NoiseError):
            noise.PhaseRun(0, [32.0, 32.0])
        with self.assertRaises(noise.NoiseError):
            noise.welch([0.0] * 100, FS, 100)                      # not a power of 2


if __name__ == "__main__":
    unittest.main()
