"""Bench tdc: delay-line codes, LSB, range and a transfer check of the Vernier TDC on transistors.

line_codes(corner) finds ds and df for tauS = 75 ps and tauF = 60 ps from the tap times of each
line in short transients (range by four trials, fine code by binary search). characterise() then
runs the whole TDC (tdc.spice: both lines, 52 comparators, dummies and retiming flops) at x = 0,
trims the codes until its tauS and tauF lie within 0.25 ps of the targets (at most two trims), and
returns what the model's fit reads. main() prints lsb_ps and range_ps from it, checks the
thermometer of several conversions against the measured thresholds (transfer_errors) and prints
the power at 100 MHz. INL (comparator offsets) is not measured yet, so inl_lsb is not printed.
"""
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import tdc_map  # noqa: E402

from hatch.common import BenchError, Corner, deck, figure, measures, ngspice, say  # noqa: E402

TAU_S, TAU_F = 75e-12, 60e-12          # targets: LSB = 15 ps, 5 (tauS - tauF) = tauS
SLOW_LOAD, FAST_LOAD = 8, 7            # saff inputs on every tap (analog/tdc.spice, dummies included)
TDC_NETLIST = Path(__file__).resolve().parents[2] / "analog" / "tdc.spice"
X_PS = (0, -200, -7.5, 7.5, 200)       # transfer check at tt: t_stop - t_start, ps (tap times at the first)
X_PS_CORNER = (0,)                     # ss, ff: one conversion at x = 0 (tap times and power)
PERIOD = 10e-9                         # 100 MHz reference
T0 = 0.5e-9                            # first start edge
MARGIN_PS = 5.0                        # x within this of a threshold is not judged (comparator offset)
TRIM_PS = 0.25                         # the full TDC's tauS and tauF kept within this of their targets
TRIM_RUNS = 2                          # code corrections from full-TDC runs, at most


def ref_source(name, node, delay_s):
    """SPICE lines of the reference source: 100 MHz sine of 0.8 Vpp from 50 ohm, 1 nH bond wire, 1.5 pF pad at node."""
    return [f"V{name} {name}_src 0 sin(0 0.4 100meg {delay_s:.6g} 0 0)",
            f"R{name} {name}_src {name}_bw 50",
            f"L{name} {name}_bw {node} 1n",
            f"C{name} {node} 0 1.5p"]



def code_sources(tag, prefix, code):
    """DC sources holding a 9-bit code: bit 1 = vdd."""
    return [f"V{tag}{k} {prefix}{k} 0 {{{'vdd' if (code >> k) & 1 else 0}}}" for k in range(9)]


def edge(name, node, t_rise, high=PERIOD / 2 - 20e-12):
    """Ideal 100 MHz square from t_rise, 20 ps edges (before any TDC path, so its shape is common)."""
    return f"V{name} {node} 0 pulse(0 {{vdd}} {t_rise:.6g} 20p 20p {high:.6g} {PERIOD:.6g})"


def tap_wire_ff(kind, text=None):
    """The wire capacitance (fF) that analog/tdc.spice puts on every tap of the slow ("slow", ts0..ts11)
    or fast ("fast", tf0..tf11) line: one capacitor a tap to vss, all equal; anything else raises."""
    if text is None:
        text = TDC_NETLIST.read_text()
    prefix = {"slow": "ts", "fast": "tf"}[kind]
    found = {}
    for match in re.finditer(rf"^C\w+\s+{prefix}(\d+)\s+vss\s+(\S+)\s*(?:\$.*)?$", text, re.M | re.I):
        value = match.group(2).lower()
        if not re.fullmatch(r"\d+(\.\d+)?f", value):
            raise BenchError(f"tap wire {prefix}{match.group(1)} in analog/tdc.spice: value {value!r} is not in fF")
        if match.group(1) in found:
            raise BenchError(f"tap {prefix}{match.group(1)} has two wire capacitors in analog/tdc.spice")
        found[match.group(1)] = float(value[:-1])
    if sorted(found, key=int) != [str(k) for k in range(12)]:
        raise BenchError(f"analog/tdc.spice: wire capacitors on {prefix} taps {sorted(found, key=int)}, not on all 12")
    if len(set(found.values())) != 1:
        raise BenchError(f"analog/tdc.spice: unequal wire capacitors on the {kind} taps: {found}")
    return found["0"]


def input_load(port, node, gnd="0", text=None):
    """SPICE lines of what the TDC's input `port` ("start" or "stop") loads its driver with, read from
    analog/tdc.spice: the wire capacitor on the port and every transistor whose gate is the port
    (the input inverters and the retiming clock's first stage), their other nets kept apart under
    a prefix. For decks that leave the TDC out but keep its load on REF or FB."""
    if port not in ("start", "stop"):
        raise BenchError(f"the TDC has no input {port!r}")
    if text is None:
        text = TDC_NETLIST.read_text()
    rename = lambda net: node if net == port else gnd if net == "vss" else "vdd" if net == "vdd" else f"tdc{port}_{net}"
    lines = [f"* the TDC's {port} input (analog/tdc.spice) on {node}"]
    for raw in text.split("\n"):
        f = raw.split("$")[0].split()
        if len(f) >= 6 and f[0].upper().startswith("X") and "sky130_fd_pr__" in f[5] and f[2] == port:
            lines.append(" ".join([f"{f[0]}_{port}"] + [rename(n) for n in f[1:5]] + f[5:]))
        elif len(f) == 4 and f[0].upper().startswith("C") and f[1] == port:
            lines.append(" ".join([f"{f[0]}_{port}", node, rename(f[2]), f[3]]))
    if not any(l.startswith("C") for l in lines) or sum(1 for l in lines if l.startswith("X")) < 2:
        raise BenchError(f"analog/tdc.spice: no wire or fewer than two gates on {port}")
    return lines


def loaded_line(tag, kind, code, t_in, high=PERIOD / 2 - 20e-12):
    """One vdl_line with its tap loads as in the TDC: 8 saff ck inputs (slow) or 7 d inputs (fast),
    as the saff's input devices (tail, reference and two precharge gates; the input NMOS), merged per tap.
    Its input buffer is starved from its own PMOS bias, as the slow line's in the TDC."""
    taps = " ".join(f"{tag}t{k}" for k in range(12))
    ds = " ".join(f"{tag}c{k}" for k in range(9))
    lines = [edge(f"{tag}in", f"{tag}in", t_in, high), f"X{tag} {tag}in {tag}out {taps} {ds} {tag}bp {tag}bp vdd 0 vdl_line"]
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
    wire = tap_wire_ff(kind)
    lines += [f"C{tag}w{k} {tag}t{k} 0 {wire:g}f" for k in range(12)]
    lines += [f".meas tran {tag}_t{k} when v({tag}t{k})='vdd/2' rise=1" for k in range(12)]
    return lines


def slope(times):
    """Least-squares delay per cell (s) of the tap times t[0..n-1] (s) of one edge down a line.
    Fewer than three times, a time that is not a finite number, or a slope that is not positive
    (the edge does not run down the line) raise BenchError."""
    if len(times) < 3 or any(not isinstance(t, (int, float)) or not math.isfinite(t) for t in times):
        raise BenchError(f"tap times unusable for a delay per cell: {times}")
    n = len(times)
    km, tm = (n - 1) / 2, sum(times) / n
    tau = sum((k - km) * (t - tm) for k, t in enumerate(times)) / sum((k - km) ** 2 for k in range(n))
    if tau <= 0:
        raise BenchError(f"tap times do not rise along the line (slope {tau:.3g} s a cell)")
    return tau


def run_lines(corner, name, pairs, stop=2.5e-9, max_step=None, klu=False):
    """Simulate loaded lines: pairs = [(kind, code), ...]; return [tau] in the same order. The input
    edge stays high until the run stops at `stop` (s), so a slow code's edge is never caught up.
    Without max_step ngspice's largest step is the smaller of the 2 ps tstep and stop / 50 (the
    search's decks: 2 ps, 1264 points in 2.5 ns); line_tables gives max_step = 50 ps. klu: KLU
    solves the matrix (the pll bench's line_tables: the same tap times at tt, within 0.01 ps at
    ss, a third faster; the search keeps the default solver, as 0.01 ps can move a code)."""
    body = ["Vdd vdd 0 {vdd}", ".option method=trap"] + ([".options klu"] if klu else [])
    for i, (kind, code) in enumerate(pairs):
        body += loaded_line(f"l{i}", kind, code, 100e-12, high=stop)
    body += [f".tran 2p {stop:.6g}" + (f" 0 {max_step:.6g}" if max_step else ""),
             ".save " + " ".join(f"v(l{i}t{k})" for i in range(len(pairs)) for k in range(12))]
    path = deck(corner, name, "\n".join(body))
    text = ngspice(path)
    names = [f"l{i}_t{k}" for i in range(len(pairs)) for k in range(12)]
    got = measures(text, names, path)
    return [slope([got[f"l{i}_t{k}"] for k in range(12)]) for i in range(len(pairs))]


def search_codes(tau_of, targets, reach=1e-12):
    """The code of each line nearest its target delay: {kind: (code, tau, largest step)} (s).

    tau_of(name, [(kind, code), ...]) returns the delays per cell of those lines, simulated
    together. Code = 128 r + f; within a range a larger f is a longer delay, and ranges overlap.
    Four trials at f = 64 pick each line's range r (tau nearest its target), then seven binary
    steps on f, every line in each run; the code nearest the target among those tried is returned,
    with the largest step per code between tried codes at most 2 apart in its range. A line whose
    nearest code misses its target by more than `reach` can't reach it: BenchError."""
    kinds = list(targets)
    first = [(kind, 128 * r + 64) for r in range(4) for kind in kinds]
    tried = {kind: {} for kind in kinds}
    for (kind, code), tau in zip(first, tau_of("codes_range", first)):
        tried[kind][code] = tau
    base = {kind: 128 * min(range(4), key=lambda r: abs(tried[kind][128 * r + 64] - targets[kind])) for kind in kinds}
    lo = {kind: 0 for kind in kinds}
    hi = {kind: 127 for kind in kinds}
    for step in range(7):
        run = [(kind, base[kind] + (lo[kind] + hi[kind] + 1) // 2) for kind in kinds]
        for (kind, code), tau in zip(run, tau_of(f"codes_fine{step}", run)):
            tried[kind][code] = tau
            if tau <= targets[kind]:
                lo[kind] = code - base[kind]
            else:
                hi[kind] = code - base[kind] - 1
    out = {}
    for kind in kinds:
        best = min(tried[kind], key=lambda c: abs(tried[kind][c] - targets[kind]))
        if abs(tried[kind][best] - targets[kind]) > reach:
            raise BenchError(f"the {kind} line can't reach {targets[kind] * 1e12:.1f} ps: nearest code {best} "
                             f"gives {tried[kind][best] * 1e12:.2f} ps")
        near = sorted(c for c in tried[kind] if c // 128 == best // 128)
        steps = [abs(tried[kind][b] - tried[kind][a]) / (b - a) for a, b in zip(near, near[1:]) if b - a <= 2]
        # local delay per code: secant over the tried codes of the range within 16 codes of the best
        close = [c for c in near if abs(c - best) <= 16]
        if len(close) < 2 or close[-1] == close[0]:
            raise BenchError(f"the {kind} line's search left no codes near {best} for a slope")
        per_code = (tried[kind][close[-1]] - tried[kind][close[0]]) / (close[-1] - close[0])
        out[kind] = (best, tried[kind][best], max(steps, default=float("nan")), per_code)
    return out


def trimmed_code(code, tau, target, per_code):
    """The code that moves a line from tau to target at per_code seconds a code (> 0), its fine part
    kept within 0..127 of the code's range."""
    if not per_code > 0:
        raise BenchError(f"delay per code {per_code} is not positive")
    fine = (code & 127) + round((target - tau) / per_code)
    return (code & ~127) + min(127, max(0, fine))


def line_codes(corner):
    """(ds, df, tau_s_ps, tau_f_ps) giving tauS = 75 ps and tauF = 60 ps at this corner, each line
    loaded as in the TDC (loaded_line); search_codes does the search. The largest fine steps seen
    near the targets are left in line_codes.steps_ps."""
    found = search_codes(lambda name, pairs: run_lines(corner, name, pairs), {"slow": TAU_S, "fast": TAU_F})
    line_codes.steps_ps = {kind: found[kind][2] * 1e12 for kind in found}
    line_codes.per_code = {kind: found[kind][3] for kind in found}
    return found["slow"][0], found["fast"][0], found["slow"][1] * 1e12, found["fast"][1] * 1e12


TABLE_FINE = (0, 64, 127)              # fine codes of every range: its ends and middle (the ranges overlap)
TABLE_NEAR = (-8, 8)                   # and these about the line's own code, within its range
TABLE_STOP, TABLE_STEP = 8e-9, 50e-12  # code 511 of the slow line: ~370 ps a cell at tt; the search's step


def table_codes(code):
    """The codes of a line's delay table: every range's TABLE_FINE codes, the line's own code and
    the TABLE_NEAR codes about it that stay in its range; rising. A code outside 0..511 raises."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 511:
        raise BenchError(f"delay table: code {code!r} is not 0..511")
    near = [code + d for d in TABLE_NEAR if (code + d) >> 7 == code >> 7 and 0 <= code + d <= 511]
    return sorted({128 * r + f for r in range(4) for f in TABLE_FINE} | {code} | set(near))


def line_tables(corner, ds, df, klu=False):
    """Delay a cell (ps) against the code of each line, loaded as in the TDC (loaded_line), over the
    whole code space that the logic's delay calibration may visit (table_codes about ds and df),
    all from one deck (8 ns, 50 ps largest step, as the search's 2.5 ns decks), so that
    differences between codes share one time grid. Returns {"slow": [(code, tau_ps)], "fast": [...]}."""
    pairs = [("slow", c) for c in table_codes(ds)] + [("fast", c) for c in table_codes(df)]
    taus = run_lines(corner, "line_tables", pairs, stop=TABLE_STOP, max_step=TABLE_STEP, klu=klu)
    out = {"slow": [], "fast": []}
    for (kind, code), tau in zip(pairs, taus):
        out[kind].append((code, tau * 1e12))
    return out


def thresholds(ts, tf, t_start, t_stop, offsets_ps=0.0, pairs=None):
    """Threshold (ps) of every comparator i on the map: q_i = 1 while x = t_stop - t_start < T_i,
    T_i = (ts[m_i] - t_start) - (tf[n_i] - t_stop) + offset_i, with ts, tf the 12 slow and fast tap
    times (s) of one conversion whose input edges came at t_start and t_stop (s). offsets_ps is one
    offset for every comparator or one a comparator (ps): the lag of d behind ck still read as 1."""
    pairs = pairs or tdc_map.comparators()
    if len(ts) != 12 or len(tf) != 12:
        raise BenchError(f"12 tap times a line needed, got {len(ts)} and {len(tf)}")
    offsets = [offsets_ps] * len(pairs) if isinstance(offsets_ps, (int, float)) else list(offsets_ps)
    if len(offsets) != len(pairs):
        raise BenchError(f"{len(offsets)} comparator offsets for {len(pairs)} comparators")
    return [((ts[m] - t_start) - (tf[n] - t_stop)) * 1e12 + off for (m, n), off in zip(pairs, offsets)]


TAPS_STOP = 3e-9                       # a taps-only deck stops here: the slow line's last tap ~1.6 ns


# options of every whole-TDC transient (tdc_deck, the transfer bench's decks). trtol = 1: with
# ngspice's default 7, a deck's tap times at steps of at most 20 ps lay up to 8 ps (200 ps: 14 ps)
# from those at 2 ps steps; with 1 they lie within 0.72 ps of them at 200 ps steps (copies of the
# transfer bench's ideal-edge deck at tt, three conversions, at b93492d), for 2.4 times the points
# in the transfer bench's decks (CI's design run at b93492d)
WHOLE_TDC_OPTIONS = ".option method=trap trtol=1"


def tdc_deck(corner, ds, df, xs, zero=(), taps_only=False):
    """The whole TDC at codes ds, df: one conversion per entry of xs (ps), one REF period each.
    Conversions whose index is in `zero` run with cal_zero high (it rises 2 ns before their
    start edge and falls 2 ns before the next conversion's, both lines' inputs low then).
    taps_only: the first conversion's tap times alone (xs must be (0,)), the deck stopping at
    TAPS_STOP; up to there its sources, steps and so its tap times are the whole deck's."""
    if taps_only and (tuple(xs) != (0,) or zero):
        raise BenchError("a taps-only TDC deck converts x = 0 once, cal_zero low")
    pairs = tdc_map.comparators()
    n_cyc = len(xs)
    if any(not 0 <= c < n_cyc for c in zero):
        raise BenchError(f"cal_zero asked for conversions {sorted(zero)} of {n_cyc}")
    high = 0 in zero
    cal = ["0 {vdd}" if high else "0 0", f"{T0 / 2:.6g} {{vdd}}" if high else f"{T0 / 2:.6g} 0"]
    for c in range(1, n_cyc):
        if (c in zero) != high:
            t = T0 + c * PERIOD - 2e-9
            a, b = ("{vdd}", "0") if high else ("0", "{vdd}")
            cal += [f"{t:.6g} {a}", f"{t + 100e-12:.6g} {b}"]
            high = not high
    start = ["0 0"]
    stop = ["0 0"]
    for c, x in enumerate(xs):
        ts = T0 + c * PERIOD
        tp = ts + x * 1e-12
        for wave, t in ((start, ts), (stop, tp)):
            wave += [f"{t:.6g} 0", f"{t + 20e-12:.6g} {{vdd}}", f"{t + PERIOD / 2:.6g} {{vdd}}", f"{t + PERIOD / 2 + 20e-12:.6g} 0"]
    body = ["Vdd vdd 0 {vdd}", WHOLE_TDC_OPTIONS,
            f"Vstart start 0 pwl({' '.join(start)})", f"Vstop stop 0 pwl({' '.join(stop)})",
            f"Vcal cal_zero 0 pwl({' '.join(cal)})", "Vdth0 dth0 0 0", "Vdth1 dth1 0 0"]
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
    if taps_only:
        body.append(f".tran 5p {TAPS_STOP:.6g} 0 20p")
        body.append(".save " + " ".join(f"v(xt.t{line}{k})" for line in "sf" for k in range(12)))
        return "\n".join(body), meas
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


def at_codes(corner, ds, df, name="tdc_at_codes"):
    """(lsb_ps, codes, range_ps) of the whole TDC at codes ds, df: one taps-only deck (tdc_deck) at
    x = 0, lsb_ps = tauS - tauF from its tap times' slopes, codes = common_range of its thresholds
    (the saff's offset, common to all 52, moves no threshold against another and is left out),
    range_ps = codes x lsb_ps, as the tdc bench reads lsb_ps and range_ps at its own codes."""
    t = time.time()
    body, names = tdc_deck(corner, ds, df, (0,), taps_only=True)
    path = deck(corner, name, body, includes=["tdc"])
    got = measures(ngspice(path, minutes=28), names, path)
    ts = [got[f"ts{k}"] for k in range(12)]
    tf = [got[f"tf{k}"] for k in range(12)]
    lsb = (slope(ts) - slope(tf)) * 1e12
    codes = common_range(thresholds(ts, tf, T0, T0))
    say(f"full TDC deck {name}: ds = {ds}, df = {df}, the tap times alone, in {time.time() - t:.0f} s: tauS = "
        f"{slope(ts) * 1e12:.2f} ps, tauF = {slope(tf) * 1e12:.2f} ps, LSB {lsb:.2f} ps, {codes} monotonic codes")
    return lsb, codes, codes * lsb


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
    return offset_from_decisions(lags, [got[f"q{i}"] > corner.vdd / 2 for i in range(len(lags))])


def offset_from_decisions(lags, ones):
    """The saff's offset (ps) from its decisions: ones[i] is True where d lagging ck by lags[i] ps
    was still read as "d leads". Midway between the largest lag read 1 and the smallest read 0;
    decisions that are all alike, unequal in number to the lags, or not one step from 1 to 0 as
    the lag grows raise BenchError."""
    if len(lags) != len(ones) or not lags:
        raise BenchError(f"{len(ones)} decisions for {len(lags)} lags")
    one = [lag for lag, q in zip(lags, ones) if q]
    zero = [lag for lag, q in zip(lags, ones) if not q]
    if not one or not zero or max(one) > min(zero):
        raise BenchError(f"saff decision is not monotonic in the d - ck lag (ones at {one})")
    return (max(one) + min(zero)) / 2


def zero_input_offset(fast_ref, fast_cal, slow_ref, slow_cal, x_ref_ps=0.0, limit_ps=15.0):
    """The input x = t_stop - t_start that the TDC converts under cal_zero, from two conversions'
    tap times (ps, each after its own conversion's start edge): a reference conversion at
    x_ref_ps with cal_zero low, and one with cal_zero high (the start edge down both lines).

    A fast tap k comes at x + a_k in the reference and at z + a_k under cal_zero, so z_k =
    fast_cal[k] - fast_ref[k] + x_ref; a slow line that moves by s under cal_zero moves every
    threshold with it, so the TDC reads x = mean(z_k) - s, s the slow taps' mean shift.
    Returns {zero_x_ps, spread_ps (max - min of z_k), fast_shift_ps (mean z_k), slow_shift_ps}.
    Not 12 finite times in each list, or fast shifts spread over more than limit_ps (not one
    input offset), raise BenchError."""
    lists = {"fast_ref": fast_ref, "fast_cal": fast_cal, "slow_ref": slow_ref, "slow_cal": slow_cal}
    for name, times in lists.items():
        if not isinstance(times, (list, tuple)) or len(times) != 12:
            raise BenchError(f"zero offset: {name} needs 12 tap times, got {len(times) if isinstance(times, (list, tuple)) else times!r}")
        if any(isinstance(t, bool) or not isinstance(t, (int, float)) or not math.isfinite(t) for t in times):
            raise BenchError(f"zero offset: {name} holds a time that is not a finite number")
    if isinstance(x_ref_ps, bool) or not isinstance(x_ref_ps, (int, float)) or not math.isfinite(x_ref_ps):
        raise BenchError(f"zero offset: reference input {x_ref_ps!r} ps")
    z = [c - r + x_ref_ps for r, c in zip(fast_ref, fast_cal)]
    s = sum(c - r for r, c in zip(slow_ref, slow_cal)) / 12
    spread = max(z) - min(z)
    if spread > limit_ps:
        raise BenchError(f"zero offset: the fast line's shift under cal_zero varies by {spread:.2f} ps along the "
                         f"line (over {limit_ps:g} ps): not one input offset")
    fast = sum(z) / 12
    return {"zero_x_ps": fast - s, "spread_ps": spread, "fast_shift_ps": fast, "slow_shift_ps": s}


def refbuf_check(corner):
    """refbuf from ref_source: REF_CK duty, delay and supply power (jitter is not measured here).
    REF_CK carries the TDC's start input alone (input_load): the logic's clock buffer is inside refbuf."""
    body = ["Vdd vdd 0 {vdd}", ".option method=trap"] + ref_source("ref", "pad", 0.0) + \
           ["Xrb pad refck vdd 0 refbuf"] + input_load("start", "refck") + [
            ".meas tran tr1 when v(refck)='vdd/2' rise=2", ".meas tran tf1 when v(refck)='vdd/2' fall=3",
            ".meas tran tr2 when v(refck)='vdd/2' rise=3",
            ".meas tran ivdd avg i(Vdd) from=20n to=40n",
            ".tran 25p 45n", ".save v(refck) v(pad) i(Vdd)"]
    path = deck(corner, "refbuf", "\n".join(body))
    got = measures(ngspice(path), ["tr1", "tf1", "tr2", "ivdd"], path)
    period = got["tr2"] - got["tr1"]
    high = (got["tf1"] - got["tr1"]) % period       # the first fall measured may precede tr1
    return 100 * high / period, 1e-6 / period, -got["ivdd"] * corner.vdd * 1e6


def characterise(corner, xs=X_PS_CORNER, zero=False, taps_first=False, whole=True):
    """The TDC at this corner as the model's fit reads it, from transistor runs of this call:

        {"ds": int, "df": int,                     delay-line codes (line_codes)
         "tau_s_ps", "tau_f_ps": float,            delays per cell with every comparator loading
         "lsb_ps": float,                          tau_s_ps - tau_f_ps
         "saff_offset_ps": float,                  systematic lag of d behind ck still read as 1
         "pairs": [(m, n), ...],                   comparator i: slow tap m, fast tap n (tools/tdc_map.py)
         "thresholds_ps": [float] * 52,            q_i = 1 while t_stop - t_start < thresholds_ps[i]
         "tap_start_ps", "tap_stop_ps": [float] * 12,  tap times after the start and stop edges
         "conversions": [(x_ps, [q_i > vdd/2] * 52, [threshold of that conversion] * 52,
                          tauS_ps, tauF_ps of that conversion), ...],
         "power_mw": float,                        supply power over the first REF period
         with zero: "zero": zero_input_offset's dict, "zero_word": [q_i > vdd/2] * 52 under cal_zero}

    One full-TDC transient (tdc_deck) converts each x of xs (ps, t_stop - t_start) in turn; the
    thresholds come from the first conversion's tap times and the saff's offset (saff_offset, the
    same for every comparator: mismatch offsets are not measured here). With zero, every trim
    run converts x = 0 and then once more with cal_zero high, and the last run's pair gives the
    zero-input offset at the returned codes (zero_input_offset). With taps_first, every trim
    run is a taps-only deck (tdc_deck): it reads the same tap times for the trim for less (44 s
    against a whole conversion's 56 s at tt, design run at 10cf679), and once the codes need no
    further trim one whole deck follows at them, converting
    every x of xs (xs[0] must then be 0: the thresholds come from its tap times). With taps_first
    and not whole (the transfer bench, which converts in decks of its own), no whole deck follows:
    the thresholds come from the last taps-only deck, "conversions" holds x = 0 with no word
    (None) and "power_mw" is None."""
    if not whole and (not taps_first or zero or tuple(xs) != (0,)):
        raise BenchError("characterise without a whole deck reads the taps at x = 0 alone (taps_first, no zero)")
    if xs[0] != 0:
        raise BenchError(f"the first conversion must be at x = 0 (its tap times give the thresholds), not {xs[0]}")
    ds, df, tau_s_line, tau_f_line = line_codes(corner)
    say(f"line codes: ds = {ds} (range {ds >> 7}, fine {ds & 127}), tauS = {tau_s_line:.2f} ps; "
        f"df = {df} (range {df >> 7}, fine {df & 127}), tauF = {tau_f_line:.2f} ps (lines with merged saff loads)")
    say(f"largest fine step seen near the targets: slow {line_codes.steps_ps['slow']:.3f} ps, "
        f"fast {line_codes.steps_ps['fast']:.3f} ps")

    def full(name, ds, df, xs, cal=(), taps_only=False):
        t1 = time.time()
        body, names = tdc_deck(corner, ds, df, xs, cal, taps_only)
        path = deck(corner, name, body, includes=["tdc"])
        got = measures(ngspice(path, minutes=28), names, path)
        say(f"full TDC deck {name}: ds = {ds}, df = {df}, {len(xs)} conversion(s) at 100 MHz"
            + (f" (conversion {', '.join(map(str, cal))} with cal_zero high)" if cal else "")
            + (f", the tap times alone (stops at {TAPS_STOP * 1e9:g} ns)" if taps_only else "")
            + f", steps <= 20 ps, in {time.time() - t1:.0f} s")
        return got
    # the saffs load a slow tap less once their d has risen (failure note), which the merged loads
    # of the search can't follow: the codes are trimmed on the full TDC at x = 0, as the logic's
    # calibration trims them on the chip
    runs = []
    last_xs = ((0, 0), (1,)) if zero else ((0,), ())
    if taps_first and not zero and tuple(xs) != (0,):
        last_xs = (tuple(xs), ())     # the trimmed codes' one whole deck converts every x
    for trim in range(TRIM_RUNS + 1):
        short = taps_first
        got = full(f"tdc_trim{trim}", ds, df, *(((0,), ()) if short else last_xs), taps_only=short)
        t_s = slope([got[f"ts{k}"] for k in range(12)])
        t_f = slope([got[f"tf{k}"] for k in range(12)])
        say(f"full TDC at x = 0: tauS = {t_s * 1e12:.2f} ps, tauF = {t_f * 1e12:.2f} ps")
        within = max(abs(t_s - TAU_S), abs(t_f - TAU_F)) <= TRIM_PS * 1e-12 or trim == TRIM_RUNS
        new = None if within else (trimmed_code(ds, t_s, TAU_S, line_codes.per_code["slow"]),
                                   trimmed_code(df, t_f, TAU_F, line_codes.per_code["fast"]))
        last = within or new == (ds, df)
        if short and last and whole:
            got = full(f"tdc_trim{trim}_whole", ds, df, *last_xs)
        runs.append((ds, df, got))
        if last:
            break
        ds, df = new
    ds, df, got = runs[-1]
    zero_got = got
    if tuple(xs) != (0,) and last_xs != (tuple(xs), ()):
        got = full("tdc_full", ds, df, xs)
    ts = [got[f"ts{k}"] for k in range(12)]
    tf = [got[f"tf{k}"] for k in range(12)]
    ramp_ck = (got["ts5_80"] - got["ts5_20"]) / 0.6
    ramp_d = (got["tf5_80"] - got["tf5_20"]) / 0.6
    say(f"tap edges (20-80 %): slow {ramp_ck * 0.6e12:.1f} ps, fast {ramp_d * 0.6e12:.1f} ps")
    delta = saff_offset(corner, ramp_ck, ramp_d)
    pairs = tdc_map.comparators()
    conversions = []
    for c, x in enumerate(xs):
        # each conversion's own tap times (the lines are measured again in every REF cycle)
        tsc = ts if c == 0 else [got[f"ts{k}_c{c}"] - c * PERIOD for k in range(12)]
        tfc = tf if c == 0 else [got[f"tf{k}_c{c}"] - c * PERIOD for k in range(12)]
        word = [got[f"q{i}_c{c}"] > corner.vdd / 2 for i in range(len(pairs))] if whole else None
        conversions.append((x, word, thresholds(tsc, tfc, T0, T0 + x * 1e-12, delta, pairs),
                            slope(tsc) * 1e12, slope(tfc) * 1e12))
    tau_s, tau_f = slope(ts), slope(tf)
    extra = {}
    if zero:
        rel = lambda line, c: [(zero_got[f"t{line}{k}" + (f"_c{c}" if c else "")] - T0 - c * PERIOD) * 1e12
                               for k in range(12)]
        extra["zero"] = zero_input_offset(rel("f", 0), rel("f", 1), rel("s", 0), rel("s", 1), 0.0)
        extra["zero_word"] = [zero_got[f"q{i}_c1"] > corner.vdd / 2 for i in range(len(pairs))]
        extra["zero_thresholds_ps"] = thresholds([t * 1e-12 + T0 for t in rel("s", 0)],
                                                 [t * 1e-12 + T0 for t in rel("f", 0)], T0, T0, delta, pairs)
    return {**extra, "ds": ds, "df": df, "tau_s_ps": tau_s * 1e12, "tau_f_ps": tau_f * 1e12,
            "lsb_ps": (tau_s - tau_f) * 1e12, "saff_offset_ps": delta, "pairs": pairs,
            "thresholds_ps": conversions[0][2], "conversions": conversions,
            "tap_start_ps": [(t - T0) * 1e12 for t in ts],
            "tap_stop_ps": [(t - T0 - xs[0] * 1e-12) * 1e12 for t in tf],
            "tau_s_line_ps": tau_s_line, "tau_f_line_ps": tau_f_line,
            "power_mw": -got["ivdd"] * corner.vdd * 1e3 if whole else None}


def transfer_errors(x_ps, word, thr, margin_ps=MARGIN_PS):
    """(wrong, skipped): comparators whose reading q (word[i]) is not (x < thr[i]), and the count
    of those within margin_ps of their threshold, which are not judged."""
    if len(word) != len(thr):
        raise BenchError(f"{len(word)} readings for {len(thr)} thresholds")
    wrong, skipped = [], 0
    for i, (q, t) in enumerate(zip(word, thr)):
        if abs(x_ps - t) < margin_ps:
            skipped += 1
        elif bool(q) != (x_ps < t):
            wrong.append(i)
    return wrong, skipped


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
    # REF_CK's and FB's edges at the TDC's inputs, each with the TDC's input as its load (the design
    # review, DR-42): the transfer bench's decks, refbuf from the source and dco_buf with the dividers
    from hatch import transfer
    t1 = time.time()
    transfer.ref_deck(corner)
    transfer.fb_deck(corner)
    for tag, key in (("ref", "REF_CK"), ("fb", "FB")):
        figure(f"{tag}_rise_ps", transfer.recorded_edge.edges[key][0] * 1e12)
        figure(f"{tag}_fall_ps", transfer.recorded_edge.edges[key][1] * 1e12)
    say(f"edge decks in {time.time() - t1:.0f} s")
    figure("refbuf_duty_pct", duty)
    figure("refbuf_power_uw", rb_power)
    fit = characterise(corner, X_PS if corner.name == "tt" else X_PS_CORNER, taps_first=True)
    figure("ds_code", fit["ds"])
    figure("df_code", fit["df"])
    figure("tau_s_ps", fit["tau_s_ps"])
    figure("tau_f_ps", fit["tau_f_ps"])
    figure("saff_offset_ps", fit["saff_offset_ps"])
    say("q = 1 while d lags ck by less than saff_offset_ps (common to all 52 comparators; offset trim)")
    say(f"tau_s_ps, tau_f_ps: with every comparator loading, at x = 0 (the search's merged loads: "
        f"{fit['tau_s_line_ps']:.2f} and {fit['tau_f_line_ps']:.2f} ps at its codes)")
    for name, key in (("slow", "tap_start_ps"), ("fast", "tap_stop_ps")):
        t = fit[key]
        say(f"{name} line at x = 0, delay of each cell (ps): " + " ".join(f"{b - a:.1f}" for a, b in zip(t, t[1:])))
    figure("lsb_ps", fit["lsb_ps"])
    thr, pairs = fit["thresholds_ps"], fit["pairs"]
    codes = common_range(thr)
    figure("range_ps", codes * fit["lsb_ps"])
    say(f"monotonic codes in the worst configuration: {codes} of 32; threshold offset at code 0: "
        f"{thr[pairs.index((4, 5))]:.2f} ps (q16), {thr[pairs.index((8, 10))]:.2f} ps (q45)")
    errors = skipped = 0
    for x, word, thr_c, t_s, t_f in fit["conversions"]:
        bad, skip = transfer_errors(x, word, thr_c)
        errors += len(bad)
        skipped += skip
        bits = "".join("1" if q else "0" for q in word)
        say(f"x = {x:+7.1f} ps: tauS = {t_s:.2f} ps, tauF = {t_f:.2f} ps, q51..q0 = {bits[::-1]}"
            + (f"  wrong: {bad}" if bad else ""))
    say(f"{skipped} comparator readings within {MARGIN_PS} ps of their threshold were not judged")
    if corner.name == "tt":
        figure("transfer_errors", errors)
    figure("tdc_power_mw", fit["power_mw"])
    say("inl_lsb not measured in this version (no comparator offsets yet)")
    say(f"bench time {time.time() - begin:.0f} s on one core")
