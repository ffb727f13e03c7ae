"""The pll bench's noise sources that the TDC's and dividers' decks did not measure: the comparators'
time noise, the dither's start-edge delays, and the jitter of the dividers and of the clock output.
Each is an estimate from transistor decks of this run, at this corner; the model's fit takes them
(tdc_noise_ps, t_dth_ps's four delays, div_jitter_fs, clk_jitter_fs).

Dither (dither_delays): the whole TDC (tdc.tdc_deck, the taps-only deck: both lines, every comparator
and dummy loading its tap) at the bench's trimmed ds, df, one deck for each dth = 0..3, x = 0. The
start edge's delay into the slow line at dth is the mean over the 12 slow taps of
    d[dth] = t_tap(dth) - t_tap(0),
and the fast line must not move (the stop path's dither caps are off). The model takes the four
delays (0, d1, d2, d3).

Comparators (comparator_sigma): .noise of one saff at the bias point of a balanced decision in its
integration phase: d and ck both at vdd / 2 (their edges cross together), sb and rb held at vdd
(where evaluation starts them), the difference of the currents into sb and rb referred to d
(ngspice's input noise: the pair, the precharge and the cascoding latch devices). The pair
integrates its current for t_int, from ck's crossing until the winning side of sb, rb crosses
vdd / 2 (a transient of the same saff, d leading by DECIDE_PS, the taps' own ramps); an integration
over t_int passes noise up to B = 1 / (2 t_int), so
    sigma_v^2 = integral of S_in(f) from 1 kHz to B,   sigma_t = sigma_v / slope_d,
slope_d the fast tap's at vdd / 2 (0.6 vdd over its 20-80 % time in the dither deck at dth = 1). The
regeneration that follows amplifies what the integration left, so its own noise is left out. The
same integral for the whole saff at its own balance point (sb = rb mid-rail, the precharge half on,
the latch's devices referred through the pair's low gain there) is printed as an upper bound.

Dividers and clock output (edge_sigma): one transient of dco_buf (driven by a sine of the top band's
swing at 3.2 GHz), prescaler45 and counters (N = 32, FB loaded by the TDC's stop input), clkdiv2 and
clkbuf (the ADC's 150 fF pins). Each edge's path (FB rising; clk_adc_p rising) is read from the
netlist under test between named nodes of each block (edge_path: the one shortest chain of stages,
each inverting), so the counters' three-inverter FB stage counts as built; along it every node's
crossing of vdd / 2 is found, back from the path's end. At that instant each transistor whose drain or
source is on the node is frozen at its terminal voltages and .noise gives its drain current's white
density S_i (1 GHz); the node charges with the net current I of those devices, at the node's slope
dv/dt. The noise current integrates over the time the node takes to its crossing at that slope,
t_w = (vdd / 2) / |dv/dt|, so
    sigma_t^2 (node) = (sum_i S_i / 2) t_w / I^2
(a one-sided white density S gives a charge of variance S t_w / 2), and a block's edge jitter is the
root sum of its nodes'. Series devices below a node, the feedback resistor of dco_buf's first stage
and flicker are left out: an estimate. dco_buf is counted with the path it drives (ckd with the
dividers, ckh with the clock output).
"""
import math
import re
import time
from pathlib import Path

from .common import BenchError, crossings, deck, figure, measures, ngspice, read_table, say

DITHER_SPREAD_PS = 5.0          # the 52 thresholds' shifts at one dth agree within this (one start-edge delay)
DECIDE_PS = 20.0                # d leads ck by this in the integration-time transient
F_WHITE = 1e9                   # devices' white noise read here
F_DCO = 3.2e9
ADC_PIN_F = 150                 # fF a clock pin of the ADC


# ======================================================================= measurements (tested)

def _times(values, name, count=None):
    if not isinstance(values, (list, tuple)) or (count is not None and len(values) != count) or not values:
        raise BenchError(f"{name}: {values!r} is not a list of {count or 'some'} times")
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"{name}: {v!r} is not a finite number")
    return [float(v) for v in values]


def dither_delays(slow, fast, pairs=None, spread_ps=DITHER_SPREAD_PS):
    """The start edge's delay (ps) at dth = 0..3 as the comparators see it: slow[dth], fast[dth] hold
    the 12 slow and fast taps' times (ps after the start and stop edges, x = 0) of the deck at dth;
    each comparator's threshold T_i = ts[m_i] - tf[n_i] moves by T_i(dth) - T_i(0) (the fast taps
    move too: the comparators load them by the slow taps' timing), and
        d[dth] = mean_i (T_i(dth) - T_i(0)).
    Returns ([0, d1, d2, d3], [spread over the comparators at dth = 1, 2, 3]). Shifts spread over more
    than spread_ps (not one delay of the start edge), delays that do not rise with dth (a swapped bit
    or sign) or garbled times raise BenchError."""
    from .tdc import tdc_map
    pairs = pairs or tdc_map.comparators()
    for name, lists in (("slow", slow), ("fast", fast)):
        if not isinstance(lists, (list, tuple)) or len(lists) != 4:
            raise BenchError(f"dither: {name} taps of {len(lists) if isinstance(lists, (list, tuple)) else lists!r} "
                             "decks, not 4 (dth = 0..3)")
    ts = [_times(x, f"dither: slow taps at dth = {k}", 12) for k, x in enumerate(slow)]
    tf = [_times(x, f"dither: fast taps at dth = {k}", 12) for k, x in enumerate(fast)]
    thr = [[ts[k][m] - tf[k][n] for m, n in pairs] for k in range(4)]
    out, spreads = [0.0], []
    for k in (1, 2, 3):
        shift = [b - a for a, b in zip(thr[0], thr[k])]
        spread = max(shift) - min(shift)
        if spread > spread_ps:
            raise BenchError(f"dither: at dth = {k} the thresholds move by {min(shift):.2f} to {max(shift):.2f} ps: "
                             "not one delay of the start edge")
        out.append(sum(shift) / len(shift))
        spreads.append(spread)
    if not all(b > a for a, b in zip(out, out[1:])):
        raise BenchError(f"dither: the start edge's delays {', '.join(f'{d:.2f}' for d in out)} ps do not rise with dth")
    return out, spreads


def even_delays(lsb_ps):
    """The dither's plan: the start edge delayed by k LSB / 4 at dth = k, [0, L/4, L/2, 3L/4] (ps) for
    the TDC's LSB L (ps, positive)."""
    if isinstance(lsb_ps, bool) or not isinstance(lsb_ps, (int, float)) or not math.isfinite(lsb_ps) or lsb_ps <= 0:
        raise BenchError(f"dither: LSB {lsb_ps!r} is not a positive number of ps")
    return [k * lsb_ps / 4 for k in range(4)]


def dither_step_errors(delays, lsb_ps):
    """Each measured start-edge delay against its even step, signed (ps): d[k] - k LSB / 4 for
    dth = k = 1, 2, 3 (delays: the four of dither_delays, d[0] = 0). Positive: the start edge later
    than the plan. Four finite numbers from 0 are needed; anything else raises BenchError."""
    if (not isinstance(delays, (list, tuple)) or len(delays) != 4
            or any(isinstance(d, bool) or not isinstance(d, (int, float)) or not math.isfinite(d) for d in delays)):
        raise BenchError(f"dither: {delays!r} is not four delays in ps")
    if delays[0] != 0:
        raise BenchError(f"dither: the delay at dth = 0 is {delays[0]!r}, not 0 (delays are taken against dth = 0)")
    even = even_delays(lsb_ps)
    return [delays[k] - even[k] for k in (1, 2, 3)]


def noise_bandwidth(t_int):
    """B = 1 / (2 t_int) (Hz): the noise bandwidth of an integration over t_int seconds."""
    if isinstance(t_int, bool) or not isinstance(t_int, (int, float)) or not math.isfinite(t_int) or t_int <= 0:
        raise BenchError(f"integration time {t_int!r} is not a positive time")
    return 1 / (2 * t_int)


def integrated_rms(freqs, dens, f_hi):
    """sqrt of the integral of dens^2 (dens in V/rtHz) from freqs[0] to f_hi, trapezoids in f with
    the end interpolated; f_hi beyond the spectrum, or garbled input, raise BenchError."""
    if len(freqs) != len(dens) or len(freqs) < 2:
        raise BenchError("a spectrum needs two frequencies or more, one density each")
    if any(not math.isfinite(x) for x in list(freqs) + list(dens)) or any(d < 0 for d in dens):
        raise BenchError("a spectrum holds a negative or non-finite value")
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise BenchError("a spectrum's frequencies are not positive and rising")
    if not freqs[0] < f_hi <= freqs[-1]:
        raise BenchError(f"band to {f_hi:.4g} Hz lies outside the spectrum ({freqs[0]:.4g} to {freqs[-1]:.4g} Hz)")
    total = 0.0
    for (f0, d0), (f1, d1) in zip(zip(freqs, dens), zip(freqs[1:], dens[1:])):
        if f0 >= f_hi:
            break
        s0, s1 = d0 * d0, d1 * d1
        if f1 > f_hi:
            s1 = s0 + (s1 - s0) * (f_hi - f0) / (f1 - f0)
            f1 = f_hi
        total += (f1 - f0) * (s0 + s1) / 2
    return math.sqrt(total)


def decision_time(t, sb, rb, t_ck, vdd):
    """t_int (s): from ck's crossing t_ck to the first fall of sb or rb through vdd / 2 after it."""
    falls = [x for w in (sb, rb) for x in crossings(t, w, vdd / 2, rising=False) if x > t_ck]
    if not falls:
        raise BenchError("the saff made no decision: neither sb nor rb fell through vdd / 2 after ck")
    return min(falls) - t_ck


def comparator_sigma(freqs, dens, t_int, slope):
    """(sigma_t s, sigma_v V, B Hz): the input noise density (V/rtHz) integrated to B = 1 / (2 t_int),
    over the d input's slope (V/s, > 0)."""
    if isinstance(slope, bool) or not isinstance(slope, (int, float)) or not math.isfinite(slope) or slope <= 0:
        raise BenchError(f"tap slope {slope!r} is not a positive V/s")
    b = noise_bandwidth(t_int)
    v = integrated_rms(freqs, dens, b)
    return v / slope, v, b


def node_sigma(s_white, current, slope, vdd):
    """sigma_t (s) of one node's crossing: a white current density s_white (A^2/Hz, one-sided) over
    t_w = (vdd / 2) / |slope|, against the charging current (A): sqrt(s_white t_w / 2) / |current|."""
    for name, v in (("noise density", s_white), ("current", current), ("slope", slope), ("vdd", vdd)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"edge noise: {name} {v!r} is not a number")
    if s_white < 0:
        raise BenchError(f"edge noise: a negative noise density {s_white!r}")
    if current == 0 or slope == 0 or vdd <= 0:
        raise BenchError("edge noise: a node that does not move (no current or no slope)")
    t_w = vdd / 2 / abs(slope)
    return math.sqrt(s_white * t_w / 2) / abs(current)


def path_times(waves, path, t_end, vdd, window=2e-9):
    """Crossing of vdd / 2 of each node of an edge's path, the path's end first taken as its last
    crossing at or before t_end, then back along the path, each node's last crossing in its direction
    before the next node's and within `window` of it. waves: {node: (t, v)}; path: [(node, rising)]
    in signal order. Returns [(node, time, slope V/s)] in signal order."""
    if not path:
        raise BenchError("an empty path")
    out = []
    limit = t_end
    for node, rising in reversed(path):
        if node not in waves:
            raise BenchError(f"edge path: no wave of node {node}")
        t, v = waves[node]
        found = [x for x in crossings(t, v, vdd / 2, rising) if x <= limit]
        if not found or (out and limit - found[-1] > window):
            raise BenchError(f"edge path: node {node} does not cross vdd / 2 {'rising' if rising else 'falling'} "
                             f"within {window * 1e9:g} ns before {limit * 1e9:.4f} ns")
        tc = found[-1]
        i = next(k for k, x in enumerate(t) if x >= tc)
        slope = (v[i] - v[i - 1]) / (t[i] - t[i - 1])
        if (slope > 0) != rising or slope == 0:
            raise BenchError(f"edge path: node {node}'s slope at its crossing has the wrong sign")
        out.append((node, tc, slope))
        limit = tc
    return out[::-1]


def tdc_lsb(slow, fast):
    """tauS - tauF (ps) from one conversion's 12 slow and fast tap times (least-squares slopes)."""
    from .tdc import slope
    return (slope([x * 1e-12 for x in slow]) - slope([x * 1e-12 for x in fast])) * 1e12


def root_sum(values):
    """sqrt(sum of squares) of finite numbers."""
    if not values or any(not math.isfinite(x) for x in values):
        raise BenchError(f"root sum of {values!r}")
    return math.sqrt(sum(x * x for x in values))


# ======================================================================= netlist

def block_text(netlist_text, cell):
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)$(.*?)^\.ends", text)
    if not m:
        raise BenchError(f"no .subckt {cell} in the netlist under test")
    ports = [tok.lower() for tok in m.group(1).split() if "=" not in tok]
    return ports, m.group(2)


def node_devices(netlist_text, cell, node):
    """Transistors of a block whose drain or source is the node: [(name, d, g, s, b, rest)]."""
    _, body = block_text(netlist_text, cell)
    out = []
    for line in body.split("\n"):
        tok = line.split("$")[0].split()
        if len(tok) >= 6 and tok[0][0] in "xX" and re.search(r"sky130_fd_pr__[np]fet", tok[5]):
            d, g, s, b = (x.lower() for x in tok[1:5])
            if node in (d, s):
                out.append((tok[0].lower(), d, g, s, b, " ".join(tok[5:])))
    if not out:
        raise BenchError(f"{cell}: no transistor drives node {node}")
    return out


SUPPLIES = ("vdd", "vss", "0")


def stage_path(netlist_text, cell, start, end):
    """The nodes of a block's edge path from node start to node end, read from its netlist: a
    transistor gated by a node drives the nodes on its drain and source (supplies aside), and the
    path is the one shortest chain of such steps (each a stage). Returns [start, ..., end]. A cell
    or node that is not there, no chain, or two chains of the same length raise BenchError."""
    _, body = block_text(netlist_text, cell)
    drives = {}
    for line in body.split("\n"):
        tok = line.split("$")[0].split()
        if len(tok) >= 6 and tok[0][0] in "xX" and re.search(r"sky130_fd_pr__[np]fet", tok[5]):
            d, g, s = (x.lower() for x in tok[1:4])
            drives.setdefault(g, set()).update(n for n in (d, s) if n not in SUPPLIES and n != g)
    start, end = start.lower(), end.lower()
    if start not in drives:
        raise BenchError(f"{cell}: node {start} gates no transistor")
    # breadth first, counting the shortest chains to each node
    ways, back, layer = {start: 1}, {start: None}, [start]
    while layer and end not in ways:
        nxt = {}
        for node in layer:
            for out in sorted(drives.get(node, ())):
                if out in back and out not in nxt:
                    continue
                nxt[out] = nxt.get(out, 0) + ways[node]
                back.setdefault(out, node)
        ways.update(nxt)
        layer = sorted(nxt)
    if end not in ways:
        raise BenchError(f"{cell}: no chain of stages from {start} to {end}")
    if ways[end] != 1:
        raise BenchError(f"{cell}: {ways[end]} chains of stages from {start} to {end} of the same length")
    path = [end]
    while path[-1] != start:
        path.append(back[path[-1]])
    return path[::-1]


def edge_path(netlist_text, segments, rising_end=True):
    """An edge's path through blocks, each segment (instance, cell, first node, last node) read from
    the netlist (stage_path); every stage inverts, so the edges alternate back from the end's
    (rising_end). Returns [(instance, cell, node, rising)] in signal order."""
    nodes = [(inst, cell, n) for inst, cell, a, b in segments for n in stage_path(netlist_text, cell, a, b)]
    return [(inst, cell, n, rising_end == ((len(nodes) - 1 - k) % 2 == 0)) for k, (inst, cell, n) in enumerate(nodes)]


# ======================================================================= decks

def dither_decks(corner, ds, df, taps0):
    """The taps-only TDC deck at ds, df for dth = 1, 2, 3 (dth = 0: taps0 = (slow, fast), the trim's
    own run at these codes, whose taps the taps-only deck repeats). Returns (slow, fast) tap times
    (ps after the input edges) of dth = 0..3 and the fast tap 5's 20-80 % time (s) at dth = 1."""
    from . import tdc
    slow, fast, ramp = [list(taps0[0])], [list(taps0[1])], None
    for dth in (1, 2, 3):
        t1 = time.time()
        body, names = tdc.tdc_deck(corner, ds, df, (0,), taps_only=True)
        for bit in (0, 1):
            line = f"Vdth{bit} dth{bit} 0 0"
            if line not in body:
                raise BenchError(f"tdc.tdc_deck no longer holds '{line}': the dither can't be set")
            body = body.replace(line, f"Vdth{bit} dth{bit} 0 {{vdd}}" if (dth >> bit) & 1 else line)
        name = f"tdc_dither{dth}"
        path = deck(corner, name, body, includes=["tdc"])
        got = measures(ngspice(path, minutes=15), names, path)
        slow.append([(got[f"ts{k}"] - tdc.T0) * 1e12 for k in range(12)])
        fast.append([(got[f"tf{k}"] - tdc.T0) * 1e12 for k in range(12)])
        if dth == 1:
            ramp = got["tf5_80"] - got["tf5_20"]
        say(f"dither deck dth = {dth}: the whole TDC's taps at ds = {ds}, df = {df}, x = 0 ({time.time() - t1:.0f} s)")
    return slow, fast, ramp


def saff_flat(netlist_text, hold=("sb", "rb")):
    """The saff's devices as top-level lines (ports d, ck, q, qb on nets of those names, vss on 0),
    the nets in `hold` renamed h_<net> so that a bench can hold them."""
    ports, body = block_text(netlist_text, "saff")
    if ports != ["d", "ck", "q", "qb", "vdd", "vss"]:
        raise BenchError(f"saff's ports are {ports}, not d ck q qb vdd vss")
    rename = lambda n: "0" if n == "vss" else f"h_{n}" if n in hold else n
    out = []
    for line in body.split("\n"):
        tok = line.split("$")[0].split()
        if not tok or tok[0][0] not in "xXcC":
            continue
        k = 5 if tok[0][0] in "xX" else 3
        out.append(" ".join([f"{tok[0]}_f"] + [rename(n.lower()) for n in tok[1:k]] + tok[k:]))
    if not any(l.startswith(("XM1_f", "xm1_f")) for l in out) or not any(f"h_{n}" in l for l in out for n in hold):
        raise BenchError("saff: no input device or no sb, rb nets found")
    return out


def comparator_deck(corner, ramp_ck, ramp_d):
    """Two .noise runs of one saff with d = ck = vdd / 2 (a balanced decision at the edges' crossing)
    and its decision transient. Integration phase: sb and rb held at vdd (where evaluation starts
    them), the difference of their currents referred to d. Latch at balance: the whole saff's own
    operating point (sb = rb at the latch's balance, the precharge half on), sb - rb referred to d:
    an upper bound. Returns (freqs, input noise V/rtHz, freqs, upper bound's, t_int)."""
    vm = corner.vdd / 2
    t_ck = 1e-9
    lines = ["* one saff, integration phase: sb and rb held at vdd, d = ck = vdd / 2",
             "Vdd vdd 0 {vdd}", f"Vck ck 0 dc {vm:.4f}", f"Vd d 0 dc {vm:.4f} ac 1",
             "Vsb h_sb 0 {vdd}", "Vrb h_rb 0 {vdd}", "Cq q 0 2f", "Cqb qb 0 2f"]
    lines += saff_flat(Path(corner.netlist).read_text())
    lines += ["Hid oid 0 poly(2) Vsb Vrb 0 1 -1", "Roid oid 0 1e12",
              "* the same saff whole, at its own balance point",
              f"Vdu du 0 dc {vm:.4f} ac 1", "Xu du ck qu qbu vdd 0 saff", "Cqu qu 0 2f", "Cqbu qbu 0 2f",
              "* the decision transient",
              f"Vckt ckt 0 pulse(0 {{vdd}} {t_ck - ramp_ck / 2:.6g} {ramp_ck:.6g} 40p 4.9n 10n)",
              f"Vdt dt 0 pulse(0 {{vdd}} {t_ck - DECIDE_PS * 1e-12 - ramp_d / 2:.6g} {ramp_d:.6g} 40p 4.9n 10n)",
              "Xt dt ckt qt qbt vdd 0 saff", "Cqt qt 0 2f", "Cqbt qbt 0 2f",
              ".control", "op", "noise v(oid) Vd dec 20 1k 200g",
              "wrdata cmp_noise.txt noise1.inoise_spectrum", "destroy all",
              "noise v(xu.sb, xu.rb) Vdu dec 20 1k 200g",
              "wrdata cmp_noise_latch.txt noise1.inoise_spectrum", "destroy all",
              ".option method=trap", "tran 0.2p 1.6n 0 0.5p", "wrdata cmp_decide.txt v(ckt) v(xt.sb) v(xt.rb)", ".endc"]
    path = deck(corner, "cmp_noise", "\n".join(lines))
    ngspice(path, minutes=10)
    from .pllrows import read_spectrum
    freqs, dens = read_spectrum(corner.dir / "cmp_noise.txt")
    freqs_u, dens_u = read_spectrum(corner.dir / "cmp_noise_latch.txt")
    cols = read_table(corner.dir / "cmp_decide.txt")
    if len(cols) != 6:
        raise BenchError(f"cmp_decide.txt has {len(cols)} columns, not 6")
    t = cols[0]
    ck = crossings(t, cols[1], vm)
    if not ck:
        raise BenchError("the decision transient's ck never crossed vdd / 2")
    return freqs, dens, freqs_u, dens_u, decision_time(t, cols[3], cols[5], ck[0], corner.vdd)


# the edge paths: (instance, cell, first node, last node) a block, in signal order; the nodes between
# are read from the netlist under test (edge_path), so the path follows the circuit as built
DIV_SEGMENTS = [("Xdcobuf", "dco_buf", "bd", "ckd"), ("Xpre", "prescaler45", "q2b", "o"), ("Xcnt", "counters", "yd", "fb")]
CLK_SEGMENTS = [("Xdcobuf", "dco_buf", "bh", "ckh"), ("Xdiv2", "clkdiv2", "ya", "ob"), ("Xclkbuf", "clkbuf", "p1", "o")]
FB_STAGE = ("counters", "q4", "fb")   # the counters' FB stage: its inner nodes are printed apart
BLOCK_GROUPS = {"div": ("dco_buf", "prescaler45", "counters"), "clk": ("dco_buf", "clkdiv2", "clkbuf")}


def edge_decks(corner, swing):
    """The dividers' and the clock output's edge jitter (s): {"div": ..., "clk": ..., "nodes": [...]}."""
    from .pllrows import instance
    from .loop import stop_load
    vdd = corner.vdd
    amp_p, mid_p, amp_n, mid_n = swing
    netlist = Path(corner.netlist).read_text()
    conns = {"Xdcobuf": {"p": "p", "n": "n", "ckd": "ckd", "ckh": "ckh", "vdd": "vdd", "vss": "0"},
             "Xpre": {"ck": "ckd", "mc": "mc", "restart": "0", "o": "pre_o", "vdd": "vdd", "vss": "0"},
             "Xcnt": {"ck": "pre_o", "div_sel": "0", "restart": "0", "fb": "fb", "mc": "mc", "fbcnt0": "fbcnt0",
                      "fbcnt1": "fbcnt1", "vdd": "vdd", "vss": "0"},
             "Xdiv2": {"ck": "ckh", "o": "d2o", "ob": "d2ob", "vdd": "vdd", "vss": "0"},
             "Xclkbuf": {"i": "d2o", "ib": "d2ob", "o": "clk_adc_p", "ob": "clk_adc_n", "vdd": "vdd", "vss": "0"}}
    cells = {"Xdcobuf": "dco_buf", "Xpre": "prescaler45", "Xcnt": "counters", "Xdiv2": "clkdiv2", "Xclkbuf": "clkbuf"}

    def net(inst, name):
        """The transient's vector of a block's net."""
        ports, _ = block_text(netlist, cells[inst])
        if name in ("vss", "0"):
            return None
        if name == "vdd":
            return "vdd"
        if name in ports:
            outer = conns[inst][name]
            return None if outer == "0" else outer
        return f"{inst.lower()}.{name}"

    paths = {"div": edge_path(netlist, DIV_SEGMENTS), "clk": edge_path(netlist, CLK_SEGMENTS)}
    devices, vectors = {}, set()
    for inst, cell, node, _ in paths["div"] + paths["clk"]:
        devs = node_devices(netlist, cell, node)
        devices[(inst, node)] = devs
        for _, d, g, s, b, _ in devs:
            vectors.update(v for v in (net(inst, x) for x in (d, g, s, b)) if v and v != "vdd")
        vectors.add(net(inst, node))
    vectors.discard(None)
    vectors = sorted(vectors)
    t_stop = 24e-9
    step = 1 / F_DCO / 50
    lines = [f"* dividers and clock output behind dco_buf at {F_DCO / 1e9:g} GHz, the top band's swing", "Vdd vdd 0 {vdd}",
             f"Vp p 0 sin({mid_p:.5f} {amp_p:.5f} {F_DCO:.8g} 0 0 0)",
             f"Vn n 0 sin({mid_n:.5f} {amp_n:.5f} {F_DCO:.8g} 0 0 180)"]
    lines += [instance(corner, cells[i], i, conns[i]) for i in ("Xdcobuf", "Xpre", "Xcnt", "Xdiv2", "Xclkbuf")]
    lines += stop_load() + ["* the ADC's clock pins", f"Cadcp clk_adc_p 0 {ADC_PIN_F}f", f"Cadcn clk_adc_n 0 {ADC_PIN_F}f",
                            ".option method=trap", f".tran {step:.4g} {t_stop:.4g} 0 {step:.4g}",
                            ".control", "run", "wrdata edge_tran.txt " + " ".join(f"v({v})" for v in vectors), ".endc"]
    t1 = time.time()
    path = deck(corner, "edge_tran", "\n".join(lines))
    ngspice(path, minutes=15)
    cols = read_table(corner.dir / "edge_tran.txt")
    if len(cols) != 2 * len(vectors):
        raise BenchError(f"edge_tran.txt has {len(cols)} columns, not {2 * len(vectors)}")
    t = cols[0]
    wave = {v: cols[2 * k + 1] for k, v in enumerate(vectors)}
    say(f"edge decks: the transient, {t_stop * 1e9:g} ns at {step * 1e12:.3g} ps steps ({time.time() - t1:.0f} s)")

    def value(inst, name, tc):
        v = net(inst, name)
        if v is None:
            return 0.0
        if v == "vdd":
            return vdd
        w = wave[v]
        i = next(k for k, x in enumerate(t) if x >= tc)
        return w[i - 1] + (w[i] - w[i - 1]) * (tc - t[i - 1]) / (t[i] - t[i - 1])

    t_end = {"div": t[-1], "clk": t[-1]}
    frozen = []
    for group, path_nodes in paths.items():
        waves = {(i, n): (t, wave[net(i, n)]) for i, _, n, _ in path_nodes}
        crossed = path_times(waves, [((i, n), r) for i, _, n, r in path_nodes], t_end[group], vdd)
        for ((inst, node), tc, slope), (_, cell, _, _) in zip(crossed, path_nodes):
            for dev in devices[(inst, node)]:
                name, d, g, s, b, rest = dev
                frozen.append((group, inst, cell, node, slope, name, [value(inst, x, tc) for x in (d, g, s, b)],
                               rest, 1 if s == node else -1))
    # one .noise deck: every device frozen at its crossing's terminal voltages
    lines = ["* path devices frozen at their node's crossing of vdd / 2", "Vdd vdd 0 {vdd}"]
    runs = []
    for j, (_, inst, _, node, _, name, (vd, vg, vs, vb), rest, _) in enumerate(frozen):
        tag = f"e{j}"
        lines += [f"Vd_{tag} d_{tag} 0 {vd:.6f}", f"Vg_{tag} g_{tag} 0 {vg:.6f} ac 1", f"Vs_{tag} s_{tag} 0 {vs:.6f}",
                  f"Vb_{tag} b_{tag} 0 {vb:.6f}", f"Vi_{tag} d_{tag} di_{tag} 0",
                  f"{name}_{tag} di_{tag} g_{tag} s_{tag} b_{tag} {rest}",
                  f"Hi_{tag} o_{tag} 0 Vi_{tag} 1", f"Ro_{tag} o_{tag} 0 1e12"]
        runs.append(tag)
    lines += [".control", "op"] + [f"print i(Vi_{tag})" for tag in runs] + ["destroy all"]
    for tag in runs:
        lines += [f"noise v(o_{tag}) Vg_{tag} lin 2 {F_WHITE:.4g} {1.01 * F_WHITE:.4g}",
                  f"wrdata edge_noise_{tag}.txt noise1.onoise_spectrum", "destroy all"]
    lines += [".endc"]
    t1 = time.time()
    path = deck(corner, "edge_noise", "\n".join(lines))
    text = ngspice(path, minutes=10)
    from .pllrows import read_spectrum
    per_node = {}          # (group, cell, node) -> [white density, net current, slope]
    for j, (group, inst, cell, node, slope, name, _, _, sign) in enumerate(frozen):
        tag = f"e{j}"
        m = re.search(rf"(?im)^i\(vi_{tag}\)\s*=\s*(\S+)", text)
        if not m:
            raise BenchError(f"edge noise: the current of {inst}.{name} was not printed; see {path.with_suffix('.log')}")
        # Vi_ carries the drain current into the device: out of the node at its drain, into it at its source
        _, dens = read_spectrum(corner.dir / f"edge_noise_{tag}.txt")
        entry = per_node.setdefault((group, cell, node), [0.0, 0.0, slope])
        entry[0] += dens[0] ** 2
        entry[1] += sign * float(m.group(1))
    say(f"edge decks: {len(frozen)} devices frozen, .noise at {F_WHITE / 1e9:g} GHz ({time.time() - t1:.0f} s)")
    out = {"nodes": [], "paths": paths}
    for group in ("div", "clk"):
        sig = {}
        for (g, cell, node), (s_w, cur, slope) in per_node.items():
            if g != group:
                continue
            if (cur > 0) != (slope > 0):
                raise BenchError(f"edge noise: {cell}.{node}'s devices carry {cur * 1e6:+.1f} uA into it at its crossing, "
                                 f"against its slope {slope * 1e-9:+.2f} V/ns")
            s = node_sigma(s_w, cur, slope, vdd)
            sig.setdefault(cell, []).append(s)
            out["nodes"].append((group, cell, node, s, cur, slope))
        out[group] = root_sum([x for c in BLOCK_GROUPS[group] for x in sig.get(c, [])])
        out[group + "_blocks"] = {c: root_sum(sig[c]) for c in BLOCK_GROUPS[group] if c in sig}
    return out


# ======================================================================= the pll bench's stage

def measure(corner, ds, df, swing, taps0):
    """The fit's tdc_noise_ps, t_dth_ps (four delays), div_jitter_fs and clk_jitter_fs, from decks of this
    call (taps0: the trimmed TDC's slow and fast taps at dth = 0, x = 0, ps); each printed with its
    method and its cost."""
    began = time.time()
    t = time.time()
    slow, fast, ramp_d = dither_decks(corner, ds, df, taps0)
    delays, spreads = dither_delays(slow, fast)
    lsb = tdc_lsb(slow[0], fast[0])
    errors = dither_step_errors(delays, lsb)
    say("dither: the start edge's delay at dth = 1, 2, 3 against dth = 0 as the 52 thresholds move (mean), the whole "
        f"TDC on transistors (taps-only decks) at ds = {ds}, df = {df}: " + ", ".join(f"{d:.3f}" for d in delays[1:])
        + f" ps against the plan's {', '.join(f'{x:.3f}' for x in even_delays(lsb)[1:])} (k LSB / 4 of this TDC, LSB "
        f"{lsb:.3f} ps); the thresholds' shifts spread over {', '.join(f'{x:.2f}' for x in spreads)} ps, "
        f"which the model's one delay a dth leaves out ({time.time() - t:.0f} s)")
    say("dither: each step's error against k LSB / 4, signed (+ the start edge later than the plan): "
        + ", ".join(f"dth = {k} {e:+.3f} ps" for k, e in zip((1, 2, 3), errors))
        + "; the model takes the four measured delays, so its quantisation and spurs follow the real steps")
    for k in (1, 2, 3):
        figure(f"dither_{k}_ps", delays[k])
        figure(f"dither_err_{k}_ps", errors[k - 1])
    t = time.time()
    slope_d = 0.6 * corner.vdd / ramp_d
    freqs, dens, freqs_u, dens_u, t_int = comparator_deck(corner, ramp_d, ramp_d)
    sigma_t, sigma_v, band = comparator_sigma(freqs, dens, t_int, slope_d)
    upper_t, upper_v, _ = comparator_sigma(freqs_u, dens_u, t_int, slope_d)
    say(f"comparator noise: one saff's .noise at d = ck = vdd / 2 in its integration phase (sb, rb held at vdd, their "
        f"current difference referred to d), integrated to B = 1 / (2 t_int) = {band / 1e9:.2f} GHz (t_int "
        f"{t_int * 1e12:.1f} ps from ck's crossing to the decision, d {DECIDE_PS:g} ps ahead): {sigma_v * 1e3:.3f} mV rms, "
        f"over the fast tap's slope {slope_d * 1e-9:.2f} V/ns: {sigma_t * 1e12:.3f} ps rms, an estimate. The latch at its "
        f"own balance point instead (sb = rb mid-rail, the precharge half on, the latch's devices referred through the "
        f"pair's low gain there): {upper_v * 1e3:.2f} mV, {upper_t * 1e12:.3f} ps, an upper bound ({time.time() - t:.0f} s)")
    figure("tdc_noise_ps", sigma_t * 1e12)
    figure("tdc_noise_upper_ps", upper_t * 1e12)
    t = time.time()
    edges = edge_decks(corner, swing)
    for group, what in (("div", "FB rising (dco_buf ckd, prescaler45, counters)"),
                        ("clk", "clk_adc_p rising (dco_buf ckh, clkdiv2, clkbuf)")):
        nodes = [f"{cell}.{node} {s * 1e15:.1f}" for g, cell, node, s, _, _ in edges["nodes"] if g == group]
        say(f"edge jitter, {what}: " + ", ".join(f"{c} {v * 1e15:.1f} fs" for c, v in edges[group + '_blocks'].items())
            + f"; by node (fs): {', '.join(nodes)}")
    cell, first, last = FB_STAGE
    inner = stage_path(Path(corner.netlist).read_text(), cell, first, last)[1:-1]
    without = root_sum([s for g, c, node, s, _, _ in edges["nodes"] if g == "div" and not (c == cell and node in inner)])
    say("edge jitter: the dividers' path read from the netlist under test: "
        + " ".join(f"{c}.{n}{'+' if r else '-'}" for _, c, n, r in edges["paths"]["div"])
        + f"; {edges['div'] * 1e15:.1f} fs with the {cell}' FB stage's inner nodes ({', '.join(inner)}), "
        f"{without * 1e15:.1f} fs without them ({first} straight to {last})")
    figure("div_jitter_q4_fb_fs", without * 1e15)
    say("edge jitter: each node's frozen devices' white drain noise over the time to its crossing, against their "
        "net current at the crossing; series devices, dco_buf's feedback resistor and flicker left out: an estimate "
        f"({time.time() - t:.0f} s)")
    figure("div_jitter_fs", edges["div"] * 1e15)
    figure("clk_jitter_fs", edges["clk"] * 1e15)
    say(f"noise sources: {(time.time() - began) / 60:.1f} min on one core")
    return {"tdc_noise_ps": sigma_t * 1e12, "tdc_noise_upper_ps": upper_t * 1e12, "t_dth_ps": delays, "dth_lsb_ps": lsb,
            "div_jitter_fs": edges["div"] * 1e15,
            "clk_jitter_fs": edges["clk"] * 1e15}
