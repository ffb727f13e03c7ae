"""Bench dco: the tuning range of the LC DCO, each coarse band at both ends of the fine code.

Deck: bias (en = vdd) -> vbp -> dco with coil_pi across p-n, dco_buf on the tank, 10 fF on each
buffer output. The tank starts from an initial condition: p and n 30 mV apart in the operating
point, which leaves ~10 mA in the coil at t = 0 (a ~0.3 V differential swing to grow from; a few
hundred mV would leave >100 mA, since the coil shorts p-n in DC). Each code pair is one 20 ns
transient, trap, time step <= 5 ps (>= 57 steps a cycle up to 3.5 GHz); the frequency is 30 periods
of v(p)-v(n) from the first rising zero crossing after 8 ns (start-up done). All 64 code pairs
(cb = 0..31, fc = 0 and 255) and one mid-code run for power run in one ngspice control block
that alters the code sources between transients, so the kit is read once.

Figures: f_low_ghz, f_high_ghz (any band), overlap_pct (least overlap of adjacent bands, % of the
narrower band), coarse_step_mhz (mean) and coarse_step_max_mhz, fine_step_khz (mean fine step, worst
band), fine_span_steps (least fine span over the neighbouring band step), cb_3g2 (the band that puts
3.2 GHz nearest mid fine code) and kdco_khz (fine step there), and at cb = 16, fc = 128 f_mid_hz,
power_mw and tail_ma of the DCO core (its vdd pin carries the tail only) and bias_mw. The table
f(cb, fc) is left in $SIGNOFF_DIR/dco_table.csv. 65 transients take 3 to 4 minutes on one core.
"""
from .common import BenchError, Corner, deck, figure, measures, ngspice, say

CELLS = ("bias", "coil_pi", "dco", "dco_buf")
BANDS = 32
FINE_TOP = 255
PERIODS = 30          # periods counted in each measurement
T_SETTLE = "8n"       # start-up allowance before the first counted crossing
T_STOP = "20n"
T_STEP = "5p"         # <= 5 ps: >= 57 steps a cycle at 3.5 GHz


def _circuit():
    """The DCO and its neighbours; every code bit is vdd times a 0/1 select source."""
    cb = " ".join(f"cb{i}" for i in range(5))
    fc = " ".join(f"fc{i}" for i in range(8))
    lines = [
        "* supplies: core, bias and buffers apart so that each one's current is measured",
        "vddc vddc 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "vddk vddk 0 {vdd}",
        "XB vddb vbp vddb 0 bias",
        "XL p n 0 coil_pi",
        f"XD p n vbp {cb} {fc} vddc 0 dco",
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


def _run(cb, fc, tag, power=False):
    """Control lines for one transient at code (cb, fc); the result is printed as f_TAG."""
    lines = [f"* cb = {cb}, fc = {fc}"]
    lines += [f"alter vscb{i} dc={(cb >> i) & 1}" for i in range(5)]
    lines += [f"alter vsfc{i} dc={(fc >> i) & 1}" for i in range(8)]
    lines += [
        f"tran {T_STEP} {T_STOP} 0 {T_STEP}",
        "let vd = v(p) - v(n)",
        f"meas tran ta_{tag} when vd=0 rise=1 td={T_SETTLE}",
        f"meas tran tb_{tag} when vd=0 rise={PERIODS + 1} td={T_SETTLE}",
        f"let f_{tag} = {PERIODS}/(tb_{tag} - ta_{tag})",
        f"print f_{tag}",
    ]
    if power:
        lines += [
            f"meas tran ic_{tag} avg i(vddc) from={T_SETTLE} to={T_STOP}",
            f"meas tran ib_{tag} avg i(vddb) from={T_SETTLE} to={T_STOP}",
        ]
    lines.append("destroy all")
    return lines


def _names(tag, power=False):
    names = [f"ta_{tag}", f"tb_{tag}", f"f_{tag}"]
    return names + ([f"ic_{tag}", f"ib_{tag}"] if power else [])


def _deck(corner, name, runs):
    """runs: (cb, fc, tag, power); returns the deck's path."""
    body = _circuit() + [".control", "save v(p) v(n) i(vddc) i(vddb)"]
    for cb, fc, tag, power in runs:
        body += _run(cb, fc, tag, power)
    body += [".endc"]
    return deck(corner, name, "\n".join(body))


def frequency(corner, cb, fc, tag):
    """Measured DCO frequency in Hz at coarse code cb (0..31) and fine code fc (0..255), one run.

    The bench's own deck with one transient (~4 s). Call it under signoff, whose ngspice start-up
    file (ngbehavior=hsa) the bench's figures were made with: without it the same deck reads ~0.3 %
    lower.
    """
    if not (0 <= cb < BANDS and 0 <= fc <= FINE_TOP):
        raise BenchError(f"code out of range: cb = {cb}, fc = {fc}")
    path = _deck(corner, f"dco_{tag}", [(cb, fc, "x", False)])
    return measures(ngspice(path), _names("x"), path)["f_x"]


def main():
    corner = Corner()
    say(corner.describe())
    say(f"each run: tran {T_STEP} {T_STOP} (trap, max step {T_STEP}), {PERIODS} periods after {T_SETTLE}")
    runs = [(cb, fc, f"{cb}_{fc}", False) for cb in range(BANDS) for fc in (0, FINE_TOP)]
    runs.append((16, 128, "mid", True))
    path = _deck(corner, "dco_bands", runs)
    text = ngspice(path, minutes=25)
    names = [n for _, _, tag, power in runs for n in _names(tag, power)]
    got = measures(text, names, path)
    f = {(cb, fc): got[f"f_{cb}_{fc}"] for cb in range(BANDS) for fc in (0, FINE_TOP)}

    rows = ["cb,fc,f_hz"] + [f"{cb},{fc},{f[cb, fc]:.6e}" for cb in range(BANDS) for fc in (0, FINE_TOP)]
    (corner.dir / "dco_table.csv").write_text("\n".join(rows) + "\n")
    for cb in range(BANDS):
        say(f"band {cb:2d}: {f[cb, FINE_TOP] / 1e9:.4f} to {f[cb, 0] / 1e9:.4f} GHz")

    # a larger code is a lower frequency: check that each band and the coarse code run that way
    for cb in range(BANDS):
        if not f[cb, FINE_TOP] < f[cb, 0]:
            raise BenchError(f"band {cb}: fine code does not lower the frequency")
    for cb in range(BANDS - 1):
        if not f[cb + 1, 0] < f[cb, 0]:
            raise BenchError(f"band {cb + 1} is not below band {cb}")

    width = [f[cb, 0] - f[cb, FINE_TOP] for cb in range(BANDS)]
    step = [f[cb, 0] - f[cb + 1, 0] for cb in range(BANDS - 1)]
    overlap = [100 * (f[cb + 1, 0] - f[cb, FINE_TOP]) / min(width[cb], width[cb + 1]) for cb in range(BANDS - 1)]
    span_steps = [min(width[cb], width[cb + 1]) / step[cb] for cb in range(BANDS - 1)]
    # the band that puts 3.2 GHz nearest its mid fine code (mid taken as the mean of the ends)
    mid = [(f[cb, 0] + f[cb, FINE_TOP]) / 2 for cb in range(BANDS)]
    cb32 = min(range(BANDS), key=lambda cb: abs(mid[cb] - 3.2e9))
    vdd = corner.vdd
    current = -got["ic_mid"]
    worst = min(range(BANDS - 1), key=lambda cb: overlap[cb])
    say(f"least overlap between bands {worst} and {worst + 1}; 3.2 GHz nearest mid code in band {cb32}")

    figure("f_low_ghz", min(f.values()) / 1e9)
    figure("f_high_ghz", max(f.values()) / 1e9)
    figure("overlap_pct", min(overlap))
    figure("coarse_step_mhz", sum(step) / len(step) / 1e6)
    figure("coarse_step_max_mhz", max(step) / 1e6)
    figure("fine_step_khz", max(width) / FINE_TOP / 1e3)
    figure("fine_span_steps", min(span_steps))
    figure("cb_3g2", cb32)
    figure("kdco_khz", width[cb32] / FINE_TOP / 1e3)
    figure("f_mid_hz", got["f_mid"])
    figure("power_mw", current * vdd * 1e3)
    figure("tail_ma", current * 1e3)
    figure("bias_mw", -got["ib_mid"] * vdd * 1e3)
