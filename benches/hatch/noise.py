"""The sampling clock's phase noise, integrated jitter and fractional spurs from a model run.

The model (`hatch_model FIT --phase`) prints n_k, the DCO cycles between the ideal REF_CK
rises k and k + 1 (the reference's own time base, without its jitter). The sampling clock is
the DCO divided by two, so its phase at rise k, in rad, is
    theta_k = (2 pi / 2) sum_{j < k} (n_j - mean(n))
(the mean removes the run's average frequency, N f_ref). It is sampled once a REF cycle, at
f_s = f_ref.

Spectrum: Welch's method, periodic Hann window, segments of `nperseg` samples overlapping by
half, each segment's mean removed; one-sided density in rad^2/Hz,
    S(f_j) = c |X_j|^2 / (f_s sum(w^2)),  c = 2 except at 0 and f_s / 2,
so that sum_j S(f_j) f_s / nperseg is the variance of theta. L(f) = S(f) / 2.

Jitter, 10 kHz to 50 MHz: sampled at f_s = 100 MHz, the model's spectrum from 0 to 50 MHz
holds all of the clock's noise power, that above 50 MHz folded into the band. Above the loop
bandwidth the clock's noise is the DCO's own, free-running, and it folds the most; the model
makes it as a random walk sampled at the REF rises, whose samples are those of the
continuous process, so its folded part is known exactly:
    jitter^2 = integral over f_lo..f_hi of S(f)  -  fold(f_lo, f_hi)
    fold     = integral over f_lo..f_hi of sum_{n >= 1} [S_dco(n f_s - f) + S_dco(n f_s + f)]
    S_dco(f) = 2 L_clk(f) = 2 L1 (1 MHz / f)^2 (1 + f_c / f) / 4      (rad^2/Hz at DCO / 2)
L1 and f_c are the fit's dco_pn_1mhz_dbc and dco_flicker_corner_hz. The other sources' noise
above 50 MHz (TDC, fine bank, reference and dividers through the loop's low-pass and the
fine code's steps) stays folded in and is counted: the figure is an upper bound by that
much. jitter_s = sqrt(jitter^2) / (2 pi f_clk).

Spurs: the fractional spurs fall at multiples of f_ref / 64; with nperseg a multiple of 64
each lies on a bin, and a Hann window puts all of an on-bin tone's power in that bin and its
two neighbours. A phase tone A sin(2 pi f_m t) has power A^2 / 2 and sidebands of (A / 2)^2,
so spur_dbc = 10 log10(P_3 / 2) = 20 log10(A / 2), P_3 the power of the three bins. The noise
in the three bins (3 f_s / nperseg wide) counts as spur: the figure is an upper bound.

Anything missing, garbled or not a number raises NoiseError: a figure that can't be made
is never a pass.
"""
import cmath
import math
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "hatch_model"

F_LO, F_HI = 10e3, 50e6
NPERSEG = 2 ** 15               # 3.05 kHz bins at 100 MHz: the first full bin above 10 kHz is the 4th
CLOCK_DIVIDE = 2                # sampling clock = DCO / 2


# the fit's noise fields (model/README.md, Fit file): the DCO with the bias through its pushing, the
# reference buffer, the comparators, the dividers, the output chain
NOISE_FIELDS = ("dco_pn_1mhz_dbc", "dco_flicker_corner_hz", "ref_jitter_fs", "tdc_noise_ps", "div_jitter_fs",
                "clk_jitter_fs")
SOURCES = {"quantisation": (), "dco": ("dco_pn_1mhz_dbc", "dco_flicker_corner_hz"), "ref": ("ref_jitter_fs",),
           "tdc": ("tdc_noise_ps",), "div": ("div_jitter_fs",), "clk": ("clk_jitter_fs",)}


class NoiseError(ValueError):
    """A phase run, a fit or a figure that can't be made."""


class PhaseRun:
    """A model run's DCO cycles a REF period (n_k) and the reference frequency."""

    def __init__(self, f_ref_hz, cycles, header=""):
        if not (isinstance(f_ref_hz, (int, float)) and math.isfinite(f_ref_hz) and f_ref_hz > 0):
            raise NoiseError(f"f_ref_hz {f_ref_hz!r} is not a frequency")
        if len(cycles) < 2:
            raise NoiseError(f"{len(cycles)} cycles: too few for a spectrum")
        for k, n in enumerate(cycles):
            if isinstance(n, bool) or not isinstance(n, (int, float)) or not math.isfinite(n) or n <= 0:
                raise NoiseError(f"cycle {k}: {n!r} is not a count of DCO cycles")
        self.f_ref_hz = float(f_ref_hz)
        self.cycles = [float(n) for n in cycles]
        self.header = header

    @property
    def n_mean(self):
        return math.fsum(self.cycles) / len(self.cycles)

    @property
    def f_clk_hz(self):
        return self.n_mean * self.f_ref_hz / CLOCK_DIVIDE


def read_phase(text):
    """PhaseRun from `hatch_model FIT --phase` output: a header naming f_ref_hz, then `k n_k` lines."""
    f_ref = None
    header = ""
    cycles = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            if "f_ref_hz" in line:
                header = line[1:].strip()
                for part in line[1:].split(","):
                    words = part.split()
                    if len(words) == 2 and words[0] == "f_ref_hz":
                        try:
                            f_ref = float(words[1])
                        except ValueError:
                            raise NoiseError(f"line {number}: f_ref_hz {words[1]!r} is not a number") from None
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            k, n = int(words[0]), float(words[1])
        except ValueError:
            raise NoiseError(f"line {number} is not 'cycle dco_cycles': {line!r}") from None
        if k != len(cycles):
            raise NoiseError(f"line {number}: cycle {k} out of order (expected {len(cycles)})")
        if not math.isfinite(n):
            raise NoiseError(f"line {number}: cycle {k} holds {n}")
        cycles.append(n)
    if f_ref is None:
        raise NoiseError("no header with f_ref_hz: not the model's --phase output")
    return PhaseRun(f_ref, cycles, header)


def run_phase(fit_path, cycles, seed=1, extra=(), model=MODEL):
    """Run the model (built by `make model`) with --phase; returns a PhaseRun."""
    if not Path(model).exists():
        raise NoiseError(f"{model} is not built (make model)")
    args = [str(model), str(fit_path), "--cycles", str(int(cycles)), "--seed", str(int(seed)), "--phase", *extra]
    done = subprocess.run(args, capture_output=True, text=True, timeout=3600)
    if done.returncode != 0:
        raise NoiseError(f"the model failed: {done.stderr.strip()}")
    run = read_phase(done.stdout)
    if len(run.cycles) != cycles:
        raise NoiseError(f"the model printed {len(run.cycles)} cycles, not {cycles}")
    return run


def clock_phase(run):
    """The sampling clock's phase in rad at each ideal REF rise (the first at 0)."""
    n_mean = run.n_mean
    theta, acc = [0.0], 0.0
    scale = 2 * math.pi / CLOCK_DIVIDE
    for n in run.cycles[:-1]:
        acc += n - n_mean
        theta.append(scale * acc)
    return theta


# ---------------------------------------------------------------- spectrum

def _fft(x):
    """In-place iterative radix-2 FFT of a list of complex numbers (length a power of 2)."""
    n = len(x)
    j = 0
    for i in range(1, n):
        bit = n >> 1
        while j & bit:
            j ^= bit
            bit >>= 1
        j |= bit
        if i < j:
            x[i], x[j] = x[j], x[i]
    size = 2
    while size <= n:
        half = size // 2
        w = [cmath.exp(-2j * math.pi * m / size) for m in range(half)]
        for start in range(0, n, size):
            for m in range(half):
                a = x[start + m]
                b = x[start + m + half] * w[m]
                x[start + m] = a + b
                x[start + m + half] = a - b
        size *= 2
    return x


def _hann(x, fs, nperseg):
    """The Hann window of a segment and the density's normalisation, fs sum(w^2), after
    checking the segment length and the sample rate."""
    if nperseg < 8 or nperseg & (nperseg - 1):
        raise NoiseError(f"nperseg {nperseg} is not a power of 2 of at least 8")
    if len(x) < nperseg:
        raise NoiseError(f"{len(x)} samples: fewer than one segment of {nperseg}")
    if not (fs > 0):
        raise NoiseError(f"sample rate {fs!r}")
    w = [0.5 - 0.5 * math.cos(2 * math.pi * i / nperseg) for i in range(nperseg)]
    norm = fs * math.fsum(v * v for v in w)
    return w, norm


def welch(x, fs, nperseg=NPERSEG):
    """(frequencies, one-sided density) of x by Welch's method: Hann, half overlap, mean removed."""
    w, norm = _hann(x, fs, nperseg)
    half = nperseg // 2
    acc = [0.0] * (half + 1)
    step = nperseg // 2
    segments = 0
    for start in range(0, len(x) - nperseg + 1, step):
        seg = x[start:start + nperseg]
        mean = math.fsum(seg) / nperseg
        spec = _fft([complex((v - mean) * wi) for v, wi in zip(seg, w)])
        for j in range(half + 1):
            acc[j] += abs(spec[j]) ** 2
        segments += 1
    psd = [a / (segments * norm) * (1 if j in (0, half) else 2) for j, a in enumerate(acc)]
    freqs = [j * fs / nperseg for j in range(half + 1)]
    return freqs, psd


def welch_grid(x, fs, nperseg, grid):
    """welch()'s density at the bins c - 1, c, c + 1 of every c = m nperseg / grid, m = 1 ..
    grid / 2 - 1: {bin: density}. Each segment's DFT at those bins, not its whole FFT: with the
    windowed segment s_n, X(m P + d) = sum_b (sum_a s_(grid a + b) e^(-2 pi i d (grid a + b) / nperseg))
    e^(-2 pi i m b / grid), P = nperseg / grid; the same sums as welch(), about 10 times faster."""
    w, norm = _hann(x, fs, nperseg)
    if grid < 4 or nperseg % grid:
        raise NoiseError(f"nperseg {nperseg} is not a multiple of {grid}: the spurs would fall between bins")
    per, half = nperseg // grid, nperseg // 2
    shift = {d: [cmath.exp(-2j * math.pi * d * i / nperseg) for i in range(nperseg)] for d in (-1, 1)}
    ms = range(1, grid // 2)
    kernel = {m: [cmath.exp(-2j * math.pi * m * b / grid) for b in range(grid)] for m in ms}
    acc = {m * per + d: 0.0 for m in ms for d in (-1, 0, 1)}
    segments = 0
    for start in range(0, len(x) - nperseg + 1, nperseg // 2):
        seg = x[start:start + nperseg]
        mean = math.fsum(seg) / nperseg
        s = [(v - mean) * wi for v, wi in zip(seg, w)]
        for d in (-1, 0, 1):
            y = s if d == 0 else [a * e for a, e in zip(s, shift[d])]
            fold = [sum(y[b::grid]) for b in range(grid)]
            for m in ms:
                acc[m * per + d] += abs(sum(f * k for f, k in zip(fold, kernel[m]))) ** 2
        segments += 1
    return {j: a / (segments * norm) * (1 if j in (0, half) else 2) for j, a in acc.items()}


def integrate(freqs, psd, f_lo, f_hi):
    """Integral of a density over f_lo..f_hi, bin j covering f_j +- df/2 (exact for a flat density)."""
    if not (0 <= f_lo < f_hi):
        raise NoiseError(f"band {f_lo}..{f_hi}")
    df = freqs[1] - freqs[0]
    if f_hi > freqs[-1] + 1e-9 * df:
        raise NoiseError(f"band reaches {f_hi} Hz, beyond the spectrum's {freqs[-1]} Hz")
    total = 0.0
    for f, s in zip(freqs, psd):
        lo, hi = max(f - df / 2, f_lo, 0.0), min(f + df / 2, f_hi, freqs[-1])
        if hi > lo:
            total += s * (hi - lo)
    return total


def phase_noise_dbc(run, nperseg=NPERSEG):
    """(frequencies, L(f) in dBc/Hz) of the sampling clock."""
    freqs, psd = welch(clock_phase(run), run.f_ref_hz, nperseg)
    return freqs[1:], [10 * math.log10(s / 2) if s > 0 else -math.inf for s in psd[1:]]


# ---------------------------------------------------------------- the fit's DCO noise

def read_fit(path):
    """{field: text} of a fit file (format: the model's README, Fit file)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise NoiseError(f"{path}: can't read the fit file ({e.strerror})") from None
    fields = {}
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise NoiseError(f"{path}:{number}: not 'name = value': {line!r}")
        name, value = (s.strip() for s in line.split("=", 1))
        fields[name] = value
    return fields


def _field(fit, name, default=None):
    if name not in fit:
        if default is None:
            raise NoiseError(f"fit: field {name} missing")
        return default
    try:
        v = float(fit[name])
    except (TypeError, ValueError):
        raise NoiseError(f"fit: field {name}: {fit[name]!r} is not a number") from None
    if not math.isfinite(v):
        raise NoiseError(f"fit: field {name} is {v}")
    return v


def dco_level(fit):
    """(L1, f_c): the fit's DCO white-FM level at 1 MHz, linear (required), and flicker corner, Hz (0 if left out)."""
    l1 = 10 ** (_field(fit, "dco_pn_1mhz_dbc") / 10)
    fc = _field(fit, "dco_flicker_corner_hz", 0.0)
    if fc < 0:
        raise NoiseError(f"fit: dco_flicker_corner_hz {fc} is negative")
    return l1, fc


def dco_band(fit, f_a, f_b):
    """Integral of S_dco(f) = 2 L_clk(f) from f_a to f_b (f_b may be math.inf), rad^2 at the sampling clock."""
    l1, fc = dco_level(fit)
    if not (0 < f_a < f_b):
        raise NoiseError(f"band {f_a}..{f_b}")
    white = 1 / f_a - 1 / f_b
    flicker = fc / 2 * (1 / f_a ** 2 - 1 / f_b ** 2)
    return 2 * l1 * 1e12 * (white + flicker) / CLOCK_DIVIDE ** 2


def dco_fold(fit, fs, f_lo, f_hi, terms=20000):
    """The free-running DCO's noise that samples at fs fold into f_lo..f_hi (f_hi <= fs / 2), rad^2."""
    if not (0 < f_lo < f_hi <= fs / 2):
        raise NoiseError(f"band {f_lo}..{f_hi} Hz does not fit below fs / 2 = {fs / 2}")
    total = math.fsum(dco_band(fit, n * fs - f_hi, n * fs - f_lo) + dco_band(fit, n * fs + f_lo, n * fs + f_hi)
                      for n in range(1, terms + 1))
    # beyond the last term: the images of n > terms, about the whole DCO band above (terms + 1/2) fs
    # times the band's share of each period, 2 (f_hi - f_lo) / fs
    return total + dco_band(fit, (terms + 0.5) * fs, math.inf) * 2 * (f_hi - f_lo) / fs


def jitter(run, fit, f_lo=F_LO, f_hi=F_HI, nperseg=NPERSEG):
    """Integrated jitter of the sampling clock from f_lo to f_hi: {jitter_ps, model_ps, dco_fold_ps, ...}."""
    fs = run.f_ref_hz
    freqs, psd = welch(clock_phase(run), fs, nperseg)
    if freqs[1] > f_lo:
        raise NoiseError(f"bins of {freqs[1]} Hz: too coarse for {f_lo} Hz")
    band = integrate(freqs, psd, f_lo, f_hi)
    fold = dco_fold(fit, fs, f_lo, f_hi)
    if not (band > fold):
        raise NoiseError(f"the run's noise in the band ({band:.3g} rad^2) is not above the DCO's folded "
                         f"noise ({fold:.3g} rad^2): the fit's DCO noise is not the run's")
    to_ps = 1e12 / (2 * math.pi * run.f_clk_hz)
    return {"jitter_ps": math.sqrt(band - fold) * to_ps, "model_ps": math.sqrt(band) * to_ps,
            "dco_fold_ps": math.sqrt(fold) * to_ps, "f_lo_hz": f_lo, "f_hi_hz": f_hi,
            "f_clk_hz": run.f_clk_hz, "cycles": len(run.cycles)}


# ---------------------------------------------------------------- spurs

def spurs(run, nperseg=NPERSEG, grid=64):
    """[(f_hz, dBc)] at the sampling clock for each multiple m f_ref / grid, m = 1 .. grid / 2 - 1."""
    if nperseg % grid:
        raise NoiseError(f"nperseg {nperseg} is not a multiple of {grid}: the spurs would fall between bins")
    psd = welch_grid(clock_phase(run), run.f_ref_hz, nperseg, grid)
    df = run.f_ref_hz / nperseg
    per = nperseg // grid
    out = []
    for m in range(1, grid // 2):
        c = m * per
        p3 = (psd[c - 1] + psd[c] + psd[c + 1]) * df
        out.append((c * df, 10 * math.log10(p3 / 2) if p3 > 0 else -math.inf))
    return out


def spur_dbc(run, nperseg=NPERSEG):
    """The worst fractional spur at the sampling clock, dBc (see the module's text)."""
    return max(d for _, d in spurs(run, nperseg))


# ---------------------------------------------------------------- for the pll bench

def dco_noise_fields(f0_hz, white_rate, flicker_rate=0.0, f_flicker_hz=None):
    """The fit's DCO fields from the free-running DCO's timing spectrum S_x(f) = (a + b(f)) / (2 pi f)^2.

    a (s^2/s): the white timing rate from the ISF and .noise; b(f) = a f_c / f its flicker part,
    given as flicker_rate = b at f_flicker_hz (0: no flicker). L(f) = (2 pi f0)^2 S_x(f) / 2, so
        dco_pn_1mhz_dbc       = 10 log10(f0^2 a / (2 (1 MHz)^2))
        dco_flicker_corner_hz = f_flicker b / a
    """
    for name, v in (("f0_hz", f0_hz), ("white_rate", white_rate)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise NoiseError(f"{name} {v!r} is not above 0")
    if not (isinstance(flicker_rate, (int, float)) and math.isfinite(flicker_rate) and flicker_rate >= 0):
        raise NoiseError(f"flicker_rate {flicker_rate!r}")
    fields = {"dco_pn_1mhz_dbc": 10 * math.log10(f0_hz ** 2 * white_rate / (2 * 1e12))}
    if flicker_rate > 0:
        if not (isinstance(f_flicker_hz, (int, float)) and f_flicker_hz > 0):
            raise NoiseError(f"a flicker rate needs its frequency, not {f_flicker_hz!r}")
        fields["dco_flicker_corner_hz"] = f_flicker_hz * flicker_rate / white_rate
    return fields


LOCK_TOLERANCE = 1e-5           # DCO cycles a REF period: 1 kHz at 100 MHz


def check_locked(run, n_expected, what):
    """A run whose mean DCO cycles a REF period is not n_expected (a loop out of lock) raises NoiseError."""
    if abs(run.n_mean - n_expected) > LOCK_TOLERANCE:
        raise NoiseError(f"{what}: {run.n_mean:.7f} DCO cycles a REF period, not {n_expected:.7f}: not in lock")

def jitter_row(fit_path, cycles=2 ** 18, seed=1, settle=2 ** 12, model=MODEL):
    """jitter() of one integer-mode run of `cycles` REF cycles after `settle` dropped ones, on the fit,
    which must hold the noise fields."""
    fit = read_fit(fit_path)
    missing = [f for f in NOISE_FIELDS if f not in fit]
    if missing:
        raise NoiseError(f"fit: the jitter row needs {', '.join(missing)}")
    run = run_phase(fit_path, settle + cycles, seed, model=model)
    run = PhaseRun(run.f_ref_hz, run.cycles[settle:], run.header)
    check_locked(run, round(run.n_mean), "integer mode")
    if round(run.n_mean) not in (31, 32):
        raise NoiseError(f"integer mode at N = {round(run.n_mean)}, not 31 or 32")
    return jitter(run, fit)


def worst_spur(per_k):
    """(k, dBc, f_hz) of the highest spur in {k: [(f_hz, dBc), ...]}."""
    if not per_k:
        raise NoiseError("no fractional runs")
    best = None
    for k, spur_list in per_k.items():
        if not spur_list:
            raise NoiseError(f"k = {k}: no spurs measured")
        for f, d in spur_list:
            if not isinstance(d, (int, float)) or math.isnan(d):
                raise NoiseError(f"k = {k}: spur at {f} Hz is {d!r}")
            if best is None or d > best[1]:
                best = (k, d, f)
    return best


def preload_ctrl(fit):
    """The last CTRL (address 0) the fit's preload writes."""
    ctrl = None
    for pair in fit.get("preload", "").split():
        try:
            addr, data = (int(v, 0) for v in pair.split(":"))
        except ValueError:
            raise NoiseError(f"fit: preload write {pair!r} is not ADDRESS:DATA") from None
        if addr == 0:
            ctrl = data
    if ctrl is None:
        raise NoiseError("fit: the preload writes no CTRL")
    return ctrl


def spur_row(fit_path, ks=range(1, 64), cycles=2 ** 16, settle=2 ** 12, seed=1, nperseg=2 ** 14, extra=(),
             model=MODEL):
    """The worst fractional spur at the sampling clock over k: one run a k (`hatch_model FIT --frac k`,
    the canceller on), its first `settle` cycles dropped; the preload must turn the randomisation on
    (CTRL dither_en and dsm_en); {spur_dbc, k, f_hz, per_k: {k: [(f_hz, dBc)]}}."""
    if preload_ctrl(read_fit(fit_path)) & 0x6 != 0x6:
        raise NoiseError("fit: the preload's CTRL leaves the dither or the configuration modulator off")
    per_k = {}
    for k in ks:
        run = run_phase(fit_path, settle + cycles, seed, extra=("--frac", str(k), *extra), model=model)
        run = PhaseRun(run.f_ref_hz, run.cycles[settle:], run.header)
        check_locked(run, 31 + k / 64, f"k = {k}")
        per_k[k] = spurs(run, nperseg)
    k, dbc, f = worst_spur(per_k)
    return {"spur_dbc": dbc, "k": k, "f_hz": f, "per_k": per_k}





def fit_with(fit_path, keep):
    """The fit file's text with only the noise fields in `keep` (the others' lines dropped)."""
    try:
        lines = Path(fit_path).read_text().split("\n")
    except OSError as e:
        raise NoiseError(f"{fit_path}: can't read the fit file ({e.strerror})") from None
    out = []
    for line in lines:
        name = line.split("#", 1)[0].split("=", 1)[0].strip()
        if name in NOISE_FIELDS and name not in keep:
            continue
        out.append(line)
    return "\n".join(out)


def jitter_by_source(fit_path, cycles=2 ** 18, seed=1, model=MODEL, spectra=None):
    """jitter_ps of the whole fit and of each source alone with the quantisation ({name: ps}).
    spectra, a dict if given, receives each run's (frequencies, L(f) in dBc/Hz) under the same names:
    the data of the phase-noise-by-source plot.

    The sources do not add in power: comparator noise whitens the quantisation, which the loop
    otherwise shapes (on the plan's figures, 1.5 ps of comparator noise moved the jitter from
    0.68 to 1.10 ps with nothing else on), so the whole is the figure and the parts a guide.
    """
    import tempfile
    fit = read_fit(fit_path)
    missing = [f for f in NOISE_FIELDS if f not in fit]
    if missing:
        raise NoiseError(f"fit: the jitter by source needs {', '.join(missing)}")
    out = {}
    with tempfile.TemporaryDirectory() as tmp:
        for name, keep in [("all", NOISE_FIELDS)] + list(SOURCES.items()):
            path = Path(tmp) / f"{name}.fit"
            path.write_text(fit_with(fit_path, keep))
            run = run_phase(path, 2 ** 12 + cycles, seed, model=model)
            run = PhaseRun(run.f_ref_hz, run.cycles[2 ** 12:], run.header)
            check_locked(run, round(run.n_mean), name)
            # the DCO's fold only where the DCO's noise is in the run
            fold_fit = fit if "dco_pn_1mhz_dbc" in keep else {"dco_pn_1mhz_dbc": "-400"}
            out[name] = jitter(run, fold_fit)["jitter_ps"]
            if spectra is not None:
                spectra[name] = phase_noise_dbc(run)
    return out
