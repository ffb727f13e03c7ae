"""Tests of the pll bench's measurements (benches/hatch/pllrows.py): known answers, both orders
where a worst is picked, and inputs that must fail. No simulator."""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch import pllrows as p  # noqa: E402
from hatch.common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Margin(unittest.TestCase):
    def test_formula(self):
        self.assertAlmostEqual(p.margin_pct(4.0e9, 3.2e9), 25.0, places=9)
        self.assertAlmostEqual(p.margin_pct(3.2e9, 4.0e9), -20.0, places=9)   # a divider below the DCO: negative
        self.assertEqual(p.margin_pct(3.3e9, 3.3e9), 0.0)

    def test_bad_inputs_fail(self):
        for a, b in ((0, 3e9), (3e9, 0), (-1e9, 3e9), (float("nan"), 3e9), (3e9, float("inf")), ("4e9", 3e9), (None, 3e9)):
            with self.assertRaises(BenchError):
                p.margin_pct(a, b)


class Counting(unittest.TestCase):
    def edges(self, ns, f=4e9, t0=1e-9):
        """FB rising edges after counts ns of a clock at f, and the clock's edges."""
        fb, t = [t0], t0
        for n in ns:
            t += n / f
            fb.append(t)
        clock = [t0 - 5 / f + k / f for k in range(int((t - t0) * f) + 10)]
        # the clock edge at each FB edge lands a quarter period before it, as a real divider's delay
        return fb, [c - 0.25 / f for c in clock]

    def test_counts_known(self):
        fb, ck = self.edges([31, 31, 31, 31, 32, 32, 32, 32])
        self.assertEqual(p.count_cycles(fb, ck), [31, 31, 31, 31, 32, 32, 32, 32])

    def test_judge_pass_and_fail(self):
        expect = [31, 31, 32, 32, 31, 31, 32, 32]
        self.assertTrue(p.judge_sequence(list(expect), list(expect), expect)[0])
        for k in range(len(expect)):
            bad = list(expect)
            bad[k] += 1 if k % 2 else -1          # one miscount anywhere, either way, fails
            self.assertFalse(p.judge_sequence(bad, list(expect), expect)[0])
            self.assertFalse(p.judge_sequence(list(expect), bad, expect)[0])   # ckd missed an edge

    def test_too_few_cycles_fail(self):
        self.assertFalse(p.judge_sequence([31, 31, 32, 32], [31, 31, 32, 32], [31, 31, 32, 32])[0])
        self.assertFalse(p.judge_sequence([31] * 6, [31] * 6, [31] * 6)[0])     # N = 32 never counted
        self.assertFalse(p.judge_sequence([31] * 6, [31] * 5, [31] * 6)[0])
        fb, ck = self.edges([31, 31, 32])
        with self.assertRaises(BenchError):
            p.count_cycles([1e-9], ck)
        with self.assertRaises(BenchError):
            p.count_cycles([2e-9, 1e-9, 3e-9], ck)


class Isf(unittest.TestCase):
    """A sinusoidal sensitivity of known amplitude and phase, put into synthetic crossings."""
    period = 1 / 3.2e9
    dq = 10e-15

    def h_true(self, phase, amp=-0.02e-12 / 1e-15, offset=0.001e-12 / 1e-15):
        # seconds a coulomb: -0.02 ps/fC x sin + 0.001 ps/fC (a 10 fC kick moves 0.2 ps at most)
        return amp * math.sin(2 * math.pi * phase) + offset

    def crossings(self, kicks=24, gap=12, jitter_free=True, **kw):
        T = self.period
        t_ref = [k * T for k in range(1, 40 + kicks * (gap + 1))]
        kick_t = [12e-9 + k * (gap + 1 / kicks) * T for k in range(kicks)]
        delay, t_kick = 0.0, []
        for t in t_ref:
            # every kick before this crossing has added its delay (a settled oscillator)
            delay = sum(self.h_true(((tk - T * math.floor(tk / T)) / T) % 1, **kw) * self.dq for tk in kick_t if tk < t)
            t_kick.append(t + delay)
        return t_ref, t_kick, kick_t

    def test_sinusoid_recovered(self):
        t_ref, t_kick, kicks = self.crossings()
        h = p.isf_from_kicks(t_ref, t_kick, kicks, self.dq, self.period, settle=7, window=4)
        self.assertEqual(len(h), 24)
        for phase, value in h:
            self.assertAlmostEqual(value / self.h_true(phase), 1.0, delta=1e-6)
        # amplitude and sign: a kick at a quarter cycle delays less than at three quarters
        q = min(h, key=lambda x: abs(x[0] - 0.25))
        self.assertLess(q[1], 0)
        mean = sum(v for _, v in h) / len(h)
        self.assertAlmostEqual(mean / (0.001e-12 / 1e-15), 1.0, delta=1e-3)

    def test_sign_follows_charge(self):
        t_ref, t_kick, kicks = self.crossings()
        h_pos = p.isf_from_kicks(t_ref, t_kick, kicks, self.dq, self.period)
        h_neg = p.isf_from_kicks(t_ref, t_kick, kicks, -self.dq, self.period)
        for (a, x), (b, y) in zip(h_pos, h_neg):
            self.assertAlmostEqual(x, -y)

    def test_bad_inputs_fail(self):
        t_ref, t_kick, kicks = self.crossings()
        with self.assertRaises(BenchError):
            p.isf_from_kicks(t_ref, t_kick[:-1], kicks, self.dq, self.period)      # unequal crossings
        with self.assertRaises(BenchError):
            p.isf_from_kicks(t_ref, t_kick, kicks, 0.0, self.period)               # no charge
        with self.assertRaises(BenchError):
            p.isf_from_kicks(t_ref, [t + self.period / 3 for t in t_kick], kicks, self.dq, self.period)
        with self.assertRaises(BenchError):                                       # kicks too close
            p.isf_from_kicks(t_ref, t_kick, [k for k in kicks] + [kicks[-1] + 2 * self.period], self.dq, self.period)


    def test_plus_minus_kicks(self):
        # a drift that does not follow the kick's sign cancels in the mean of + and - kicks
        h = [(j / 8, math.sin(2 * math.pi * j / 8) + 0.2) for j in range(8)]
        drift = 0.05
        pos = [(a, v + drift) for a, v in h]
        neg = [(a, v - drift) for a, v in h]          # over -dq the same drift changes sign
        mean, diff = p.combine_kicks(pos, neg)
        for (a, v), (_, w) in zip(mean, h):
            self.assertAlmostEqual(v, w)
        self.assertGreater(diff, 0.05)
        # large disagreement (kicks not small) fails, in either order
        far = [(a, -v) for a, v in h]
        with self.assertRaises(BenchError):
            p.combine_kicks(h, far)
        with self.assertRaises(BenchError):
            p.combine_kicks(far, h)
        with self.assertRaises(BenchError):
            p.combine_kicks(h, h[:-1])


class RatePsd(unittest.TestCase):
    def test_constant(self):
        w, f = p.rate_psd([2.0] * 8, [3.0] * 8, [0.0] * 8)
        self.assertAlmostEqual(w, 12.0)
        self.assertEqual(f, 0.0)

    def test_flicker_through_mean(self):
        # a sensitivity of zero mean cancels a stationary flicker; a constant one passes it
        h = [math.sin(2 * math.pi * j / 16) for j in range(16)]
        self.assertAlmostEqual(p.rate_psd(h, [0.0] * 16, [4.0] * 16)[1], 0.0, places=12)
        self.assertAlmostEqual(p.rate_psd([0.5] * 16, [0.0] * 16, [4.0] * 16)[1], 1.0)
        # white noise folds: mean of h^2 = 1/2 for a unit sinusoid
        self.assertAlmostEqual(p.rate_psd(h, [2.0] * 16, [0.0] * 16)[0], 1.0)

    def test_bad_inputs_fail(self):
        with self.assertRaises(BenchError):
            p.rate_psd([1.0] * 4, [1.0] * 3, [0.0] * 4)
        with self.assertRaises(BenchError):
            p.rate_psd([1.0] * 4, [1.0, -1.0, 1.0, 1.0], [0.0] * 4)


class Loop(unittest.TestCase):
    def test_dc_and_far(self):
        t_in, t_dco, t_fine = p.transfers(1e3)
        self.assertAlmostEqual(t_in, 1.0, delta=1e-3)           # the loop follows the reference at DC
        self.assertLess(t_dco, 1e-6)                             # and removes the DCO's drift
        t_in, t_dco, _ = p.transfers(30e6)
        self.assertLess(t_in, 0.01)                              # far above the bandwidth
        self.assertAlmostEqual(t_dco, 1.0, delta=0.1)

    def test_plan_figures(self):
        # the logic: alpha = 1/16, rho = alpha^2/4, three cycles of latency (the integral with the
        # proportional path here): 1.62 MHz, 63.6 deg, 1.50 dB
        fs = p.log_grid(1e5, 2e7, 4000)
        f3 = next(f for f in fs if p.transfers(f)[0] < 0.5)
        self.assertAlmostEqual(f3 / 1e6, 1.62, delta=0.01)
        peak = max(p.transfers(f)[0] for f in fs)
        self.assertAlmostEqual(10 * math.log10(peak), 1.50, delta=0.03)
        fu = next(f for f in fs if abs(p.loop_gain(f)) < 1)
        pm = 180 + math.degrees(math.atan2(p.loop_gain(fu).imag, p.loop_gain(fu).real))
        self.assertAlmostEqual(pm, 63.6, delta=0.5)
        # the plan's alpha = 0.05 (failure 104): 1.22 MHz, 66.1 deg, 1.44 dB
        plan = dict(alpha=0.05, rho=0.05 ** 2 / 4)
        f3 = next(f for f in fs if p.transfers(f, **plan)[0] < 0.5)
        self.assertAlmostEqual(f3 / 1e6, 1.22, delta=0.01)
        peak = max(p.transfers(f, **plan)[0] for f in fs)
        self.assertAlmostEqual(10 * math.log10(peak), 1.44, delta=0.03)
        fu = next(f for f in fs if abs(p.loop_gain(f, **plan)) < 1)
        pm = 180 + math.degrees(math.atan2(p.loop_gain(fu, **plan).imag, p.loop_gain(fu, **plan).real))
        self.assertAlmostEqual(pm, 66.1, delta=0.5)
        # two cycles: 1.14 MHz, 69 deg, 1.4 dB
        f3 = next(f for f in fs if p.transfers(f, latency=2, **plan)[0] < 0.5)
        self.assertAlmostEqual(f3 / 1e6, 1.14, delta=0.01)
        fu = next(f for f in fs if abs(p.loop_gain(f, latency=2, **plan)) < 1)
        pm = 180 + math.degrees(math.atan2(p.loop_gain(fu, latency=2, **plan).imag, p.loop_gain(fu, latency=2, **plan).real))
        self.assertAlmostEqual(pm, 69, delta=0.5)
        # one cycle of latency: 1.07 MHz (design review DR-5)
        f3 = next(f for f in fs if p.transfers(f, latency=1, **plan)[0] < 0.5)
        self.assertAlmostEqual(f3 / 1e6, 1.07, delta=0.01)

    def test_noise_bandwidth(self):
        # TDC quantisation: white LSB^2/12 through the loop (noise bandwidth 2.49 MHz with
        # alpha = 1/16 and three cycles of latency, 1.89 MHz with the plan's 0.05): 0.96 ps
        # against the plan's 0.85 ps line, within its 1.0 ps budget with the comparators' noise
        fs = p.log_grid(1e4, 50e6, 400)
        psd = [p.white_sampled_psd(15e-12 ** 2 / 12) * p.transfers(f)[0] for f in fs]
        sigma = math.sqrt(p.integrate(fs, psd, 1e4, 50e6))
        nbw = p.integrate(fs, [p.transfers(f)[0] for f in fs], 1e4, 50e6)
        self.assertAlmostEqual(nbw / 1e6, 2.49, delta=0.03)
        self.assertAlmostEqual(sigma * 1e12, 15 / math.sqrt(12) * math.sqrt(2 * nbw / 1e8), delta=0.01)
        self.assertGreater(sigma * 1e12, 0.93)
        self.assertLess(sigma * 1e12, 0.99)


class Integrate(unittest.TestCase):
    def test_white_floor(self):
        fs = p.log_grid(1e3, 1e8, 50)
        s0 = 1e-30
        var = p.integrate(fs, [s0] * len(fs), 1e4, 5e7)
        self.assertAlmostEqual(var / (s0 * (5e7 - 1e4)), 1.0, places=9)

    def test_one_over_f_squared(self):
        # S = a/f^2 over [f1, f2] integrates to a (1/f1 - 1/f2); a dense log grid within 0.1 %
        fs = p.log_grid(1e4, 5e7, 2000)
        var = p.integrate(fs, [1.0 / f ** 2 for f in fs], 1e4, 5e7)
        self.assertAlmostEqual(var / (1 / 1e4 - 1 / 5e7), 1.0, delta=1e-3)

    def test_bad_inputs_fail(self):
        fs = p.log_grid(1e4, 5e7, 10)
        with self.assertRaises(BenchError):
            p.integrate(fs, [1.0] * len(fs), 1e3, 5e7)        # band not covered
        with self.assertRaises(BenchError):
            p.integrate(fs, [1.0] * (len(fs) - 1), 1e4, 5e7)
        with self.assertRaises(BenchError):
            p.integrate(fs, [1.0] * (len(fs) - 1) + [-1.0], 1e4, 5e7)
        with self.assertRaises(BenchError):
            p.integrate(list(reversed(fs)), [1.0] * len(fs), 1e4, 5e7)

    def test_white_sampled(self):
        # independent samples of variance v at f_ref: v spread over 0..f_ref/2
        self.assertAlmostEqual(p.integrate([1.0, 5e7], [p.white_sampled_psd(4.0)] * 2, 1.0, 5e7) / 4.0, 1.0, delta=1e-6)


class Divider(unittest.TestCase):
    def test_seconds_kept_phase_halved(self):
        s, rad = p.jitter_at_output(1e-12, 3.2e9)
        self.assertAlmostEqual(s, 1e-12, delta=1e-24)
        self.assertAlmostEqual(rad, 2 * math.pi * 3.2e9 * 1e-12 / 2)


class Ports(unittest.TestCase):
    class Netlist:
        netlist = CASES / "cells_ports.spice"

    def test_ports_by_name(self):
        self.assertEqual(p.subckt_ports(self.Netlist, "counters"),
                         ["ck", "div_sel", "restart", "fb", "mc", "fbcnt0", "fbcnt1", "vdd", "vss"])
        line = p.instance(self.Netlist, "coil_pi", "Xl", {"n": "b", "p": "a", "vss": "0"})
        self.assertEqual(line, "Xl a b 0 coil_pi")

    def test_unconnected_port_fails(self):
        # a block that gains a port (restart) stops the bench rather than floating it
        nodes = {"ck": "c", "div_sel": "d", "fb": "f", "mc": "m", "fbcnt0": "g0", "fbcnt1": "g1", "vdd": "vdd", "vss": "0"}
        with self.assertRaises(BenchError):
            p.instance(self.Netlist, "counters", "Xc", nodes)
        with self.assertRaises(BenchError):
            p.subckt_ports(self.Netlist, "prescaler45")


class Spectra(unittest.TestCase):
    def test_read(self):
        f, d = p.read_spectrum(CASES / "noise_good.txt")
        self.assertEqual(len(f), 4)
        self.assertAlmostEqual(d[1], 2e-9)

    def test_garbled_fail(self):
        for name in ("noise_garbled.txt", "noise_empty.txt", "noise_decreasing.txt", "noise_negative.txt",
                     "noise_missing.txt"):
            with self.assertRaises(BenchError, msg=name):
                p.read_spectrum(CASES / name)

    def test_interp(self):
        f = [1e3, 1e5]
        self.assertAlmostEqual(p.interp_loglog(f, [1e-10, 1e-14], 1e4), 1e-12, delta=1e-18)
        h = [(0.0, 0.0), (0.25, 1.0), (0.5, 0.0), (0.75, -1.0)]
        self.assertAlmostEqual(p.periodic_interp(h, 0.125), 0.5)
        self.assertAlmostEqual(p.periodic_interp(h, 0.875), -0.5)
        self.assertAlmostEqual(p.periodic_interp(h, 1.25), 1.0)


class FitTdc(unittest.TestCase):
    """The TDC's fields of the fit: thresholds, delay-line tables and the zero-input offset."""

    def meas(self):
        import json
        m = json.loads((CASES / "pll_measurements.json").read_text())
        del m["tau_s_ps"], m["tau_f_ps"]
        m.update({"thresholds_ps": [-240.0 + 9.5 * i for i in range(52)], "t_dth_ps": 3.8,
                  "line_s_ps": [(0, 53.0), (127, 60.0), (128, 57.7), (200, 75.0), (511, 365.6)],
                  "line_f_ps": [(0, 46.8), (150, 60.0), (511, 296.9)], "zero_x_ps": -1.25})
        return m

    def test_fields(self):
        f = p.fit_fields(self.meas())
        self.assertEqual(f["line_s_ps"][3], (200, 75.0))
        self.assertEqual(len(f["line_f_ps"]), 3)
        self.assertEqual(f["zero_x_ps"], -1.25)
        self.assertEqual(f["t_dth_ps"], 3.8)
        self.assertEqual(len(f["thresholds_ps"]), 52)

    def test_text(self):
        sys.path.insert(0, str(ROOT / "benches"))
        from hatch import compare
        text = p.fit_file_text(p.fit_fields(self.meas()), compare)
        lines = dict(l.split(" = ", 1) for l in text.strip().split("\n"))
        self.assertEqual(lines["line_s_ps"], "0:53.000 127:60.000 128:57.700 200:75.000 511:365.600")
        self.assertEqual(lines["line_f_ps"], "0:46.800 150:60.000 511:296.900")
        self.assertEqual(float(lines["zero_x_ps"]), -1.25)
        self.assertEqual(len(lines["thresholds_ps"].split()), 52)
        # without the new fields the text is compare.fit_text's alone
        m = self.meas()
        del m["line_s_ps"], m["line_f_ps"], m["zero_x_ps"]
        f = p.fit_fields(m)
        self.assertEqual(p.fit_file_text(f, compare), compare.fit_text(f))

    def test_one_table_alone_fails(self):
        for name in ("line_s_ps", "line_f_ps"):
            m = self.meas()
            del m[name]
            with self.assertRaises(BenchError, msg=name):
                p.fit_fields(m)

    def test_garbled_tables_fail(self):
        bad_tables = ([(0, 53.0)], [], None, [(0, 53.0), (0, 54.0)], [(10, 53.0), (5, 54.0)],
                      [(0, 53.0), (512, 54.0)], [(-1, 53.0), (5, 54.0)], [(0, 53.0), (5.0, 54.0)],
                      [(0, 53.0), (5, 0.0)], [(0, 53.0), (5, -2.0)], [(0, 53.0), (5, math.nan)],
                      [(0, 53.0), (5, "54")], [(0, 53.0), (5, 54.0, 1)], [(0, 53.0), 5],
                      [(0, 53.0), (True, 54.0)])
        for table in bad_tables:
            m = self.meas()
            m["line_s_ps"] = table
            with self.assertRaises(BenchError, msg=repr(table)):
                p.fit_fields(m)

    def test_table_must_hold_the_fit_code(self):
        m = self.meas()
        m["line_f_ps"] = [(160, 60.0), (511, 296.9)]     # df = 150 below its first code
        with self.assertRaises(BenchError):
            p.fit_fields(m)

    def test_garbled_zero_fails(self):
        for bad in (math.nan, math.inf, "1.2", None, True):
            m = self.meas()
            m["zero_x_ps"] = bad
            with self.assertRaises(BenchError, msg=repr(bad)):
                p.fit_fields(m)

    def test_restart_delay(self):
        sys.path.insert(0, str(ROOT / "benches"))
        from hatch import compare
        m = self.meas()
        m["restart_delay_s"] = 339.45e-12
        f = p.fit_fields(m)
        self.assertAlmostEqual(f["restart_delay_ps"], 339.45, places=6)      # seconds to ps, not ns
        lines = dict(l.split(" = ", 1) for l in p.fit_file_text(f, compare).strip().split("\n"))
        self.assertAlmostEqual(float(lines["restart_delay_ps"]), 339.45, places=6)
        self.assertNotIn("restart_delay_ps", p.fit_fields(self.meas()))
        for bad in (-1e-12, 5e-9, 6e-9, math.nan, math.inf, "3e-10", None, True):
            m = self.meas()
            m["restart_delay_s"] = bad
            with self.assertRaises(BenchError, msg=repr(bad)):
                p.fit_fields(m)


if __name__ == "__main__":
    unittest.main()


class SpeAtPorts(unittest.TestCase):
    """spe = the model's t_fb - t_ref + (the real-edge zero - zero_x_ps), and the fit's zero_x_ps."""

    def test_known_answer(self):
        # the spe-real-edge estimate's arithmetic at tt: 3.18 + (-1.66 - 3.02)
        self.assertAlmostEqual(p.spe_at_ports(3.18, 3.02, -1.66), -1.50, places=9)
        # unequal terms: a factor of 2 on any term, or the offset's sign swapped, moves the answer
        self.assertAlmostEqual(p.spe_at_ports(2.0, 5.0, -1.0), -4.0, places=9)
        self.assertAlmostEqual(p.spe_at_ports(-2.0, 5.0, -1.0), -8.0, places=9)

    def test_zero_and_real_zero_in_both_orders(self):
        self.assertAlmostEqual(p.spe_at_ports(2.0, 5.0, -1.0), -4.0, places=9)
        self.assertAlmostEqual(p.spe_at_ports(2.0, -1.0, 5.0), 8.0, places=9)
        # real edges that read zero where the ideal ones do leave the model's figure
        self.assertEqual(p.spe_at_ports(1.25, -0.5, -0.5), 1.25)

    def test_garbled_fails(self):
        for bad in (None, math.nan, math.inf, "1.2", True):
            for args in ((bad, 1.0, 2.0), (1.0, bad, 2.0), (1.0, 2.0, bad)):
                with self.assertRaises(BenchError, msg=repr(args)):
                    p.spe_at_ports(*args)

    def test_fit_zero_x(self):
        import tempfile
        self.assertEqual(p.fit_zero_x(CASES / "fit_cold_band0_transistor_lines.fit"), 1.2975)
        with self.assertRaises(BenchError):
            p.fit_zero_x(CASES / "fit_nominal.fit")            # no zero_x_ps
        with self.assertRaises(BenchError):
            p.fit_zero_x(CASES / "no_such.fit")
        with tempfile.TemporaryDirectory() as tmp:
            for bad in ("3ps", "nan", ""):
                path = Path(tmp) / "fit.fit"
                path.write_text((CASES / "fit_nominal.fit").read_text() + f"zero_x_ps = {bad}\n")
                with self.assertRaises(BenchError, msg=bad):
                    p.fit_zero_x(path)


class RealEdgeZero(unittest.TestCase):
    """real_edge_zero: transfer's decks at the bench's codes, their real zero as the figure (decks faked)."""

    def test_codes_reach_the_zero_deck(self):
        import contextlib
        import io
        from hatch import transfer
        seen = {}
        saved = {name: getattr(transfer, name) for name in ("ref_deck", "fb_deck", "zero_deck")}
        self.addCleanup(lambda: [setattr(transfer, k, v) for k, v in saved.items()])
        transfer.ref_deck = lambda corner: "ref"
        transfer.fb_deck = lambda corner: "fb"

        def zero_deck(corner, ds, df, edges):
            seen.update(corner=corner, ds=ds, df=df, edges=edges)
            return -1.66, {}, []
        transfer.zero_deck = zero_deck
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            got = p.real_edge_zero("tt", 301, 275)
        self.assertEqual(got, -1.66)
        self.assertEqual(seen, {"corner": "tt", "ds": 301, "df": 275, "edges": ("ref", "fb")})
        self.assertIn("real_zero_offset_ps = -1.66\n", out.getvalue())


class Fit(unittest.TestCase):
    """The model's fit from the bench's measurements (fit_fields)."""

    def meas(self):
        import json
        return json.loads((CASES / "pll_measurements.json").read_text())

    def test_known_answer(self):
        f = p.fit_fields(self.meas())
        self.assertEqual(f["corner"], "tt")
        self.assertAlmostEqual(f["refbuf_delay_ps"], 300.0, places=9)
        self.assertAlmostEqual(f["div_delay_ps"], 150.0, places=9)
        self.assertEqual((f["f_dco_cb"], f["f_dco_fc"], f["ds"], f["df"]), (15, 64, 200, 150))
        self.assertAlmostEqual(f["t_dth_ps"], 3.75, places=12)          # (tauS - tauF) / 4
        self.assertAlmostEqual(f["dco_pn_1mhz_dbc"], 10 * math.log10(3.2e9 ** 2 * 2e-19 / 2e12), places=9)
        self.assertAlmostEqual(f["dco_flicker_corner_hz"], 1e6 * 1e-19 / 2e-19, places=6)
        self.assertAlmostEqual(f["ref_jitter_fs"], 1600.0, places=9)
        # NORM = LSB f_dco f_ref / KDCO in 1/256: 15 ps 3.2 GHz 100 MHz / 120 kHz = 40 -> 10240
        self.assertEqual(dict(f["preload"])[6], 10240)
        self.assertEqual(dict(f["preload"])[1], 15)
        self.assertEqual(dict(f["preload"])[2], 112 << 8)
        self.assertEqual(dict(f["preload"])[0] & 0x7, 0x7)              # loop, dither and modulator on
        self.assertNotIn("tdc_noise_ps", f)                             # not measured: not written
        self.assertNotIn("div_jitter_fs", f)

    def test_factor_of_two(self):
        m = self.meas()
        a = p.fit_fields(m)
        m["kdco"] *= 2
        m["white_rate"] *= 2
        b = p.fit_fields(m)
        self.assertEqual(dict(b["preload"])[6], dict(a["preload"])[6] // 2)
        self.assertAlmostEqual(b["dco_pn_1mhz_dbc"] - a["dco_pn_1mhz_dbc"], 10 * math.log10(2), places=9)
        self.assertAlmostEqual(b["dco_flicker_corner_hz"], a["dco_flicker_corner_hz"] / 2, places=6)

    def test_fit_text_accepts_it(self):
        sys.path.insert(0, str(ROOT / "benches"))
        from hatch import compare
        text = compare.fit_text(p.fit_fields(self.meas()))
        self.assertIn("preload = 0x00:0x0057 0x01:0x000F 0x02:0x7000", text)
        self.assertIn("tau_s_ps = 75.0", text)

    def test_missing_measurement_fails(self):
        for name in p.MEASURED + ("tau_s_ps", "tau_f_ps"):
            m = self.meas()
            del m[name]
            with self.assertRaises(BenchError, msg=name):
                p.fit_fields(m)

    def test_garbled_measurement_fails(self):
        for name, bad in (("kdco", 0.0), ("kdco", -1.2e5), ("kcb", float("nan")), ("white_rate", "2e-19"),
                          ("f0", float("inf")), ("ref_jitter_s", None), ("refbuf_delay_s", -1e-12),
                          ("cb", 32), ("cb", 15.0), ("fc", True), ("fc", -1), ("ds", 512), ("corner", ""),
                          ("tau_s_ps", 60.0), ("flicker_rate", float("nan"))):
            m = self.meas()
            m[name] = bad
            with self.assertRaises(BenchError, msg=f"{name} = {bad!r}"):
                p.fit_fields(m)

    def test_swapped_lines_fail(self):
        m = self.meas()
        m["tau_s_ps"], m["tau_f_ps"] = m["tau_f_ps"], m["tau_s_ps"]
        with self.assertRaises(BenchError):
            p.fit_fields(m)

    def test_thresholds_instead_of_taus(self):
        m = self.meas()
        del m["tau_s_ps"], m["tau_f_ps"]
        m["thresholds_ps"] = [float(i) for i in range(52)]
        with self.assertRaises(BenchError):           # thresholds need their own dither step
            p.fit_fields(m)
        m["t_dth_ps"] = 3.75
        f = p.fit_fields(m)
        self.assertEqual(len(f["thresholds_ps"]), 52)
        self.assertNotIn("tau_s_ps", f)
        m["thresholds_ps"] = m["thresholds_ps"][:51]
        with self.assertRaises(BenchError):
            p.fit_fields(m)
