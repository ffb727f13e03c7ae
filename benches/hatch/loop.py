"""loop bench: the whole PLL in ngspice, every analog block on transistors, the logic in d_cosim.

Integer mode, N = 32, started in lock: band, fine code, integrator and delay-line codes are
preloaded through register writes, the tank starts from an initial condition, and the
reference's phase is set so that its edges meet the feedback edges at the TDC's inputs.
Stages, each its own plain deck in $SIGNOFF_DIR:
  1. tune: the DCO and dividers alone (the loop's own netlist without the TDC and the
     reference), fine and coarse code for 3.2 GHz at this corner, and KDCO;
  2. the TDC's delay-line codes for tauS = 75 ps and tauF = 60 ps (the tdc bench's search);
  3. pass 1: the whole loop deck, loop held at its preloaded codes, to find the feedback
     edges and the reference buffer's delay;
  4. run A: the whole loop deck, loop running, a 60 ps reference phase step after cycle 5.
Prints lock_error_ps (largest abs(t_FB - t_REF) at the TDC's inputs over cycles 1 to 5),
power_mw (every transistor block, averaged over run A) and the per-cycle errors as comments.

Run B (a 1000 ppm reference frequency step) and the model's comparison are not built yet. When
they are, both runs compare the change that the loop has made since the step (second review,
SR-6): the model minus the transistor loop, divided by the transistor loop's change at the
last cycle, so that a model with the wrong loop gain can't pass.

`python3 benches/pll.py loop` with HATCH_LOOP_BEHAVIOURAL=dco,div,tdc swaps those blocks for
behavioural models (used while closing the loop, and by the settle bench later); the signoff
bench sets no such variable, so its deck is all transistors.
"""
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .common import (ROOT, BenchError, Corner, crossings, deck, figure, measures, ngspice, read_table, say)

F_REF = 100e6
T_REF = 1 / F_REF
N_DIV = 32
F_DCO = N_DIV * F_REF
LSB = 15e-12
T_MIN, T_MAX = -16, 15
T_RESET = 0.2e-9                      # the bus vectors release the logic's reset here

RTL_ORDER = ["tdc_map_pkg.sv"]       # packages first, then every other module


# ---------------------------------------------------------------- logic in d_cosim

def build_cosim(corner):
    """Verilate hatch_ctrl inside the bench's wrapper into $SIGNOFF_DIR/cosim; return (library, ports)."""
    work = corner.dir / "cosim"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    rtl = sorted((ROOT / "rtl").glob("*.sv"), key=lambda p: (p.name not in RTL_ORDER, p.name))
    if not rtl:
        raise BenchError("no RTL in rtl/")
    args = ["ngspice", "vlnggen", "--", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "hatch_cosim",
            str(ROOT / "benches/cosim/hatch_cosim.v")] + [str(p) for p in rtl]
    done = subprocess.run(args, cwd=work, capture_output=True, text=True, timeout=900)
    (work / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = work / "hatch_cosim.so"
    if done.returncode != 0 or not library.exists():
        raise BenchError(f"Verilator build of hatch_ctrl failed; see {work / 'vlnggen.log'}")
    ports = {}
    for kind in ("inputs", "outputs"):
        text = (work / "hatch_cosim_obj_dir" / f"{kind}.h").read_text()
        ports[kind] = [(name, int(msb), int(lsb)) for name, msb, lsb in
                       re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", text)]
    return library, ports


# Which analog or digital node each port bit of the wrapper is, MSB first as d_cosim passes them.
def port_nodes():
    bus = [f"b_paddr{i}" for i in range(5, -1, -1)] + [f"b_pwdata{i}" for i in range(15, -1, -1)]
    return {
        "ctl_i": ["d_ref", "b_rst_n", "b_pclk", "b_pwrite"] + bus + ["d_fbcnt1", "d_fbcnt0"],
        "qlo_i": [f"d_q{i}" for i in range(25, -1, -1)],
        "qhi_i": [f"d_q{i}" for i in range(51, 25, -1)],
        "ana_o": [f"g_cb{i}" for i in range(4, -1, -1)] + [f"g_fc{i}" for i in range(7, -1, -1)]
                 + [f"g_ds{i}" for i in range(8, -1, -1)] + [f"g_df{i}" for i in range(8, -1, -1)],
        "aux_o": ["g_dth1", "g_dth0", "g_div_sel", "g_cal_zero", "g_bias_en", "g_sat"]
                 + [f"g_e{i}" for i in range(9, -1, -1)],
        "flg_o": ["g_flag_lock", "g_flag_lost", "g_flag_band_fail", "g_flag_frac_on"],
    }


def bus_vectors(path, writes, t0=0.25e-9, period=0.05e-9):
    """d_source file: reset, then one register write a pclk period (a 20 GHz bus clock: the
    logic in d_cosim has no delays, and the preload must land before the bias and tank move).
    Times are written as nanoseconds with the suffix n (d_source misreads 1e-10), and the first
    change comes at 0.2 ns (d_source drops events before about 0.1 ns and then stalls)."""
    names = ["b_rst_n", "b_pclk", "b_pwrite"] + [f"b_paddr{i}" for i in range(5, -1, -1)] + \
            [f"b_pwdata{i}" for i in range(15, -1, -1)]
    def row(t, rst, clk, wr, addr, data):
        bits = [rst, clk, wr] + [(addr >> i) & 1 for i in range(5, -1, -1)] + [(data >> i) & 1 for i in range(15, -1, -1)]
        return f"{t * 1e9:.6f}n " + " ".join(f"{b}s" for b in bits)
    lines = ["* generated by benches/hatch/loop.py: register writes of the preload", row(0, 0, 0, 0, 0, 0),
             row(T_RESET, 1, 0, 0, 0, 0)]
    t = t0
    for _ in range(3):                  # the bus domain's reset synchroniser releases after two edges
        lines.append(row(t + period / 4, 1, 1, 0, 0, 0))
        lines.append(row(t + 3 * period / 4, 1, 0, 0, 0, 0))
        t += period
    for addr, data in writes:
        lines.append(row(t, 1, 0, 1, addr, data & 0xFFFF))
        lines.append(row(t + period / 4, 1, 1, 1, addr, data & 0xFFFF))
        lines.append(row(t + 3 * period / 4, 1, 0, 1, addr, data & 0xFFFF))
        t += period
    lines.append(row(t, 1, 0, 0, 0, 0))
    path.write_text("\n".join(lines) + "\n")
    return names, t


# Register map (the register map document)
CTRL, CB, FC, INTEG, DS, DF, NORM, KFRAC, STATUS, KN, BSTEP, CG, OFFS, CG_RUN = range(14)
LOOP_EN, DITHER_EN, DSM_EN, CAL_ZERO, BIAS_EN, FRAC_EN, NSEL = (1 << b for b in range(7))
CANC_EN, CANC_LMS, BAND_AUTO = (1 << b for b in range(10, 13))


# ---------------------------------------------------------------- the loop's netlist

def bits(prefix, n):
    return " ".join(f"{prefix}{i}" for i in range(n))


def analog_core(behavioural, vdd):
    """DCO, its buffer, dividers and the clock output: the part that the tune decks share with the loop."""
    lines = []
    if "dco" in behavioural:
        lines += [
            "* behavioural DCO: phase in cycles on node phi, frequency falls with the codes as the transistor DCO's",
            f"Bfreq ffreq 0 V = {{ f_top - kcb*(" + " + ".join(f"{1 << i}*v(cb{i})" for i in range(5)) + f")/{vdd}"
            f" - kdco*(" + " + ".join(f"{1 << i}*v(fc{i})" for i in range(8)) + f")/{vdd} }}",
            "Gphi 0 phi value = { v(ffreq)*1e-9 }",
            "Cphi phi 0 1e-9",
            "Rphi phi 0 1e15",
            f"Bp p 0 V = {{ {vdd/2} + 0.5*sin(2*pi*v(phi)) }}",
            f"Bn n 0 V = {{ {vdd/2} - 0.5*sin(2*pi*v(phi)) }}",
        ]
    else:
        lines += [
            "Xbias bias_en vbp vdd 0 bias",
            "Xcoil p n 0 coil_pi",
            f"Xdco p n vbp {bits('cb', 5)} {bits('fc', 8)} vdd 0 dco",
        ]
    lines += ["Xdcobuf p n ckd ckh vdd 0 dco_buf"]
    if "div" in behavioural:
        lines += [
            "* behavioural divide-by-32 from the DCO phase: FB rises at phi = 32k",
            f"Bfb fb 0 V = {{ {vdd/2}*(1 + tanh(200*sin(2*pi*v(phi)/{N_DIV}))) }}",
            "Rfb0 fbcnt0 0 1k", "Rfb1 fbcnt1 0 1k",
        ]
    else:
        lines += [
            "* restart tied low until the logic drives it",
            "Vrestart restart 0 0",
            "Xpre ckd mc restart pre_o vdd 0 prescaler45",
            "Xcnt pre_o div_sel restart fb mc fbcnt0 fbcnt1 vdd 0 counters",
        ]
    lines += [
        "Xdiv2 ckh d2o d2ob vdd 0 clkdiv2",
        "Xclkbuf d2o d2ob clk_adc_p clk_adc_n vdd 0 clkbuf",
        "* the ADC's clock pins",
        "Cadcp clk_adc_p 0 150f", "Cadcn clk_adc_n 0 150f",
    ]
    return lines


def behavioural_tdc(vdd):
    """A behavioural TDC: start and stop edges latched, their time difference integrated (1 mV/ps),
    compared with the 52 thresholds, retimed on the reference's falling edge."""
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    from tdc_map import comparators
    h = vdd / 2
    lines = [
        "* behavioural TDC (development only)",
        "abtdc_in [ref_ck fb] [dt_start dt_stop] a2d",
        "* both latches and the integrator are cleared 2 to 4 ns after the reference falls",
        "abtdc_inv dt_start dt_startb dinv0",
        "abtdc_d2 dt_startb dt_sb2 dly2n",
        "abtdc_d4 dt_startb dt_sb4 dly4n",
        "abtdc_rst [dt_sb2 ~dt_sb4] dt_rst dand0",
        ".model dand0 d_and rise_delay=1e-12 fall_delay=1e-12",
        ".model dly4n d_buffer rise_delay=4e-9 fall_delay=4e-9",
        "aff_s one dt_start dt_nul dt_rst fs_q fs_qb dff1",
        "aff_p one dt_stop dt_nul dt_rst fp_q fp_qb dff1",
        "abtdc_o [fs_q fp_q dt_rst] [s_st s_sp s_rst] d2a",
        "Gint 0 xint cur = { (v(s_st) - v(s_sp))/%g * 1e-3 }" % vdd,
        "Cint xint 0 1p",
        "Rint xint 0 1e9",
        "Sint xint 0 s_rst 0 swrst",
        ".model swrst sw vt=%g vh=0.1 ron=10 roff=1e12" % h,
        ".model dinv0 d_inverter rise_delay=1e-12 fall_delay=1e-12",
        ".model dly2n d_buffer rise_delay=2e-9 fall_delay=2e-9",
        ".model dff1 d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12",
        "aone [vone] [one] a2d",
        f"Vone vone 0 {vdd}",
        "adt_nul [vzero] [dt_nul] a2d",
        "Vzero vzero 0 0",
    ]
    for i, (m, n) in enumerate(comparators()):
        t = 5 * m - 4 * n
        # x = t_stop - t_start - dth*LSB/4 against the threshold; xint holds t_stop - t_start at 1 V/ns
        lines.append(f"Bq{i} tq{i} 0 V = {{ ((v(xint) - (v(dth0)+2*v(dth1))/{vdd}*{LSB/4*1e9}) < {t*LSB*1e9}) ? {vdd} : 0 }}")
    lines.append("abq [" + " ".join(f"tq{i}" for i in range(52)) + "] [" + " ".join(f"dq_raw{i}" for i in range(52)) + "] a2d")
    lines.append("abrefb [ref_ck] [d_refn_raw] a2d")
    lines.append("abrefi d_refn_raw d_refn dinv0")
    for i in range(52):
        lines.append(f"aret{i} dq_raw{i} d_refn dt_nul dt_nul d_q{i} d_qb{i} dff1")
    return lines


def loop_deck(corner, behavioural, library, ports, codes, ref_delay, t_stop, run, vectors, step=None, with_tdc=True,
              i_l=None):
    """The whole loop's deck body."""
    vdd = corner.vdd
    h = vdd / 2
    nodes = port_nodes()
    ins = [n for name, _, _ in ports["inputs"] for n in nodes[name]]
    outs = [n for name, _, _ in ports["outputs"] for n in nodes[name]]
    lines = [
        f"* whole loop, run {run}",
        "Vdd vdd 0 {vdd}",
        "* the 100 MHz reference: 0.8 Vpp sine from 50 ohm through a 1 nH bond wire and a 1.5 pF pad",
        ref_source_lines(ref_delay, step, i_l),
        "Xrefbuf refpad ref_ck vdd 0 refbuf",
    ]
    lines += analog_core(behavioural, vdd)
    if "tdc" in behavioural:
        lines += behavioural_tdc(vdd)
    elif not with_tdc:
        lines += stop_load()
        lines += [f"Vq{i} q{i} 0 0" for i in range(52)]
        lines += ["abq [" + " ".join(f"q{i}" for i in range(52)) + "] [" + " ".join(f"d_q{i}" for i in range(52)) + "] a2d"]
    else:
        lines += [f"Xtdc ref_ck fb cal_zero dth0 dth1 {bits('ds', 9)} {bits('df', 9)} {bits('q', 52)} vdd 0 tdc",
                  "abq [" + " ".join(f"q{i}" for i in range(52)) + "] [" + " ".join(f"d_q{i}" for i in range(52)) + "] a2d"]
    lines += [
        "* the logic: hatch_ctrl in d_cosim, its bus driven by the preload's register writes",
        f".model a2d adc_bridge in_low={h - 0.05:.3f} in_high={h + 0.05:.3f} rise_delay=1e-12 fall_delay=1e-12",
        f".model d2a dac_bridge out_low=0 out_high={vdd} out_undef={h} t_rise=50e-12 t_fall=50e-12",
        f".model hctl d_cosim simulation=\"{library}\" delay=10e-12",
        f".model busrc d_source input_file=\"{vectors}\"",
        "abus [" + " ".join(bus_names()) + "] busrc",
        "abref [ref_ck fbcnt0 fbcnt1] [d_ref d_fbcnt0 d_fbcnt1] a2d",
        f"actl [{' '.join(ins)}] [{' '.join(outs)}] hctl",
        "about [" + " ".join(o for o in outs if not o.startswith("g_e") and o != "g_sat") + "] ["
        + " ".join(o[2:] for o in outs if not o.startswith("g_e") and o != "g_sat") + "] d2a",
        "abobs [" + " ".join(o for o in outs if o.startswith("g_e") or o == "g_sat") + "] ["
        + " ".join("obs_" + o[2:] for o in outs if o.startswith("g_e") or o == "g_sat") + "] d2a",
    ]
    lines += [f"Rld_{n} {n} 0 1e9" for n in ["bias_en", "div_sel", "cal_zero", "dth0", "dth1"]
              + [f"cb{i}" for i in range(5)] + [f"fc{i}" for i in range(8)]
              + [f"obs_e{i}" for i in range(10)] + ["obs_sat"]]
    return "\n".join(lines)


def stop_load():
    """Pass 1 leaves the TDC out; FB then drives what the TDC's stop input is: its two input
    inverters with their (held-off) dither loads, as tools/gen_tdc.py draws them."""
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    import gen_tdc
    lines = ["* the TDC's stop input as FB's load (pass 1 only)"]
    for tag in ("b", "d"):
        for line in gen_tdc.edge_buffer(tag, "fb", "0", "0"):
            lines.append(line.replace(" vss ", " 0 ").replace(" vss", " 0"))
    return lines


def bus_names():
    return ["b_rst_n", "b_pclk", "b_pwrite"] + [f"b_paddr{i}" for i in range(5, -1, -1)] + \
           [f"b_pwdata{i}" for i in range(15, -1, -1)]


def ref_source_lines(delay, step=None, i_l=None):
    """Sine source with its 50 ohm, 1 nH and pad; delay shifts its phase; step = (time, seconds) delays it further."""
    phase = f"{F_REF}*(time-{delay})"
    if step:
        t_step, dt = step
        phase += f" - {F_REF}*{dt}*u(time-{t_step})"
    return "\n".join([
        f"Bref refsrc 0 V = {{ 0.4*sin(2*pi*({phase})) }}",
        "Rref refsrc refl 50",
        "Lref refl refpad 1n" + (f" ic={i_l:.6g}" if i_l is not None else ""),
        "Cpad refpad 0 1.5p",
    ])


# ---------------------------------------------------------------- stages

def tune_deck(corner, behavioural, cb, fc, t_stop=16e-9, name="tune"):
    vdd = corner.vdd
    lines = ["* DCO and dividers at fixed codes, with the loop's own loads", "Vdd vdd 0 {vdd}",
             f"Vbias_en bias_en 0 {vdd}", "Vdiv_sel div_sel 0 {vdd}"]
    lines += [f"Vcb{i} cb{i} 0 {vdd if (cb >> i) & 1 else 0}" for i in range(5)]
    lines += [f"Vfc{i} fc{i} 0 {vdd if (fc >> i) & 1 else 0}" for i in range(8)]
    lines += analog_core(behavioural, vdd)
    lines += behavioural_params(behavioural)
    lines += tank_start(behavioural)
    lines += [
        f".tran {1 / F_DCO / 60:.4g} {t_stop:.4g} 0 {1 / F_DCO / 60:.4g}",
        ".control", "run",
        "wrdata tune_tank.txt v(p)-v(n)", "wrdata tune_fb.txt v(fb)",
        ".endc",
    ]
    path = deck(corner, name, "\n".join(lines), includes=[] if "tdc" in behavioural else [])
    text = ngspice(path)
    t, v = read_table(corner.dir / "tune_tank.txt")[:2]
    edges = [x for x in crossings(t, v, 0.0) if x > 6e-9]
    if len(edges) < 20:
        raise BenchError(f"the DCO did not oscillate at cb={cb} fc={fc} ({len(edges)} edges); see {path}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def behavioural_params(behavioural):
    if "dco" not in behavioural:
        return []
    # a behavioural DCO shaped like the plan's: top at fc = cb = 0, 14 MHz bands, 120 kHz fine steps
    return [".param f_top=3.40e9 kcb=14e6 kdco=120e3"]


def tank_start(behavioural, bias=None):
    if "dco" in behavioural:
        return [".ic v(phi)=0"]
    # 30 mV apart: a larger kick leaves a large current in the coil, which shorts p and n at DC.
    # The supply's own initial condition: with uic an unset node starts at 0, and a supply that
    # steps to vdd at t = 0 kicks every node set here through its capacitance to vdd (vbp by 1.4 V)
    lines = [".ic v(vdd)={vdd} v(p)={0.42*vdd+0.015} v(n)={0.42*vdd-0.015}"]
    if bias:
        lines.append(".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in bias.items()))
    return lines


_PSS = {}


def ref_start(corner, ref_delay):
    """The reference pad and the buffer's input at t = 0 on their periodic steady state: the buffer's
    bias point under the 0.8 Vpp sine settles through its 300 kohm and 1.8 pF (~0.2 us, 7 ps of
    period error after 60 ns from the DC operating point), so the source and buffer run alone for
    2 us from their operating point and their state at a whole number of periods starts the deck."""
    t_end = 200 * T_REF
    body = "\n".join([
        "* reference source and buffer alone, to their periodic steady state", "Vdd vdd 0 {vdd}",
        ref_source_lines(ref_delay), "Xrefbuf refpad ref_ck vdd 0 refbuf",
        f".tran {T_REF / 400:.4g} {t_end:.4g} 0 {T_REF / 400:.4g}",
        ".control", "run",
        *[f"meas tran {name} find v({node}) at={t_end:.6g}" for name, node in
          (("v_pad", "refpad"), ("v_g", "xrefbuf.g"), ("v_x", "xrefbuf.x"), ("i_l", "lref#branch"))],
        ".endc"])
    key = round(ref_delay * 1e15)
    if key not in _PSS:
        path = deck(corner, f"ref_pss_{key}", body)
        _PSS[key] = measures(ngspice(path), ["v_pad", "v_g", "v_x", "i_l"], path)
    got = _PSS[key]
    return [f".ic v(refpad)={got['v_pad']:.6f} v(xrefbuf.g)={got['v_g']:.6f} v(xrefbuf.x)={got['v_x']:.6f}",
            f"* the bond wire's current at t = 0 (ic of Lref): {got['i_l']:.6g} A"], got['i_l']


def start_state(corner):
    """Operating point of the bias, enabled, to start the loop deck with it running. The logic's
    outputs are 0 at the start (d_cosim sends nothing before an input changes) and the deck
    starts with uic, so without it the tail would start from its off state (~0.15 us)."""
    body = "\n".join(["* bias alone, enabled", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xbias en vbp vdd 0 bias",
                       ".op", ".control", "run", "print v(vbp) v(xbias.gn) v(xbias.vg) v(xbias.ed) v(xbias.rsb) v(xbias.vr)", ".endc"])
    path = deck(corner, "start_op", body)
    text = ngspice(path)
    names = ["vbp", "xbias.gn", "xbias.vg", "xbias.ed", "xbias.rsb", "xbias.vr"]
    found = dict(re.findall(r"(?m)^v\(([\w.]+)\)\s*=\s*(\S+)", text))
    if not set(names) <= set(found):
        raise BenchError(f"the bias operating point was not printed; see {path.with_suffix('.log')}")
    return {name: float(found[name]) for name in names}


def tune(corner, behavioural):
    """Coarse code by bisection with the fine code mid-scale, then the fine code by interpolation."""
    lo, hi = 0, 31
    f_mid = {}
    while hi - lo > 1:
        cb = (lo + hi) // 2
        f_mid[cb] = tune_deck(corner, behavioural, cb, 128, name=f"tune_cb{cb}")
        say(f"tune: cb = {cb}, fc = 128: {f_mid[cb] / 1e9:.5f} GHz")
        if f_mid[cb] > F_DCO:
            lo = cb
        else:
            hi = cb
    cb = min((lo, hi), key=lambda c: abs(f_mid.get(c, tune_deck(corner, behavioural, c, 128, name=f"tune_cb{c}")) - F_DCO))
    f_lo = tune_deck(corner, behavioural, cb, 64, name="tune_fc64")
    f_hi = tune_deck(corner, behavioural, cb, 192, name="tune_fc192")
    kdco = (f_lo - f_hi) / 128
    if kdco <= 0:
        raise BenchError(f"the fine bank does not lower the frequency (KDCO = {kdco:.3g} Hz a code)")
    fc = round(64 + (f_lo - F_DCO) / kdco)
    if not 0 <= fc <= 255:
        raise BenchError(f"3.2 GHz lies outside band {cb}'s fine range (fc would be {fc})")
    f = tune_deck(corner, behavioural, cb, fc, name="tune_final")
    say(f"tune: cb = {cb}, fc = {fc}: {f / 1e9:.6f} GHz ({(f / F_DCO - 1) * 1e6:+.1f} ppm), KDCO = {kdco / 1e3:.1f} kHz a code")
    return cb, fc, kdco, f


def ref_edges(corner, ref_delay, t_stop, name, bias=None):
    """REF_CK rising edges of the reference source and buffer alone, started as the loop deck is,
    with the TDC's start input as their load."""
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    import gen_tdc
    load = [line.replace(" vss ", " 0 ").replace(" vss", " 0") for tag in ("s", "c")
            for line in gen_tdc.edge_buffer(tag, "ref_ck", "0", "0")]
    load += [gen_tdc.fet("MR1N", "r1", "ref_ck", "0", "n", 0.42).replace(" vss ", " 0 "),
             gen_tdc.fet("MR1P", "r1", "ref_ck", "vdd", "p", 0.84)]
    ics, i_l = ref_start(corner, ref_delay) if bias else ([], None)
    body = "\n".join([
        "* reference source and buffer alone", "Vdd vdd 0 {vdd}", ref_source_lines(ref_delay, i_l=i_l),
        "Xrefbuf refpad ref_ck vdd 0 refbuf",
        "* the TDC's start input: its two input inverters (dither held off) and the retiming clock's",
        *load, *ics, *([".ic v(vdd)={vdd}"] if bias else []),
        f".tran {T_REF / 2000:.4g} {t_stop:.4g} 0 {T_REF / 2000:.4g}" + (" uic" if bias else ""),
        ".control", "run", f"wrdata {name}.txt v(ref_ck)", ".endc"])
    path = deck(corner, name, body)
    ngspice(path)
    t, v = read_table(corner.dir / f"{name}.txt")[:2]
    return crossings(t, v, corner.vdd / 2)


def loop_run(corner, behavioural, library, ports, codes, ref_delay, t_stop, run, loop_on, step=None, bias=None,
             with_tdc=True):
    cb, fc, kdco, ds, df = codes
    norm = LSB * F_DCO * F_REF / kdco            # fine codes per LSB of phase error
    ctrl = BIAS_EN | NSEL | DITHER_EN | DSM_EN | (LOOP_EN if loop_on else 0)
    # CTRL first: the bias enable reaches the bias within 0.3 ns; the loop's own start waits for
    # four REF_CK edges, long after the other registers are written
    writes = [(CTRL, ctrl), (CB, cb), (FC, fc << 8), (INTEG, 0), (DS, ds), (DF, df), (NORM, round(norm * 256))]
    vectors = corner.dir / f"bus_{run}.txt"
    _, t_written = bus_vectors(vectors, writes)
    ics, i_l = ref_start(corner, ref_delay) if bias else ([], None)
    body = loop_deck(corner, behavioural, library, ports, codes, ref_delay, t_stop, run, vectors, step, with_tdc, i_l)
    body += "\n" + "\n".join(behavioural_params(behavioural) + tank_start(behavioural, bias) + ics)
    step_max = 1 / F_DCO / 50
    # uic: the deck starts from its initial conditions (tank, bias) and every other node at 0, as
    # a powered-up chip whose latches hold any state; an operating point of the TDC's 128
    # latches took minutes of gmin stepping. KLU: a third faster than Sparse on this deck.
    body += "\n" + "\n".join([
        ".options klu",
        f".tran {step_max:.4g} {t_stop:.4g} 0 {step_max:.4g} uic",
        ".control", "run", "rusage totiter traniter tranpoints trantime",
        f"wrdata {run}_edges.txt v(ref_ck) v(fb)",
        f"wrdata {run}_obs.txt " + " ".join(f"v(obs_e{i})" for i in range(10)) + " v(fc0) v(fc1) v(fc2) v(fc3) v(fc4) v(fc5) v(fc6) v(fc7)",
        f"meas tran idd avg i(vdd) from=2n to={t_stop:.4g}",
        ".endc",
    ])
    path = deck(corner, run, body, includes=["tdc"] if with_tdc and "tdc" not in behavioural else [])
    began = time.time()
    text = ngspice(path, minutes=55)
    idd = measures(text, ["idd"], path)["idd"]
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", text)
    say(f"{run}: {t_stop * 1e9:.1f} ns, {points[1] if points else 'an unreported number of'} time points "
        f"(at most {step_max * 1e12:.2f} ps apart), {time.time() - began:.0f} s on one core")
    cols = read_table(corner.dir / f"{run}_edges.txt")
    t, v_ref, v_fb = cols[0], cols[1], cols[3]
    ref_edges = crossings(t, v_ref, corner.vdd / 2)
    fb_edges = crossings(t, v_fb, corner.vdd / 2)
    return ref_edges, fb_edges, -idd * corner.vdd, t_written


def pair(ref_edges, fb_edges):
    """For each reference edge, t_FB - t_REF with the nearest feedback edge."""
    out = []
    for r in ref_edges:
        if fb_edges:
            f = min(fb_edges, key=lambda x: abs(x - r))
            out.append((r, f - r))
    return out


def main():
    corner = Corner()
    say(corner.describe())
    behavioural = {part for part in os.environ.get("HATCH_LOOP_BEHAVIOURAL", "").split(",") if part}
    if behavioural - {"dco", "div", "tdc"}:
        raise BenchError(f"HATCH_LOOP_BEHAVIOURAL may name dco, div, tdc only, not {behavioural}")
    say("blocks on transistors: " + ("all" if not behavioural else f"all but {', '.join(sorted(behavioural))} (behavioural)"))

    cb, fc, kdco, f_tuned = tune(corner, behavioural)
    if "tdc" in behavioural:
        ds, df = 0, 0
    else:
        from .tdc import line_codes
        ds, df, tau_s, tau_f = line_codes(corner)[:4]
        say(f"delay lines: ds = {ds}, df = {df}: tauS = {tau_s:.2f} ps, tauF = {tau_f:.2f} ps")
    codes = (cb, fc, kdco, ds, df)
    bias = None if "dco" in behavioural else start_state(corner)
    library, ports = build_cosim(corner)

    # the reference buffer's delay: REF_CK edges with the source's zero crossings at k T_REF
    edges0 = ref_edges(corner, 0.0, 60e-9, "refbuf_delay", bias)
    if len(edges0) < 3:
        raise BenchError(f"the reference buffer gave {len(edges0)} edges in 60 ns")
    d_buf = edges0[-1] % T_REF
    period = (edges0[-1] - edges0[-3]) / 2
    if abs(period - T_REF) > 5e-12:
        raise BenchError(f"the reference buffer's edges are {period * 1e9:.4f} ns apart after 60 ns, not 10")
    say(f"reference buffer: REF_CK rises {d_buf * 1e12:.1f} ps after the source's zero crossing")

    # pass 1: loop held at the preloaded codes, to find where the feedback edges fall once the
    # tank and the bias have settled from their start (about 30 ns): the reference is then set
    # to meet the last feedback edge, close to cycle 0
    t1 = 42e-9
    _, fb1, _, t_written = loop_run(corner, behavioural, library, ports, codes, 0.0, t1, "pass1", loop_on=False,
                                   bias=bias, with_tdc=False)
    if len(fb1) < 3 or fb1[-1] < 30e-9:
        raise BenchError(f"pass 1 saw {len(fb1)} feedback edges by {t1 * 1e9:.0f} ns")
    period = fb1[-1] - fb1[-2]
    say(f"pass 1: feedback edges at {', '.join(f'{f * 1e9:.3f}' for f in fb1)} ns")
    if abs(period - T_REF) > 0.01 * T_REF:
        raise BenchError(f"pass 1: the last feedback period is {period * 1e9:.4f} ns, not 10 ns")
    t_fb = fb1[-1]
    ref_delay = (t_fb - d_buf) % T_REF
    say(f"pass 1: last feedback period {period * 1e9:.4f} ns; source delay {ref_delay * 1e12:.1f} ps")

    # run A: loop on. The logic's reset synchroniser takes two REF_CK edges and loop_en's
    # synchroniser two more: cycle 0 is the fourth REF_CK edge, the first at which the loop runs.
    # edges before the logic's reset releases (0.2 ns) are not counted by it
    planned = [t for t in ref_edges(corner, ref_delay, 80e-9, "refbuf_run_a", bias) if t > T_RESET]
    if len(planned) < 4:
        raise BenchError(f"the reference buffer gave {len(planned)} edges in 80 ns")
    t0 = planned[3]
    step_at = t0 + 5 * T_REF + T_REF / 4          # after cycle 5's edge, at the sine's crest
    t_stop = t0 + 10 * T_REF + 1.5e-9
    ref2, fb2, power, _ = loop_run(corner, behavioural, library, ports, codes, ref_delay, t_stop, "run_a", True,
                                   step=(step_at, 60e-12), bias=bias)
    edges = [r for r in ref2 if r > T_RESET]
    if len(edges) < 14 or abs(edges[3] - t0) > 20e-12:
        raise BenchError(f"run A's fourth REF_CK edge is not where the reference buffer alone put it "
                         f"({t0 * 1e9:.3f} ns); it saw {len(edges)} edges")
    errors = pair(edges[3:14], fb2)
    for k, (t, e) in enumerate(errors):
        say(f"cycle {k:2d} at {t * 1e9:8.3f} ns: t_FB - t_REF = {e * 1e12:+8.2f} ps")
    lock_error = max(abs(e) for _, e in errors[1:6])
    figure("lock_error_ps", lock_error * 1e12)
    figure("step_response_ps", errors[10][1] * 1e12)
    figure("power_mw", power * 1e3)
