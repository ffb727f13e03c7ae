"""Bench tdc: delay-line codes, LSB, range and a transfer check of the Vernier TDC on transistors.

line_codes(corner) finds ds and df for tauS = 75 ps and tauF = 60 ps from the tap times of each
line in short transients (range by four trials, fine code by binary search). main() then runs the
whole TDC (tdc.spice: both lines, 52 comparators, dummies and retiming flops) at those codes,
measures the tap times with every comparator loading, prints lsb_ps and range_ps, checks the
thermometer of several conversions against the measured thresholds (transfer_errors) and prints
the power at 100 MHz. INL (comparator offsets) is not measured yet, so inl_lsb is not printed.
"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import tdc_map  # noqa: E402

from hatch.common import BenchError, Corner, deck, figure, measures, ngspice, say  # noqa: E402

TAU_S, TAU_F = 75e-12, 60e-12          # targets: LSB = 15 ps, 5 (tauS - tauF) = tauS
SLOW_LOAD, FAST_LOAD = 8, 7            # saff inputs on every tap (as tools/gen_tdc.py)
X_PS = (0, -200, -7.5, 7.5, 200)       # transfer check at tt: t_stop - t_start, ps (tap times at the first)
X_PS_CORNER = (0,)                     # ss, ff: one conversion at x = 0 (tap times and power)
PERIOD = 10e-9                         # 100 MHz reference
T0 = 0.5e-9                            # first start edge
MARGIN_PS = 5.0                        # x within this of a threshold is not judged (comparator offset)


def ref_source(name, node, delay_s):
    """SPICE lines of the reference source: 100 MHz sine of 0.8 Vpp from 50 ohm, 1 nH bond wire, 1.5 pF pad at node."""
    return [f"V{name} {name}_src 0 sin(0 0.4 100meg {delay_s:.6g} 0 0)",
            f"R{name} {name}_src {name}_bw 50",
            f"L{name} {name}_bw {node} 1n",
            f"C{name} {node} 0 1.5p"]



def code_sources(tag, prefix, code):
    """DC sources holding a 9-bit code: bit 1 = vdd."""
    return [f"V{tag}{k} {prefix}{k} 0 {{{'vdd' if (code >> k) & 1 else 0}}}" for k in range(9)]


def edge(name, node, t_rise):
    """Ideal 100 MHz square from t_rise, 20 ps edges (before any TDC path, so its shape is common)."""
    return f"V{name} {node} 0 pulse(0 {{vdd}} {t_rise:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})"


def loaded_line(tag, kind, code, t_in):
    """One vdl_line with its tap loads as in the TDC: 8 saff ck inputs (slow) or 7 d inputs (fast),
    as the saff's input devices (tail, reference and two precharge gates; the input NMOS), merged per tap."""
    taps = " ".join(f"{tag}t{k}" for k in range(12))
    ds = " ".join(f"{tag}c{k}" for k in range(9))
    lines = [edge(f"{tag}in", f"{tag}in", t_in), f"X{tag} {tag}in {tag}out {taps} {ds} vdd 0 vdl_line"]
    lines += code_sources(f"{tag}c", f"{tag}c", code)
    for k in range(12):
        # a tap's saff inputs merged into one device of their summed width (gate and diffusion)
        if kind == "slow" or k == 0:   # ck (fast tap 0 carries the same): tail NMOS (source at vss),
            #                              reference NMOS, two precharge PMOS (at vdd)
            n = SLOW_LOAD
            lines.append(f"X{tag}l{k} 0 {tag}t{k} 0 0 sky130_fd_pr__nfet_01v8 w={0.5 * n:g} l=0.15 "
                         f"ad={0.145 * n:g} as={0.145 * n:g} pd={1.58 * n:g} ps={1.58 * n:g}")
            # the reference device: its source t is high while ck rises, so it is mostly off
            lines.append(f"X{tag}r{k} vdd {tag}t{k} vdd 0 sky130_fd_pr__nfet_01v8 w={0.5 * n:g} l=0.15 "
                         f"ad={0.145 * n:g} as={0.145 * n:g} pd={1.58 * n:g} ps={1.58 * n:g}")
            lines.append(f"X{tag}p{k} vdd {tag}t{k} vdd vdd sky130_fd_pr__pfet_01v8 w={0.84 * n:g} l=0.15 "
                         f"ad={0.244 * n:g} as={0.244 * n:g} pd={2.84 * n:g} ps={2.84 * n:g}")
        else:                    # d: input NMOS; while the stop edge runs most comparators' tails are
            n = FAST_LOAD / 4    # on (channel at vss), the rest precharged (source and drain high):
            #                      3/4 and 1/4 (in the full TDC at tt, half and half read tauF 0.9 ps
            #                      slow, all on 1.1 ps fast: LSB 13.48 and 15.47 ps)
            lines.append(f"X{tag}l{k} 0 {tag}t{k} 0 0 sky130_fd_pr__nfet_01v8 w={0.5 * 3 * n:g} l=0.15 "
                         f"ad={0.145 * 3 * n:g} as={0.145 * 3 * n:g} pd={1.58 * 3 * n:g} ps={1.58 * 3 * n:g}")
            lines.append(f"X{tag}h{k} vdd {tag}t{k} vdd 0 sky130_fd_pr__nfet_01v8 w={0.5 * n:g} l=0.15 "
                         f"ad={0.145 * n:g} as={0.145 * n:g} pd={1.58 * n:g} ps={1.58 * n:g}")
    lines += [f".meas tran {tag}_t{k} when v({tag}t{k})='vdd/2' rise=1" for k in range(12)]
    return lines


def slope(times):
    """Least-squares delay per cell of tap times t[0..11]."""
    n = len(times)
    km, tm = (n - 1) / 2, sum(times) / n
    return sum((k - km) * (t - tm) for k, t in enumerate(times)) / sum((k - km) ** 2 for k in range(n))


def run_lines(corner, name, pairs):
    """Simulate loaded lines: pairs = [(kind, code), ...]; return [tau] in the same order."""
    body = ["Vdd vdd 0 {vdd}", ".option method=trap"]
    for i, (kind, code) in enumerate(pairs):
        body += loaded_line(f"l{i}", kind, code, 100e-12)
    body += [".tran 2p 2.5n", ".save " + " ".join(f"v(l{i}t{k})" for i in range(len(pairs)) for k in range(12))]
    path = deck(corner, name, "\n".join(body))
    text = ngspice(path)
    names = [f"l{i}_t{k}" for i in range(len(pairs)) for k in range(12)]
    got = measures(text, names, path)
    return [slope([got[f"l{i}_t{k}"] for k in range(12)]) for i in range(len(pairs))]


def line_codes(corner):
    """(ds, df, tau_s_ps, tau_f_ps) giving tauS = 75 ps and tauF = 60 ps at this corner.

    Code = 128 r + f; a larger code is a longer delay within a range, and ranges overlap. Four
    trials at f = 64 pick each line's range r (tau nearest its target), then seven binary steps on
    f, both lines in each run; the code nearest the target among those tried is returned."""
    trial = run_lines(corner, "codes_range", [(kind, 128 * r + 64) for r in range(4) for kind in ("slow", "fast")])
    tried = {"slow": {}, "fast": {}}
    for i, (r, kind) in enumerate((r, kind) for r in range(4) for kind in ("slow", "fast")):
        tried[kind][128 * r + 64] = trial[i]
    target = {"slow": TAU_S, "fast": TAU_F}
    base = {kind: 128 * min(range(4), key=lambda r: abs(tried[kind][128 * r + 64] - target[kind]))
            for kind in ("slow", "fast")}
    lo = {kind: 0 for kind in base}
    hi = {kind: 127 for kind in base}
    for step in range(7):
        mid = {kind: (lo[kind] + hi[kind] + 1) // 2 for kind in base}
        taus = run_lines(corner, f"codes_fine{step}", [(kind, base[kind] + mid[kind]) for kind in ("slow", "fast")])
        for kind, tau in zip(("slow", "fast"), taus):
            tried[kind][base[kind] + mid[kind]] = tau
            if tau <= target[kind]:
                lo[kind] = mid[kind]
            else:
                hi[kind] = mid[kind] - 1
    best = {kind: min(tried[kind], key=lambda c: abs(tried[kind][c] - target[kind])) for kind in base}
    steps = {}
    for kind in base:
        near = sorted(c for c in tried[kind] if c // 128 == best[kind] // 128)
        pairs = [(b - a, tried[kind][b] - tried[kind][a]) for a, b in zip(near, near[1:]) if b - a <= 2]
        steps[kind] = max((abs(dt) / dc for dc, dt in pairs), default=float("nan"))
    line_codes.steps_ps = {kind: steps[kind] * 1e12 for kind in steps}
    return best["slow"], best["fast"], tried["slow"][best["slow"]] * 1e12, tried["fast"][best["fast"]] * 1e12


def tdc_deck(corner, ds, df, xs):
    """The whole TDC at codes ds, df: one conversion per entry of xs (ps), one REF period each."""
    pairs = tdc_map.comparators()
    n_cyc = len(xs)
    start = ["0 0"]
    stop = ["0 0"]
    for c, x in enumerate(xs):
        ts = T0 + c * PERIOD
        tp = ts + x * 1e-12
        for wave, t in ((start, ts), (stop, tp)):
            wave += [f"{t:.6g} 0", f"{t + 20e-12:.6g} {{vdd}}", f"{t + PERIOD / 2:.6g} {{vdd}}", f"{t + PERIOD / 2 + 20e-12:.6g} 0"]
    body = ["Vdd vdd 0 {vdd}", ".option method=trap",
            f"Vstart start 0 pwl({' '.join(start)})", f"Vstop stop 0 pwl({' '.join(stop)})",
            "Vcal cal_zero 0 0", "Vdth0 dth0 0 0", "Vdth1 dth1 0 0"]
    body += code_sources("ds", "ds", ds) + code_sources("df", "df", df)
    qs = " ".join(f"q{i}" for i in range(len(pairs)))
    body.append(f"XT start stop cal_zero dth0 dth1 {' '.join(f'ds{k}' for k in range(9))} "
                f"{' '.join(f'df{k}' for k in range(9))} {qs} vdd 0 tdc")
    body += [f"Cq{i} q{i} 0 2f" for i in range(len(pairs))]      # a logic input each
    meas = []
    # tap times of every conversion, every comparator loading (tsK, tfK: first conversion)
    for c in range(n_cyc):
        for line in ("s", "f"):
            for k in range(12):
                name = f"t{line}{k}" + (f"_c{c}" if c else "")
                body.append(f".meas tran {name} when v(xt.t{line}{k})='vdd/2' rise={c + 1}")
                meas.append(name)
    for line in ("s", "f"):              # tap edge of the middle tap, for the comparator bench
        for lvl in (20, 80):
            name = f"t{line}5_{lvl}"
            body.append(f".meas tran {name} when v(xt.t{line}5)='vdd*{lvl / 100:g}' rise=1")
            meas.append(name)
    # q of every conversion, 1 ns after the REF falling edge
    for c in range(n_cyc):
        t_read = T0 + c * PERIOD + PERIOD / 2 + 1e-9
        for i in range(len(pairs)):
            name = f"q{i}_c{c}"
            body.append(f".meas tran {name} find v(q{i}) at={t_read:.6g}")
            meas.append(name)
    # supply power over the first REF period (rising and falling edges, decisions, retiming)
    body.append(f".meas tran ivdd avg i(Vdd) from={T0 - 0.3e-9:.6g} to={T0 + PERIOD - 0.3e-9:.6g}")
    meas.append("ivdd")
    # steps of at most 20 ps (500 a REF cycle); the edges themselves take the truncation-error steps
    body.append(f".tran 5p {T0 + (n_cyc - 1) * PERIOD + PERIOD / 2 + 1.2e-9:.6g} 0 20p")
    body.append(".save " + " ".join([f"v(q{i})" for i in range(len(pairs))] +
                                    [f"v(xt.t{line}{k})" for line in "sf" for k in range(12)] + ["i(Vdd)"]))
    return "\n".join(body), meas


def common_range(thr):
    """Codes resolved in every configuration: for each configuration, the longest run of adjacent
    codes of -16..+15 whose measured thresholds rise monotonically; the worst configuration's run."""
    table = tdc_map.table()
    worst = None
    for c in range(4):
        t = [thr[i] for i in table[c]]
        best = run = 1
        for a, b in zip(t, t[1:]):
            run = run + 1 if b > a else 1
            best = max(best, run)
        worst = best if worst is None else min(worst, best)
    return worst


def saff_offset(corner, ramp_ck, ramp_d):
    """Systematic time offset of the saff (no mismatch): the largest lag of d behind ck (at their
    vdd/2 crossings) still read as "d leads", from 40 saffs with d - ck from -80 to +76 ps, 4 ps
    apart, driven by ramps as long as the taps' (0-100 %, from their 20-80 % times in the TDC)."""
    lags = [-80 + 4 * k for k in range(40)]
    t_ck = 1e-9 - ramp_ck / 2          # so that ck crosses vdd/2 at 1 ns
    body = ["Vdd vdd 0 {vdd}", ".option method=trap",
            f"Vck ck 0 pulse(0 {{vdd}} {t_ck:.6g} {ramp_ck:.6g} 40p 4.9n 10n)"]
    for i, lag in enumerate(lags):
        body += [f"Vd{i} d{i} 0 pulse(0 {{vdd}} {1e-9 + lag * 1e-12 - ramp_d / 2:.6g} {ramp_d:.6g} 40p 4.9n 10n)",
                 f"X{i} d{i} ck q{i} qb{i} vdd 0 saff", f"Cq{i} q{i} 0 2f", f"Cb{i} qb{i} 0 2f",
                 f".meas tran q{i} find v(q{i}) at=3n"]
    body += [".tran 1p 3.2n 0 5p", ".save " + " ".join(f"v(q{i})" for i in range(len(lags)))]
    path = deck(corner, "saff_offset", "\n".join(body))
    got = measures(ngspice(path), [f"q{i}" for i in range(len(lags))], path)
    ones = [lag for i, lag in enumerate(lags) if got[f"q{i}"] > corner.vdd / 2]
    zeros = [lag for i, lag in enumerate(lags) if got[f"q{i}"] <= corner.vdd / 2]
    if not ones or not zeros or max(ones) > min(zeros):
        raise BenchError(f"saff decision is not monotonic in the d - ck lag (ones at {ones})")
    return (max(ones) + min(zeros)) / 2


def refbuf_check(corner):
    """refbuf from ref_source: REF_CK duty, delay and supply power (jitter is not measured here)."""
    body = ["Vdd vdd 0 {vdd}", ".option method=trap"] + ref_source("ref", "pad", 0.0) + \
           ["Xrb pad refck vdd 0 refbuf", "Cl refck 0 50f",
            ".meas tran tr1 when v(refck)='vdd/2' rise=2", ".meas tran tf1 when v(refck)='vdd/2' fall=3",
            ".meas tran tr2 when v(refck)='vdd/2' rise=3",
            ".meas tran ivdd avg i(Vdd) from=20n to=40n",
            ".tran 25p 45n", ".save v(refck) v(pad) i(Vdd)"]
    path = deck(corner, "refbuf", "\n".join(body))
    got = measures(ngspice(path), ["tr1", "tf1", "tr2", "ivdd"], path)
    period = got["tr2"] - got["tr1"]
    high = (got["tf1"] - got["tr1"]) % period       # the first fall measured may precede tr1
    return 100 * high / period, 1e-6 / period, -got["ivdd"] * corner.vdd * 1e6


def main():
    corner = Corner()
    say(corner.describe())
    if corner.seed:
        # a mismatch sample is run for the tdc_inl row alone, and INL needs the comparators'
        # offsets, which this bench does not measure yet: fail at once rather than spend the
        # sample's minutes on figures that no sampled row reads (the row stands in signoff/pending)
        raise BenchError("inl_lsb is not measured yet (no comparator-offset stage): mismatch sample not run")
    begin = time.time()
    duty, freq, rb_power = refbuf_check(corner)
    say(f"refbuf from ref_source: REF_CK at {freq:.2f} MHz")
    figure("refbuf_duty_pct", duty)
    figure("refbuf_power_uw", rb_power)
    ds, df, tau_s, tau_f = line_codes(corner)
    say(f"line codes: ds = {ds} (range {ds >> 7}, fine {ds & 127}), tauS = {tau_s:.2f} ps; "
        f"df = {df} (range {df >> 7}, fine {df & 127}), tauF = {tau_f:.2f} ps "
        f"(loads as saff input devices; {time.time() - begin:.0f} s)")
    say(f"largest fine step seen near the targets: slow {line_codes.steps_ps['slow']:.3f} ps, "
        f"fast {line_codes.steps_ps['fast']:.3f} ps")
    figure("ds_code", ds)
    figure("df_code", df)
    figure("tau_s_ps", tau_s)
    figure("tau_f_ps", tau_f)

    t1 = time.time()
    xs = X_PS if corner.name == "tt" else X_PS_CORNER
    body, names = tdc_deck(corner, ds, df, xs)
    path = deck(corner, "tdc_full", body, includes=["tdc"])
    got = measures(ngspice(path, minutes=28), names, path)
    say(f"full TDC deck: {len(xs)} conversion(s) at 100 MHz, steps <= 20 ps, in {time.time() - t1:.0f} s")
    ts = [got[f"ts{k}"] for k in range(12)]
    tf = [got[f"tf{k}"] for k in range(12)]
    tau_s_full, tau_f_full = slope(ts), slope(tf)
    ramp_ck = (got["ts5_80"] - got["ts5_20"]) / 0.6
    ramp_d = (got["tf5_80"] - got["tf5_20"]) / 0.6
    delta = saff_offset(corner, ramp_ck, ramp_d)
    say(f"tap edges (20-80 %): slow {ramp_ck * 0.6e12:.1f} ps, fast {ramp_d * 0.6e12:.1f} ps")
    figure("saff_offset_ps", delta)
    say("q = 1 while d lags ck by less than saff_offset_ps (common to all 52 comparators; offset trim)")
    say(f"with every comparator loading: tauS = {tau_s_full * 1e12:.2f} ps, tauF = {tau_f_full * 1e12:.2f} ps")
    # threshold of comparator i: q = 1 while x < (slow tap m - fast tap n) + the saff's offset
    x0 = xs[0] * 1e-12
    pairs = tdc_map.comparators()
    thr = [((ts[m] - T0) - (tf[n] - T0 - x0)) * 1e12 + delta for m, n in pairs]
    lsb = tau_s_full - tau_f_full
    figure("lsb_ps", lsb * 1e12)
    codes = common_range(thr)
    figure("range_ps", codes * lsb * 1e12)
    say(f"monotonic codes in the worst configuration: {codes} of 32; threshold offset at code 0: "
        f"{thr[pairs.index((4, 5))]:.2f} ps (q16), {thr[pairs.index((8, 10))]:.2f} ps (q45)")

    vdd = corner.vdd
    errors = skipped = 0
    for c, x in enumerate(xs):
        # this conversion's own tap times (the lines are measured again in every REF cycle)
        if c:
            tsc = [got[f"ts{k}_c{c}"] - c * PERIOD for k in range(12)]
            tfc = [got[f"tf{k}_c{c}"] - c * PERIOD for k in range(12)]
            thr = [((tsc[m] - T0) - (tfc[n] - T0 - x * 1e-12)) * 1e12 + delta for m, n in pairs]
            say(f"conversion {c}: tauS = {slope(tsc) * 1e12:.2f} ps, tauF = {slope(tfc) * 1e12:.2f} ps, "
                f"slow tap 0 at {(tsc[0] - T0) * 1e12:.1f} ps, fast tap 0 at {(tfc[0] - T0 - x * 1e-12) * 1e12:.1f} ps")
        word = "".join("1" if got[f"q{i}_c{c}"] > vdd / 2 else "0" for i in range(len(pairs)))
        bad = []
        for i in range(len(pairs)):
            if abs(x - thr[i]) < MARGIN_PS:
                skipped += 1
                continue
            if (got[f"q{i}_c{c}"] > vdd / 2) != (x < thr[i]):
                bad.append(i)
        errors += len(bad)
        say(f"x = {x:+7.1f} ps: q51..q0 = {word[::-1]}" + (f"  wrong: {bad}" if bad else ""))
    say(f"{skipped} comparator readings within {MARGIN_PS} ps of their threshold were not judged")
    if corner.name == "tt":
        figure("transfer_errors", errors)
    power = -got["ivdd"] * vdd * 1e3
    figure("tdc_power_mw", power)

    say("inl_lsb not measured in this version (no comparator offsets yet)")
    say(f"bench time {time.time() - begin:.0f} s on one core")
