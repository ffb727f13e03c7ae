"""Tests of the pll bench's noise-source measurements (benches/hatch/tdcnoise.py) and of the model's
inputs they feed (t_dth_ps's four delays, tdc_noise_ps, div_jitter_fs, clk_jitter_fs).
Run: python3 -m unittest tests/test_tdcnoise.py"""
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "build" / "hatch_model"
sys.path.insert(0, str(ROOT / "benches"))
from hatch import noise, pllrows, tdcnoise as tn  # noqa: E402
from hatch.common import BenchError  # noqa: E402

SLOW0 = [237.0 + 75.0 * k for k in range(12)]       # ps after the start edge, tauS 75 ps
FAST0 = [237.0 + 60.0 * k for k in range(12)]       # ps after the stop edge, tauF 60 ps


def decks(delays, fast_shift=(0.0, 0.0, 0.0, 0.0)):
    """Tap times of four decks whose start edge comes `delays[dth]` ps late and whose fast line moves by fast_shift."""
    return ([[t + d for t in SLOW0] for d in delays], [[t + f for t in FAST0] for f in fast_shift])


class Dither(unittest.TestCase):
    def test_known_delays(self):
        slow, fast = decks((0.0, 3.75, 7.5, 11.25))
        got, spread = tn.dither_delays(slow, fast)
        for a, b in zip(got, (0.0, 3.75, 7.5, 11.25)):
            self.assertAlmostEqual(a, b, places=9)
        self.assertLess(max(spread), 1e-9)

    def test_fast_line_moving_with_dth_counts_against_the_delay(self):
        # the comparators see ts - tf: a fast line 1 ps later at dth = 2 takes 1 ps off its delay (sign catch)
        slow, fast = decks((0.0, 4.0, 8.0, 12.0), (0.0, 0.0, 1.0, 0.0))
        got, _ = tn.dither_delays(slow, fast)
        self.assertAlmostEqual(got[2], 7.0, places=9)
        self.assertAlmostEqual(got[3], 12.0, places=9)

    def test_half_and_double_steps_are_told_apart(self):
        for scale in (0.5, 2.0):
            slow, fast = decks(tuple(scale * d for d in (0.0, 3.75, 7.5, 11.25)))
            got, _ = tn.dither_delays(slow, fast)
            self.assertAlmostEqual(got[1], 3.75 * scale, places=9)

    def test_delays_that_do_not_rise_fail(self):
        for delays in ((0.0, 7.5, 3.75, 11.25), (0.0, -3.75, -7.5, -11.25), (0.0, 0.0, 7.5, 11.25)):
            with self.subTest(delays=delays):
                with self.assertRaises(BenchError):
                    tn.dither_delays(*decks(delays))

    def test_spread_beyond_one_delay_fails(self):
        slow, fast = decks((0.0, 3.75, 7.5, 11.25))
        slow[3][11] += 6.0
        with self.assertRaises(BenchError):
            tn.dither_delays(slow, fast)

    def test_garbled_taps_fail(self):
        slow, fast = decks((0.0, 3.75, 7.5, 11.25))
        for bad in (slow[:3], [slow[0], slow[1], slow[2], slow[3][:11]],
                    [slow[0], slow[1], [float("nan")] * 12, slow[3]], [slow[0], slow[1], ["x"] * 12, slow[3]], "taps"):
            with self.subTest(bad=str(bad)[:40]):
                with self.assertRaises(BenchError):
                    tn.dither_delays(bad, fast)

    def test_lsb_of_the_taps(self):
        self.assertAlmostEqual(tn.tdc_lsb(SLOW0, FAST0), 15.0, places=9)


class Comparator(unittest.TestCase):
    def flat(self, level, f0=1e3, f1=1e11, n=401):
        freqs = [f0 * (f1 / f0) ** (k / (n - 1)) for k in range(n)]
        return freqs, [level] * n

    def test_bandwidth_of_an_integration(self):
        self.assertAlmostEqual(tn.noise_bandwidth(50e-12), 10e9, delta=1)
        for bad in (0.0, -1e-12, float("inf"), "50p", True):
            with self.assertRaises(BenchError):
                tn.noise_bandwidth(bad)

    def test_flat_density_integrates_to_its_band(self):
        freqs, dens = self.flat(1e-7)
        self.assertAlmostEqual(tn.integrated_rms(freqs, dens, 1e10) / (1e-7 * math.sqrt(1e10 - 1e3)), 1.0, places=6)
        # a density twice as high gives twice the rms; a band four times as wide, twice
        self.assertAlmostEqual(tn.integrated_rms(freqs, [2e-7] * len(dens), 1e10) /
                               tn.integrated_rms(freqs, dens, 1e10), 2.0, places=9)
        self.assertAlmostEqual(tn.integrated_rms(freqs, dens, 4e10) / tn.integrated_rms(freqs, dens, 1e10), 2.0, places=4)

    def test_known_time_noise(self):
        # 1e-7 V/rtHz to B = 1 / (2 50 ps) = 10 GHz: 10 mV; over 10 V/ns: 1 ps
        freqs, dens = self.flat(1e-7)
        sigma_t, sigma_v, band = tn.comparator_sigma(freqs, dens, 50e-12, 10e9)
        self.assertAlmostEqual(band, 1e10, delta=1)
        self.assertAlmostEqual(sigma_v, 1e-2, delta=1e-7)
        self.assertAlmostEqual(sigma_t, 1e-12, delta=1e-17)
        for bad in (-10e9, 0.0, float("nan")):
            with self.assertRaises(BenchError):
                tn.comparator_sigma(freqs, dens, 50e-12, bad)

    def test_garbled_spectrum_fails(self):
        freqs, dens = self.flat(1e-7)
        for f, d, hi in ((freqs, dens, 1e12), (freqs[:1], dens[:1], 1e4), (freqs, dens[:-1], 1e9),
                         (freqs[::-1], dens, 1e9), (freqs, [-1e-7] + dens[1:], 1e9), (freqs, [float("nan")] + dens[1:], 1e9)):
            with self.assertRaises(BenchError):
                tn.integrated_rms(f, d, hi)

    def test_decision_time_takes_the_first_fall_in_both_orders(self):
        t = [k * 1e-12 for k in range(2001)]
        ramp = lambda t0: [1.8 if x < t0 else max(0.0, 1.8 - (x - t0) * 1.8 / 40e-12) for x in t]
        early, late = ramp(1030e-12), ramp(1100e-12)     # cross 0.9 V at 1050 and 1120 ps
        for sb, rb in ((early, late), (late, early)):
            self.assertAlmostEqual(tn.decision_time(t, sb, rb, 1000e-12, 1.8), 50e-12, delta=1e-15)
        with self.assertRaises(BenchError):
            tn.decision_time(t, [1.8] * len(t), [1.8] * len(t), 1000e-12, 1.8)
        with self.assertRaises(BenchError):   # falls before ck do not count
            tn.decision_time(t, early, late, 1500e-12, 1.8)


class Edges(unittest.TestCase):
    def test_known_node_jitter(self):
        # 1e-22 A^2/Hz over t_w = 0.9 V / 10 V/ns = 90 ps: sqrt(1e-22 90e-12 / 2) = 6.708e-17 C; over 1 mA
        got = tn.node_sigma(1e-22, 1e-3, 10e9, 1.8)
        self.assertAlmostEqual(got, math.sqrt(1e-22 * 90e-12 / 2) / 1e-3, delta=1e-20)
        self.assertAlmostEqual(got, 6.708e-14, delta=1e-16)
        # falling nodes: the same for both signs; twice the current halves it, four times the noise doubles it
        self.assertAlmostEqual(tn.node_sigma(1e-22, -1e-3, -10e9, 1.8), got, delta=1e-22)
        self.assertAlmostEqual(tn.node_sigma(1e-22, 2e-3, 10e9, 1.8), got / 2, delta=1e-22)
        self.assertAlmostEqual(tn.node_sigma(4e-22, 1e-3, 10e9, 1.8), got * 2, delta=1e-22)

    def test_garbled_node_fails(self):
        for args in ((-1e-22, 1e-3, 1e10, 1.8), (1e-22, 0.0, 1e10, 1.8), (1e-22, 1e-3, 0.0, 1.8),
                     (float("nan"), 1e-3, 1e10, 1.8), ("x", 1e-3, 1e10, 1.8), (1e-22, 1e-3, 1e10, 0.0)):
            with self.assertRaises(BenchError):
                tn.node_sigma(*args)

    def test_root_sum_in_both_orders(self):
        self.assertAlmostEqual(tn.root_sum([3.0, 4.0]), 5.0, places=12)
        self.assertAlmostEqual(tn.root_sum([4.0, 3.0]), 5.0, places=12)
        for bad in ([], [1.0, float("nan")]):
            with self.assertRaises(BenchError):
                tn.root_sum(bad)

    def waves(self):
        t = [k * 1e-12 for k in range(3001)]
        step = lambda t0, up: [(0.0 if x < t0 else min(1.8, (x - t0) * 1.8e10)) if up else
                               (1.8 if x < t0 else max(0.0, 1.8 - (x - t0) * 1.8e10)) for x in t]
        # a rises at 1045 ps (and earlier at 500), b falls at 1095, c rises at 1145 (crossings of 0.9 V)
        a = [max(u, v) for u, v in zip(step(1000e-12, True), [1.8 if 455e-12 <= x < 700e-12 else 0.0 for x in t])]
        return t, {"a": (t, a), "b": (t, step(1050e-12, False)), "c": (t, step(1100e-12, True))}

    def test_path_back_from_its_end(self):
        t, w = self.waves()
        got = tn.path_times(w, [("a", True), ("b", False), ("c", True)], t[-1], 1.8)
        self.assertEqual([n for n, _, _ in got], ["a", "b", "c"])
        for (_, tc, slope), want, sign in zip(got, (1050e-12, 1100e-12, 1150e-12), (1, -1, 1)):
            self.assertAlmostEqual(tc, want, delta=0.5e-12)
            self.assertAlmostEqual(slope, sign * 1.8e10, delta=1e6)

    def test_wrong_direction_or_missing_node_fails(self):
        t, w = self.waves()
        for path in ([("a", True), ("b", True), ("c", True)], [("a", True), ("z", False), ("c", True)],
                     [("c", False)], []):
            with self.subTest(path=path):
                with self.assertRaises(BenchError):
                    tn.path_times(w, path, t[-1], 1.8)

    def test_devices_on_a_node(self):
        text = (ROOT / "analog" / "counters.spice").read_text()
        got = sorted(d[0] for d in tn.node_devices(text, "counters", "fb"))
        self.assertEqual(got, ["xnfb", "xpfb"])
        with self.assertRaises(BenchError):
            tn.node_devices(text, "counters", "no_such_node")
        with self.assertRaises(BenchError):
            tn.node_devices(text, "prescaler45", "o")

    def test_saff_flattened_with_sb_rb_held(self):
        lines = tn.saff_flat((ROOT / "analog" / "saff.spice").read_text())
        self.assertTrue(any(l.startswith("XM1_f x1 d t 0 ") for l in lines), lines[:3])
        self.assertTrue(any(l.startswith("XM3_f h_sb h_rb x1 0 ") for l in lines))
        self.assertFalse(any(" sb " in f" {l} " or " rb " in f" {l} " for l in lines))
        with self.assertRaises(BenchError):
            tn.saff_flat("* nothing here\n")


class FitInputs(unittest.TestCase):
    def test_dither_field(self):
        self.assertEqual(pllrows.dither_field([0, 4.1, 6.4, 13.0]), [0.0, 4.1, 6.4, 13.0])
        self.assertEqual(pllrows.dither_field(3.75), 3.75)
        for bad in ([0, 4.1, 6.4], [0, 6.4, 4.1, 13.0], [0, 4.1, float("nan"), 13.0], [0, "x", 6.4, 13.0],
                    "3.75", -3.75, None):
            with self.subTest(bad=bad):
                with self.assertRaises(BenchError):
                    pllrows.dither_field(bad)

    def measurements(self, **extra):
        import json
        meas = json.loads((CASES / "pll_measurements.json").read_text())
        meas.pop("tau_s_ps"), meas.pop("tau_f_ps")
        meas.update({"thresholds_ps": [5.0 * m * 15.0 - 4.0 * n * 15.0 for m, n in pllrows_pairs()],
                     "t_dth_ps": [0.0, 4.1, 6.4, 13.0], "tdc_noise_ps": 0.25, "div_jitter_fs": 210.0,
                     "clk_jitter_fs": 150.0})
        meas.update(extra)
        return meas

    def test_fit_carries_the_measured_sources(self):
        fields = pllrows.fit_fields(self.measurements())
        self.assertEqual(fields["t_dth_ps"], [0.0, 4.1, 6.4, 13.0])
        self.assertEqual((fields["tdc_noise_ps"], fields["div_jitter_fs"], fields["clk_jitter_fs"]), (0.25, 210.0, 150.0))

    def test_garbled_or_negative_source_fails(self):
        for name, bad in (("tdc_noise_ps", "x"), ("div_jitter_fs", -5.0), ("clk_jitter_fs", float("inf")),
                          ("t_dth_ps", [0.0, 4.1, 6.4])):
            with self.subTest(name=name):
                with self.assertRaises(BenchError):
                    pllrows.fit_fields(self.measurements(**{name: bad}))

    def model(self, text):
        if not MODEL.exists():
            raise AssertionError(f"{MODEL} is not built (make model)")
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "case.fit"
            path.write_text(text)
            return subprocess.run([str(MODEL), str(path), "--cycles", "20", "--phase"], capture_output=True,
                                  text=True, timeout=120)

    def test_model_reads_the_new_fields(self):
        base = (CASES / "fit_nominal_noise.fit").read_text()
        done = self.model(base.replace("t_dth_ps", "# t_dth_ps") + "t_dth_ps = 0 4.1 6.4 13.0\n")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("clk 60 fs rms", done.stdout)

    def test_model_names_a_garbled_or_missing_field(self):
        base = (CASES / "fit_nominal_noise.fit").read_text()
        for text, field in ((base.replace("clk_jitter_fs         = 60", "clk_jitter_fs = 60fs"), "clk_jitter_fs"),
                            (base.replace("tdc_noise_ps          = 1.5", "tdc_noise_ps = -1.5"), "tdc_noise_ps"),
                            (base.replace("t_dth_ps", "# t_dth_ps") + "t_dth_ps = 0 4.1 6.4\n", "t_dth_ps"),
                            (base.replace("t_dth_ps", "# t_dth_ps") + "t_dth_ps = 0 6.4 4.1 13.0\n", "t_dth_ps")):
            with self.subTest(field=field, text=text[-40:]):
                done = self.model(text)
                self.assertEqual(done.returncode, 1)
                self.assertIn(f"field {field}", done.stderr)

    def test_jitter_row_needs_every_source(self):
        base = (CASES / "fit_nominal_noise.fit").read_text()
        with tempfile.TemporaryDirectory() as tmp:
            for field in ("clk_jitter_fs", "tdc_noise_ps"):
                path = Path(tmp) / f"{field}.fit"
                path.write_text("\n".join(l for l in base.split("\n") if not l.startswith(field)))
                with self.subTest(field=field):
                    with self.assertRaisesRegex(noise.NoiseError, field):
                        noise.jitter_row(path, 2 ** 15, model=MODEL)
                    with self.assertRaisesRegex(noise.NoiseError, field):
                        noise.jitter_by_source(path, 2 ** 15, model=MODEL)


def pllrows_pairs():
    sys.path.insert(0, str(ROOT / "tools"))
    import tdc_map
    return tdc_map.comparators()


if __name__ == "__main__":
    unittest.main()


class StepErrors(unittest.TestCase):
    """The dither's step errors against k LSB / 4, signed, and their signed share of the jitter."""

    def test_known_errors_signed(self):
        # LSB 15 ps: even steps 3.75, 7.5, 11.25 ps; an early step is negative, a late one positive
        got = tn.dither_step_errors([0.0, 3.45, 7.18, 11.83], 15.0)
        for a, b in zip(got, (-0.30, -0.32, +0.58)):
            self.assertAlmostEqual(a, b, places=9)

    def test_against_lsb_over_4_not_the_mean_step(self):
        # steps even among themselves but short of LSB / 4: every error negative, the largest at dth = 3
        got = tn.dither_step_errors([0.0, 3.0, 6.0, 9.0], 15.0)
        self.assertEqual([round(x, 9) for x in got], [-0.75, -1.5, -2.25])

    def test_half_or_double_lsb_told_apart(self):
        self.assertAlmostEqual(tn.dither_step_errors([0.0, 3.75, 7.5, 11.25], 30.0)[2], -11.25, places=9)
        self.assertAlmostEqual(tn.dither_step_errors([0.0, 3.75, 7.5, 11.25], 7.5)[2], 5.625, places=9)

    def test_garbled_fails(self):
        for delays, lsb in (([0.0, 3.75, 7.5], 15.0), ([0.0, 3.75, float("nan"), 11.25], 15.0),
                            ([1.0, 3.75, 7.5, 11.25], 15.0), ([0.0, 3.75, 7.5, 11.25], 0.0),
                            ([0.0, 3.75, 7.5, 11.25], -15.0), ("0 3.75 7.5 11.25", 15.0), ([0.0, 3.75, 7.5, 11.25], None)):
            with self.subTest(delays=delays, lsb=lsb):
                with self.assertRaises(BenchError):
                    tn.dither_step_errors(delays, lsb)

    def test_even_delays(self):
        self.assertEqual(tn.even_delays(15.0), [0.0, 3.75, 7.5, 11.25])

    def test_signed_share(self):
        self.assertAlmostEqual(pllrows.signed_share(1.25, 0.75), 1.0, places=12)
        self.assertAlmostEqual(pllrows.signed_share(0.75, 1.25), -1.0, places=12)
        self.assertEqual(pllrows.signed_share(0.5, 0.5), 0.0)

    def test_signed_share_garbled_fails(self):
        for a, b in ((-0.1, 0.5), (0.5, float("inf")), (None, 0.5), (0.5, "0.4")):
            with self.subTest(a=a, b=b):
                with self.assertRaises(BenchError):
                    pllrows.signed_share(a, b)


class PathFromNetlist(unittest.TestCase):
    """The edge path read from a netlist: the FB stage's three inverters, not q4 straight to fb."""

    def setUp(self):
        self.text = (CASES / "fb_stage.spice").read_text()

    def test_fb_stage_three_inverters(self):
        self.assertEqual(tn.stage_path(self.text, "fbchain", "q4", "fb"), ["q4", "fbq", "fbp", "fb"])
        self.assertEqual(tn.stage_path(self.text, "fbchain", "d", "fb"), ["d", "q4", "fbq", "fbp", "fb"])

    def test_edges_alternate_back_from_the_end(self):
        path = tn.edge_path(self.text, [("X", "fbchain", "q4", "fb")])
        self.assertEqual([(n, r) for _, _, n, r in path], [("q4", False), ("fbq", True), ("fbp", False), ("fb", True)])
        path = tn.edge_path(self.text, [("X", "fbchain", "q4", "fb")], rising_end=False)
        self.assertEqual([r for *_, r in path], [True, False, True, False])

    def test_product_counters_fb_stage(self):
        text = (ROOT / "analog" / "counters.spice").read_text()
        self.assertEqual(tn.stage_path(text, "counters", "q4", "fb"), ["q4", "fbq", "fbp", "fb"])

    def test_no_path_missing_node_or_cell_fails(self):
        for cell, a, b in (("fbchain", "fb", "q4"), ("fbchain", "nowhere", "fb"), ("fbchain", "q4", "nowhere"),
                           ("nocell", "q4", "fb")):
            with self.subTest(cell=cell, a=a, b=b):
                with self.assertRaises(BenchError):
                    tn.stage_path(self.text, cell, a, b)

    def test_two_paths_of_one_length_fail(self):
        with self.assertRaises(BenchError):
            tn.stage_path(self.text, "twoways", "a", "o")
