"""pll bench: the rows that the plan gives the pll bench, each from decks of its own at this corner.

Rows built here:
  div_margin_pct  how far above the DCO's highest frequency at this corner the prescaler and
                  counters still count N = 31 and N = 32 right: (f_div_max / f_dco_max - 1) x 100.
                  f_dco_max: the DCO at cb = 0, fc = 0 (its top band, fine code 0) with the loop's
                  blocks around it (bias, coil, dco_buf, dividers, clkdiv2, clkbuf and the ADC's
                  pins), at the loop deck's step (1/(3.2 GHz)/50 maximum). f_div_max: dco_buf,
                  prescaler45 and counters (restart low) driven by a differential sine of the
                  tank's swing and common mode measured at the top band, div_sel from the
                  counters' own fbcnt1 so that N runs 31, 31, 32, 32, ...; every FB cycle after
                  the first is counted edge by edge, in source periods and in ckd edges, against
                  31 + div_sel mid-cycle, 50 steps a clock cycle; bisected to 2 % of f_dco_max,
                  and f_div_max is the highest frequency that counted right (a lower bound).
  jitter_ps       an estimate from the model (noise.jitter_row: 2^18 REF cycles in integer mode, the
                  sampling clock's phase, 10 kHz to 50 MHz), the model fitted to this run's own
                  measurements (below), with every noise source of the fit; then the jitter by source
                  (noise.jitter_by_source, one model run a source) as a table and a CSV.
  switch_error_ps the model's peak error after the canceller over the 64 residues of the switch from
                  N = 32 to 31 + 63/64 and back (modes.switch_row), on the same fit.
  fit             $SIGNOFF_DIR/fit_pll.fit (compare.fit_text): f_dco_hz at the tuned band and fc = 128 (the
                  band's middle, where the model centres a ratio's fine code) and KDCO from the tune
                  decks (loop deck's step), the band step from the bisection's two
                  adjacent bands, REF_CK's delay after the source's crossing (the reference buffer
                  alone, loaded by the TDC's start input), FB's delay after the source's crossing
                  (dividers behind dco_buf driven at 3.2 GHz by the top band's swing), the TDC from
                  tdc.characterise: ds and df trimmed on the full TDC, its 52 thresholds at x = 0
                  (tap times with every comparator loading, plus the saff's systematic offset; no
                  mismatch), t_dth_ps the start edge's four delays at dth = 0..3 as the thresholds
                  move (tdcnoise: taps-only TDC decks at dth = 1..3; each step's signed error against
                  k LSB / 4 printed, and the quantisation run again at k LSB / 4 for the error's
                  signed share of the jitter), tdc_noise_ps, div_jitter_fs
                  and clk_jitter_fs (tdcnoise: .noise of the saff and of the dividers' and the clock
                  output's path devices at their bias points, the paths read from the netlist under
                  test, each method in tdcnoise's text), the DCO's
                  noise fields from the rates below with the bias's noise through the pushing
                  (noise.dco_noise_fields, flicker fitted at 1 MHz), the reference buffer's rms jitter
                  an edge (its whole .noise spectrum over its slope). The model starts in lock
                  (source delay 0, FB at REF_CK's rise).
                  For the model's delay calibration, once the model reads them (FIT_NEW_FIELDS):
                  line_s_ps, line_f_ps, code:tau tables of each line's cell delay over all four
                  ranges and about the fit's codes (tdc.line_tables, one deck of loaded lines), and
                  zero_x_ps, the input the TDC converts under cal_zero (printed as a figure; the last
                  trim run's second conversion, cal_zero high, against its first at x = 0:
                  tdc.zero_input_offset); restart_delay_ps, from the divsel bench's restart deck at
                  this corner, one deck a copy (restart_decks; divsel.model_restart_delay: the least
                  delay from a release to the first FB over eight release phases, each less 29 +
                  div_sel DCO periods, N = 31 at 3.1 GHz and N = 32 at 3.2 GHz, less div_delay).
  spur_dbc        the worst fractional spur at the 1.6 GHz sampling clock over k = 1..63 (noise.spur_row:
                  one model run a k, canceller, dither and configuration modulator on) on the same fit,
                  so with the transistor TDC's thresholds; judged at ss, printed at every corner.
  jitter_linear_ps a cross-check: integrated jitter of the 1.6 GHz sampling clock, 10 kHz to 50 MHz,
                  integer mode, each source through the loop's linear transfer and summed in power:
                  - DCO: impulse sensitivity of the tank node p and of the tail node t from 20
                    charge kicks of +10 fC and of -10 fC spread over one cycle (one transient at
                    half the loop deck's step, the kicked copies beside an unkicked one on the same
                    time grid, the mean of + and - taken), and .noise of the pair and tail devices frozen at 16 bias
                    points of the cycle (white part cyclostationary, flicker through the mean of
                    the effective sensitivity), the coil's losses by .noise at f0;
                  - the bias: .noise of vbp through the pushing (a copy at vbp + 2 mV in the same
                    transient);
                  - the reference buffer (and the source's 50 ohm): .noise of its first stage at its
                    trip point over its slope at the crossing, the part above f_ref/2 folded in
                    white: an upper estimate, since an edge crosses faster than the stage settles;
                  - TDC quantisation: LSB 15 ps with the LSB/4 subtractive dither, white,
                    LSB^2/12 a sample;
                  - fine-bank quantisation: KDCO of this run's band for 3.2 GHz, white,
                    KDCO^2/12 a REF cycle of frequency error;
                  each through the positional PI loop (alpha = 0.05, rho = alpha^2/4,
                  G = LSB f_dco f_ref / KDCO, three REF cycles of latency). TDC noise and the
                  dividers' and clock output's noise are measured later in the run (tdcnoise) for
                  the model's figure and are left out of this cross-check. The divide-by-two passes each edge's
                  time: the jitter in seconds at 1.6 GHz is the DCO's (half its phase in radians).
  spe_ps          the static phase error after the logic's delay calibration and offset trim: the model's
  coldstart_us    cold start from reset on the same fit (cold.cold_row: seeds the fit's ds, df, band
                  search, lock, calibration on the line tables, trim through zero_x_ps, ready), and
                  the offset of the real edges that the trim can't remove (spe_at_ports):
                      spe = spe_model + (real_zero_ps - zero_x_ps)
                  spe_model the model's mean t_fb - t_ref in the window after ready; zero_x_ps the
                  input at which its TDC reads as its cal_zero conversion (ideal 20 ps edges);
                  real_zero_ps the same on transistors with REF_CK's and FB's real edges, at the fit's
                  codes (the transfer bench's decks transfer_ref, transfer_fb and transfer_zero, its
                  real_zero_offset_ps: real_edge_zero). To first order a real edge's extra delay into
                  a line shifts the thresholds at the ports and that zero alike (cal_zero feeds REF_CK
                  down both lines and sees none of it), and a common shift of the TDC's input moves
                  the trimmed loop's lock point by as much; only the LSB/4 bin that the trim leaves,
                  spe_model - zero_x_ps, is the ideal edges'. spe_ps is the size of spe, its
                  sign and terms in the log (> 0: FB lags REF_CK at the TDC's ports); coldstart_us
                  the time from the reset's release to ready. A cold start that never becomes ready
                  prints neither (both rows fail as not measured) and leaves the bench's other
                  figures standing; any other failure of the run stops the bench.
  cal_lsb_ps      the whole TDC on transistors at the codes where the cold start's delay calibration
  cal_range_ps    ends (its result, or the seeds after cal_fail; cal_ds, cal_df, cal_fail printed):
                  one taps-only deck at x = 0 (tdc.at_codes), the tdc bench's lsb_ps and range_ps
                  read there rather than at the bench's own searched codes.
  coldstart_low_misses  the model's cold starts from the same seeds to N = 31 and 31 + 20/64, where
                  band search runs at N = 31, each at restart_delay_ps and three steps of a DCO
                  period / 8 later (cold.cold_low_row): the runs that never become ready or whose
                  band search ends off the two bands around f_ref x 31 at fc = 128, of 8.
"""
import cmath
import math
import re
import time
from pathlib import Path

from . import noise
from .common import BenchError, Corner, crossings, deck, figure, ngspice, read_table, say

F_REF = 100e6
T_REF = 1 / F_REF
F_DCO = 3.2e9                     # integer mode, N = 32
STEP_LOOP = 1 / F_DCO / 50        # the loop deck's maximum time step
STEP_ISF = STEP_LOOP / 2          # the sensitivity deck's: + and - kicks then agree twice as well
LSB = 15e-12                      # the TDC's calibrated LSB
ALPHA = 0.05
RHO = ALPHA ** 2 / 4
LATENCY = 3                       # REF cycles from the TDC's edge to the fine code (rtl/hatch_ctrl.sv)
F_LO, F_HI = 10e3, 50e6           # the jitter row's band
RESOLUTION = 0.02                 # div_margin's bisection stops within 2 % of f_dco_max
# its decks keep 50 steps a cycle: at 25 the dividers miscounted at 5.427 GHz at ff, where they count
# right at 50 (design run on ebd6deb): near their limit the count depends on the step
K_BOLTZ = 1.380649e-23


# ======================================================================= measurements (tested)

def margin_pct(f_div_max, f_dco_max):
    """(f_div_max / f_dco_max - 1) x 100, both in Hz."""
    for name, value in (("f_div_max", f_div_max), ("f_dco_max", f_dco_max)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} must be a positive frequency, not {value!r}")
    return (f_div_max / f_dco_max - 1) * 100


def count_cycles(fb_rise, clock_rise):
    """Clock edges in each FB cycle: for FB rising edges e0 < e1 < ..., how many clock rising
    edges fall in [e_k, e_k+1). Both lists sorted; at least two FB edges."""
    if len(fb_rise) < 2:
        raise BenchError(f"{len(fb_rise)} FB rising edges: no whole FB cycle to count")
    if any(b <= a for a, b in zip(fb_rise, fb_rise[1:])) or any(b <= a for a, b in zip(clock_rise, clock_rise[1:])):
        raise BenchError("edge times are not increasing")
    out, j = [], 0
    for a, b in zip(fb_rise, fb_rise[1:]):
        while j < len(clock_rise) and clock_rise[j] < a:
            j += 1
        k = j
        while k < len(clock_rise) and clock_rise[k] < b:
            k += 1
        out.append(k - j)
    return out


def isf_from_kicks(t_ref, t_kick, kicks, dq, period, settle=7, window=4):
    """Impulse sensitivity from one kicked transient beside an unkicked copy on the same grid.

    t_ref, t_kick: rising zero crossings of the tank voltage, unkicked and kicked copies;
    kicks: the kick times; dq: the charge of each kick (C); period: the oscillation period.
    The kicked copy's delay against the reference (mean of d = t_kick - t_ref over `window`
    crossings that start `settle` periods after a kick, or before the first kick) steps at each
    kick; the step over dq is h, in seconds of delay a coulomb (positive: the kick delays).
    Returns [(phase, h)], phase in cycles (0..1) after the reference's rising crossing."""
    if dq == 0 or not math.isfinite(dq) or period <= 0:
        raise BenchError(f"kick charge {dq!r} or period {period!r} unusable")
    if len(t_ref) != len(t_kick) or len(t_ref) < 4:
        raise BenchError(f"the kicked and reference copies have {len(t_kick)} and {len(t_ref)} crossings")
    d = [b - a for a, b in zip(t_ref, t_kick)]
    if max(abs(x) for x in d) > period / 4:
        raise BenchError("the kicked copy drifted more than a quarter period from the reference: kicks too large")

    def level(t_from):
        picked = [x for t, x in zip(t_ref, d) if t >= t_from][:window]
        if len(picked) < window:
            raise BenchError(f"fewer than {window} crossings after {t_from * 1e9:.3f} ns to measure a kick")
        return sum(picked) / len(picked)

    out = []
    prev = level(kicks[0] - (window + 1) * period)
    for i, tk in enumerate(kicks):
        now = level(tk + settle * period)
        nxt = kicks[i + 1] if i + 1 < len(kicks) else None
        if nxt is not None and tk + (settle + window) * period > nxt:
            raise BenchError("kicks too close together for the settling and the window")
        last = max(t for t in t_ref if t <= tk) if any(t <= tk for t in t_ref) else None
        if last is None:
            raise BenchError("a kick before the first reference crossing")
        phase = ((tk - last) / period) % 1.0
        out.append((phase, (now - prev) / dq))
        prev = now
    return sorted(out)


def combine_kicks(h_pos, h_neg, limit=0.25):
    """Mean of the sensitivities from kicks of +dq and -dq at the same phases (each already over
    its own charge): a drift of the kicked copy that does not follow the kick's sign cancels, and
    so does the kick's second-order effect. Fails when the two differ by more than `limit` of
    their rms (the kicks are then not small). Returns (mean, relative rms difference)."""
    if len(h_pos) != len(h_neg) or not h_pos:
        raise BenchError("the + and - kicks give unequal numbers of samples")
    if any(abs(a - b) > 1e-6 for (a, _), (b, _) in zip(h_pos, h_neg)):
        raise BenchError("the + and - kicks are not at the same phases")
    mean = [(a, (x + y) / 2) for (a, x), (_, y) in zip(h_pos, h_neg)]
    rms = math.sqrt(sum(v * v for _, v in mean) / len(mean))
    diff = math.sqrt(sum((x - y) ** 2 for (_, x), (_, y) in zip(h_pos, h_neg)) / len(mean))
    if rms == 0:
        raise BenchError("the kicks moved nothing")
    if diff / rms > limit:
        raise BenchError(f"the + and - kicks disagree by {diff / rms:.0%} of their rms: not small kicks")
    return mean, diff / rms


def periodic_interp(samples, phase):
    """Value at phase (cycles) of a periodic function given as [(phase, value)] sorted by phase."""
    if not samples:
        raise BenchError("no samples to interpolate")
    x = phase % 1.0
    pts = samples + [(samples[0][0] + 1.0, samples[0][1])]
    before = [(samples[-1][0] - 1.0, samples[-1][1])] + pts
    for (x0, y0), (x1, y1) in zip(before, before[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise BenchError(f"phase {phase} outside the samples")


def rate_psd(h_eff, s_white, s_flicker):
    """Low-frequency one-sided PSD (1/Hz) of the DCO's timing rate from one noise source.

    h_eff[j]: sensitivity (s/C) at phase j/M of a source whose current PSD at that phase is
    s_white[j] + s_flicker[j] (A^2/Hz, one-sided). White cyclostationary noise folds every
    sideband: mean(h^2 S_w); flicker, a stationary 1/f noise modulated by its bias, enters
    through the mean of h sqrt(S_fl)."""
    m = len(h_eff)
    if m == 0 or len(s_white) != m or len(s_flicker) != m:
        raise BenchError("sensitivity and noise are not given at the same phases")
    if any(s < 0 for s in s_white) or any(s < 0 for s in s_flicker):
        raise BenchError("a negative noise density")
    white = sum(h * h * s for h, s in zip(h_eff, s_white)) / m
    flick = (sum(h * math.sqrt(s) for h, s in zip(h_eff, s_flicker)) / m) ** 2
    return white, flick


def loop_gain(f, alpha=ALPHA, rho=RHO, latency=LATENCY, f_ref=F_REF):
    """Open-loop gain of the sampled loop at offset f: the TDC reads the timing error e, the
    positional PI moves the DCO's timing by alpha e + rho sum(e) a cycle (fine codes
    G (alpha c + rho sum c), G = LSB f_dco f_ref / KDCO, c = e / LSB), `latency` cycles later."""
    zi = cmath.exp(-2j * math.pi * f / f_ref)
    return zi ** (1 + latency) * (alpha + rho / (1 - zi)) / (1 - zi)


def transfers(f, **kw):
    """(|T_in|^2, |T_dco|^2, |T_fine|^2) at f: a timing error at the TDC's input (reference,
    TDC) to the DCO's timing, the DCO's own timing noise, and a white timing increment a cycle
    at the fine code (its accumulated timing), each through the closed loop."""
    a = loop_gain(f, **kw)
    f_ref = kw.get("f_ref", F_REF)
    zi = cmath.exp(-2j * math.pi * f / f_ref)
    return abs(a / (1 + a)) ** 2, abs(1 / (1 + a)) ** 2, abs(1 / ((1 - zi) * (1 + a))) ** 2


def white_sampled_psd(variance, f_ref=F_REF):
    """One-sided PSD (s^2/Hz, 0..f_ref/2) of independent samples of this variance at f_ref."""
    if variance < 0 or not math.isfinite(variance):
        raise BenchError(f"variance {variance!r} unusable")
    return 2 * variance / f_ref


def log_grid(f1, f2, per_decade=200):
    n = max(2, int(round(math.log10(f2 / f1) * per_decade)) + 1)
    return [f1 * (f2 / f1) ** (i / (n - 1)) for i in range(n)]


def integrate(freqs, psd, f1, f2):
    """Integral of a one-sided PSD over [f1, f2], trapezoids in f on the points given (which
    must cover the band), with the band's ends interpolated."""
    if len(freqs) != len(psd) or len(freqs) < 2:
        raise BenchError("a PSD needs at least two frequencies and one value each")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise BenchError("frequencies are not increasing")
    if f1 < freqs[0] * (1 - 1e-9) or f2 > freqs[-1] * (1 + 1e-9) or f2 <= f1:
        raise BenchError(f"band {f1:g} to {f2:g} Hz not covered by {freqs[0]:g} to {freqs[-1]:g} Hz")
    if any(not math.isfinite(s) or s < 0 for s in psd):
        raise BenchError("a PSD value is negative or not finite")

    def at(f):
        for (x0, y0), (x1, y1) in zip(zip(freqs, psd), zip(freqs[1:], psd[1:])):
            if x0 <= f <= x1:
                return y0 + (y1 - y0) * (f - x0) / (x1 - x0)
        return psd[0] if f < freqs[0] else psd[-1]

    pts = [(f1, at(f1))] + [(f, s) for f, s in zip(freqs, psd) if f1 < f < f2] + [(f2, at(f2))]
    return sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))


def interp_loglog(freqs, values, f):
    """Log-log interpolation of a positive spectrum; constant beyond its ends."""
    if f <= freqs[0]:
        return values[0]
    if f >= freqs[-1]:
        return values[-1]
    for (x0, y0), (x1, y1) in zip(zip(freqs, values), zip(freqs[1:], values[1:])):
        if x0 <= f <= x1:
            if y0 <= 0 or y1 <= 0:
                return y0 + (y1 - y0) * (f - x0) / (x1 - x0)
            u = math.log(f / x0) / math.log(x1 / x0)
            return math.exp(math.log(y0) + u * math.log(y1 / y0))
    raise BenchError(f"{f} Hz not in the spectrum")


def read_spectrum(path):
    """An ngspice wrdata file of one noise spectrum: frequency and density (V/rtHz), both
    positive, frequencies increasing; anything else fails."""
    rows = []
    if not Path(path).is_file():
        raise BenchError(f"{path}: no spectrum written")
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        parts = line.split()
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise BenchError(f"{path}: unreadable line {line.strip()[:60]!r}") from None
        if len(vals) < 2:
            raise BenchError(f"{path}: a line with fewer than two columns")
        rows.append((vals[0], vals[1]))
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two frequencies")
    freqs = [r[0] for r in rows]
    dens = [r[1] for r in rows]
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise BenchError(f"{path}: frequencies not positive and increasing")
    if any(not math.isfinite(d) or d < 0 for d in dens):
        raise BenchError(f"{path}: a density is negative or not finite")
    return freqs, dens


def jitter_at_output(sigma_dco_s, f_dco=F_DCO, ratio=2):
    """(seconds, radians) at the divided output: a clean divide-by-two passes every edge's time
    unchanged, so the jitter in seconds is the DCO's; in phase it is the DCO's over `ratio`."""
    phase_dco = 2 * math.pi * f_dco * sigma_dco_s
    phase_out = phase_dco / ratio
    return phase_out / (2 * math.pi * f_dco / ratio), phase_out


# ======================================================================= decks



def code_lines(cb, fc, vdd):
    lines = [f"Vcb{i} cb{i} 0 {vdd if (cb >> i) & 1 else 0}" for i in range(5)]
    lines += [f"Vfc{i} fc{i} 0 {vdd if (fc >> i) & 1 else 0}" for i in range(8)]
    return lines


def bits(prefix, n):
    return " ".join(f"{prefix}{i}" for i in range(n))


def subckt_ports(corner, cell):
    """The ports of a block in the netlist under test, in order."""
    text = re.sub(r"\n\+", " ", Path(corner.netlist).read_text())
    m = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)$", text)
    if not m:
        raise BenchError(f"no .subckt {cell} in the netlist under test")
    return [tok for tok in m.group(1).split() if "=" not in tok]


def instance(corner, cell, name, nodes):
    """An instance line of cell with its ports taken by name from nodes (a dict); every port of
    the block must be named, so a block that gains a port stops the bench, never floats."""
    ports = subckt_ports(corner, cell)
    missing = [p for p in ports if p.lower() not in nodes]
    if missing:
        raise BenchError(f"{cell}: the bench connects no node to port {', '.join(missing)}")
    return f"{name} {' '.join(nodes[p.lower()] for p in ports)} {cell}"


def dco_nodes(p, n, vbp, cb, fc, vdd="vdd"):
    nodes = {"p": p, "n": n, "vbp": vbp, "vdd": vdd, "vss": "0"}
    nodes.update({f"cb{i}": f"{cb}{i}" for i in range(5)})
    nodes.update({f"fc{i}": f"{fc}{i}" for i in range(8)})
    return nodes


def divider_lines(corner, ckd, div_sel, fb, fbcnt1, tag=""):
    """prescaler45 and counters as the loop has them; restart, where the blocks have it, held low."""
    common = {"vdd": "vdd", "vss": "0", "restart": "0"}
    return [instance(corner, "prescaler45", f"Xpre{tag}", dict(common, ck=ckd, mc=f"mc{tag}", o=f"pre_o{tag}")),
            instance(corner, "counters", f"Xcnt{tag}", dict(common, ck=f"pre_o{tag}", div_sel=div_sel, fb=fb,
                                                            mc=f"mc{tag}", fbcnt0=f"fbcnt0{tag}", fbcnt1=fbcnt1))]


def dco_top(corner):
    """f_dco_max: cb = 0, fc = 0 with the loop's blocks around the DCO (bias, coil, dco_buf,
    dividers, clkdiv2, clkbuf with the ADC's 150 fF pins) at the loop deck's step, 24 ns.
    Returns (f, p_amplitude, p_mid, n_amplitude, n_mid) over the last 4 ns."""
    from .loop import bank_start, start_state, tank_start
    vdd = corner.vdd
    bias = start_state(corner)
    t_stop = 24e-9
    lines = ["* the DCO at cb = 0, fc = 0 (the top band) with the loop's blocks around it", "Vdd vdd 0 {vdd}",
             f"Vbias_en bias_en 0 {vdd}", "Vdiv_sel div_sel 0 0", "Vzero zero 0 0",
             instance(corner, "bias", "Xbias", {"en": "bias_en", "vbp": "vbp", "vdd": "vdd", "vss": "0"}),
             instance(corner, "coil_pi", "Xcoil", {"p": "p", "n": "n", "vss": "0"}),
             instance(corner, "dco", "Xdco", dco_nodes("p", "n", "vbp", "zero_cb", "zero_fc")),
             instance(corner, "dco_buf", "Xdcobuf", {"p": "p", "n": "n", "ckd": "ckd", "ckh": "ckh", "vdd": "vdd", "vss": "0"})]
    lines += [f"Vcb{i} zero_cb{i} 0 0" for i in range(5)] + [f"Vfc{i} zero_fc{i} 0 0" for i in range(8)]
    lines += divider_lines(corner, "ckd", "div_sel", "fb", "fbcnt1")
    lines += [instance(corner, "clkdiv2", "Xdiv2", {"ck": "ckh", "o": "d2o", "ob": "d2ob", "vdd": "vdd", "vss": "0"}),
              instance(corner, "clkbuf", "Xclkbuf", {"i": "d2o", "ib": "d2ob", "o": "clk_adc_p", "ob": "clk_adc_n",
                                                     "vdd": "vdd", "vss": "0"}),
              "* the ADC's clock pins", "Cadcp clk_adc_p 0 150f", "Cadcn clk_adc_n 0 150f"]
    # started as the tune decks are (uic from the tank's, the bias's and the coarse plates' initial
    # conditions): at ff the operating point fails gmin and source stepping, and ngspice's
    # transient fallback ran past 10 minutes (CI's design run at b93492d)
    lines += tank_start(set(), bias) + bank_start(set(), 0, vdd)
    lines += [".option method=trap",
              f".tran {STEP_LOOP:.4g} {t_stop:.4g} 0 {STEP_LOOP:.4g} uic",
              ".control", "run", "wrdata dco_top.txt v(p) v(n)", ".endc"]
    path = deck(corner, "dco_top", "\n".join(lines))
    ngspice(path, minutes=10)
    cols = read_table(corner.dir / "dco_top.txt")
    t, vp, vn = cols[0], cols[1], cols[3]
    vd = [a - b for a, b in zip(vp, vn)]
    edges = [x for x in crossings(t, vd, 0.0) if x > 10e-9]
    if len(edges) < 30:
        raise BenchError(f"the DCO at cb = 0, fc = 0 gave {len(edges)} rising crossings after 10 ns; see {path}")
    f = (len(edges) - 1) / (edges[-1] - edges[0])
    tail = [i for i, x in enumerate(t) if x > t_stop - 4e-9]
    p = [vp[i] for i in tail]
    n = [vn[i] for i in tail]
    return f, (max(p) - min(p)) / 2, (max(p) + min(p)) / 2, (max(n) - min(n)) / 2, (max(n) + min(n)) / 2


def divider_run(corner, f_in, swing, tag, steps=50):
    """dco_buf -> prescaler45 -> counters from a differential sine at f_in, div_sel tied to
    fbcnt1 (the counters' Gray count of FB), so N runs 31, 31, 32, 32, ... and every FB cycle
    after the first is counted; `steps` time steps a cycle of f_in at most. Returns (ok, description)."""
    from .loop import stop_load
    vdd = corner.vdd
    amp_p, mid_p, amp_n, mid_n = swing
    t_fb = 31.5 / f_in
    # nine FB edges: from the operating point's transient fallback the first came 8.7 ns in at ff
    # (design run at 7bcf19c), and the judge wants three cycles of each N after it
    t_stop = 9.6 * t_fb
    step = 1 / f_in / steps
    lines = [f"* dividers behind dco_buf, driven at {f_in / 1e9:.4f} GHz like the tank", "Vdd vdd 0 {vdd}",
             f"Vp p 0 sin({mid_p:.5f} {amp_p:.5f} {f_in:.8g} 0 0 0)",
             f"Vn n 0 sin({mid_n:.5f} {amp_n:.5f} {f_in:.8g} 0 0 180)",
             instance(corner, "dco_buf", "Xdcobuf", {"p": "p", "n": "n", "ckd": "ckd", "ckh": "ckh", "vdd": "vdd", "vss": "0"}),
             "* ckh drives clkdiv2 in the loop; its ck load here (ckh does not reach the dividers)",
             "Cckh ckh 0 30f",
             "* div_sel from fbcnt1: it changes just after FB rises, and the counters sample it mid-count"]
    lines += divider_lines(corner, "ckd", "fbcnt1", "fb", "fbcnt1")
    lines += stop_load()
    lines += [".option method=trap",
              f".tran {step:.4g} {t_stop:.5g} 0 {step:.4g}",
              ".control", "run", f"wrdata div_{tag}.txt v(fb) v(ckd) v(fbcnt1)", ".endc"]
    path = deck(corner, f"div_{tag}", "\n".join(lines))
    ngspice(path, minutes=10)
    cols = read_table(corner.dir / f"div_{tag}.txt")
    t, fb, ckd, sel = cols[0], cols[1], cols[3], cols[5]
    fb_rise = crossings(t, fb, vdd / 2)[1:]          # the cycle before the first edge starts anywhere
    # p - n rises through zero at m / f_in
    src_rise = [m / f_in for m in range(1, int(t_stop * f_in) + 1)]
    if len(fb_rise) < 7:
        return False, f"{len(fb_rise)} FB edges after the first"
    by_src, by_ckd, expect = fb_counts(t, fb_rise, ckd, sel, src_rise, vdd)
    ok, text = judge_sequence(by_src, by_ckd, expect)
    divider_run.delays = [fb - max(s for s in src_rise if s <= fb) for fb in fb_rise[-3:]]
    # ckd's rising edges, 10 to 90 %, for the log: a TSPC prescaler needs sharp clock edges
    lo, hi = crossings(t, ckd, 0.1 * vdd), crossings(t, ckd, 0.9 * vdd)
    rise = [min(h for h in hi if h > a) - a for a in lo[len(lo) // 2:len(lo) // 2 + 10] if any(h > a for h in hi)]
    if rise:
        text += f"; ckd rises 10-90 % in {sum(rise) / len(rise) * 1e12:.0f} ps"
    return ok, text


def fb_counts(t, fb_rise, ckd, sel, src_rise, vdd):
    """(by_src, by_ckd, expect) for the FB cycles between the rising edges fb_rise: the source's
    rising edges and ckd's rising crossings of vdd / 2 in each, and 31 + div_sel (sel read at the
    cycle's middle) as the count expected."""
    by_src = count_cycles(fb_rise, src_rise)
    by_ckd = count_cycles(fb_rise, crossings(t, ckd, vdd / 2))
    expect = []
    for a, b in zip(fb_rise, fb_rise[1:]):
        mid = (a + b) / 2
        i = next(k for k, x in enumerate(t) if x >= mid)
        expect.append(31 + (sel[i] > vdd / 2))
    return by_src, by_ckd, expect


def judge_sequence(by_src, by_ckd, expect, least=3):
    """(ok, text): every FB cycle counts as expected (31 + div_sel mid-cycle), in source periods
    and in ckd edges alike, with at least `least` cycles of each N."""
    if not (len(by_src) == len(by_ckd) == len(expect)):
        return False, "counts of unequal length"
    text = f"source periods {by_src}, ckd edges {by_ckd}, expected {expect}"
    ok = by_src == expect and by_ckd == expect and expect.count(31) >= least and expect.count(32) >= least
    return ok, text


RESTART_STEPS = 25    # restart decks: steps a 3.2 GHz cycle (the divsel bench's 50); the delay's
#                       resolution is a DCO period over eight phases, 39 ps


def restart_decks(corner):
    """The divsel bench's restart deck (divsel.restart_deck, cycles = 0) as one deck a copy: the
    same clock, sources, copy and length, copy j alone (releasing at phase j / PHASES of a DCO
    period), RESTART_STEPS steps a clock cycle. Eight copies in one deck cost 2.7 times eight
    decks of one: the matrix that they share (the clock's node) factors slowly. Returns
    (releases, [FB rising edges of each copy])."""
    from . import divsel as d
    period = 1 / d.FIN
    stop = d.restart_stop(0)
    step = period / RESTART_STEPS
    releases, rises = [], []
    for j in range(d.PHASES):
        assert_at = d.RS_ASSERT + j * d.RS_STEP
        release = d.RS_RELEASE + j * period / d.PHASES
        ck = "ck31" if d.copy_n(j) == 31 else "ck"
        body = d.clock(d.copy_fin(j), ck) + "vds0 ds0 0 0\nvds1 ds1 0 {vdd}\n"
        body += d.pwl(f"vrs{j}", f"rs{j}", [assert_at, release]) + d.copy(str(j), f"ds{j % 2}", f"rs{j}", ck=ck)
        name = f"divsel_restart_delay{j}"
        body += (f".option method=trap\n.tran {step:.4g} {stop:.5g} 0 {step:.4g}\n.control\nset wr_singlescale\nrun\n"
                 f"wrdata {name}.txt v(fb{j})\n.endc\n")
        path = deck(corner, name, body)
        ngspice(path, minutes=15)
        cols = read_table(corner.dir / f"{name}.txt")
        if len(cols) != 2:
            raise BenchError(f"{name}.txt has {len(cols)} columns, not 2")
        releases.append(release + 10e-12)            # mid-swing of the 20 ps edge
        rises.append(crossings(cols[0], cols[1], corner.vdd / 2, True))
    return releases, rises


def restart_delay(corner, div_delay):
    """The model's restart_delay (s), as divsel.restart_delay gives it, from restart_decks."""
    from . import divsel as d
    releases, rises = restart_decks(corner)
    paths = d.restart_paths(d.restart_delays(releases, rises), [d.copy_n(j) for j in range(d.PHASES)],
                            [d.copy_fin(j) for j in range(d.PHASES)])
    return d.model_restart_delay(paths, 1 / d.FIN, div_delay)


def div_margin(corner):
    f_top, amp_p, mid_p, amp_n, mid_n = dco_top(corner)
    say(f"div_margin: DCO top (cb = 0, fc = 0) {f_top / 1e9:.5f} GHz at a {STEP_LOOP * 1e12:.3f} ps step; "
        f"tank p {mid_p:.3f} +- {amp_p:.3f} V, n {mid_n:.3f} +- {amp_n:.3f} V")
    swing = (amp_p, mid_p, amp_n, mid_n)
    div_margin.swing = swing

    def passes(f):
        ok, text = divider_run(corner, f, swing, f"{f / 1e9:.4f}".replace(".", "g"))
        say(f"div_margin: {f / 1e9:.4f} GHz: {'counts right' if ok else 'miscounts'} ({text})")
        return ok

    lo, hi = None, None
    if passes(f_top):
        lo = f_top
        for factor in (1.3, 1.6, 2.0):
            if passes(f_top * factor):
                lo = f_top * factor
            else:
                hi = f_top * factor
                break
        if hi is None:
            say("div_margin: the dividers count right at twice the DCO's top: reported there (a lower bound)")
            return f_top, lo
    else:
        hi = f_top
        for factor in (0.9, 0.8, 0.6):
            if passes(f_top * factor):
                lo = f_top * factor
                break
            hi = f_top * factor
        if lo is None:
            raise BenchError("the dividers miscount at 0.6 of the DCO's top frequency")
    while hi - lo > RESOLUTION * f_top:
        mid = (lo + hi) / 2
        if passes(mid):
            lo = mid
        else:
            hi = mid
    return f_top, lo


def div_delay(corner, swing, f=F_DCO):
    """The dividers' delay for the model: FB after the source's rising zero crossing that ends a
    count (modulo a DCO period, as the loop bench's), mean of the run's last three FB edges, with
    dco_buf, prescaler45 and counters driven at f by the top band's swing."""
    ok, text = divider_run(corner, f, swing, "delay")
    if not ok:
        raise BenchError(f"div_delay: the dividers miscount at {f / 1e9:.4f} GHz ({text})")
    d = divider_run.delays
    say(f"div_delay: FB {', '.join(f'{x * 1e12:.1f}' for x in d)} ps after the source's crossing at "
        f"{f / 1e9:.4f} GHz (the top band's swing)")
    return sum(d) / len(d)


# ---------------------------------------------------------------- DCO sensitivity and noise

KICKS = 20            # kicks spread over one cycle (20 to 50 give the sensitivity; the fewest, for the deck's cost)
GAP = 11              # periods between kicks (+ 1/KICKS of a period): SETTLE + WINDOW
SETTLE = 7            # periods after a kick before its delay is read
WINDOW = 4            # crossings averaged
DQ_P = 10e-15         # charge of a kick into p
DQ_T = 10e-15         # charge of a kick into the tail node
DV_PUSH = 2e-3        # vbp raised by this in one copy for the pushing
PHASES = 16           # bias points over the cycle for .noise
T_START = 12e-9       # start-up before a tune deck's count
ISF_START = 4e-9      # start-up before the first kick: the swing settles within 0.05 % by 3 ns
ISF_LATE = 12e-9      # ... and when it had not settled by ISF_START
SETTLED = 2e-3        # the reference copy's swing before the first kick within this of its last
T_TUNE = 16e-9        # a tune deck's length: frequency from the crossings after T_START


def dco_copy(corner, tag, cb, fc, vbp_node, vdd):
    """One DCO with its coil and dco_buf (30 fF a buffer output, the prescaler's and clkdiv2's
    clock loads), its own code sources, started 30 mV apart."""
    lines = [f"* copy {tag}: cb = {cb}, fc = {fc}, tail gate at {vbp_node}",
             instance(corner, "coil_pi", f"Xl_{tag}", {"p": f"p_{tag}", "n": f"n_{tag}", "vss": "0"}),
             instance(corner, "dco", f"Xd_{tag}", dco_nodes(f"p_{tag}", f"n_{tag}", vbp_node, f"cb_{tag}_", f"fc_{tag}_")),
             instance(corner, "dco_buf", f"Xb_{tag}", {"p": f"p_{tag}", "n": f"n_{tag}", "ckd": f"ckd_{tag}",
                                                       "ckh": f"ckh_{tag}", "vdd": "vdd", "vss": "0"}),
             f"Cd_{tag} ckd_{tag} 0 30f", f"Ch_{tag} ckh_{tag} 0 30f",
             f".ic v(p_{tag})={{0.42*vdd+0.015}} v(n_{tag})={{0.42*vdd-0.015}}"]
    lines += [f"Vcb_{tag}_{i} cb_{tag}_{i} 0 {vdd if (cb >> i) & 1 else 0}" for i in range(5)]
    lines += [f"Vfc_{tag}_{i} fc_{tag}_{i} 0 {vdd if (fc >> i) & 1 else 0}" for i in range(8)]
    return lines


def copies_deck(corner, name, copies, vbp0, t_stop, extra=(), waves=(), step=STEP_LOOP):
    """One transient of DCO copies [(tag, cb, fc, vbp_node)] on one grid at the loop's step (or finer);
    vbp0 on node vbp0. Returns (t, {tag: v(p) - v(n)}, {wave: values})."""
    vdd = corner.vdd
    lines = [f"* {name}: DCO copies on one time grid at the loop deck's step", "Vdd vdd 0 {vdd}",
             f"Vvbp vbp0 0 {vbp0:.6f}"]
    for tag, cb, fc, node in copies:
        lines += dco_copy(corner, tag, cb, fc, node, vdd)
    lines += list(extra)
    tags = [c[0] for c in copies]
    lines += [".option method=trap",
              f".tran {step:.4g} {t_stop:.5g} 0 {step:.4g}",
              ".control", "run",
              f"wrdata {name}.txt " + " ".join(f"v(p_{t})-v(n_{t})" for t in tags) + "".join(f" {w}" for w in waves),
              ".endc"]
    path = deck(corner, name, "\n".join(lines))
    ngspice(path, minutes=20)
    cols = read_table(corner.dir / f"{name}.txt")
    t = cols[0]
    diff = {tag: cols[2 * i + 1] for i, tag in enumerate(tags)}
    other = {w: cols[2 * (len(tags) + i) + 1] for i, w in enumerate(waves)}
    return t, diff, other


def frequency_after(t, v, t_from, name):
    edges = [x for x in crossings(t, v, 0.0) if x > t_from]
    if len(edges) < 10:
        raise BenchError(f"{name}: {len(edges)} rising crossings after {t_from * 1e9:g} ns: no oscillation")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tune_dco(corner, vbp0, f_target=F_DCO, label="jitter"):
    """Band for f_target by bisection at fc = 128, then the fine code by interpolation between
    fc = 64 and 192 (whose difference over 128 is KDCO); every deck at the loop's step, the
    tail gate at the bias's operating point. Returns (cb, fc, kdco)."""
    def f_at(cb, fcs):
        copies = [(f"c{fc}", cb, fc, "vbp0") for fc in fcs]
        t, v, _ = copies_deck(corner, f"tune_cb{cb}_" + "_".join(map(str, fcs)), copies, vbp0, T_TUNE)
        return [frequency_after(t, v[f"c{fc}"], T_START, f"cb = {cb}, fc = {fc}") for fc in fcs]

    lo, hi, seen = 0, 31, {}
    while hi - lo > 1:
        cb = (lo + hi) // 2
        seen[cb] = f_at(cb, [128])[0]
        if seen[cb] > f_target:
            lo = cb
        else:
            hi = cb
    for cb in (lo, hi):
        if cb not in seen:
            seen[cb] = f_at(cb, [128])[0]
    cb = min((lo, hi), key=lambda c: abs(seen[c] - f_target))
    f_64, f_192 = f_at(cb, [64, 192])
    kdco = (f_64 - f_192) / 128
    if kdco <= 0:
        raise BenchError(f"the fine bank does not lower the frequency in band {cb}")
    fc = round(64 + (f_64 - f_target) / kdco)
    if not 0 <= fc <= 255:
        raise BenchError(f"{f_target / 1e9:g} GHz lies outside band {cb}'s fine range (fc would be {fc})")
    say(f"{label}: tune: cb = {cb}; fc = 64, 128, 192: {f_64 / 1e9:.5f}, {seen[cb] / 1e9:.5f}, {f_192 / 1e9:.5f} GHz; "
        f"fc = {fc}, KDCO = {kdco / 1e3:.2f} kHz a code")
    # the band step: the bisection's last two bands are adjacent, both at fc = 128
    kcb = (seen[lo] - seen[hi]) / (hi - lo)
    if kcb <= 0:
        raise BenchError(f"the coarse bank does not lower the frequency (bands {lo} and {hi})")
    say(f"{label}: band step {kcb / 1e6:.3f} MHz (cb = {lo} and {hi} at fc = 128)")
    tune_dco.measured = {"f_64": f_64, "f_128": seen[cb], "kcb": kcb}
    return cb, fc, kdco


def swing(t, v, t_from, t_to):
    """max - min of v over t_from <= t <= t_to (at least two points there)."""
    picked = [x for s, x in zip(t, v) if t_from <= s <= t_to]
    if len(picked) < 2:
        raise BenchError(f"fewer than two points between {t_from * 1e9:.3f} and {t_to * 1e9:.3f} ns")
    return max(picked) - min(picked)


def pwl_kicks(times, dq, width=4e-12):
    """Triangular current pulses of charge dq at the given times."""
    peak = 2 * dq / width
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - width / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + width / 2:.6e} 0"]
    return " ".join(pts)


class Unsettled(BenchError):
    """The DCO's swing had not settled before the ISF deck's first kick."""


def isf_run(corner, cb, fc, vbp0, start=None):
    """One transient of six DCO copies on one grid: r (reference), kp and kpn (kicks of +dq and
    -dq into p), kt and ktn (the same into the tail node t), up (vbp + dv). Returns the sensitivities, the pushing, f0 and the
    reference's bias points over its last cycle."""
    start = ISF_START if start is None else start
    period = 1 / F_DCO
    kicks = [start + k * (GAP + 1 / KICKS) * period for k in range(KICKS)]
    t_stop = kicks[-1] + (GAP + 1) * period
    kicked = ("kp", "kpn", "kt", "ktn")
    copies = [("r", cb, fc, "vbp0")] + [(tag, cb, fc, "vbp0") for tag in kicked] + [("up", cb, fc, "vbpu")]
    extra = [f"Vvbpu vbpu 0 {vbp0 + DV_PUSH:.6f}",
             f"Ikp 0 p_kp pwl({pwl_kicks(kicks, DQ_P)})", f"Ikpn 0 p_kpn pwl({pwl_kicks(kicks, -DQ_P)})",
             f"Ikt 0 xd_kt.t pwl({pwl_kicks(kicks, DQ_T)})", f"Iktn 0 xd_ktn.t pwl({pwl_kicks(kicks, -DQ_T)})"]
    t, v, w = copies_deck(corner, "dco_isf", copies, vbp0, t_stop, extra, ("v(p_r)", "v(n_r)", "v(xd_r.t)"), STEP_ISF)
    rise = {tag: [x for x in crossings(t, v[tag], 0.0) if x > start - 6 * period] for tag in ("r",) + kicked}
    first, last = swing(t, v["r"], start - period, start), swing(t, v["r"], t[-1] - period, t[-1])
    if abs(first / last - 1) > SETTLED:
        raise Unsettled(f"the DCO's swing before the first kick ({first:.4f} V) is not within {SETTLED:.1%} of its "
                        f"last ({last:.4f} V): not settled at {start * 1e9:g} ns")
    isf_run.settled = (first, last)
    f0 = frequency_after(t, v["r"], start, "the reference copy")
    push = (frequency_after(t, v["up"], start, "the vbp + dv copy") - f0) / DV_PUSH
    period = 1 / f0
    h_p, d_p = combine_kicks(isf_from_kicks(rise["r"], rise["kp"], kicks, DQ_P, period, SETTLE, WINDOW),
                             isf_from_kicks(rise["r"], rise["kpn"], kicks, -DQ_P, period, SETTLE, WINDOW))
    h_t, d_t = combine_kicks(isf_from_kicks(rise["r"], rise["kt"], kicks, DQ_T, period, SETTLE, WINDOW),
                             isf_from_kicks(rise["r"], rise["ktn"], kicks, -DQ_T, period, SETTLE, WINDOW))
    # bias points: the reference copy's last whole cycle, PHASES points after its rising crossing
    c0, c1 = rise["r"][-2], rise["r"][-1]
    points = []
    for j in range(PHASES):
        tj = c0 + (c1 - c0) * j / PHASES
        i = next(k for k, x in enumerate(t) if x >= tj)
        u = 0 if t[i] == t[i - 1] else (tj - t[i - 1]) / (t[i] - t[i - 1])
        points.append({node: w[f"v({wave})"][i - 1] + u * (w[f"v({wave})"][i] - w[f"v({wave})"][i - 1])
                       for node, wave in (("p", "p_r"), ("n", "n_r"), ("t", "xd_r.t"))})
    return {"f0": f0, "push": push, "h_p": h_p, "h_t": h_t, "points": points, "kicks": kicks,
            "kick_disagreement": (d_p, d_t)}


def device_lines(corner, names):
    """The DCO's instance lines for the named devices, from the netlist under test."""
    text = Path(corner.netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"(?ims)^\.subckt\s+dco\s.*?^\.ends", text)
    if not m:
        raise BenchError("no .subckt dco in the netlist under test")
    out = {}
    for line in m.group(0).split("\n"):
        tok = line.split()
        if tok and tok[0].lower() in names:
            out[tok[0].lower()] = tok
    missing = set(names) - set(out)
    if missing:
        raise BenchError(f"dco has no device {', '.join(sorted(missing))}")
    return out


def noise_deck(corner, f0, vbp0, points):
    """.noise of each pair and tail device frozen at each bias point, of the coil at f0, and of
    vbp (the bias with the tail's gate as its load). Returns spectra in A^2/Hz or V^2/Hz."""
    vdd = corner.vdd
    dev = device_lines(corner, {"xmn1", "xmp1", "xmt"})
    lines = ["* DCO devices frozen at the cycle's bias points; coil; bias", "Vdd vdd 0 {vdd}"]
    runs = []
    for j, pt in enumerate(points):
        for name, (d, g, s, b) in (("xmn1", (pt["p"], pt["n"], 0.0, 0.0)),
                                   ("xmp1", (pt["p"], pt["n"], pt["t"], vdd)),
                                   ("xmt", (pt["t"], vbp0, vdd, vdd))):
            tag = f"{name[1:]}_{j}"
            tok = dev[name]
            lines += [f"Vd_{tag} d_{tag} 0 {d:.6f}", f"Vg_{tag} g_{tag} 0 {g:.6f} ac 1",
                      f"Vs_{tag} s_{tag} 0 {s:.6f}", f"Vb_{tag} b_{tag} 0 {b:.6f}",
                      f"Vi_{tag} d_{tag} di_{tag} 0",
                      f"{tok[0]}_{j} di_{tag} g_{tag} s_{tag} b_{tag} " + " ".join(tok[5:]),
                      f"Hi_{tag} o_{tag} 0 Vi_{tag} 1", f"Ro_{tag} o_{tag} 0 1e12"]
            runs.append((tag, f"v(o_{tag})", f"Vg_{tag}", "dec 10 1k 10g"))
    # coil: p and n held; i_p and i_p + i_n give the p-n (series loss) and p-to-ground parts
    lines += [instance(corner, "coil_pi", "Xcoil", {"p": "cp", "n": "cn", "vss": "0"}), "Vcp cp 0 0 ac 1", "Vcn cn 0 0",
              "Hcp ocp 0 Vcp 1", "Rocp ocp 0 1e12", "Hcs ocs 0 poly(2) Vcp Vcn 0 1 1", "Rocs ocs 0 1e12"]
    sweep = f"lin 2 {f0:.6g} {1.01 * f0:.6g}"
    runs += [("coil_p", "v(ocp)", "Vcp", sweep), ("coil_s", "v(ocs)", "Vcp", sweep)]
    # vbp: the bias enabled, the tail's gate as its load (tail drain at its cycle mean)
    t_mean = sum(pt["t"] for pt in points) / len(points)
    tok = dev["xmt"]
    lines += ["Ven ben 0 {vdd} ac 1", instance(corner, "bias", "Xbias", {"en": "ben", "vbp": "vbpn", "vdd": "vdd", "vss": "0"}),
              f"Vtd td 0 {t_mean:.6f}",
              f"{tok[0]}_load td vbpn vdd vdd " + " ".join(tok[5:])]
    runs.append(("vbp", "v(vbpn)", "Ven", "dec 10 1k 1g"))
    lines += [".control", "op", "print v(vbpn)", "destroy all"]
    for tag, out, src, sweep in runs:
        lines += [f"noise {out} {src} {sweep}", f"wrdata noise_{tag}.txt noise1.onoise_spectrum", "destroy all"]
    lines += [".endc"]
    path = deck(corner, "dco_noise", "\n".join(lines))
    text = ngspice(path, minutes=10)
    m = re.search(r"(?m)^v\(vbpn\)\s*=\s*(\S+)", text)
    if not m or abs(float(m.group(1)) - vbp0) > 5e-3:
        raise BenchError(f"the bias in the noise deck is not at its operating point ({m.group(1) if m else 'vbp not printed'} "
                         f"against {vbp0:.4f} V); see {path.with_suffix('.log')}")
    spectra = {}
    for tag, *_ in runs:
        freqs, dens = read_spectrum(corner.dir / f"noise_{tag}.txt")
        spectra[tag] = (freqs, [x * x for x in dens])
    return spectra


def refbuf_noise(corner):
    """(freqs, S_x / slope^2 in s^2/Hz, slope): the reference buffer's first stage x at its trip
    point (the operating point, input at the sine's zero) over its rising slope at the crossing.
    REF_CK carries the TDC's start input alone: the logic's clock has its own buffer in refbuf."""
    from .tdc import input_load as tdc_input_load
    lines = ["* reference source and buffer: noise at the operating point, slope from a transient",
             "Vdd vdd 0 {vdd}", f"Vref refsrc 0 dc 0 ac 1 sin(0 0.4 {F_REF:.6g})", "Rref refsrc refl 50",
             "Lref refl refpad 1n", "Cpad refpad 0 1.5p",
             instance(corner, "refbuf", "Xrefbuf", {"in": "refpad", "out": "ref_ck", "vdd": "vdd", "vss": "0"}),
             *tdc_input_load("start", "ref_ck"),
             ".control", "op", "let vx0 = v(xrefbuf.x)", "print vx0",
             "noise v(xrefbuf.x) Vref dec 20 1k 100g", "wrdata refbuf_noise.txt noise1.onoise_spectrum", "destroy all",
             f"tran {T_REF / 2000:.4g} {4 * T_REF:.4g} 0 {T_REF / 2000:.4g}", "wrdata refbuf_tran.txt v(xrefbuf.x)",
             ".endc"]
    path = deck(corner, "refbuf_noise", "\n".join(lines))
    text = ngspice(path, minutes=10)
    m = re.search(r"(?m)^vx0\s*=\s*(\S+)", text)
    if not m:
        raise BenchError(f"the reference buffer's operating point was not printed; see {path.with_suffix('.log')}")
    vx0 = float(m.group(1))
    freqs, dens = read_spectrum(corner.dir / "refbuf_noise.txt")
    t, vx = read_table(corner.dir / "refbuf_tran.txt")[:2]
    rises = [x for x in crossings(t, vx, vx0) if x > 2 * T_REF]
    if not rises:
        raise BenchError("the reference buffer's first stage never crossed its trip point rising")
    tc = rises[-1]
    i = next(k for k, x in enumerate(t) if x >= tc)
    slope = (vx[i] - vx[i - 1]) / (t[i] - t[i - 1])
    if slope <= 0:
        raise BenchError("the reference buffer's slope at the crossing is not positive")
    return freqs, [d * d for d in dens], slope


# ======================================================================= bench

def isf_summary(h):
    """(peak to peak, mean) of a measured sensitivity."""
    vals = [v for _, v in h]
    return max(vals) - min(vals), sum(vals) / len(vals)


def jitter(corner):
    from .loop import start_state
    say("jitter: an estimate from .noise and the DCO's impulse sensitivity, each source through the "
        "loop's linear transfer; integer mode, N = 32, 10 kHz to 50 MHz")
    vbp0 = start_state(corner)["vbp"]
    cb, fc, kdco = tune_dco(corner, vbp0)
    start = ISF_START
    try:
        isf = isf_run(corner, cb, fc, vbp0)
    except Unsettled as error:
        # the tank settles slower at some crossings (ss, 1.71 V, -40 C): once more, its kicks later
        start = ISF_LATE
        say(f"jitter: {error}; the ISF deck again with its first kick at {start * 1e9:g} ns")
        isf = isf_run(corner, cb, fc, vbp0, start)
    f0 = isf["f0"]
    say(f"jitter: ISF deck at cb = {cb}, fc = {fc}: {f0 / 1e9:.5f} GHz, {KICKS} kicks of {DQ_P * 1e15:g} fC into p and "
        f"{DQ_T * 1e15:g} fC into the tail node, one transient beside an unkicked copy, step {STEP_ISF * 1e12:.4g} ps; "
        f"first kick at {start * 1e9:g} ns, the swing there {isf_run.settled[0]:.4f} V against {isf_run.settled[1]:.4f} V "
        "at the end")
    for name in ("h_p", "h_t"):
        pp, mean = isf_summary(isf[name])
        say(f"jitter: {name}: {pp * 1e12 / 1e15:.4f} ps/fC peak to peak, mean {mean * 1e12 / 1e15:+.4f} ps/fC "
            f"({', '.join(f'{ph:.2f}:{v * 1e-3:+.3f}' for ph, v in isf[name])} ps/fC)")
    say(f"jitter: + and - kicks differ by {isf['kick_disagreement'][0]:.1%} (p) and {isf['kick_disagreement'][1]:.1%} (t) "
        "of the sensitivity's rms; their mean is used")
    say(f"jitter: pushing {isf['push'] / 1e9:.3f} MHz/mV (vbp = {vbp0:.4f} V, one copy at +{DV_PUSH * 1e3:g} mV)")
    spectra = noise_deck(corner, f0, vbp0, isf["points"])

    def h_at(name, phase):
        return periodic_interp(isf[name], phase)

    m = PHASES
    freqs = log_grid(F_LO, F_HI)
    f_white = 1e9

    def split(tag):
        fr, s = spectra[tag]
        white = interp_loglog(fr, s, f_white)
        return white, [max(interp_loglog(fr, s, f) - white, 0.0) for f in freqs]

    # device sources: (h_eff at phase j, white and flicker at phase j); n-side devices are the
    # p-side ones half a cycle later (the core is symmetric)
    white_rate = 0.0
    flick_rate = [0.0] * len(freqs)
    sources = []
    for dev, h_of in (("mn1", lambda ph: h_at("h_p", ph)),
                      ("mp1", lambda ph: h_at("h_p", ph) - h_at("h_t", ph)),
                      ("mt", lambda ph: h_at("h_t", ph))):
        split_j = [split(f"{dev}_{j}") for j in range(m)]
        sources.append((dev, h_of, split_j))
        if dev != "mt":
            # the mirror device (mn2, mp2): its bias and its node's sensitivity half a cycle on
            h_mirror = (lambda ph: h_at("h_p", ph + 0.5)) if dev == "mn1" else \
                (lambda ph: h_at("h_p", ph + 0.5) - h_at("h_t", ph))
            sources.append((dev.replace("1", "2"), h_mirror, [split_j[(j + m // 2) % m] for j in range(m)]))
    for dev, h_of, split_j in sources:
        h = [h_of(j / m) for j in range(m)]
        w, _ = rate_psd(h, [s[0] for s in split_j], [0.0] * m)
        white_rate += w
        for i in range(len(freqs)):
            _, fl = rate_psd(h, [0.0] * m, [s[1][i] for s in split_j])
            flick_rate[i] += fl
    # coil: S_p = S_series + S_sub, S_sum (i_p + i_n) = 2 S_sub
    s_p = spectra["coil_p"][1][0]
    s_sub = spectra["coil_s"][1][0] / 2
    s_ser = max(s_p - s_sub, 0.0)
    hp = [h_at("h_p", j / m) for j in range(m)]
    hn = [h_at("h_p", j / m + 0.5) for j in range(m)]
    coil_rate = rate_psd([a - b for a, b in zip(hp, hn)], [s_ser] * m, [0.0] * m)[0] + \
        rate_psd(hp, [s_sub] * m, [0.0] * m)[0] + rate_psd(hn, [s_sub] * m, [0.0] * m)[0]
    s_x_dco = [(white_rate + coil_rate + fl) / (2 * math.pi * f) ** 2 for f, fl in zip(freqs, flick_rate)]
    l_1m = 10 * math.log10(0.5 * (2 * math.pi * f0) ** 2 * interp_loglog(freqs, s_x_dco, 1e6))
    say(f"jitter: DCO free-running phase noise {l_1m:.1f} dBc/Hz at 1 MHz from {f0 / 1e9:.3f} GHz, from the sensitivity "
        f"and .noise (devices {white_rate:.3g}, coil {coil_rate:.3g} /Hz white timing rate; flicker at 10 kHz {flick_rate[0]:.3g})")
    figure("dco_pn_1mhz_dbchz", l_1m)
    figure("pushing_mhz_per_mv", isf["push"] / 1e9)
    figure("kdco_khz", kdco / 1e3)

    # the bias through the pushing
    fr, s_vbp = spectra["vbp"]
    s_x_bias = [isf["push"] ** 2 * interp_loglog(fr, s_vbp, f) / (f0 ** 2 * (2 * math.pi * f) ** 2) for f in freqs]
    figure("vbp_noise_1mhz_nv", math.sqrt(interp_loglog(fr, s_vbp, 1e6)) * 1e9)
    # the reference buffer: baseband part plus everything above f_ref/2 folded white
    fr_r, s_vx, slope = refbuf_noise(corner)
    fold = integrate(fr_r, s_vx, F_REF / 2, fr_r[-1]) / slope ** 2
    s_x_ref = [interp_loglog(fr_r, s_vx, f) / slope ** 2 + white_sampled_psd(fold) for f in freqs]
    say(f"jitter: reference buffer: first stage's slope {slope * 1e-9:.3f} V/ns at its trip point; "
        f"{math.sqrt(fold) * 1e15:.1f} fs rms an edge folded from above {F_REF / 2e6:g} MHz. Its small-signal noise at the "
        "trip point over its whole bandwidth: an upper estimate, since an edge crosses the linear region faster than "
        "the stage's time constant")
    # quantisation
    s_x_tdc = [white_sampled_psd(LSB ** 2 / 12)] * len(freqs)
    step_t = kdco / f0 * T_REF            # a fine code's timing a REF cycle
    s_x_fine = [white_sampled_psd(step_t ** 2 / 12)] * len(freqs)
    g = LSB * f0 * F_REF / kdco
    say(f"jitter: loop: KDCO {kdco / 1e3:.2f} kHz a code, G = LSB f_dco f_ref / KDCO = {g:.3f} fine codes an LSB; "
        f"alpha {ALPHA}, rho {RHO:.6g}, {LATENCY} REF cycles of latency")

    tf = [transfers(f) for f in freqs]
    parts = {
        "jitter_dco_ps": [s * t[1] for s, t in zip(s_x_dco, tf)],
        "jitter_bias_ps": [s * t[1] for s, t in zip(s_x_bias, tf)],
        "jitter_ref_ps": [s * t[0] for s, t in zip(s_x_ref, tf)],
        "jitter_tdcq_ps": [s * t[0] for s, t in zip(s_x_tdc, tf)],
        "jitter_fine_ps": [s * t[2] for s, t in zip(s_x_fine, tf)],
    }
    # phase noise of the 1.6 GHz clock by source, through the loop: L = S_phi / 2, S_phi = (2 pi f_out)^2 S_x
    f_out = f0 / 2
    rows = ["f_hz," + ",".join(name.replace("jitter_", "l_").replace("_ps", "_dbchz") for name in parts) + ",l_total_dbchz"]
    for i, f in enumerate(freqs[::10]):
        k = 10 * i
        vals = [parts[name][k] for name in parts]
        rows.append(f"{f:.6g}," + ",".join(f"{10 * math.log10(max(0.5 * (2 * math.pi * f_out) ** 2 * v, 1e-30)):.2f}"
                                            for v in vals + [sum(vals)]))
    (corner.dir / "phase_noise_by_source.csv").write_text("\n".join(rows) + "\n")
    say(f"jitter: phase noise of the {f_out / 1e9:.2f} GHz clock by source in $SIGNOFF_DIR/phase_noise_by_source.csv")
    total = 0.0
    for name, psd in parts.items():
        var = integrate(freqs, psd, F_LO, F_HI)
        total += var
        figure(name, math.sqrt(var) * 1e12)
    sigma_s, sigma_rad = jitter_at_output(math.sqrt(total), f0)
    say("jitter: the divide-by-two passes each edge's time, so the jitter in seconds at 1.6 GHz is the DCO's; "
        f"in phase it is half the DCO's: {sigma_rad * 1e3:.3f} mrad at {f0 / 2e9:.3f} GHz")
    say("jitter: TDC noise, the dividers and the clock output are measured later in this run for the model's figure; "
        "this linear cross-check leaves them out")
    say("jitter_linear_ps: the linear loop's estimate, a cross-check of the model's jitter_ps")
    figure("jitter_linear_ps", sigma_s * 1e12)

    # for the model's fit: the DCO's timing rate, white and flicker at 1 MHz, with the bias through
    # the pushing; the reference's rms jitter an edge over the whole noise spectrum
    bias_rate = [isf["push"] ** 2 * s / f0 ** 2 for s in s_vbp]
    bias_white = interp_loglog(fr, bias_rate, F_BIAS_WHITE)
    bias_flicker = max(interp_loglog(fr, bias_rate, F_FLICKER_FIT) - bias_white, 0.0)
    ref_var = integrate(fr_r, s_vx, fr_r[0], fr_r[-1]) / slope ** 2
    tuned = tune_dco.measured
    return {"f0": f0, "white_rate": white_rate + coil_rate + bias_white,
            "flicker_rate": interp_loglog(freqs, flick_rate, F_FLICKER_FIT) + bias_flicker,
            "ref_jitter_s": math.sqrt(ref_var), "cb": cb, "fc": fc, "kdco": kdco,
            "f_64": tuned["f_64"], "f_128": tuned["f_128"], "kcb": tuned["kcb"], "vbp0": vbp0}




# ======================================================================= the model

F_FLICKER_FIT = 1e6       # the DCO's flicker rate is fitted at 1 MHz, near the loop's bandwidth (~0.8 MHz)
F_BIAS_WHITE = 50e6       # vbp's white floor read here
MEASURED = ("corner", "refbuf_delay_s", "div_delay_s", "f_dco_hz", "f_dco_fc", "cb", "fc", "kdco", "kcb",
            "ds", "df", "f0", "white_rate", "flicker_rate", "ref_jitter_s")


def _number(meas, name, positive=False):
    v = meas.get(name)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or (positive and v <= 0):
        raise BenchError(f"fit: measurement {name} is {v!r}, not a {'positive ' if positive else ''}number")
    return v


def fit_fields(meas):
    """The model's fit fields (model/README.md, Fit file) from this run's measurements: a missing,
    non-finite or (where it must be) non-positive measurement raises BenchError.

    meas: corner; refbuf_delay_s, div_delay_s; f_dco_hz at cb, f_dco_fc (the loop deck's step);
    fc (the tuned fine code), kdco, kcb (Hz a code); ds, df and tau_s_ps, tau_f_ps, or
    thresholds_ps (52); f0, white_rate, flicker_rate (at F_FLICKER_FIT), the DCO's timing rates
    with the bias; ref_jitter_s. The model starts in lock: the source's crossings at k T_ref
    (ref_delay 0) and FB at REF_CK's rise (fb_offset 0)."""
    from .loop import BIAS_EN, CB, CTRL, DF, DITHER_EN, DS, DSM_EN, FC, INTEG, LOOP_EN, NORM, NSEL
    missing = [name for name in MEASURED if name not in meas]
    if "thresholds_ps" not in meas:
        missing += [name for name in ("tau_s_ps", "tau_f_ps") if name not in meas]
    if missing:
        raise BenchError(f"fit: measurements missing: {', '.join(missing)}")
    if not isinstance(meas["corner"], str) or not meas["corner"]:
        raise BenchError(f"fit: corner {meas['corner']!r}")
    codes = {}
    for name, top in (("cb", 31), ("fc", 255), ("f_dco_fc", 255), ("ds", 511), ("df", 511)):
        v = meas[name]
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= top:
            raise BenchError(f"fit: code {name} is {v!r}, not a whole number 0 to {top}")
        codes[name] = v
    kdco = _number(meas, "kdco", True)
    for name in ("refbuf_delay_s", "div_delay_s", "f_dco_hz", "kcb", "f0", "white_rate", "ref_jitter_s"):
        _number(meas, name, True)
    _number(meas, "flicker_rate")
    norm = LSB * F_DCO * F_REF / kdco
    fields = {
        "corner": meas["corner"], "f_ref_hz": F_REF, "ref_delay_ps": 0.0,
        "refbuf_delay_ps": meas["refbuf_delay_s"] * 1e12, "div_delay_ps": meas["div_delay_s"] * 1e12,
        "fb_offset_ps": 0.0,
        "f_dco_hz": float(meas["f_dco_hz"]), "f_dco_cb": codes["cb"], "f_dco_fc": codes["f_dco_fc"],
        "kdco_hz": float(kdco), "kcb_hz": float(meas["kcb"]),
        "ds": codes["ds"], "df": codes["df"],
        "preload": [(CTRL, BIAS_EN | NSEL | DITHER_EN | DSM_EN | LOOP_EN), (CB, codes["cb"]), (FC, codes["fc"] << 8),
                    (INTEG, 0), (DS, codes["ds"]), (DF, codes["df"]), (NORM, round(norm * 256))],
    }
    if "thresholds_ps" in meas:
        thr = meas["thresholds_ps"]
        if len(thr) != 52 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in thr):
            raise BenchError("fit: thresholds_ps must be 52 numbers")
        fields["thresholds_ps"] = [float(x) for x in thr]
        fields["t_dth_ps"] = dither_field(meas.get("t_dth_ps"))
    else:
        tau_s, tau_f = _number(meas, "tau_s_ps", True), _number(meas, "tau_f_ps", True)
        if tau_s <= tau_f:
            raise BenchError(f"fit: tauS {tau_s} ps is not above tauF {tau_f} ps")
        fields.update({"tau_s_ps": float(tau_s), "tau_f_ps": float(tau_f), "t_dth_ps": (tau_s - tau_f) / 4})
    fields.update(noise.dco_noise_fields(meas["f0"], meas["white_rate"], meas["flicker_rate"], F_FLICKER_FIT))
    fields["ref_jitter_fs"] = meas["ref_jitter_s"] * 1e15
    for name in ("tdc_noise_ps", "div_jitter_fs", "clk_jitter_fs"):
        if name in meas:
            fields[name] = float(_number(meas, name))
            if fields[name] < 0:
                raise BenchError(f"fit: {name} {fields[name]!r} is negative")
    if ("line_s_ps" in meas) != ("line_f_ps" in meas):
        raise BenchError("fit: line_s_ps and line_f_ps go together")
    if "line_s_ps" in meas:
        for name in ("line_s_ps", "line_f_ps"):
            fields[name] = line_table(meas[name], name)
        for name, code in (("line_s_ps", codes["ds"]), ("line_f_ps", codes["df"])):
            if not fields[name][0][0] <= code <= fields[name][-1][0]:
                raise BenchError(f"fit: {name} covers codes {fields[name][0][0]} to {fields[name][-1][0]}, "
                                 f"not the fit's code {code}")
    if "zero_x_ps" in meas:
        fields["zero_x_ps"] = float(_number(meas, "zero_x_ps"))
    if "restart_delay_s" in meas:
        rd = _number(meas, "restart_delay_s")
        if not 0 <= rd < T_REF / 2:
            raise BenchError(f"fit: restart_delay_s {rd!r} lies outside 0 .. T_ref / 2")
        fields["restart_delay_ps"] = rd * 1e12
    return fields


def dither_field(value):
    """The fit's t_dth_ps: one positive step (ps), or the start edge's four delays at dth = 0..3 (ps,
    finite, rising: the transistor TDC's, tdcnoise.dither_delays); anything else raises BenchError."""
    if isinstance(value, (list, tuple)):
        if len(value) != 4 or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                                  for v in value):
            raise BenchError(f"fit: t_dth_ps {value!r} is not four delays in ps")
        if not all(b > a for a, b in zip(value, value[1:])):
            raise BenchError(f"fit: t_dth_ps {value!r}: the delays do not rise with dth")
        return [float(v) for v in value]
    return _number({"t_dth_ps": value}, "t_dth_ps", True)


def line_table(pairs, name="table"):
    """[(code, tau_ps)] checked: two pairs or more, whole codes 0..511 strictly rising, delays
    positive finite numbers; anything else raises BenchError."""
    if not isinstance(pairs, (list, tuple)) or len(pairs) < 2:
        raise BenchError(f"fit: {name} needs two code:tau pairs or more")
    out = []
    for pair in pairs:
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise BenchError(f"fit: {name}: {pair!r} is not a (code, tau) pair")
        code, tau = pair
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 511:
            raise BenchError(f"fit: {name}: code {code!r} is not a whole number 0 to 511")
        if isinstance(tau, bool) or not isinstance(tau, (int, float)) or not math.isfinite(tau) or tau <= 0:
            raise BenchError(f"fit: {name}: code {code} has delay {tau!r}, not a positive number of ps")
        if out and code <= out[-1][0]:
            raise BenchError(f"fit: {name}: codes do not rise ({out[-1][0]} then {code})")
        out.append((code, float(tau)))
    return out


NEW_FIELDS = ("line_s_ps", "line_f_ps", "zero_x_ps")


def fit_file_text(fields, compare):
    """The fit file: compare.fit_text of the fields it knows, then the delay-line tables as
    'code:tau' pairs (tau to 0.001 ps) and zero_x_ps."""
    text = compare.fit_text({k: v for k, v in fields.items() if k not in NEW_FIELDS})
    for name in NEW_FIELDS:
        if name in ("line_s_ps", "line_f_ps") and name in fields:
            text += f"{name} = " + " ".join(f"{c}:{t:.3f}" for c, t in fields[name]) + "\n"
        elif name in fields:
            text += f"{name} = {fields[name]!r}\n"
    return text


JITTER_CYCLES, JITTER_SETTLE = 2 ** 18, 2 ** 12
SPUR_CYCLES, SPUR_SETTLE = 2 ** 16, 2 ** 12     # noise.spur_row's defaults, for the log


def model_jitter(fit_path, fields, binary):
    """noise.jitter_row when the fit holds every noise field; otherwise the same run and measurement
    (4096 cycles dropped, 2^18 kept, lock checked) with the sources the fit has, said so."""
    if all(name in fields for name in noise.NOISE_FIELDS):
        return noise.jitter_row(fit_path, JITTER_CYCLES, settle=JITTER_SETTLE, model=binary), []
    left = [name for name in noise.NOISE_FIELDS if name not in fields]
    run = noise.run_phase(fit_path, JITTER_SETTLE + JITTER_CYCLES, 1, model=binary)
    run = noise.PhaseRun(run.f_ref_hz, run.cycles[JITTER_SETTLE:], run.header)
    noise.check_locked(run, round(run.n_mean), "integer mode")
    if round(run.n_mean) != round(F_DCO / F_REF):
        raise BenchError(f"the model runs at N = {run.n_mean:.4f}, not {F_DCO / F_REF:g}")
    return noise.jitter(run, noise.read_fit(fit_path)), left


FIT_NEW_FIELDS = True      # the model reads line_s_ps, line_f_ps and zero_x_ps (else it rejects them as unknown)


def model_rows(corner, meas):
    """Fit the model to this run's measurements, then jitter_ps (the row), switch_error_ps and
    spur_dbc on the transistor TDC's thresholds, and spe_ps and coldstart_us (cold_rows, with
    meas's real_zero_ps)."""
    from . import compare, modes
    from .loop import build_model
    began = time.time()
    try:
        fields = fit_fields(meas)
        written = fields if FIT_NEW_FIELDS else {k: v for k, v in fields.items() if k not in NEW_FIELDS}
        path = corner.dir / "fit_pll.fit"
        path.write_text(f"# the pll bench's fit at corner {corner.name}: measured by this bench in this folder\n"
                        + fit_file_text(written, compare))
    except (compare.CompareError, noise.NoiseError) as error:
        raise BenchError(f"fit: {error}") from None
    say(f"model: fit written to $SIGNOFF_DIR/{path.name}: " + ", ".join(
        f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}" for k, v in written.items()
        if k not in ("preload", "thresholds_ps", "line_s_ps", "line_f_ps")))
    if not FIT_NEW_FIELDS:
        say("model: line_s_ps, line_f_ps and zero_x_ps are measured and printed but not written to the fit: "
            "the model in this tree does not read them yet")
    say(f"model: ref_jitter_fs is the reference buffer's first stage's whole .noise spectrum over its slope, "
        "white in the model: an upper estimate, as in the linear estimate")
    binary = build_model(corner)
    say(f"model: built in $SIGNOFF_DIR/build ({time.time() - began:.0f} s with the fit)")
    try:
        t = time.time()
        got, left = model_jitter(path, fields, binary)
        say(f"jitter: the model's run, {got['cycles']} REF cycles in integer mode: {got['model_ps']:.4f} ps in the band "
            f"less {got['dco_fold_ps']:.4f} ps of the free-running DCO's noise folded by the sampling "
            f"({time.time() - t:.0f} s)")
        if left:
            say(f"jitter: {', '.join(left)} not measured in this bench: those sources are left out of the model")
        else:
            jitter_table(corner, path, binary, meas.get("dth_lsb_ps"))
        say("jitter_ps: an estimate from the model fitted to this run's transistor measurements (the comparators', "
            "dividers' and output chain's noise from .noise at their bias points, the dither's four measured delays)")
        figure("jitter_ps", got["jitter_ps"])
        if not left and "tdc_noise_upper_ps" in meas:
            t = time.time()
            upper = corner.dir / "fit_pll_cmp_upper.fit"
            upper.write_text(path.read_text().replace(f"tdc_noise_ps = {fields['tdc_noise_ps']!r}",
                                                      f"tdc_noise_ps = {float(meas['tdc_noise_upper_ps'])!r}"))
            if upper.read_text() == path.read_text():
                raise BenchError("fit: tdc_noise_ps not found in the fit to replace by its upper bound")
            up = noise.jitter_row(upper, JITTER_CYCLES, settle=JITTER_SETTLE, model=binary)
            say(f"jitter: with the comparators' upper bound ({meas['tdc_noise_upper_ps']:.3f} ps for "
                f"{fields['tdc_noise_ps']:.3f}), the same run: {up['jitter_ps']:.4f} ps (a bound, not the row; "
                f"{time.time() - t:.0f} s)")
            figure("jitter_cmp_upper_ps", up["jitter_ps"])
        t = time.time()
        sw = modes.switch_row(path, model=binary)
        say(f"switch: integer N = 32 to N = 31 + 63/64 and back at each of 64 residues; worst at r = {sw['r']}, "
            f"cycle {sw['cycle']}; DCO from {sw['f_dco_min_hz'] / 1e9:.5f} to {sw['f_dco_max_hz'] / 1e9:.5f} GHz "
            f"({time.time() - t:.0f} s)")
        say("switch_error_ps: the model's peak error after the canceller, fitted to this run's transistor measurements")
        figure("switch_error_ps", sw["switch_error_ps"])
        t = time.time()
        sp = noise.spur_row(path, model=binary)
        worst = sorted(((max(d for _, d in spurs), k) for k, spurs in sp["per_k"].items()), reverse=True)[:5]
        say(f"spur: k = 1..63 at N = 31 + k/64, canceller, dither and configuration modulator on, "
            f"{SPUR_CYCLES} REF cycles a k after {SPUR_SETTLE}; worst k = {sp['k']} at {sp['f_hz'] / 1e6:.4f} MHz "
            f"from the {F_DCO / 2e9:.1f} GHz sampling clock; the five worst k: "
            + ", ".join(f"k = {k} {d:.2f} dBc" for d, k in worst) + f" ({time.time() - t:.0f} s)")
        say("spur_dbc: the model fitted to this run's transistor measurements, its TDC the transistor TDC's 52 "
            "thresholds at this corner's trimmed codes (loaded taps, the saff's systematic offset); not in it: "
            "comparator mismatch (no offsets measured), calibration (the codes stay at the fit's); in it: the measured "
            "comparator, divider and output noise and the dither's four measured delays. The noise in the "
            "spur's three bins counts as spur: an upper bound")
        figure("spur_dbc", sp["spur_dbc"])
    except (noise.NoiseError, modes.ModeError) as error:
        raise BenchError(f"model: {error}") from None
    from . import tdc
    cold_rows(path, binary, meas.get("real_zero_ps"),
              lambda ds, df: tdc.at_codes(corner, ds, df, "tdc_cal_end"))
    cold_low_rows(path, binary)
    say(f"model: {time.time() - began:.0f} s in all on one core")


PN_PICKS = 40             # frequencies of the by-source table's CSV, log-spaced over the jitter band


def signed_share(total, rest):
    """A source's share of a jitter, signed (ps): sign(total - rest) sqrt(|total^2 - rest^2|), total
    the jitter with the source and rest without it (both ps, finite, not negative); negative when the
    source lowers the jitter. Anything else raises BenchError."""
    for name, v in (("total", total), ("rest", rest)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise BenchError(f"share: {name} {v!r} is not a jitter in ps")
    return math.copysign(math.sqrt(abs(total * total - rest * rest)), total - rest)


def jitter_table(corner, path, binary, lsb_ps=None):
    """The jitter by source (noise.jitter_by_source: the whole fit, then each source alone with the
    quantisation, one model run each) as a table in the log, and each run's L(f) at the sampling
    clock in $SIGNOFF_DIR/phase_noise_by_source_model.csv (the phase-noise-by-source plot's data).
    The sources do not add in power (comparator noise whitens the quantisation): a source's share is
    given signed as signed_share(alone, quantisation), a guide. With the fit's four dither delays, the
    quantisation is run again with the delays at k LSB / 4 (lsb_ps, the TDC's LSB): the dither's step
    error's share, signed."""
    t = time.time()
    spectra = {}
    got = noise.jitter_by_source(path, JITTER_CYCLES, model=binary, spectra=spectra)
    q = got["quantisation"]
    say("jitter by source (model, 2^18 REF cycles each, 10 kHz to 50 MHz; each source alone with the quantisation; "
        "share = sign(alone - quantisation) sqrt(|alone^2 - quantisation^2|)): " + "; ".join(
            f"{name} {v:.3f} ps" + ("" if name in ("all", "quantisation") else f" (share {signed_share(v, q):+.3f})")
            for name, v in got.items()) + f" ({time.time() - t:.0f} s)")
    for name, v in got.items():
        figure(f"jitter_src_{name}_ps", v)
    # the dither's step error: the quantisation run again with the start edge's delays at k LSB / 4
    fit = noise.read_fit(path)
    delays = fit.get("t_dth_ps", "").split()
    if len(delays) == 4:
        from .tdcnoise import even_delays
        if lsb_ps is None:
            raise BenchError("jitter: the fit holds four dither delays but no LSB was measured to set their even steps")
        t = time.time()
        even = even_delays(lsb_ps)
        even_path = corner.dir / "fit_pll_even_dither.fit"
        lines = [l for l in noise.fit_with(path, ()).split("\n") if l.split("=")[0].strip() != "t_dth_ps"]
        even_path.write_text("\n".join(lines) + "\nt_dth_ps = " + " ".join(repr(x) for x in even) + "\n")
        run = noise.run_phase(even_path, JITTER_SETTLE + JITTER_CYCLES, 1, model=binary)
        run = noise.PhaseRun(run.f_ref_hz, run.cycles[JITTER_SETTLE:], run.header)
        noise.check_locked(run, round(run.n_mean), "even dither")
        q_even = noise.jitter(run, {"dco_pn_1mhz_dbc": "-400"})["jitter_ps"]
        share = signed_share(q, q_even)
        say(f"jitter: the quantisation alone with the dither in even steps of LSB / 4 = {lsb_ps / 4:.3f} ps (delays "
            + " ".join(f"{x:.3f}" for x in even) + f" ps, this TDC's LSB {lsb_ps:.3f} ps): {q_even:.3f} ps, against "
            f"{q:.3f} ps with the measured delays ({' '.join(delays)} ps); the dither's step error's share, signed, "
            f"sign(q - q_even) sqrt(|q^2 - q_even^2|) = {share:+.3f} ps (- the measured steps quantise better than even "
            f"ones; {time.time() - t:.0f} s)")
        figure("jitter_src_even_dither_ps", q_even)
        figure("jitter_src_dither_err_ps", share)
    names = list(spectra)
    freqs = spectra[names[0]][0]
    picks = sorted({min(range(len(freqs)), key=lambda i: abs(freqs[i] - f)) for f in
                    [F_LO * (F_HI / F_LO) ** (k / (PN_PICKS - 1)) for k in range(PN_PICKS)]})
    rows = ["f_hz," + ",".join(f"l_{n}_dbchz" for n in names)]
    rows += [f"{freqs[i]:.6g}," + ",".join(f"{spectra[n][1][i]:.2f}" for n in names) for i in picks
             if F_LO <= freqs[i] <= F_HI]
    (corner.dir / "phase_noise_by_source_model.csv").write_text("\n".join(rows) + "\n")
    say("jitter: the model's phase noise of the sampling clock by source in $SIGNOFF_DIR/phase_noise_by_source_model.csv")


def real_edge_zero(corner, ds, df):
    """The trimmed TDC's zero with REF_CK's and FB's real edges at the codes ds, df, from the transfer
    bench's decks: transfer_ref (refbuf from the source), transfer_fb (dco_buf, prescaler45, counters)
    and transfer_zero (the whole TDC, a warm-up, then a real conversion at x = 0 and a cal_zero
    conversion at each dither step). Returns real_zero_offset_ps (transfer.real_zero): t_stop -
    t_start at the ports where the trimmed TDC reads as its cal_zero conversions over the dither's cycle."""
    from . import transfer
    t = time.time()
    edges = (transfer.ref_deck(corner), transfer.fb_deck(corner))
    mean, _, _ = transfer.zero_deck(corner, ds, df, edges)
    say(f"real_zero_offset_ps: t_stop - t_start at the ports (vdd/2) at which the TDC at ds = {ds}, df = {df} reads "
        f"as its cal_zero conversions over the dither's four steps, REF_CK's and FB's real edges "
        f"({(time.time() - t) / 60:.1f} min)")
    figure("real_zero_offset_ps", mean)
    return mean


def _ps(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"spe: {name} {value!r} is not a time in ps")
    return float(value)


def spe_at_ports(spe_model_ps, zero_x_ps, real_zero_ps):
    """The loop's static phase error at the TDC's ports (ps, > 0: FB lags REF_CK) with real edges:
    spe_model_ps + (real_zero_ps - zero_x_ps). spe_model_ps: the model's mean t_fb - t_ref after
    its trim, whose TDC reads zero at zero_x_ps (ideal edges); real_zero_ps: where the trimmed
    transistor TDC reads zero with REF_CK's and FB's real edges. Anything not a finite number
    raises BenchError."""
    return _ps("the model's t_fb - t_ref", spe_model_ps) + \
        (_ps("the real-edge zero", real_zero_ps) - _ps("zero_x_ps", zero_x_ps))


def fit_zero_x(path):
    """The fit's zero_x_ps (ps); a fit without one, or a garbled one, raises BenchError."""
    try:
        text = noise.read_fit(path).get("zero_x_ps")
    except noise.NoiseError as error:
        raise BenchError(f"spe: {error}") from None
    if text is None:
        raise BenchError(f"spe: the fit {Path(path).name} holds no zero_x_ps")
    try:
        return _ps("zero_x_ps", float(text))
    except ValueError:
        raise BenchError(f"spe: the fit's zero_x_ps {text!r} is not a number") from None


def cold_rows(path, binary, real_zero_ps, at_codes):
    """spe_ps and coldstart_us from the model's cold start on the fit (cold.cold_row); spe_ps with
    the real edges' offset (spe_at_ports), real_zero_ps the trimmed TDC's real-edge zero at the
    fit's codes (real_edge_zero). cal_lsb_ps and cal_range_ps: at_codes(ds, df) -> (lsb_ps, codes,
    range_ps) of the whole TDC at the codes where the run's delay calibration ends (tdc.at_codes)."""
    from . import cold
    zero_x = fit_zero_x(path)
    _ps("the real-edge zero", real_zero_ps)
    t = time.time()
    try:
        run = cold.run_cold(path, writes=cold.cold_writes(*cold.SEEDS), model=binary)
        ds, df, failed = cold.end_codes(run[1])
    except cold.ColdError as error:
        raise BenchError(f"cold start: {error}") from None
    say(f"cold start: the delay calibration from DS, DF = {cold.SEEDS[0]}, {cold.SEEDS[1]} ends at ds = {ds}, df = {df}"
        + (" with cal_fail: the seeds hold" if failed else ""))
    lsb, codes, span = at_codes(ds, df)
    say(f"cal_lsb_ps, cal_range_ps: the whole TDC at the codes where the logic's delay calibration ends, {lsb:.2f} ps "
        f"and {codes} x {lsb:.2f} = {span:.1f} ps (the tdc bench's lsb_ps and range_ps, at its own codes)")
    figure("cal_ds", ds)
    figure("cal_df", df)
    figure("cal_fail", int(failed))
    figure("cal_lsb_ps", lsb)
    figure("cal_range_ps", span)
    try:
        c = cold.cold_figures(*run)
    except cold.ColdError as error:
        if not str(error).startswith("never ready"):
            raise BenchError(f"cold start: {error}") from None
        # the model ran and the logic never became ready: a result of the design, not a failed run; no
        # figure, so both rows fail as not measured, and the bench's other figures stand
        say(f"cold start: {error} ({time.time() - t:.0f} s)")
        say("spe_ps, coldstart_us: no figure: the model's cold start on this run's fit never became ready; "
            "both rows fail (not measured)")
        return
    say(f"cold start: from reset with DS, DF = {cold.SEEDS[0]}, {cold.SEEDS[1]} as seeds (the lines' tt codes, at every "
        f"corner), integer N = 32; ready in cycle {c['ready_cycle']} "
        f"(REF_CK rise at {c['t_ready_ns'] / 1e3:.3f} us); at the end cb = {c['cb']}, ds = {c['ds']}, df = {c['df']}; "
        f"the model's LSB {c['lsb_ps']:.3f} ps; {c['cycles']} cycles in {time.time() - t:.0f} s")
    model = c["spe_ps"]
    spe = spe_at_ports(model, zero_x, real_zero_ps)
    say(f"spe: the model's mean t_fb - t_ref over cycles {c['spe_window'][0]} to {c['spe_window'][1]} "
        f"({c['settle_cycles']} after ready), after the logic's delay calibration (the lines' tables) and offset "
        f"trim: {model:+.3f} ps; its TDC reads zero at zero_x_ps = {zero_x:+.3f} ps (ideal edges, cal_zero at the "
        f"fit's codes), so the trim's LSB/4 bin leaves {model - zero_x:+.3f} ps")
    say(f"spe: with REF_CK's and FB's real edges the trimmed TDC reads zero at {real_zero_ps:+.3f} ps "
        f"(real_zero_offset_ps), {real_zero_ps - zero_x:+.3f} ps from zero_x_ps: an offset of the edges that "
        f"cal_zero can't see and the trim can't remove. spe = spe_model + (real_zero - zero_x_ps) = {model:+.3f} + "
        f"({real_zero_ps:+.3f} - {zero_x:+.3f}) = {spe:+.3f} ps: {'FB lags' if spe > 0 else 'FB leads'} REF_CK at "
        "the TDC's ports; the row judges its size. No comparator mismatch in the fit")
    say("spe_ps, coldstart_us: the model fitted to this run's transistor measurements; spe_ps with the real-edge "
        "zero from this run's whole-TDC deck")
    figure("spe_model_ps", model)
    figure("real_edge_offset_ps", real_zero_ps - zero_x)
    figure("spe_ps", abs(spe))
    figure("coldstart_us", c["coldstart_us"])


def cold_low_rows(path, binary):
    """coldstart_low_misses: the model's cold starts below 31.5 on the fit (cold.cold_low_row)."""
    from . import cold
    t = time.time()
    try:
        r = cold.cold_low_row(path, model=binary)
    except cold.ColdError as error:
        raise BenchError(f"cold start below 31.5: {error}") from None
    say(f"cold start below 31.5: from reset with DS, DF = {cold.SEEDS[0]}, {cold.SEEDS[1]}, CG each ratio's Tdco / 15 ps; "
        f"band search at N = 31, where f_ref x 31 lies at band {r['x']:.2f} at fc = 128 (bands "
        f"{' or '.join(str(b) for b in r['bands'])} right); restart_delay_ps and {cold.LOW_STEPS - 1} steps of "
        f"a DCO period / 8 later; {len(r['runs'])} runs in {time.time() - t:.0f} s")
    for run in r["runs"]:
        say(f"cold start {run['ratio']}, restart +{run['added_ps']:.0f} ps: band search ends in band {run['band']}, "
            f"{'ready' if run['ready'] else 'never ready'} (ends in {run['state']}{', cal_fail' if run['cal_fail'] else ''})"
            f"{': a miss' if run['miss'] else ''}")
    figure("coldstart_low_misses", r["misses"])


def main():
    corner = Corner()
    say(corner.describe())
    began = time.time()
    f_top, f_div = div_margin(corner)
    figure("f_dco_max_ghz", f_top / 1e9)
    figure("f_div_max_ghz", f_div / 1e9)
    figure("div_margin_pct", margin_pct(f_div, f_top))
    say(f"div_margin: {(time.time() - began) / 60:.1f} min")
    t = time.time()
    meas = jitter(corner)
    say(f"jitter (linear): {(time.time() - t) / 60:.1f} min")
    # the rest of the model's fit: the reference buffer's delay, the dividers' delay, the TDC
    from .loop import ref_edges, start_state
    t = time.time()
    edges = ref_edges(corner, 0.0, 60e-9, "refbuf_delay", start_state(corner))
    if len(edges) < 3:
        raise BenchError(f"the reference buffer gave {len(edges)} edges in 60 ns")
    meas["refbuf_delay_s"] = edges[-1] % T_REF
    say(f"refbuf_delay: REF_CK rises {meas['refbuf_delay_s'] * 1e12:.1f} ps after the source's zero crossing")
    meas["div_delay_s"] = div_delay(corner, div_margin.swing)
    meas["restart_delay_s"] = restart_delay(corner, meas["div_delay_s"])
    say(f"restart_delay: the restart's release reaches the prescaler's retiming {meas['restart_delay_s'] * 1e12:.1f} ps "
        "after the releasing edge (the divsel bench's restart deck, N = 31 at 3.1 GHz and N = 32 at 3.2 GHz, one deck a "
        "copy, its least delay to the first FB over eight release phases, each less 29 + div_sel DCO periods, less "
        "div_delay); the logic's own clock-to-restart delay "
        "is not in it")
    say(f"fit measurements (reference buffer, dividers, restart): {(time.time() - t) / 60:.1f} min")
    meas.update(tdc_measurements(corner))
    meas["real_zero_ps"] = real_edge_zero(corner, meas["ds"], meas["df"])
    # the noise sources on transistors: comparators, the dither's delays, dividers, clock output
    from . import tdcnoise
    taps0 = meas.pop("taps0")
    meas.update(tdcnoise.measure(corner, meas["ds"], meas["df"], div_margin.swing, taps0))
    # the fit's frequency at the band's middle code: the model centres a ratio's fine code there
    meas.update({"corner": corner.name, "f_dco_hz": meas["f_128"], "f_dco_fc": 128})
    model_rows(corner, meas)
    say(f"pll bench: {(time.time() - began) / 60:.1f} min on one core")


PLAN_ZERO_PS = 3.0        # the plan's zero-mux asymmetry in the static phase error's budget


def tdc_measurements(corner):
    """The TDC's part of the fit, from transistor runs of this call: tdc.characterise (codes trimmed
    on the full TDC, 52 thresholds, the zero-input offset from the last trim run's cal_zero
    conversion) and tdc.line_tables (delay against code of both lines)."""
    from . import tdc
    t = time.time()
    ch = tdc.characterise(corner, zero=True, taps_first=True)
    ds, df, thr = ch["ds"], ch["df"], ch["thresholds_ps"]
    say(f"tdc: ds = {ds}, df = {df}: tauS = {ch['tau_s_ps']:.2f} ps, tauF = {ch['tau_f_ps']:.2f} ps, LSB "
        f"{ch['lsb_ps']:.2f} ps in the full TDC at x = 0; saff offset {ch['saff_offset_ps']:+.1f} ps")
    say("tdc: thresholds_ps from the full TDC's tap times at x = 0 (every comparator and dummy loading its tap) "
        "plus the saff's systematic offset, the same for all 52; no comparator mismatch (the tdc_inl mismatch "
        "stage is not built): " + " ".join(f"{x:.2f}" for x in thr))
    z = ch["zero"]
    say(f"tdc: under cal_zero the fast line's taps move by {z['fast_shift_ps']:+.2f} ps (spread {z['spread_ps']:.2f} ps "
        f"over its 12 taps), the slow line's by {z['slow_shift_ps']:+.2f} ps: the TDC converts x = {z['zero_x_ps']:+.2f} ps")
    wrong, skipped = tdc.transfer_errors(z["zero_x_ps"], ch["zero_word"], ch["zero_thresholds_ps"])
    say(f"tdc: the cal_zero conversion's word against x = zero_x_ps on the thresholds: {len(wrong)} comparators "
        f"read otherwise {wrong if wrong else ''}({skipped} within {tdc.MARGIN_PS:g} ps not judged)")
    if abs(z["zero_x_ps"]) > PLAN_ZERO_PS:
        say(f"tdc: zero_x_ps is beyond the plan's {PLAN_ZERO_PS:g} ps of zero-mux asymmetry")
    figure("zero_x_ps", z["zero_x_ps"])
    say(f"tdc: characterised in {(time.time() - t) / 60:.1f} min")
    t = time.time()
    tables = tdc.line_tables(corner, ds, df, klu=True)
    for kind, code, full in (("slow", ds, ch["tau_s_ps"]), ("fast", df, ch["tau_f_ps"])):
        at = dict(tables[kind])[code]
        say(f"tdc: {kind} line, cell delay (ps) at code, loaded lines (merged saff loads) in one deck: "
            + " ".join(f"{c}:{x:.2f}" for c, x in tables[kind])
            + f"; at the fit's code {code}: {at:.2f} ps against {full:.2f} ps in the full TDC (the model takes "
            "differences from the table)")
    say(f"tdc: delay tables in {(time.time() - t) / 60:.1f} min")
    return {"ds": ds, "df": df, "thresholds_ps": thr, "t_dth_ps": ch["lsb_ps"] / 4,
            "taps0": (ch["tap_start_ps"], ch["tap_stop_ps"]),
            "line_s_ps": tables["slow"], "line_f_ps": tables["fast"], "zero_x_ps": z["zero_x_ps"]}
