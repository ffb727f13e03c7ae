"""Bench dco: the LC DCO's bands, fine step, pushing by vbp and the noise on vbp.

Deck: bias (en = vdd) -> vbp -> a 0 V source (vpush) -> the DCO's vbp, with coil_pi across p-n,
dco_buf on the tank and 10 fF on each buffer output. The tank starts from an initial condition:
p and n 30 mV apart in the operating point (~10 mA in the coil at t = 0; a few hundred mV would
leave >100 mA, since the coil shorts p-n in DC).

Time step: every transient is trap with a 6.25 ps maximum step, the loop deck's own,
1/(3.2 GHz)/50: trapezoidal integration moves an LC oscillator's frequency ~430 ppm between 5 and
6.25 ps (design review DR-23), so every frequency here is a figure at that step. Each code is one
20 ns transient; the frequency is 30 periods of v(p) - v(n) from its first rising zero crossing
after 8 ns (start-up done), crossings interpolated linearly between time points.

Deck 1 (dco_bands): cb = 0..31 at fc = 0 and 255 in one control block (the kit is read once);
then one run at fc = 128 in the band nearest 3.2 GHz for the fine bank's bow (model_fit).
Deck 2 (dco_push): first a .noise of vbp at 1 MHz (default sparse solver: KLU breaks .noise),
every device's share printed; then in the band nearest 3.2 GHz at fc = 128, vbp moved by -2, 0
and +2 mV, and cb = 16, fc = 128 for the power.

Decks 3 (dco_carry_K, one a fine bit): in the band nearest 3.2 GHz, fc = 2^K - 1 and 2^K, the
fine code's step at its major carry K; its DNL against the local mean step of the fitted band (the
bow included), and the bit weights that the steps imply (w_K = step_K + the lower weights).

Figures: f_low_ghz, f_high_ghz (any band), overlap_pct (least overlap of adjacent bands, % of the
narrower band), coarse_step_mhz (mean) and coarse_step_max_mhz, fine_step_khz (largest mean fine
step of any band), fine_span_steps (least fine span over the neighbouring band step), cb_3g2 (the
band that puts 3.2 GHz nearest mid fine code), kdco_khz (its mean fine step), fine_bow_khz and
fine_bow_codes (fc = 128 measured minus the straight line between the band's ends, in kHz and in
mean steps), pushing_mhz_per_mv (df/dvbp, signed, from vbp moved both ways), vbp_noise_nv_rthz
(total at 1 MHz) with vbp_noise_res_nv_rthz (the filter resistor) and vbp_noise_bias_nv_rthz (the
rest), and at cb = 16, fc = 128: f_mid_hz, power_mw and tail_ma of the DCO core (its vdd pin
carries the tail only) and bias_mw; fine_dnl_steps (the largest DNL over the eight major carries,
in local mean steps: every step of the code is a carry of one of these orders), fine_dnl_carry
(its order) and fine_monotonic (1 if every carry lowers the frequency). The band ends are left in
$SIGNOFF_DIR/dco_table.csv.
"""
import math
import re

from .common import BenchError, Corner, deck, figure, measures, ngspice, read_table, say

CELLS = ("bias", "coil_pi", "dco", "dco_buf")
BANDS = 32
FINE_TOP = 255
PERIODS = 30             # periods counted in each measurement
T_SETTLE = 8e-9          # start-up allowance before the first counted crossing
T_STOP = "20n"
T_STEP = "6.25p"         # the loop deck's step, 1/(3.2 GHz)/50 (DR-23)
PUSH_MV = 2.0            # vbp moved by +-2 mV for the pushing
F_TARGET = 3.2e9
FINE_BITS = 8
NOISE_RES = "onoise_r.xb.xrf."   # the bias's filter resistor in the noise deck's names


# ---------------------------------------------------------------- measurements

def frequency_from_crossings(t, v, t_settle=T_SETTLE, periods=PERIODS):
    """Frequency in Hz of v(t) from its rising zero crossings after t_settle: periods over the time
    from the first counted crossing to the one periods later. Too few crossings, a time axis that
    does not rise, or a value that is not finite raise BenchError."""
    if len(t) != len(v) or len(t) < 2:
        raise BenchError(f"waveform has {len(t)} times and {len(v)} values")
    if any(not math.isfinite(x) for x in list(t) + list(v)):
        raise BenchError("waveform holds a value that is not finite")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise BenchError("waveform time does not rise")
    edges = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if a < 0 <= b and t[i] > t_settle:
            x = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
            if x >= t_settle:
                edges.append(x)
    if len(edges) < periods + 1:
        raise BenchError(f"{len(edges)} rising crossings after {t_settle:g} s, {periods + 1} needed")
    return periods / (edges[periods] - edges[0])


def band_figures(f):
    """From f = {(cb, fc): Hz} at fc = 0 and FINE_TOP for every band: per-band width, coarse steps,
    overlap of each adjacent pair in % of the narrower band, and fine span in coarse steps.
    A band whose top code is not below its bottom, or a band not below the previous one, raises."""
    bands = sorted({cb for cb, _ in f})
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise BenchError(f"bands {bands} are not 0..N-1")
    for cb in bands:
        if (cb, 0) not in f or (cb, FINE_TOP) not in f:
            raise BenchError(f"band {cb} lacks an end")
        if not f[cb, FINE_TOP] < f[cb, 0]:
            raise BenchError(f"band {cb}: fine code does not lower the frequency")
    for cb in bands[:-1]:
        if not f[cb + 1, 0] < f[cb, 0]:
            raise BenchError(f"band {cb + 1} is not below band {cb}")
    width = [f[cb, 0] - f[cb, FINE_TOP] for cb in bands]
    step = [f[cb, 0] - f[cb + 1, 0] for cb in bands[:-1]]
    overlap = [100 * (f[cb + 1, 0] - f[cb, FINE_TOP]) / min(width[cb], width[cb + 1]) for cb in bands[:-1]]
    span = [min(width[cb], width[cb + 1]) / step[cb] for cb in bands[:-1]]
    return {"width": width, "step": step, "overlap": overlap, "span": span}


def pushing(f_minus, f_plus, dv_mv):
    """df/dvbp in MHz per mV from the frequencies at vbp - dv and vbp + dv (signed: a frequency
    that rises with vbp is positive)."""
    if not dv_mv > 0:
        raise BenchError(f"vbp step must be positive, not {dv_mv}")
    if not (math.isfinite(f_minus) and math.isfinite(f_plus)) or f_minus <= 0 or f_plus <= 0:
        raise BenchError(f"pushing needs two positive frequencies, not {f_minus} and {f_plus}")
    return (f_plus - f_minus) / (2 * dv_mv) / 1e6


def carry_dnl(steps, means):
    """The fine code's steps at its major carries against the local mean step: steps[k] and
    means[k] in Hz, positive for a code that lowers the frequency, k = 0..n-1 the carry from
    2^k - 1 to 2^k. Returns (dnl, worst, k_worst, monotonic, weights): dnl[k] = steps[k] / means[k]
    - 1; worst the largest |dnl| and k_worst its order (the lower on a tie); monotonic if every step
    is positive; weights[k] = steps[k] + sum(weights[:k]), each bit's weight as the carries imply."""
    if len(steps) != len(means) or not steps:
        raise BenchError(f"carry DNL needs one mean step a step, not {len(steps)} and {len(means)}")
    if any(not math.isfinite(x) for x in list(steps) + list(means)):
        raise BenchError("carry DNL: a step that is not finite")
    if any(m <= 0 for m in means):
        raise BenchError("carry DNL: a mean step that does not lower the frequency")
    dnl = [a / m - 1 for a, m in zip(steps, means)]
    k_worst = max(range(len(dnl)), key=lambda k: (abs(dnl[k]), -k))
    weights = []
    for a in steps:
        weights.append(a + sum(weights))
    return dnl, abs(dnl[k_worst]), k_worst, all(a > 0 for a in steps), weights


_NOISE_LINE = re.compile(r"^\s*(onoise[\w.#]*)\s*=\s*(\S+)\s*$", re.M)


def parse_noise(text):
    """{vector: V/rtHz} of an ngspice 'print all' in the noise1 plot of a one-point .noise
    (pts_per_summary 1). onoise_spectrum must be there; a value that is not a finite number
    not below zero raises BenchError."""
    out = {}
    for name, value in _NOISE_LINE.findall(text):
        try:
            x = float(value)
        except ValueError:
            raise BenchError(f"noise vector {name} = {value!r} is not a number") from None
        if not math.isfinite(x) or x < 0:
            raise BenchError(f"noise vector {name} = {value} is not a noise density")
        if name in out and out[name] != x:
            raise BenchError(f"noise vector {name} printed twice with different values")
        out[name] = x
    if "onoise_spectrum" not in out:
        raise BenchError("the noise analysis printed no onoise_spectrum")
    return out


def noise_split(vectors, prefix=NOISE_RES):
    """(total, part, rest) in V/rtHz at the one frequency: part is the root-sum-square of the
    devices whose names start with prefix (a resistor's totals, rbody and rhead, not their
    thermal and flicker parts), rest is what the total holds beyond it."""
    total = vectors["onoise_spectrum"]
    parts = [v for k, v in vectors.items() if k.startswith(prefix) and re.search(r"\.(rbody|rhead)$", k)]
    if not parts:
        raise BenchError(f"no noise contribution named {prefix}*")
    part = math.sqrt(sum(v * v for v in parts))
    if part > total * (1 + 1e-6):
        raise BenchError(f"a part ({part:.3g}) exceeds the total noise ({total:.3g})")
    return total, part, math.sqrt(max(total * total - part * part, 0.0))


class Fit:
    """The DCO for the model, at one corner and at the loop deck's 6.25 ps step.

    ends[cb] = (f at fc = 0, f at fc = 255) in Hz, each measured. Within a band, with
    u = fc / 255 and W = f(cb, 0) - f(cb, 255) the band's width,
        f(cb, fc) = f(cb, 0) - W u + bow W u (1 - u),
    a straight line between the measured ends plus a parabola that is zero at both: bow is the
    fine bank's bend as a share of the band's width (from one band's measured fc = 128; the taps
    behind series MIMs compress the bank as more units turn on), the same share in every band.
    kdco(cb) = W / 255 is the band's mean fine step in Hz a code and slope(cb, fc) the local one
    (negative: a larger code is a lower frequency). band(f) is the band whose mid code lies
    nearest f; kdco_hz is its mean step and fine_step_hz the largest mean step of any band."""

    def __init__(self, ends, bow=0.0):
        f = {}
        for cb, (f0, f1) in ends.items():
            f[cb, 0], f[cb, FINE_TOP] = f0, f1
        band_figures(f)      # checks every band and their order
        if not (math.isfinite(bow) and abs(bow) < 0.5):
            raise BenchError(f"fine bow {bow} is not a share of a band under one half")
        self.ends = {cb: tuple(ends[cb]) for cb in sorted(ends)}
        self.bow = bow

    @staticmethod
    def bow_from(f0, f1, fc, f_fc):
        """The bow (share of the width) from a band's two ends and one inner code's frequency."""
        if not 0 < fc < FINE_TOP or not f0 > f1:
            raise BenchError(f"bow needs an inner code and a falling band, not fc = {fc}, {f0} to {f1}")
        u = fc / FINE_TOP
        return (f_fc - (f0 - (f0 - f1) * u)) / ((f0 - f1) * u * (1 - u))

    def kdco(self, cb):
        f0, f1 = self.ends[cb]
        return (f0 - f1) / FINE_TOP

    def f(self, cb, fc):
        if cb not in self.ends or not 0 <= fc <= FINE_TOP:
            raise BenchError(f"code out of range: cb = {cb}, fc = {fc}")
        f0, f1 = self.ends[cb]
        u = fc / FINE_TOP
        return f0 - (f0 - f1) * u + self.bow * (f0 - f1) * u * (1 - u)

    def slope(self, cb, fc):
        self.f(cb, fc)
        u = fc / FINE_TOP
        return -self.kdco(cb) * (1 - self.bow * (1 - 2 * u))

    def band(self, target=F_TARGET):
        return min(self.ends, key=lambda cb: abs(self.f(cb, FINE_TOP / 2) - target))

    @property
    def kdco_hz(self):
        return self.kdco(self.band())

    @property
    def fine_step_hz(self):
        return max(self.kdco(cb) for cb in self.ends)

    def table(self):
        return ["cb,fc,f_hz"] + [f"{cb},{fc},{self.f(cb, fc):.6e}" for cb in self.ends for fc in (0, FINE_TOP)]


# ---------------------------------------------------------------- decks

def _circuit(noise=False):
    """The DCO and its neighbours; every code bit is vdd times a 0/1 select source."""
    cb = " ".join(f"cb{i}" for i in range(5))
    fc = " ".join(f"fc{i}" for i in range(8))
    lines = [
        "* supplies: core, bias and buffers apart so that each one's current is measured",
        "vddc vddc 0 {vdd}",
        "vddb vddb 0 dc {vdd} ac 0" if noise else "vddb vddb 0 {vdd}",
        "vddk vddk 0 {vdd}",
        "XB vddb vbp vddb 0 bias",
        "* vbp moved for the pushing",
        "vpush vbpd vbp 0",
        "XL p n 0 coil_pi",
        f"XD p n vbpd {cb} {fc} vddc 0 dco",
        "XK p n ckd ckh vddk 0 dco_buf",
        "CLD ckd 0 10f",
        "CLH ckh 0 10f",
        "* code bits: bit = vdd x sel, sel altered to 0 or 1 between runs",
    ]
    for name, width in (("cb", 5), ("fc", 8)):
        for i in range(width):
            lines.append(f"e{name}{i} {name}{i} 0 s{name}{i} 0 {{vdd}}")
            lines.append(f"vs{name}{i} s{name}{i} 0 0")
    lines += [
        "* start: p and n 30 mV apart about the common mode in the operating point",
        ".ic v(p)={0.42*vdd+0.015} v(n)={0.42*vdd-0.015}",
        ".option method=trap",
    ]
    return lines


def _codes(cb, fc):
    return [f"alter vscb{i} dc={(cb >> i) & 1}" for i in range(5)] + \
           [f"alter vsfc{i} dc={(fc >> i) & 1}" for i in range(8)]


def _run(cb, fc, tag, push_mv=0.0, power=False):
    """Control lines for one transient at code (cb, fc): v(p) - v(n) to dco_TAG.txt."""
    lines = [f"* cb = {cb}, fc = {fc}, vbp {push_mv:+g} mV"] + _codes(cb, fc)
    lines += [f"alter vpush dc={push_mv * 1e-3:.6g}",
              f"tran {T_STEP} {T_STOP} 0 {T_STEP}",
              "let vd = v(p) - v(n)",
              f"wrdata dco_{tag}.txt vd"]
    if power:
        lines += [f"meas tran ic_{tag} avg i(vddc) from={T_SETTLE:g} to={T_STOP}",
                  f"meas tran ib_{tag} avg i(vddb) from={T_SETTLE:g} to={T_STOP}"]
    return lines + ["destroy all"]


def _frequency(corner, tag):
    path = corner.dir / f"dco_{tag}.txt"
    try:
        t, v = read_table(path)[:2]
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    return frequency_from_crossings(t, v)


def band_ends(corner, name="dco_bands"):
    """f(cb, 0) and f(cb, 255) of every band at the corner: {cb: (Hz, Hz)}. One deck, 64 runs."""
    runs = [(cb, fc) for cb in range(BANDS) for fc in (0, FINE_TOP)]
    body = _circuit() + [".control", "save v(p) v(n)"]
    for cb, fc in runs:
        body += _run(cb, fc, f"{cb}_{fc}")
    path = deck(corner, name, "\n".join(body + [".endc"]))
    ngspice(path, minutes=25)
    return {cb: (_frequency(corner, f"{cb}_0"), _frequency(corner, f"{cb}_{FINE_TOP}")) for cb in range(BANDS)}


def model_fit(corner):
    """The model's DCO at this corner (signoff's corner, the loop deck's 6.25 ps step): a Fit from
    the 64 band ends of one deck and fc = 128 in the band nearest 3.2 GHz for the bow (~4 to 7
    minutes on one core). See Fit for its structure: fit.ends, fit.bow, fit.f(cb, fc),
    fit.slope(cb, fc), fit.band(f), fit.kdco(cb), fit.kdco_hz, fit.fine_step_hz."""
    ends = band_ends(corner)
    cb = Fit(ends).band()
    f0, f1 = ends[cb]
    return Fit(ends, Fit.bow_from(f0, f1, 128, frequency(corner, cb, 128, "bow")))


def frequency(corner, cb, fc, tag):
    """Measured DCO frequency in Hz at coarse code cb (0..31) and fine code fc (0..255), one run.
    Call it under signoff, whose ngspice start-up file (ngbehavior=hsa) the figures were made with."""
    if not (0 <= cb < BANDS and 0 <= fc <= FINE_TOP):
        raise BenchError(f"code out of range: cb = {cb}, fc = {fc}")
    body = _circuit() + [".control", "save v(p) v(n)"] + _run(cb, fc, f"x_{tag}") + [".endc"]
    path = deck(corner, f"dco_{tag}", "\n".join(body))
    ngspice(path)
    return _frequency(corner, f"x_{tag}")


def push_and_noise(corner, cb):
    """Deck 2: fc = 128 in band cb with vbp at -2, 0, +2 mV; cb = 16 for the power; .noise of vbp."""
    body = _circuit(noise=True) + [".option sparse", ".control"]
    # the noise first: a save list would leave the noise analysis nothing to keep
    body += ["* noise of vbp at 1 MHz, every device's share (pts_per_summary 1)",
             "noise v(vbp) vddb dec 1 1e6 1e6 1",
             "setplot noise1",
             "print all",
             "destroy all",
             "save v(p) v(n) i(vddc) i(vddb)"]
    body += _run(cb, 128, "push_m", -PUSH_MV) + _run(cb, 128, "push_0") + _run(cb, 128, "push_p", PUSH_MV)
    body += _run(16, 128, "mid", power=True) + [".endc"]
    path = deck(corner, "dco_push", "\n".join(body))
    text = ngspice(path, minutes=15)
    got = measures(text, ["ic_mid", "ib_mid"], path)
    f = {tag: _frequency(corner, tag) for tag in ("push_m", "push_0", "push_p", "mid")}
    return f, got, parse_noise(text)


def fine_carries(corner, cb, bits=FINE_BITS):
    """Decks 3: one short deck a fine bit K, fc = 2^K - 1 and 2^K in band cb. Returns the steps
    f(2^K - 1) - f(2^K) in Hz, K = 0..bits-1."""
    steps = []
    for k in range(bits):
        lo, hi = (1 << k) - 1, 1 << k
        body = _circuit() + [".control", "save v(p) v(n)"] + _run(cb, lo, f"c{k}_lo") + _run(cb, hi, f"c{k}_hi")
        path = deck(corner, f"dco_carry_{k}", "\n".join(body + [".endc"]))
        ngspice(path, minutes=5)
        steps.append(_frequency(corner, f"c{k}_lo") - _frequency(corner, f"c{k}_hi"))
    return steps


def main():
    corner = Corner()
    say(corner.describe())
    say(f"each run: tran {T_STEP} {T_STOP} (trap, max step {T_STEP}, the loop deck's step), "
        f"{PERIODS} periods after {T_SETTLE * 1e9:g} ns")
    fit = model_fit(corner)
    (corner.dir / "dco_table.csv").write_text("\n".join(fit.table()) + "\n")
    for cb, (f0, f1) in fit.ends.items():
        say(f"band {cb:2d}: {f1 / 1e9:.4f} to {f0 / 1e9:.4f} GHz")
    f = {(cb, fc): fit.f(cb, fc) for cb in fit.ends for fc in (0, FINE_TOP)}
    bf = band_figures(f)
    cb32 = fit.band()
    worst = min(range(BANDS - 1), key=lambda cb: bf["overlap"][cb])
    say(f"least overlap between bands {worst} and {worst + 1}; 3.2 GHz nearest mid code in band {cb32}")

    fp, got, noise = push_and_noise(corner, cb32)
    total, res, rest = noise_split(noise)
    current = -got["ic_mid"]
    say(f"band {cb32}, fc = 128: {fp['push_m'] / 1e9:.6f}, {fp['push_0'] / 1e9:.6f}, {fp['push_p'] / 1e9:.6f} GHz "
        f"at vbp -{PUSH_MV:g}, 0, +{PUSH_MV:g} mV")

    figure("f_low_ghz", min(f.values()) / 1e9)
    figure("f_high_ghz", max(f.values()) / 1e9)
    figure("overlap_pct", min(bf["overlap"]))
    figure("coarse_step_mhz", sum(bf["step"]) / len(bf["step"]) / 1e6)
    figure("coarse_step_max_mhz", max(bf["step"]) / 1e6)
    figure("fine_step_khz", fit.fine_step_hz / 1e3)
    figure("fine_span_steps", min(bf["span"]))
    figure("cb_3g2", cb32)
    figure("kdco_khz", fit.kdco_hz / 1e3)
    line = fit.ends[cb32][0] - fit.kdco(cb32) * 128
    figure("fine_bow_khz", (fit.f(cb32, 128) - line) / 1e3)
    figure("fine_bow_codes", (fit.f(cb32, 128) - line) / fit.kdco(cb32))
    figure("pushing_mhz_per_mv", pushing(fp["push_m"], fp["push_p"], PUSH_MV))
    figure("vbp_noise_nv_rthz", total * 1e9)
    figure("vbp_noise_res_nv_rthz", res * 1e9)
    figure("vbp_noise_bias_nv_rthz", rest * 1e9)
    figure("f_mid_hz", fp["mid"])
    steps = fine_carries(corner, cb32)
    means = [-fit.slope(cb32, (1 << k) - 0.5) for k in range(FINE_BITS)]
    dnl, worst, k_worst, mono, weights = carry_dnl(steps, means)
    for k in range(FINE_BITS):
        say(f"fine carry {k} (fc {(1 << k) - 1} to {1 << k}) in band {cb32}: step {steps[k] / 1e3:.1f} kHz against the "
            f"local mean {means[k] / 1e3:.1f} kHz, DNL {dnl[k]:+.3f} steps; bit {k}'s weight {weights[k] / 1e3:.1f} kHz "
            f"({weights[k] / means[k]:.2f} local steps, {1 << k} nominal)")
    figure("fine_dnl_steps", worst)
    figure("fine_dnl_carry", k_worst)
    figure("fine_monotonic", 1 if mono else 0)
    figure("power_mw", current * corner.vdd * 1e3)
    figure("tail_ma", current * 1e3)
    figure("bias_mw", -got["ib_mid"] * corner.vdd * 1e3)
