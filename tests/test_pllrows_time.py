"""Tests of what shortens the pll bench without changing its measurements: the spur bins'
density (noise.welch_grid) against Welch's whole spectrum, the first trim run as a taps-only
deck (tdc.characterise with taps_first), the restart deck one copy a deck (pllrows.restart_decks)
and the DCO's settling before the ISF's first kick. No simulator: decks are captured, not run."""
import math
import random
import re
import sys
import unittest
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch import divsel, noise, pllrows as p, tdc  # noqa: E402
from hatch.common import BenchError  # noqa: E402

FS = 100e6


class GridBins(unittest.TestCase):
    def test_same_density_as_welch(self):
        rng = random.Random(7)
        x = [rng.gauss(0, 1) + 0.01 * math.sin(2 * math.pi * 5 * k / 64) for k in range(3 * 2 ** 10)]
        freqs, psd = noise.welch(x, FS, 2 ** 10)
        got = noise.welch_grid(x, FS, 2 ** 10, 64)
        self.assertEqual(sorted(got), sorted(m * 16 + d for m in range(1, 32) for d in (-1, 0, 1)))
        for j, s in got.items():
            self.assertAlmostEqual(s / psd[j], 1.0, delta=1e-9)

    def test_tone_lands_on_its_bin(self):
        # a tone of A at m = 5 of 64: its three bins hold A^2 / 2, the neighbours' bins nothing
        x = [0.02 * math.sin(2 * math.pi * 5 * k / 64 + 0.4) for k in range(2 ** 12)]
        got = noise.welch_grid(x, FS, 2 ** 10, 64)
        df = FS / 2 ** 10
        p5 = sum(got[5 * 16 + d] for d in (-1, 0, 1)) * df
        self.assertAlmostEqual(p5, 0.02 ** 2 / 2, delta=1e-3 * 0.02 ** 2)
        self.assertLess(sum(got[4 * 16 + d] + got[6 * 16 + d] for d in (-1, 0, 1)) * df, 1e-12)

    def test_spurs_unchanged_in_both_orders(self):
        for big, small in ((9, 27), (27, 9)):
            with self.subTest(big=big):
                theta = [0.01 * math.sin(2 * math.pi * big * k / 64) + 0.003 * math.sin(2 * math.pi * small * k / 64)
                         for k in range(2 ** 13 + 1)]
                run = noise.PhaseRun(FS, [32 + (b - a) * 2 / (2 * math.pi) for a, b in zip(theta, theta[1:])])
                got = dict(noise.spurs(run, 2 ** 11))
                self.assertAlmostEqual(got[big * FS / 64], 20 * math.log10(0.005), delta=0.05)
                self.assertAlmostEqual(got[small * FS / 64], 20 * math.log10(0.0015), delta=0.05)

    def test_bad_inputs_fail(self):
        for args in (([0.0] * 100, FS, 100, 64), ([0.0] * 1024, FS, 1024, 48), ([0.0] * 1000, FS, 1024, 64),
                     ([0.0] * 1024, 0.0, 1024, 64), ([0.0] * 1024, FS, 1024, 2)):
            with self.assertRaises(noise.NoiseError):
                noise.welch_grid(*args)


TAU = {"slow": 75e-12, "fast": 60e-12}


class FakeTdc:
    """tdc.characterise's simulator and search replaced: tap times from delays a cell that follow
    the codes (tau = base + per_code (code - reference)), every deck's name and body kept."""

    def __init__(self, start_s, start_f, per_code=0.1e-12, off=(0.0, 0.0)):
        self.decks = []
        self.start = (start_s, start_f)
        self.per_code = per_code
        self.off = off

    def tau(self, kind, code):
        ref = self.start[0 if kind == "slow" else 1]
        return TAU[kind] + self.off[0 if kind == "slow" else 1] + (code - ref) * self.per_code

    def install(self, case):
        saved = {name: getattr(tdc, name) for name in ("line_codes", "deck", "ngspice", "measures", "saff_offset")}
        case.addCleanup(lambda: [setattr(tdc, k, v) for k, v in saved.items()])

        def line_codes(corner):
            return self.start[0], self.start[1], 75.0, 60.0
        line_codes.steps_ps = {"slow": 0.2, "fast": 0.2}
        line_codes.per_code = {"slow": self.per_code, "fast": self.per_code}
        tdc.line_codes = line_codes
        tdc.deck = lambda corner, name, body, includes=(): (self.decks.append((name, body)), Path(name + ".sp"))[1]
        tdc.ngspice = lambda path, minutes=30: path.stem
        tdc.measures = self.measures
        tdc.saff_offset = lambda corner, a, b: 14.0

    def measures(self, text, names, path):
        body = dict(self.decks)[text]
        ds = sum(int(m.group(2) != "0") << int(m.group(1)) for m in re.finditer(r"^Vds(\d) ds\d 0 \{?(\w+)\}?", body, re.M))
        df = sum(int(m.group(2) != "0") << int(m.group(1)) for m in re.finditer(r"^Vdf(\d) df\d 0 \{?(\w+)\}?", body, re.M))
        ts, tf = self.tau("slow", ds), self.tau("fast", df)
        out = {}
        for name in names:
            m = re.fullmatch(r"t([sf])(\d+)(?:_c(\d+))?", name)
            if m:
                c = int(m.group(3) or 0)
                tau = ts if m.group(1) == "s" else tf
                shift = 1.3e-12 if (m.group(1) == "f" and c == 1) else 0.0
                out[name] = tdc.T0 + c * tdc.PERIOD + 0.2e-9 + int(m.group(2)) * tau + shift
            elif re.fullmatch(r"t[sf]5_20", name):
                out[name] = 1e-9
            elif re.fullmatch(r"t[sf]5_80", name):
                out[name] = 1.06e-9
            elif name.startswith("q"):
                out[name] = 1.8 if int(name[1:].split("_")[0]) % 2 else 0.0
            elif name == "ivdd":
                out[name] = -1e-3
        return out


CORNER = SimpleNamespace(name="tt", vdd=1.8, dir=Path("/nonexistent"))


class TrimFirstTaps(unittest.TestCase):
    def run_case(self, taps_first, off):
        fake = FakeTdc(300, 280, off=off)
        fake.install(self)
        got = tdc.characterise(CORNER, zero=True, taps_first=taps_first)
        return fake, got

    def test_same_result_fewer_conversions(self):
        # the search's codes read 0.3 ps slow and 0.5 ps fast: one trim, then in tolerance
        slow = self.run_case(False, (0.3e-12, 0.5e-12))
        fake, got = self.run_case(True, (0.3e-12, 0.5e-12))
        self.assertEqual([n for n, _ in slow[0].decks], ["tdc_trim0", "tdc_trim1"])
        # every trim taps-only, then the whole deck at the trimmed codes
        self.assertEqual([n for n, _ in fake.decks], ["tdc_trim0", "tdc_trim1", "tdc_trim1_whole"])
        self.assertIn(f".tran 5p {tdc.TAPS_STOP:.6g} 0 20p", fake.decks[1][1])
        short = fake.decks[0][1]
        self.assertIn(f".tran 5p {tdc.TAPS_STOP:.6g} 0 20p", short)
        self.assertNotIn("cal_zero 0 pwl(0 0 0.25n 0 8.5e-09", short)
        self.assertFalse(re.search(r"^\.meas tran (q\d|ivdd|t[sf]\d+_c1)", short, re.M))
        # up to TAPS_STOP the sources are the whole deck's: the same lines, the PWLs' points a prefix
        whole = slow[0].decks[0][1]
        src = lambda b: {l.split()[0]: l for l in b.split("\n") if l.startswith(("V", "X", "C"))}
        a, b = src(short), src(whole)
        self.assertEqual(sorted(a), sorted(b))
        for name in a:
            if "pwl(" not in a[name]:
                self.assertEqual(a[name], b[name])
                continue
            pa = a[name].split("pwl(")[1].rstrip(")").split()
            pb = b[name].split("pwl(")[1].rstrip(")").split()
            self.assertEqual(pa, pb[:len(pa)])
            if len(pb) > len(pa):
                self.assertGreater(float(pb[len(pa)]), tdc.TAPS_STOP)
        for key in ("ds", "df", "thresholds_ps", "lsb_ps", "zero_word"):
            self.assertEqual(got[key], slow[1][key])
        self.assertEqual(got["zero"], slow[1]["zero"])
        self.assertEqual(got["ds"], 297)
        self.assertEqual(got["df"], 275)

    def test_codes_in_tolerance_at_once_get_the_whole_deck(self):
        fake, got = self.run_case(True, (0.1e-12, -0.1e-12))
        self.assertEqual([n for n, _ in fake.decks], ["tdc_trim0", "tdc_trim0_whole"])
        slow = self.run_case(False, (0.1e-12, -0.1e-12))
        self.assertEqual(got["thresholds_ps"], slow[1]["thresholds_ps"])
        self.assertAlmostEqual(got["zero"]["zero_x_ps"], 1.3, places=6)

    def test_inputs_in_the_one_whole_deck(self):
        # the tdc bench's inputs: converted in the whole deck that follows the trims, no further deck
        fake = FakeTdc(300, 280, off=(0.3e-12, 0.5e-12))
        fake.install(self)
        xs = (0, -200, 7.5)
        got = tdc.characterise(CORNER, xs, taps_first=True)
        self.assertEqual([n for n, _ in fake.decks], ["tdc_trim0", "tdc_trim1", "tdc_trim1_whole"])
        self.assertEqual(fake.decks[2][1].count(".meas tran q0_c"), 3)
        self.assertEqual([c[0] for c in got["conversions"]], list(xs))
        self.assertEqual(got["conversions"][1][1], [bool(i % 2) for i in range(52)])
        self.assertAlmostEqual(got["power_mw"], 1.8)
        plain = FakeTdc(300, 280, off=(0.3e-12, 0.5e-12))
        plain.install(self)
        ref = tdc.characterise(CORNER, xs)
        self.assertEqual([n for n, _ in plain.decks], ["tdc_trim0", "tdc_trim1", "tdc_full"])
        self.assertEqual(got["conversions"], ref["conversions"])
        self.assertEqual(got["thresholds_ps"], ref["thresholds_ps"])

    def test_taps_alone_without_the_whole_deck(self):
        fake = FakeTdc(300, 280, off=(0.3e-12, 0.5e-12))
        fake.install(self)
        got = tdc.characterise(CORNER, taps_first=True, whole=False)
        self.assertEqual([n for n, _ in fake.decks], ["tdc_trim0", "tdc_trim1"])
        self.assertIsNone(got["power_mw"])
        self.assertIsNone(got["conversions"][0][1])
        full = FakeTdc(300, 280, off=(0.3e-12, 0.5e-12))
        full.install(self)
        ref = tdc.characterise(CORNER, taps_first=True)
        self.assertEqual(got["thresholds_ps"], ref["thresholds_ps"])
        self.assertEqual((got["ds"], got["df"], got["lsb_ps"]), (ref["ds"], ref["df"], ref["lsb_ps"]))

    def test_refused_combinations(self):
        FakeTdc(300, 280).install(self)
        for kw in ({"whole": False}, {"whole": False, "taps_first": True, "zero": True},
                   {"whole": False, "taps_first": True, "xs": (0, 7.5)}, {"xs": (7.5, 0)},
                   {"xs": (7.5, 0), "taps_first": True}):
            with self.assertRaises(BenchError, msg=str(kw)):
                tdc.characterise(CORNER, **kw)

    def test_klu_only_in_the_tables(self):
        # the full TDC's decks keep the default solver (KLU moved a trim by a code at tt); the
        # line tables' deck gets KLU when asked, the search's decks never
        for xs, zero, taps in (((0, 0), (1,), False), ((0,), (), True)):
            body, _ = tdc.tdc_deck(CORNER, 300, 280, xs, zero, taps_only=taps)
            self.assertNotIn(".options klu", body.split("\n"))
        bodies = {}
        saved = tdc.deck, tdc.ngspice, tdc.measures
        self.addCleanup(lambda: (setattr(tdc, "deck", saved[0]), setattr(tdc, "ngspice", saved[1]),
                                 setattr(tdc, "measures", saved[2])))
        tdc.deck = lambda corner, name, body, includes=(): (bodies.__setitem__(name, body), Path(name))[1]
        tdc.ngspice = lambda path, minutes=30: ""
        tdc.measures = lambda text, names, path: {n: 1e-10 + int(n.split("_t")[1]) * 7e-11 for n in names}
        tdc.run_lines(CORNER, "plain", [("slow", 300)])
        tdc.line_tables(CORNER, 300, 280, klu=True)
        self.assertNotIn(".options klu", bodies["plain"].split("\n"))
        self.assertIn(".options klu", bodies["line_tables"].split("\n"))

    def test_taps_only_converts_zero_once(self):
        for xs, zero in (((0, 0), ()), ((0,), (0,)), ((7.5,), ())):
            with self.assertRaises(BenchError):
                tdc.tdc_deck(CORNER, 300, 280, xs, zero, taps_only=True)


class AtCodes(unittest.TestCase):
    """tdc.at_codes: the whole TDC's LSB and range at given codes from one taps-only deck."""

    def run_at(self, ts_ps, tf_ps, drop=None):
        saved = tdc.deck, tdc.ngspice, tdc.measures
        self.addCleanup(lambda: (setattr(tdc, "deck", saved[0]), setattr(tdc, "ngspice", saved[1]),
                                 setattr(tdc, "measures", saved[2])))
        asked = []
        tdc.deck = lambda corner, name, body, includes=(): (asked.append((name, body)), Path(name))[1]
        tdc.ngspice = lambda path, minutes=30: ""

        def measures(text, names, path):
            got = {f"ts{k}": tdc.T0 + t * 1e-12 for k, t in enumerate(ts_ps)}
            got.update({f"tf{k}": tdc.T0 + t * 1e-12 for k, t in enumerate(tf_ps)})
            got.update({n: 0.0 for n in names if n not in got})
            if drop:
                raise BenchError(f"no measure {drop}")
            return got
        tdc.measures = measures
        return tdc.at_codes(CORNER, 300, 280, "cal_end"), asked

    def test_known_answer(self):
        # taps 75 ps and 60 ps apart: LSB 15 ps, every code monotonic (32), range 480 ps
        (lsb, codes, span), asked = self.run_at([75.0 * k for k in range(12)], [60.0 * k for k in range(12)])
        self.assertAlmostEqual(lsb, 15.0, places=9)
        self.assertEqual(codes, 32)
        self.assertAlmostEqual(span, 480.0, places=6)
        # one taps-only deck at the codes asked
        self.assertEqual([name for name, _ in asked], ["cal_end"])
        self.assertIn(f".tran 5p {tdc.TAPS_STOP:.6g}", asked[0][1])

    def test_swapped_lines_or_factor_two(self):
        # the fast line slower than the slow: a negative LSB and thresholds that fall
        (lsb, codes, _), _ = self.run_at([60.0 * k for k in range(12)], [75.0 * k for k in range(12)])
        self.assertAlmostEqual(lsb, -15.0, places=9)
        self.assertLess(codes, 32)
        (lsb, _, span), _ = self.run_at([150.0 * k for k in range(12)], [120.0 * k for k in range(12)])
        self.assertAlmostEqual(lsb, 30.0, places=9)
        self.assertAlmostEqual(span, 960.0, places=6)

    def test_missing_measure_fails(self):
        with self.assertRaises(BenchError):
            self.run_at([75.0 * k for k in range(12)], [60.0 * k for k in range(12)], drop="ts3")


class RestartOneCopyADeck(unittest.TestCase):
    def capture(self):
        """divsel.run (the eight-copy deck) and pllrows' deck, ngspice and read_table replaced:
        decks kept, FB of copy j rising 9.7 ns + j ps after its release."""
        calls, decks = [], {}
        saved = divsel.run, p.deck, p.ngspice, p.read_table

        def wave(j, t):
            first = divsel.RS_RELEASE + j / divsel.FIN / divsel.PHASES + 10e-12 + 9.7e-9 + j * 1e-12
            return [1.8 if first <= x < first + 1e-9 else 0.0 for x in t]

        def run(corner, name, body, stop, fin, names=(), minutes=10):
            calls.append((name, body, stop))
            t = [k * 1e-12 for k in range(0, 17000, 5)]
            return "", t, {n: wave(int(n[2:]), t) for n in names}

        def deck(corner, name, body, includes=()):
            decks[name] = body
            return Path(name + ".sp")

        def read_table(path):
            j = int(Path(path).stem[-1])
            t = [k * 1e-12 for k in range(0, 17000, 5)]
            return [t, wave(j, t)]
        divsel.run = run
        p.deck, p.ngspice, p.read_table = deck, (lambda path, minutes=30: ""), read_table
        self.addCleanup(lambda: (setattr(divsel, "run", saved[0]), setattr(p, "deck", saved[1]),
                                 setattr(p, "ngspice", saved[2]), setattr(p, "read_table", saved[3])))
        return calls, decks

    def test_each_copy_as_in_the_eight_copy_deck(self):
        calls, decks = self.capture()
        divsel.restart_deck(CORNER, "divsel_restart_delay", 0)
        (_, whole, stop), = calls
        releases, rises = p.restart_decks(CORNER)
        self.assertEqual(sorted(decks), [f"divsel_restart_delay{j}" for j in range(divsel.PHASES)])
        wlines = set(whole.strip().split("\n"))
        step = 1 / divsel.FIN / p.RESTART_STEPS
        for j in range(divsel.PHASES):
            body = decks[f"divsel_restart_delay{j}"]
            self.assertIn(f".tran {step:.4g} {stop:.5g} 0 {step:.4g}", body)      # the same length
            self.assertIn(f"wrdata divsel_restart_delay{j}.txt v(fb{j})", body)
            lines = {l for l in body.strip().split("\n") if not l.startswith((".", "set", "run", "wrdata"))}
            self.assertTrue(lines <= wlines)                      # nothing that the eight-copy deck lacks
            own = {l for l in wlines if re.search(rf"\b(rs|vdd|o|fb|mc|g0|g1){j}\b", l)}
            self.assertTrue(own <= lines)                         # and all of copy j
            self.assertFalse([l for l in lines if re.search(r"\b(rs|fb)[0-7]\b", l) and not re.search(rf"\b(rs|fb){j}\b", l)])
        self.assertEqual(len(releases), divsel.PHASES)

    def test_delay_from_the_copies(self):
        self.capture()
        # first FB 9.7 ns + j ps after each release; less 29 periods of 3.1 GHz (N = 31, even copies)
        # or 30 of 3.2 GHz (N = 32, odd): the least path is copy 1's, 20.2 ps under copy 0's
        rd = p.restart_delay(CORNER, 50e-12)
        self.assertAlmostEqual(rd, 9.7e-9 + 1e-12 - 30 / divsel.FIN - 50e-12, delta=5.1e-12)

    def test_no_fb_after_a_release_fails(self):
        calls, decks = self.capture()
        p.read_table = lambda path: [[0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0]]
        with self.assertRaises(BenchError):
            p.restart_delay(CORNER, 50e-12)


class Settled(unittest.TestCase):
    def test_swing(self):
        t = [k * 1e-12 for k in range(1001)]
        v = [0.7 * math.sin(2 * math.pi * 3.2e9 * x) for x in t]
        self.assertAlmostEqual(p.swing(t, v, 0, 1e-9), 1.4, delta=1e-3)
        self.assertAlmostEqual(p.swing(t, [2 * x for x in v], 0, 1e-9), 2.8, delta=2e-3)
        with self.assertRaises(BenchError):
            p.swing(t, v, 2e-9, 3e-9)

    def fake_deck(self, grow):
        """copies_deck replaced: every copy the same sine at 3.2 GHz, its swing growing by `grow`
        (relative) from the first kick to the end."""
        saved = p.copies_deck

        def copies_deck(corner, name, copies, vbp0, t_stop, extra=(), waves=(), step=p.STEP_LOOP):
            t = [k * step for k in range(int(t_stop / step) + 1)]
            amp = [1.4 * (1 + grow * min(max((x - p.ISF_START) / (t_stop - p.ISF_START), 0), 1)) for x in t]
            s = [a * math.sin(2 * math.pi * 3.2e9 * x) for a, x in zip(amp, t)]
            return t, {c[0]: s for c in copies}, {w: [0.5] * len(t) for w in waves}
        p.copies_deck = copies_deck
        self.addCleanup(setattr, p, "copies_deck", saved)

    def test_unsettled_swing_fails(self):
        self.fake_deck(0.01)
        with self.assertRaisesRegex(BenchError, "not settled"):
            p.isf_run(CORNER, 9, 141, 1.0)

    def test_settled_swing_passes_the_check(self):
        self.fake_deck(0.0005)
        # identical copies: the check passes, then the kicks are found to move nothing
        with self.assertRaisesRegex(BenchError, "moved nothing"):
            p.isf_run(CORNER, 9, 141, 1.0)


if __name__ == "__main__":
    unittest.main()
