"""loop and loop_b benches: the whole PLL in ngspice, every analog block on transistors, the logic in d_cosim.

Integer mode, N = 32, started in lock at its trimmed lock point: band, fine code, integrator,
delay-line codes and the TDC's offset OFFS are preloaded through register writes, the tank starts
from an initial condition, and the reference's phase is set so that t_FB - t_REF at the TDC's
inputs is the lock point at cycle 0. Every
deck that runs the DCO (tune decks, pass 1, the runs) takes the same maximum step,
1/(3.2 GHz)/50, and the same options (DR-23). Stages, each its own plain deck in $SIGNOFF_DIR:
  1. tune: the DCO and dividers alone (the loop's own netlist without the TDC and the
     reference), coarse code for 3.2 GHz at mid fine code by secant steps, the fine code
     and KDCO;
  2. the TDC's delay-line codes for tauS = 75 ps and tauF = 60 ps (the tdc bench's search);
  2a. the offset trim (offset_trim): the whole TDC at those codes, REF_CK's and FB's real edges,
     a real and a cal_zero conversion at each dither step (deck trim_zero); OFFS as the logic's
     trim averages the cal_zero conversions (rtl/tdc_cal.sv), and the lock point x_lock, where
     the real conversions' mean 4 e_q - OFFS is zero;
  3. pass 1: the whole loop deck without the TDC (its input loads instead), loop held at its
     preloaded codes: the DCO's own frequency as the loop deck starts it, the fine code set
     again from it (and pass 1 again), then the feedback edges and the reference's phase (REF_CK
     x_lock before FB);
  4. the run: the whole loop deck, loop running from cycle 0 (the fifth REF_CK edge after the
     logic's reset: loop_en written 2.5 ns after the third, two edges for its synchroniser; the
     model's --start-rise 4), to just past
     cycle 10's feedback edge. Bench loop (run A): a 60 ps reference phase step after cycle 5.
     Bench loop_b (run B): a 1000 ppm reference frequency step after cycle 2.
Both runs print lock_point_run_ps, where their own conversions 0 to 7 (run A) or 0 to 8 (run B)
read the loop's mean e_c as zero (loop_measure.run_lock_point), a check of the trim's lock point
that no row judges.
Each cycle the bench prints t_FB - t_REF at the TDC's inputs, the logic's registered error and
fine code beside the code that the RTL intends from those errors (rtl/pi_filter.sv, three cycles
of latency, the first update at cycle 2), and the DCO's mean frequency over the cycle (loop_measure.py holds the measures).
Run A prints lock_error_ps (largest abs(t_FB - t_REF) over cycles 1 to 5), spe_loop_ps (the size
of their mean, the transistor loop's static phase error from its trimmed lock point; its sign in
the log; row spe_loop, the design review, DR-45), miscounts
(feedback cycles 0 to 10 not 32 DCO periods long, on the DCO's own edges), correction_pct
(share of the step removed by cycle 10 against the error at cycle 5; negative for the wrong
sign) and power_mw (every transistor block, averaged over the run).

The model (model/, benches/hatch/compare.py) runs on a fit file written from this bench's own
measurements at the corner (fit_run_a.fit, fit_run_b.fit). Neither takes anything from the cycles
it is compared on, nor from after its step: the DCO's frequency at the preloaded codes from the
run's cycles 0 to 4 (run A) or 0 to 2 (run B) (the DCO edges that end the counts at FB edges 0 to 5
or 0 to 3, 32 DCO periods a cycle, with the fine codes in force), the divider's delay from the same
edges and cycle 0's phase from its DCO edge (model_fb_offset), the fine bank's slope over the lock
code +- 32 (fit_kdco: two tune decks; the tune's KDCO stays NORM's), the 52 thresholds from the
whole TDC at the loop's codes (tdc_thresholds), the dither's four delays from the trim deck's real
conversions (dither_delays), and the thresholds' common offset with the comparators' memory
(threshold_offset) fitted to the run's conversions 0 to 4 (run A) or 0 to 2 (run B) and the trim
deck's four real conversions; run A's also the step that REF_CK takes (the source and buffer
alone, deck refbuf_step).
Both compare on the same stimulus: the change
since the first cycle after the step (run A: 6, run B: 3) as the mean of cycles 8 to 10, model
minus transistors over the transistors' change (second review SR-6; design review DR-28):
phase_step_err_pct (t_FB - t_REF) and freq_step_err_pct (the DCO frequency), printed as the
error's size for the rows' maximum, with its sign in a comment. The model is built inside
$SIGNOFF_DIR.

`python3 benches/pll.py loop` with HATCH_LOOP_BEHAVIOURAL=dco,div,tdc swaps those blocks for
behavioural models (used while closing the loop, and by the settle bench later); the signoff
benches set no such variable, so their decks are all transistors.
"""
import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import loop_measure as m
from .common import (ROOT, BenchError, Corner, crossings, deck, figure, measures, ngspice, read_table, say)

F_REF = 100e6
T_REF = 1 / F_REF
N_DIV = 32
F_DCO = N_DIV * F_REF
LSB = 15e-12
T_MIN, T_MAX = -16, 15
STEP_MAX = 1 / F_DCO / 50           # every deck that runs the DCO: trap moves its frequency with the step
# every deck that runs the DCO, the same: KLU. No bypass: it moved the DCO 2 % from its start (failures)
OPTIONS = ".options klu"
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
                 + [f"g_e{i}" for i in range(9, -1, -1)] + ["g_restart"],
        "flg_o": ["g_flag_lock", "g_flag_lost", "g_flag_band_fail", "g_flag_frac_on", "g_flag_cal_fail", "g_flag_ready"],
    }


def bus_vectors(path, writes, t0=0.25e-9, period=0.05e-9, timed=()):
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
    # timed writes (loop_en after the third REF_CK edge): the pclk edge at the time given
    for at, addr, data in timed:
        t = max(at - period / 4, t + period)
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
              i_l=None, fstep=None):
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
        ref_source_lines(ref_delay, step, i_l, fstep),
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
    """Pass 1 leaves the TDC out; FB then drives what the TDC's stop input is (tdc.input_load)."""
    from hatch import tdc
    return ["* the TDC's stop input as FB's load (pass 1 only)"] + tdc.input_load("stop", "fb")


def bus_names():
    return ["b_rst_n", "b_pclk", "b_pwrite"] + [f"b_paddr{i}" for i in range(5, -1, -1)] + \
           [f"b_pwdata{i}" for i in range(15, -1, -1)]


def ref_source_lines(delay, step=None, i_l=None, fstep=None):
    """Sine source with its 50 ohm, 1 nH and pad; delay shifts its phase; step = (time, seconds)
    delays it further from that time; fstep = (time, ppm) raises its frequency from that time."""
    phase = f"{F_REF}*(time-{delay})"
    if step:
        t_step, dt = step
        phase += f" - {F_REF}*{dt}*u(time-{t_step})"
    if fstep:
        t_step, ppm = fstep
        phase += f" + {F_REF * ppm * 1e-6}*(time-{t_step})*u(time-{t_step})"
    return "\n".join([
        f"Bref refsrc 0 V = {{ 0.4*sin(2*pi*({phase})) }}",
        "Rref refsrc refl 50",
        "Lref refl refpad 1n" + (f" ic={i_l:.6g}" if i_l is not None else ""),
        "Cpad refpad 0 1.5p",
    ])


# ---------------------------------------------------------------- stages

TUNE_FROM = 6e-9                      # a tune deck's frequency: its DCO edges from here to its end
TUNE_DRIFT_PPM = 200                  # between a deck's halves (CI run at 45276bf: +35 to +54 at tt and ff, 396 to 5,123 either way at ss)
RESTART_RELEASE = 0.1e-9              # the tune decks' dividers leave restart here


def tune_deck(corner, behavioural, cb, fc, t_stop=16e-9, name="tune"):
    """The DCO's frequency at (cb, fc) with the loop's own netlist around it, from its operating
    point. The dividers are held in restart through the operating point and released at 0.1 ns:
    with the clock standing, a TSPC flop's dynamic nodes have nothing driving them, and at ss the
    free-running prescaler's ring with its three retimer flops had no operating point (gmin and
    source stepping failed; ngspice's fallback left the tank's .ic and started the DCO elsewhere).
    In restart the prescaler's ring is pulled to 000 and the counters loaded, as the logic's
    restart holds them. A deck whose operating point was not found, or whose DCO drifts more than
    TUNE_DRIFT_PPM between its halves, stops the bench."""
    vdd = corner.vdd
    rel = RESTART_RELEASE
    lines = ["* DCO and dividers at fixed codes, with the loop's own loads", "Vdd vdd 0 {vdd}",
             f"Vbias_en bias_en 0 {vdd}", "Vdiv_sel div_sel 0 {vdd}",
             "* dividers in restart through the operating point (their flops have no static state on a standing clock)",
             f"Vrestart restart 0 PWL(0 {vdd} {rel * 1e9:.4g}n {vdd} {(rel + 50e-12) * 1e9:.4g}n 0)"]
    lines += [f"Vcb{i} cb{i} 0 {vdd if (cb >> i) & 1 else 0}" for i in range(5)]
    lines += [f"Vfc{i} fc{i} 0 {vdd if (fc >> i) & 1 else 0}" for i in range(8)]
    lines += analog_core(behavioural, vdd)
    lines += behavioural_params(behavioural)
    lines += tank_start(behavioural)
    lines += [
        OPTIONS,
        f".tran {STEP_MAX:.4g} {t_stop:.4g} 0 {STEP_MAX:.4g}",
        ".control", "run",
        f"wrdata {name}_tank.txt v(p)-v(n)",
        ".endc",
    ]
    path = deck(corner, name, "\n".join(lines), includes=[] if "tdc" in behavioural else [])
    text = ngspice(path)
    failed = OP_FAILED.search(text)
    if failed:
        raise BenchError(f"{name}: no operating point at cb = {cb}, fc = {fc} (ngspice: {failed[0]!r}); "
                         f"see {path.with_suffix('.log')}")
    t, v = read_table(corner.dir / f"{name}_tank.txt")[:2]
    edges = [x for x in crossings(t, v, 0.0) if x > TUNE_FROM]
    if len(edges) < 20:
        raise BenchError(f"the DCO did not oscillate at cb={cb} fc={fc} ({len(edges)} edges); see {path}")
    try:
        return m.deck_frequency(edges, TUNE_FROM, TUNE_DRIFT_PPM)[0]
    except BenchError as e:
        raise BenchError(f"tune stopped, {name} at cb = {cb}, fc = {fc}: {e}; see {path}") from None


# ngspice gave up on the operating point and fell back to its transient start
OP_FAILED = re.compile(r"source stepping failed|Transient op started", re.I)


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


def bank_start(behavioural, cb, vdd):
    """The coarse bank's plates of the bits at 0 start at vdd, where their 19 kohm resistors
    hold them: from 0 V (uic) they charge with up to 16 x 38 fF (bit 4, ~12 ns) and the DCO
    ran 2,200 ppm low at 5 ns and drifted for over 60 ns (a tune deck started as this deck, tt);
    with these it ran at +205 to +236 ppm of 3.2 GHz from 5 to 60 ns (no loop run with it yet)."""
    if "dco" in behavioural:
        return []
    nodes = [f"v(xdco.{side}{k})={vdd}" for k in range(5) if not (cb >> k) & 1 for side in ("cx", "cy")]
    return [".ic " + " ".join(nodes)] if nodes else []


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


BAND_STEP = 15.5e6                    # a coarse band's frequency step at tt (dco bench), for the first guess
KDCO_PLAN = 120e3                     # the plan's fine step (the dco block: at most 130 kHz a code)
SLOPE_FACTOR = 2.0                    # a tune slope within a factor of 2 of what it should match


def tune(corner, behavioural):
    """Coarse code for 3.2 GHz at mid fine code by secant steps from band 16 (three or four decks),
    then the fine code from the slope between fc = 128 and fc = 64 or 192, and a last deck at the
    tuned codes; KDCO is the slope over the fine codes between that deck and the nearer end.
    The tune checks itself and stops rather than tune to a wrong band: every deck's DCO within
    TUNE_DRIFT_PPM between its halves (tune_deck), every band step within a factor of 2 of the one
    measured before it (the first of BAND_STEP), and both KDCOs within a factor of 2 of the plan's."""
    f_mid = {}

    def at(cb):
        if cb not in f_mid:
            f_mid[cb] = tune_deck(corner, behavioural, cb, 128, name=f"tune_cb{cb}")
            say(f"tune: cb = {cb}, fc = 128: {f_mid[cb] / 1e9:.5f} GHz")
        return f_mid[cb]

    def band_step(a, b, before):
        """Hz a band from band a to band b at fc = 128, checked against the step before it."""
        step = (at(b) - at(a)) / (b - a)
        if step >= 0:
            raise BenchError(f"the coarse bank does not lower the frequency (bands {a} and {b})")
        m.within_factor(f"tune stopped: the band step from band {a} to {b} ({at(a) / 1e9:.5f} to {at(b) / 1e9:.5f} GHz) "
                        f"against the one before it", step, before, SLOPE_FACTOR)
        return step

    cb, slope = 16, -BAND_STEP
    for _ in range(6):
        nxt = min(31, max(0, cb + round((at(cb) - F_DCO) / -slope)))
        if nxt == cb:
            break
        slope = band_step(cb, nxt, slope)
        cb = nxt
    # the band that puts 3.2 GHz nearest mid fine code: its neighbour on the far side, if nearer
    side = cb + (1 if at(cb) > F_DCO else -1)
    if abs(at(cb) - F_DCO) > -slope / 2 and 0 <= side <= 31:
        band_step(cb, side, slope)
        if abs(at(side) - F_DCO) < abs(at(cb) - F_DCO):
            cb = side
    fc_end = 64 if at(cb) < F_DCO else 192
    f_end = tune_deck(corner, behavioural, cb, fc_end, name=f"tune_fc{fc_end}")
    kdco = (f_end - at(cb)) / (128 - fc_end)
    if kdco <= 0:
        raise BenchError(f"the fine bank does not lower the frequency (KDCO = {kdco:.3g} Hz a code)")
    m.within_factor(f"tune stopped: KDCO from fc = 128 to {fc_end} in band {cb} ({at(cb) / 1e9:.5f} to "
                    f"{f_end / 1e9:.5f} GHz) against the plan's fine step", kdco, KDCO_PLAN, SLOPE_FACTOR)
    fc = round(128 + (at(cb) - F_DCO) / kdco)
    if not 0 <= fc <= 255:
        raise BenchError(f"3.2 GHz lies outside band {cb}'s fine range (fc would be {fc})")
    f = tune_deck(corner, behavioural, cb, fc, name="tune_final")
    if fc != fc_end:
        first = kdco
        kdco = (f_end - f) / (fc - fc_end)
        m.within_factor(f"tune stopped: KDCO from fc = {fc} to {fc_end} in band {cb} ({f / 1e9:.6f} to "
                        f"{f_end / 1e9:.6f} GHz) against the one from fc = 128", kdco, first, SLOPE_FACTOR)
    say(f"tune: cb = {cb}, fc = {fc}: {f / 1e9:.6f} GHz ({(f / F_DCO - 1) * 1e6:+.1f} ppm), "
        f"KDCO = {kdco / 1e3:.1f} kHz a code (fc {fc} to {fc_end}); {len(f_mid) + 2} tune decks")
    tune.band_step = -slope
    return cb, fc, kdco, f


def ref_edges(corner, ref_delay, t_stop, name, bias=None, step=None):
    """REF_CK rising edges of the reference source and buffer alone, started as the loop deck is,
    with the TDC's start input as their load; step as the loop deck's (ref_source_lines)."""
    from hatch import tdc
    load = tdc.input_load("start", "ref_ck")
    ics, i_l = ref_start(corner, ref_delay) if bias else ([], None)
    body = "\n".join([
        "* reference source and buffer alone", "Vdd vdd 0 {vdd}", ref_source_lines(ref_delay, step=step, i_l=i_l),
        "Xrefbuf refpad ref_ck vdd 0 refbuf",
        "* the TDC's start input: its two input inverters (dither held off) and the retiming clock's",
        *load, *ics, *([".ic v(vdd)={vdd}"] if bias else []),
        f".tran {T_REF / 2000:.4g} {t_stop:.4g} 0 {T_REF / 2000:.4g}" + (" uic" if bias else ""),
        ".control", "run", f"wrdata {name}.txt v(ref_ck)", ".endc"])
    path = deck(corner, name, body)
    ngspice(path)
    t, v = read_table(corner.dir / f"{name}.txt")[:2]
    return crossings(t, v, corner.vdd / 2)


BUF_NODES = ("xdcobuf.ad", "xdcobuf.bd", "xdcobuf.ah", "xdcobuf.bh")
BUF_WINDOW = 10e-9                    # the buffer's bias is averaged over a deck's last 10 ns


def buffer_start(buf):
    """.ic of dco_buf's self-biased inputs (the mim caps' inner plates and the first inverters'
    outputs) at their means under the tank's swing, from an earlier deck. From 0 V (uic) they
    settle through the 115 kohm with ~11 ns, and FB's delay from its DCO edge went from 28.6 ps at
    the first FB edge to 46 ps by the fifth (run A, tt)."""
    if not buf:
        return []
    return [".ic " + " ".join(f"v({node})={buf[node]:.6f}" for node in BUF_NODES)]


def loop_run(corner, behavioural, library, ports, codes, ref_delay, t_stop, run, loop_on, step=None, bias=None,
             with_tdc=True, fstep=None, buf=None, t_en=None, offs=0):
    """One loop deck: returns its REF_CK, FB and DCO rising edges, the logic's observed error and
    fine code as a table, the power, the buffer's bias means over the last 10 ns (buffer_start)
    and the simulator's counts; buf starts dco_buf's inputs there; offs is written to OFFS."""
    cb, fc, kdco, ds, df = codes
    norm = LSB * F_DCO * F_REF / kdco            # fine codes per LSB of phase error
    ctrl = BIAS_EN | NSEL | DITHER_EN | DSM_EN
    # CTRL first: the bias enable reaches the bias within 0.3 ns; loop_en is written again
    # 2.5 ns after the third REF_CK edge (t_en), so its synchroniser lets the loop run from the
    # fifth edge, cycle 0 (the model's --start-rise 4 writes it so)
    regs = [(CTRL, ctrl), (CB, cb), (FC, fc << 8), (INTEG, 0), (DS, ds), (DF, df), (NORM, round(norm * 256)),
            (OFFS, offs & 0xFF)]
    if loop_on and t_en is None:
        raise BenchError(f"{run}: the loop runs, but no time for loop_en's write")
    timed = [(t_en, CTRL, ctrl | LOOP_EN)] if loop_on else []
    vectors = corner.dir / f"bus_{run}.txt"
    _, t_written = bus_vectors(vectors, regs, timed=timed)
    ics, i_l = ref_start(corner, ref_delay) if bias else ([], None)
    body = loop_deck(corner, behavioural, library, ports, codes, ref_delay, t_stop, run, vectors, step, with_tdc, i_l,
                     fstep)
    body += "\n" + "\n".join(behavioural_params(behavioural) + tank_start(behavioural, bias) + ics
                              + bank_start(behavioural, cb, corner.vdd) + buffer_start(buf))
    obs = [f"v(obs_e{i})" for i in range(9, -1, -1)] + [f"v(fc{i})" for i in range(7, -1, -1)]
    # uic: the deck starts from its initial conditions (tank, bias) and every other node at 0, as
    # a powered-up chip whose latches hold any state; an operating point of the TDC's 128
    # latches took minutes of gmin stepping. KLU: a third faster than Sparse on this deck.
    body += "\n" + "\n".join([
        OPTIONS,
        f".tran {STEP_MAX:.4g} {t_stop:.4g} 0 {STEP_MAX:.4g} uic",
        ".control", "run", "rusage totiter traniter tranpoints trantime",
        f"wrdata {run}_edges.txt v(ref_ck) v(fb) v(p)-v(n)",
        f"wrdata {run}_obs.txt " + " ".join(obs),
        f"meas tran idd avg i(vdd) from=2n to={t_stop:.4g}",
        *[f"meas tran buf{i} avg v({node}) from={t_stop - BUF_WINDOW:.6g} to={t_stop:.6g}"
          for i, node in enumerate(BUF_NODES)],
        ".endc",
    ])
    path = deck(corner, run, body, includes=["tdc"] if with_tdc and "tdc" not in behavioural else [])
    began = time.time()
    text = ngspice(path, minutes=65)
    seconds = time.time() - began
    got = measures(text, ["idd"] + [f"buf{i}" for i in range(len(BUF_NODES))], path)
    idd = got["idd"]
    stats = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"), ("iterations", r"Transient iterations\s*=\s*(\d+)"),
                         ("analysis_s", r"Transient analysis time\s*=\s*([\d.]+)")):
        found = re.search(r"(?im)^\s*" + pattern, text)
        if not found:
            raise BenchError(f"{run}: ngspice did not report its {key}; see {path.with_suffix('.log')}")
        stats[key] = float(found[1])
    say(f"{run}: {t_stop * 1e9:.1f} ns, {stats['points']:.0f} time points (at most {STEP_MAX * 1e12:.2f} ps apart), "
        f"{stats['iterations']:.0f} Newton iterations ({stats['iterations'] / stats['points']:.2f} a point), "
        f"{seconds:.0f} s on one core ({1e3 * seconds / stats['points']:.1f} ms a point)")
    cols = read_table(corner.dir / f"{run}_edges.txt")
    if len(cols) < 6:
        raise BenchError(f"{run}_edges.txt has {len(cols)} columns, not 6")
    t = cols[0]
    out = {
        "ref": crossings(t, cols[1], corner.vdd / 2),
        "fb": crossings(t, cols[3], corner.vdd / 2),
        "dco": crossings(t, cols[5], 0.0),
        "power": -idd * corner.vdd,
        "t_written": t_written,
        "norm": round(norm * 256),
        "fc_reg": fc << 8,
        "offs": offs,
        "regs": regs + [(CTRL, ctrl | LOOP_EN)] if loop_on else regs,
        "buf": {node: got[f"buf{i}"] for i, node in enumerate(BUF_NODES)},
        "stats": dict(stats, seconds=seconds),
    }
    ocols = read_table(corner.dir / f"{run}_obs.txt")
    if len(ocols) != 2 * len(obs):
        raise BenchError(f"{run}_obs.txt has {len(ocols)} columns, not {2 * len(obs)}")
    out["obs_t"] = ocols[0]
    out["obs"] = [ocols[2 * i + 1] for i in range(len(obs))]
    return out


def logic_reads(result, edges, vdd, first, last):
    """The logic's registered error e_q (LSB/4) and fine code, read 2.5 ns after REF_CK edges:
    after edge k, e_obs holds conversion k - 2 (three cycles of latency: e_obs of the conversion
    at rise m is registered at rise m + 2) and fc is the code in force in cycle k."""
    e_q, fc = {}, {}
    for k in range(first, last + 1):
        at = edges[k] + T_REF / 4
        bits = [m.sample(result["obs_t"], col, at) for col in result["obs"]]
        e_q[k - 2] = m.signed_bits(bits[:10], vdd / 2)
        fc[k] = m.signed_bits([0.0] + bits[10:], vdd / 2)
    return e_q, fc


def offset_trim(corner, ds, df, lsb_ps):
    """OFFS as the logic's trim finds it on the loop's own TDC at its codes, and the loop's lock
    point with it. The transfer bench's decks at this corner: REF_CK's real edge from the reference
    source and refbuf, FB's from dco_buf and the dividers (each with the TDC's input as load), and
    deck trim_zero (transfer.conversion_deck), the whole TDC at ds, df: a real warm-up, a real
    conversion at each dither step (FB at the ports with REF_CK), a cal_zero warm-up, and a
    cal_zero conversion at each step (REF_CK's edge down both lines). The real conversions come in
    a run, as the loop's do: one right after a cal_zero conversion read a code higher than the
    loop's at the same input and step (scratch loop deck at tt). Each conversion decides all 52 comparators, so its e_q = 4 code + 2 + dth
    is read in each of the four configurations (rtl/tdc_decode.sv). The logic's trim (rtl/tdc_cal.sv)
    sums e_q over 256 cal_zero conversions with the LFSR's dither and the modulator's
    configurations and takes OFFS = (sum + 32) / 64 floored: the mean e_q x 4 rounded half up,
    here each pair by its share of the logic's sequences (loop_measure.offs_trim). The loop's
    mean e_c = 4 e_q - OFFS is zero at x_lock: the real conversions' mean input less their mean
    4 e_q - OFFS, an LSB/16 each (loop_measure.lock_point). Returns (OFFS, x_lock in ps)."""
    from . import transfer
    began = time.time()
    from . import tdc
    edges = (transfer.ref_deck(corner), transfer.fb_deck(corner))
    modes = [(0, 0)] + [(d, 0) for d in range(4)] + [(0, 1)] + [(d, 1) for d in range(4)]
    starts = [transfer.T_FIRST + c * tdc.PERIOD for c in range(len(modes))]
    convs = transfer.conversion_deck(corner, "trim_zero", ds, df,
                                     transfer.real_sources(edges, starts, [transfer.ZERO_X_PS] * len(modes)),
                                     starts, edges[0][3] - edges[0][2], modes)
    real, cal = {}, {}
    for d in range(4):
        real[d], cal[d] = convs[1 + d], convs[6 + d]
        if real[d]["mode"] != (d, 0) or cal[d]["mode"] != (d, 1):
            raise BenchError(f"trim_zero: conversions {1 + d} and {6 + d} are not dither step {d}'s real "
                             f"and cal_zero conversions")
    _, by_step = transfer.real_zero({d: (real[d], cal[d]) for d in range(4)})
    e_zero = {(d, c): 4 * transfer.decode(cal[d]["word"], c) + 2 + d for d in range(4) for c in range(4)}
    e_real = {(d, c): 4 * transfer.decode(real[d]["word"], c) + 2 + d for d in range(4) for c in range(4)}
    shares = m.trim_shares()
    offs = m.offs_trim(e_zero, shares)
    x_lock = m.lock_point({d: real[d]["x_ps"] for d in range(4)}, e_real, offs, shares, lsb_ps)
    say("trim: shares of the configurations 0..3 in the logic's sequence " + ", ".join(
        f"{float(sum(shares[(d, c)] for d in range(4))):.4f}" for c in range(4)) + "; of the dither steps " + ", ".join(
        f"{float(sum(shares[(d, c)] for c in range(4))):.4f}" for d in range(4)))
    for d in range(4):
        say(f"trim: dither step {d}: cal_zero e_q in configurations 0..3 "
            f"{', '.join(f'{e_zero[(d, c)]:+d}' for c in range(4))}; real conversion at {real[d]['x_ps']:+.2f} ps: "
            f"{', '.join(f'{e_real[(d, c)]:+d}' for c in range(4))} LSB/4 (reads as its cal_zero at "
            f"{by_step[d]['zero_x_ps']:+.2f} ps by the taps)")
    say(f"trim: mean 4 e_q of the cal_zero conversions {float(m.mean_e16(e_zero, shares)):+.3f} LSB/16: OFFS = {offs:+d}; "
        f"of the real conversions {float(m.mean_e16(e_real, shares)):+.3f}; LSB {lsb_ps:.3f} ps; the loop's lock point "
        f"t_FB - t_REF = {x_lock:+.2f} ps; {time.time() - began:.0f} s")
    trim = [{"x_ps": real[d]["x_ps"], "dth": d, "word": real[d]["word"], "last": convs[d]["word"],
             "ts": real[d]["ts"], "tf": real[d]["tf"], "t_start": real[d]["t_start"], "t_stop": real[d]["t_stop"]}
            for d in range(4)]
    return offs, x_lock, trim


def prepare(corner, behavioural):
    """Everything a run needs at this corner: codes, start state, the logic, the reference's phase."""
    say(corner.describe())
    say("blocks on transistors: " + ("all" if not behavioural else f"all but {', '.join(sorted(behavioural))} (behavioural)"))
    began = time.time()
    cb, fc, kdco, f_tuned = tune(corner, behavioural)
    if "tdc" in behavioural:
        ds, df, tau_s, tau_f = 0, 0, 75.0, 60.0           # the behavioural TDC's thresholds: 5 m - 4 n LSB
    else:
        from .tdc import line_codes
        ds, df, tau_s, tau_f = line_codes(corner)[:4]
        say(f"delay lines: ds = {ds}, df = {df}: tauS = {tau_s:.2f} ps, tauF = {tau_f:.2f} ps")
    codes = (cb, fc, kdco, ds, df)
    # the bias's start state (with a behavioural DCO only the flag that starts the reference
    # buffer on its periodic steady state, as the transistor deck's)
    bias = True if "dco" in behavioural else start_state(corner)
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
    # tank and the bias have settled from their start: the reference is then set to meet the
    # feedback edge that cycle 0's REF_CK edge will meet. The DCO started as this deck starts it
    # runs off the frequency of the tune decks (started from their operating point) and drifts
    # for tens of ns (at tt from -2,200 ppm at 5 ns to +100 ppm at 55 ns in a tune deck started
    # so): so the fine code is set again from pass 1's own frequency over 42 to 56 ns (cycles
    # 1 and 2), and pass 1 runs again at the new code (at most twice). dco_buf's inputs start at
    # 0 V, as the run's: started at their settled means (buffer_start), the buffer clocked the
    # dividers from the first ns and their start, which sets the feedback's phase, differed
    # between pass 1 and a run at ss by 4 DCO periods.
    t1 = 56e-9
    for attempt in range(3):
        name = "pass1" if attempt == 0 else f"pass1_{attempt}"
        p1 = loop_run(corner, behavioural, library, ports, codes, 0.0, t1, name, loop_on=False, bias=bias,
                      with_tdc=False)
        window = [d for d in p1["dco"] if d >= t1 - 14e-9]
        if len(window) < 20:
            raise BenchError(f"{name}: {len(window)} DCO edges in its last 14 ns")
        f_pass = (len(window) - 1) / (window[-1] - window[0])
        shift = round((f_pass - F_DCO) / kdco)
        say(f"{name}: at cb = {cb}, fc = {fc} the DCO runs at {f_pass / 1e9:.6f} GHz over {(t1 - 14e-9) * 1e9:.0f} to "
            f"{t1 * 1e9:.0f} ns ({(f_pass / F_DCO - 1) * 1e6:+.0f} ppm; {shift:+d} fine codes)")
        if shift == 0 or attempt == 2:
            break
        fc += shift
        if not 0 <= fc <= 255:
            raise BenchError(f"{name}: the fine code for 3.2 GHz in the loop deck would be {fc}, outside 0 to 255")
        codes = (cb, fc, kdco, ds, df)
    fb1 = p1["fb"]
    if len(fb1) < 3 or fb1[-1] < 45e-9:
        raise BenchError(f"pass 1 saw {len(fb1)} feedback edges by {t1 * 1e9:.0f} ns")
    period = fb1[-1] - fb1[-2]
    say(f"pass 1: feedback edges at {', '.join(f'{f * 1e9:.3f}' for f in fb1)} ns")
    if abs(period - T_REF) > 0.01 * T_REF:
        raise BenchError(f"pass 1: the last feedback period is {period * 1e9:.4f} ns, not 10 ns")
    # cycle 0 is the fifth REF_CK edge after the reset's release: the FB edge it meets
    t_fb = next((f for f in fb1 if T_RESET + 4 * T_REF < f <= T_RESET + 5 * T_REF), None)
    if t_fb is None:
        raise BenchError(f"pass 1 has no feedback edge between {(T_RESET + 4 * T_REF) * 1e9:.1f} and "
                         f"{(T_RESET + 5 * T_REF) * 1e9:.1f} ns")
    # OFFS and the lock point from the TDC at the loop's codes; the reference is set so that
    # t_FB - t_REF at the TDC's ports is x_lock at cycle 0
    if "tdc" in behavioural:
        offs, x_lock, trim = 0, 0.0, None
        say("trim: the behavioural TDC has no offset: OFFS = 0, lock point 0 ps")
    else:
        offs, x_lock, trim = offset_trim(corner, ds, df, tau_s - tau_f)
    ref_delay = (t_fb - x_lock * 1e-12 - d_buf) % T_REF
    say(f"pass 1: last feedback period {period * 1e9:.4f} ns ({(T_REF / period - 1) * 1e6:+.0f} ppm from "
        f"3.2 GHz / 32); source delay {ref_delay * 1e12:.1f} ps (t_FB - t_REF = {x_lock:+.2f} ps at cycle 0)")
    # the divider's delay: FB after the DCO's last rising zero crossing (modulo a DCO period)
    d_div = [f - max(d for d in p1["dco"] if d <= f) for f in fb1[-3:]]

    # cycle 0: loop_en is written 2.5 ns after the third REF_CK edge after the reset's release and
    # its synchroniser takes two more, so the fifth edge is the first at which the loop runs
    # (failure 94: with the fourth, the first running cycle took the deck's unsettled second
    # conversion); edges before the release (0.2 ns) are not counted
    planned = [t for t in ref_edges(corner, ref_delay, 60e-9, "refbuf_run", bias) if t > T_RESET]
    if len(planned) < 5:
        raise BenchError(f"the reference buffer gave {len(planned)} edges in 60 ns")
    say(f"preparation: {time.time() - began:.0f} s on one core")
    return {"corner": corner, "behavioural": behavioural, "codes": codes, "f_tuned": f_tuned, "f_pass": f_pass,
            "kcb": tune.band_step,
            "tau": (tau_s, tau_f), "thresholds": None,
            "bias": bias, "library": library, "ports": ports, "d_buf": d_buf, "d_div": sum(d_div) / len(d_div),
            "ref_delay": ref_delay, "offs": offs, "x_lock": x_lock, "trim": trim,
            "lsb_ps": None if "tdc" in behavioural else tau_s - tau_f, "t0": planned[START], "t_en": planned[START - 2] + 2.5e-9, "pass1_period": period, "buf": None}


CYCLES = 10                          # cycles 0..10 after the loop starts
LATENCY = 3                          # REF cycles from a conversion to its fine code (the register map, pipeline)
FIRST_UPDATE = 2                     # the first cycle whose fine code the running loop registered
START = 4                            # cycle 0: REF_CK edge 4 after the reset's release (0 the first; the model's --start-rise)


def run_loop(ctx, run, step=None, fstep=None, cycles=None):
    """Run the loop deck from its start to just past the FB edge of cycle `cycles`; report each cycle."""
    cycles = cycles or CYCLES
    corner, t0 = ctx["corner"], ctx["t0"]
    t_stop = t0 + cycles * T_REF + 0.5e-9
    res = loop_run(corner, ctx["behavioural"], ctx["library"], ctx["ports"], ctx["codes"], ctx["ref_delay"], t_stop,
                   run, True, step=step, bias=ctx["bias"], fstep=fstep, buf=ctx["buf"], t_en=ctx["t_en"],
                   offs=ctx["offs"])
    edges = [r for r in res["ref"] if r > T_RESET]
    if len(edges) < START + 1 + cycles or abs(edges[START] - t0) > 20e-12:
        raise BenchError(f"{run}: the fifth REF_CK edge is not where the reference buffer alone put it "
                         f"({t0 * 1e9:.3f} ns); the run saw {len(edges)} edges")
    cyc = edges[START:START + 1 + cycles]
    errors = m.pair_edges(cyc, res["fb"], T_REF / 4)
    fb = [r + e for r, e in zip(cyc, errors)]
    bad, counts = m.miscounts(fb, res["dco"], N_DIV)
    freq = m.cycle_frequency(fb, res["dco"])
    _, d_div = m.divider_delay(fb, res["dco"], 0, cycles)
    # the logic's error and fine code; conversion -1 is the first the running loop's proportional
    # path uses (at cycle 2), conversion -2 the first its integrator takes (registered while it
    # was held); read at edges START - 1 to START + cycles - 1: conversions -3 to cycles - 3
    e_q, fc_seen = logic_reads(res, edges, corner.vdd, START - 1, START + cycles - 1)
    e_q = {k - START: v for k, v in e_q.items()}
    fc_seen = {k - START: v for k, v in fc_seen.items()}
    intent = m.intended_codes(e_q, res["norm"], res["fc_reg"], LATENCY, cycles, FIRST_UPDATE, offs=res["offs"])
    kdco = ctx["codes"][2]
    say(f"{run}: per cycle, t_FB - t_REF at the TDC's inputs (the trimmed lock point {ctx['x_lock']:+.2f} ps); the "
        f"logic's registered error e_q (LSB/4, of the conversion two before, as e_obs holds it at the edge) and "
        f"e_c = 4 e_q - OFFS (LSB/16, OFFS = {res['offs']:+d}); the fine code in force and what the RTL intends "
        f"({LATENCY} cycles of latency); the DCO's mean frequency over the cycle ending at that edge")
    mismatch = 0
    for k in range(cycles + 1):
        line = f"cycle {k:2d} at {cyc[k] * 1e9:8.3f} ns: t_FB - t_REF = {errors[k] * 1e12:+8.2f} ps"
        if k < cycles:
            line += (f", e_q({k - 2:+d}) = {e_q[k - 2]:+4d} ({e_q[k - 2] * LSB / 4 * 1e12:+7.2f} ps, "
                     f"e_c {4 * e_q[k - 2] - res['offs']:+4d}), fc = {fc_seen[k]:3d} (intended {intent[k]:3d})")
            mismatch += fc_seen[k] != intent[k]
        if k:
            line += f", f = {freq[k - 1] / 1e9:.6f} GHz ({(freq[k - 1] / F_DCO - 1) * 1e6:+7.1f} ppm)"
        say(line + f", FB {d_div[k] * 1e12:.2f} ps after its DCO edge")
    say(f"{run}: {mismatch} of {cycles} cycles with a fine code other than the RTL intends (its integrator from "
        f"e_q(-2) = {e_q[-2]:+d} on); "
        f"{bad} of {cycles} feedback cycles not {N_DIV} DCO periods ({counts})")
    st = res["stats"]
    say(f"{run}: {st['points']:.0f} steps, {st['iterations']:.0f} Newton iterations, {st['seconds'] / 60:.1f} min on one core")
    # the lock point that the run's own conversions 0 to cycles - 3 read, against the trim's
    if ctx["lsb_ps"]:
        seen = {k: errors[k] * 1e12 for k in range(cycles - 2)}
        x_run = m.run_lock_point(seen, {k: e_q[k] for k in seen}, res["offs"], ctx["lsb_ps"])
        say(f"{run}: the run's conversions 0 to {cycles - 3} read the loop's lock point (mean e_c zero) at t_FB - t_REF = "
            f"{x_run:+.2f} ps, against the trim's {ctx['x_lock']:+.2f} ps")
        figure("lock_point_run_ps", x_run)
    return {"errors": errors, "freq": freq, "miscounts": bad, "power": res["power"], "e_q": e_q, "fc": fc_seen,
            "intent": intent, "mismatch": mismatch, "kdco": kdco, "fb": fb, "ref": cyc, "regs": res["regs"],
            "dco": res["dco"], "d_div": d_div}


def tdc_thresholds(corner, ds, df):
    """The 52 comparators' thresholds (ps) of the whole TDC at the loop's codes: the tdc bench's
    deck (tdc.tdc_deck, one conversion at x = 0 from ideal 20 ps edges) and its tap-time rule
    (tdc.thresholds), with no comparator offset: the loop fits their common offset (threshold_offset)."""
    from . import tdc
    began = time.time()
    body, names = tdc.tdc_deck(corner, ds, df, (0,))
    path = deck(corner, "tdc_thresholds", body, includes=["tdc"])
    got = measures(ngspice(path, minutes=28), names, path)
    thr = tdc.thresholds([got[f"ts{k}"] for k in range(12)], [got[f"tf{k}"] for k in range(12)], tdc.T0, tdc.T0)
    say(f"tdc_thresholds: the whole TDC at ds = {ds}, df = {df}, x = 0: thresholds {min(thr):.1f} to {max(thr):.1f} ps "
        f"in {time.time() - began:.0f} s")
    return thr


def dither_delays(trim, lsb_ps):
    """The start edge's four delays at dth = 0..3 (ps) as the 52 thresholds move, from the trim
    deck's real conversions (offset_trim: the whole TDC at the loop's codes, REF_CK's and FB's real
    edges, the dither set 2 ns before each start edge, each step after the one below it), by
    tdcnoise.dither_delays on their taps. The model takes them in place of the plan's k LSB / 4."""
    from . import tdcnoise
    slow = [[(t - c["t_start"]) * 1e12 for t in c["ts"]] for c in trim]
    fast = [[(t - c["t_stop"]) * 1e12 for t in c["tf"]] for c in trim]
    delays, spreads = tdcnoise.dither_delays(slow, fast)
    say(f"fit: t_dth_ps = {' '.join(f'{d:.3f}' for d in delays)}: the start edge's delay at dth = 0..3 as the 52 "
        f"thresholds move (their mean; spread {', '.join(f'{x:.2f}' for x in spreads)} ps), the trim deck's real "
        f"conversions; the plan's k LSB / 4: {' '.join(f'{d:.3f}' for d in tdcnoise.even_delays(lsb_ps))}")
    return delays


FIT_SPAN = 32                        # the model's KDCO: the fine bank's slope over the lock code +- this


def fit_kdco(ctx):
    """The fine bank's slope about the run's own fine code (Hz a code): tune decks at fc - FIT_SPAN and
    fc + FIT_SPAN in the loop's band. The tune's KDCO (from fc = 128 to an end of the bank) sets NORM
    and stays the logic's; the model's DCO takes this one, the slope across the codes the loop moves
    through after its steps."""
    corner, (cb, fc, kdco) = ctx["corner"], ctx["codes"][:3]
    lo, hi = max(0, fc - FIT_SPAN), min(255, fc + FIT_SPAN)
    began = time.time()
    f_lo = tune_deck(corner, ctx["behavioural"], cb, lo, name=f"fit_fc{lo}")
    f_hi = tune_deck(corner, ctx["behavioural"], cb, hi, name=f"fit_fc{hi}")
    slope = m.fine_slope(lo, f_lo, hi, f_hi)
    m.within_factor(f"fit: the fine bank's slope from fc = {lo} to {hi} in band {cb} against the tune's KDCO", slope,
                    kdco, SLOPE_FACTOR)
    say(f"fit: kdco_hz = {slope:.1f}: the fine bank's slope from fc = {lo} to {hi} in band {cb} ({f_lo / 1e9:.6f} to "
        f"{f_hi / 1e9:.6f} GHz), against the tune's {kdco:.1f} (fc {fc}, NORM's) ({time.time() - began:.0f} s)")
    return slope


OFFSET_GRID = [k / 4 for k in range(-120, 121)]      # the thresholds' common offset tried, ps
MEMORY_GRID = list(range(0, 17))                      # the comparators' memory tried, ps


def threshold_offset(ctx, r, fitted, last, binary, run, **stimulus):
    """The common offset (ps) added to tdc_thresholds and the comparators' memory (ps: a
    comparator's threshold sits memory / 2 above its own after it read 1, below after 0; the
    saff's latch holds its last decision, failure 111) with which the model's TDC reads the
    TDC's own conversions outside the compared cycles as the transistor TDC did: the run's
    conversions 0 to last (before its step, compared on e_q) and the trim deck's four real
    conversions (offset_trim, compared on the code each configuration decodes;
    loop_measure.trim_matches). For each memory of MEMORY_GRID the model is run at each offset of
    OFFSET_GRID and the offsets where the conversions come nearest the transistors' found
    (loop_measure.nearest_match_offset); loop_measure.memory_choice takes the memory and the
    offset, the middle of its window. In the loop the TDC's inputs come from the reference buffer
    and the counters, not the tdc bench's ideal edges, so their offset is the loop's own.
    Returns (thresholds with the offset, memory)."""
    from . import compare, transfer
    fits, counts = {}, {}
    for h in MEMORY_GRID:
        tables = []
        for c in OFFSET_GRID:
            trial = dict(fitted, thresholds=[t + c for t in ctx["thresholds"]], memory=h)
            fit = write_fit(ctx, f"{run}_offset", r, trial)
            tables.append(compare.run_model(fit, cycles=CYCLES + 1, model=binary, start_rise=START, **stimulus))
        rows = [[table[k]["e_obs"] == r["e_q"][k] for table in tables] for k in range(last + 1)]
        rows += m.trim_matches(OFFSET_GRID, ctx["thresholds"], ctx["dth_delays"], h,
                               [(c["x_ps"], c["dth"], c["word"], c["last"]) for c in ctx["trim"]], transfer.decode)
        fits[h] = m.nearest_match_offset(OFFSET_GRID, rows)
        counts[h] = len(rows)
    h, c, (lo, hi, worst) = m.memory_choice(fits)
    seen = ", ".join(f"{r['e_q'][k]:+d}" for k in range(last + 1))
    say("fit: the windows by memory (ps: offset window, worst distance): " + "; ".join(
        f"{g} {w[0]:+.2f}..{w[1]:+.2f} {w[2]:.2f}" for g, w in fits.items()))
    say(f"fit: cmp_memory_ps = {h}, thresholds_ps = the whole TDC's (tdc_thresholds) {c:+.3f} ps: the middle of "
        f"{lo:+.2f} to {hi:+.2f} ps, where each of the model's conversions is within {worst:.2f} ps of an offset at "
        f"which it reads as the transistor TDC's ({counts[h]} readings: the run's conversions 0 to {last}, before the "
        f"step: {seen} LSB/4, and the trim deck's four real conversions in each of the four configurations); the "
        f"least memory whose window is the widest; {len(OFFSET_GRID)} offsets and {len(MEMORY_GRID)} memories tried")
    return [t + c for t in ctx["thresholds"]], h


def run_fit(ctx, r, last):
    """The DCO's frequency at the preloaded codes and the divider's delay from the run's own
    cycles 0 to last - 1 (FB edges 0 to last), each printed with its source: cycles whose fine
    codes come from conversions before the step (run A: 0 to 4, run B: 0 to 2; run B's cycles 3
    and 4 are too, but cycle 3 is its comparison's first)."""
    cb, fc = ctx["codes"][:2]
    kdco = ctx.get("kdco_fit") or ctx["codes"][2]
    d_div, each = m.divider_delay(r["fb"], r["dco"], 0, last)
    # the DCO edges that end the counts: FB less its delay, which settles over the first cycles
    # (dco_buf's inputs start at 0 V)
    ends = [f - d for f, d in zip(r["fb"], each)]
    f0 = m.dco_frequency_fit(ends, r["fc"], kdco, N_DIV, 0, last, fc)
    say(f"fit: f_dco_hz = {f0:.1f} at cb = {cb}, fc = {fc} ({(f0 / F_DCO - 1) * 1e6:+.2f} ppm of 3.2 GHz): the DCO "
        f"edges that end the run's counts at FB edges 0 to {last} ({last} cycles of {N_DIV} DCO periods, fine codes "
        f"{', '.join(str(r['fc'][k]) for k in range(last))}), KDCO {kdco / 1e3:.2f} kHz a code; "
        f"pass 1 said {ctx['f_pass']:.1f} ({(ctx['f_pass'] / f0 - 1) * 1e6:+.2f} ppm from it)")
    say(f"fit: div_delay_ps = {d_div * 1e12:.3f}: the mean of FB after its DCO edge at the run's FB edges 0 to {last} "
        f"({min(each) * 1e12:.3f} to {max(each) * 1e12:.3f} ps); pass 1 said {ctx['d_div'] * 1e12:.3f}")
    # the model's FB follows its DCO edge by d_div from cycle 0 on; the run's own FB edge 0 came
    # each[0] after its DCO edge, before the divider's delay had settled
    fb_offset = m.model_fb_offset(r["errors"][0], d_div, each[0])
    say(f"fit: fb_offset_ps = {fb_offset * 1e12:.3f}: the run's DCO edge that ends cycle 0's count, plus div_delay_ps, "
        f"against REF_CK (the run's t_FB - t_REF at cycle 0 {r['errors'][0] * 1e12:+.3f} ps, FB {each[0] * 1e12:.3f} ps "
        f"after that DCO edge)")
    return {"f_dco_hz": f0, "d_div": d_div, "fb_offset": fb_offset}


def write_fit(ctx, run, r, fitted=None):
    """The model's fit file (model/README.md) from this bench's own measurements at this corner;
    fitted (run_fit, threshold_offset) replaces pass 1's DCO frequency and divider delay and the
    thresholds of the lines' delays, m tauS - n tauF."""
    from .compare import fit_text
    cb, fc, kdco, ds, df = ctx["codes"]
    tau_s, tau_f = ctx["tau"]
    fitted = fitted or {"f_dco_hz": ctx["f_pass"], "d_div": ctx["d_div"]}
    fields = {
        "corner": ctx["corner"].name, "f_ref_hz": F_REF,
        "ref_delay_ps": ctx["ref_delay"] * 1e12, "refbuf_delay_ps": ctx["d_buf"] * 1e12,
        "div_delay_ps": fitted["d_div"] * 1e12, "fb_offset_ps": fitted.get("fb_offset", r["errors"][0]) * 1e12,
        "f_dco_hz": fitted["f_dco_hz"], "f_dco_cb": cb, "f_dco_fc": fc, "kdco_hz": ctx.get("kdco_fit") or kdco,
        "kcb_hz": ctx["kcb"], "t_dth_ps": ctx.get("dth_delays") or (tau_s - tau_f) / 4, "ds": ds, "df": df,
        "preload": r["regs"],
    }
    if fitted.get("thresholds"):
        fields["thresholds_ps"] = fitted["thresholds"]
    else:
        fields.update(tau_s_ps=tau_s, tau_f_ps=tau_f)
    if fitted.get("memory"):
        fields["cmp_memory_ps"] = float(fitted["memory"])
    path = ctx["corner"].dir / f"fit_{run}.fit"
    path.write_text(f"# {run} at corner {ctx['corner'].name}: measured by the loop bench in this folder\n"
                    + fit_text(fields))
    return path


def build_model(corner):
    """The model (model/model.mk) built inside $SIGNOFF_DIR: rtl/ and model/ linked there, so that
    its build/ folder is this run's own."""
    for name in ("rtl", "model"):
        link = corner.dir / name
        if not link.exists():
            link.symlink_to(ROOT / name)
    done = subprocess.run(["make", "-f", "model/model.mk", "build/hatch_model"], cwd=corner.dir,
                          capture_output=True, text=True, timeout=900)
    (corner.dir / "model_build.log").write_text(done.stdout + done.stderr)
    binary = corner.dir / "build" / "hatch_model"
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"the model did not build; see {corner.dir / 'model_build.log'}")
    return binary


def model_compare(ctx, run, r, trace, first, key, fitted=None, last_conversion=None, **stimulus):
    """The model on the same stimulus with the fit from this run (fitted: run_fit's; the thresholds'
    offset from conversions 0 to last_conversion); its error against the transistors' trace
    (compare.step_error_pct); None while the model is not in this tree."""
    if not (ROOT / "benches/hatch/compare.py").exists() or not (ROOT / "model/model.mk").exists():
        say(f"{run}: model comparison pending: the model is not in this tree; no model figure")
        return None
    from . import compare
    try:
        binary = build_model(ctx["corner"])
        if fitted is not None and ctx["thresholds"]:
            if last_conversion is None:
                raise BenchError(f"{run}: the thresholds' offset needs the last conversion before the step")
            thresholds, memory = threshold_offset(ctx, r, fitted, last_conversion, binary, run, **stimulus)
            fitted = dict(fitted, thresholds=thresholds, memory=memory)
        fit = write_fit(ctx, run, r, fitted)
        table = compare.run_model(fit, cycles=CYCLES + 1, model=binary, start_rise=START, **stimulus)
        model = [table[k][key] for k in range(CYCLES + 1)]
        err = compare.step_error_pct(model, trace, first)
    except compare.CompareError as error:
        raise BenchError(f"{run}: model comparison: {error}") from None
    unit, scale = ("ps", 1.0) if key == "dt_ps" else ("GHz", 1e-9)
    for k in range(CYCLES + 1):
        say(f"{run}: cycle {k:2d}: transistors {trace[k] * scale:.6f}, model {model[k] * scale:.6f} {unit}")
    return err


def model_tdc(ctx):
    """What the model's TDC and DCO take from decks other than the run at this corner: the 52
    thresholds at x = 0 (tdc_thresholds), the dither's four delays from the trim deck
    (dither_delays) and the fine bank's slope about the lock code (fit_kdco)."""
    corner, (ds, df) = ctx["corner"], ctx["codes"][3:5]
    ctx["thresholds"] = tdc_thresholds(corner, ds, df)
    ctx["dth_delays"] = dither_delays(ctx["trim"], ctx["lsb_ps"])
    ctx["kdco_fit"] = fit_kdco(ctx)


def main():
    corner = Corner()
    behavioural = behavioural_blocks()
    ctx = prepare(corner, behavioural)
    t0 = ctx["t0"]
    step_at = t0 + 5 * T_REF + T_REF / 4          # a quarter period after cycle 5's REF_CK edge (the model: --step-at 5.25)
    # the step that REF_CK takes: the reference source and buffer alone with run A's step
    alone = [t for t in ref_edges(corner, ctx["ref_delay"], t0 + 6 * T_REF + 2e-9, "refbuf_step", ctx["bias"],
                                  step=(step_at, STEP_A)) if t > T_RESET]
    if len(alone) < START + 7 or abs(alone[START] - t0) > 20e-12:
        raise BenchError(f"refbuf_step: {len(alone)} REF_CK edges, the fifth not at {t0 * 1e9:.3f} ns")
    step_ck = m.reference_step(alone[START:START + 7], 5)
    say(f"fit: phase step {step_ck * 1e12:.3f} ps at REF_CK (the source's {STEP_A * 1e12:.0f} ps through the pad and "
        f"buffer alone, deck refbuf_step: cycle 6's edge against the mean period of cycles 0 to 5)")
    if "tdc" not in behavioural:
        model_tdc(ctx)
    r = run_loop(ctx, "run_a", step=(step_at, STEP_A))
    e = r["errors"]
    say(f"run_a: REF_CK's step in the run {m.reference_step(r['ref'][:7], 5) * 1e12:.3f} ps (a check of refbuf_step's)")
    figure("lock_error_ps", m.lock_error(e) * 1e12)
    # mean over cycles 1 to 5 from the trimmed lock point: the transistor loop's static phase error
    # (the design review, DR-45)
    spe = m.static_phase_error(e) * 1e12
    say(f"run_a: mean t_FB - t_REF over cycles 1 to 5: {spe:+.3f} ps (started at {e[0] * 1e12:+.2f} ps, the trimmed "
        f"lock point {ctx['x_lock']:+.2f} ps, OFFS = {ctx['offs']:+d})")
    figure("spe_loop_ps", abs(spe))
    figure("miscounts", r["miscounts"])
    figure("correction_pct", m.correction_pct(e, STEP_A))
    figure("power_mw", r["power"] * 1e3)
    # the model's DCO and divider from the run's cycles 0 to 4 (FB edges 0 to 5), before the step
    # and apart from the cycles compared (6 to 10); the step as REF_CK takes it
    err = model_compare(ctx, "run_a", r, [x * 1e12 for x in e], 6, "dt_ps", fitted=run_fit(ctx, r, 5),
                        last_conversion=4, phase_step_ps=step_ck * 1e12, step_at=5.25)
    if err is not None:
        # the row holds the size of the error at most 20 %; its sign is said here (a dead model
        # reads -100 %, one of twice the response +100 %)
        say(f"run_a: model minus transistors over the transistors' change: {err:+.2f} %")
        figure("phase_step_err_pct", abs(err))


def main_b():
    corner = Corner()
    behavioural = behavioural_blocks()
    ctx = prepare(corner, behavioural)
    t0 = ctx["t0"]
    step_at = t0 + 2 * T_REF + T_REF / 4          # a quarter period after cycle 2's REF_CK edge (the model: --step-at 2.25)
    if "tdc" not in behavioural:
        model_tdc(ctx)
    # the DCO frequency of cycle k is its mean from FB edge k to k + 1 (as the model's): cycle 10's
    # needs FB edge 11, so run B runs one cycle longer than run A
    r = run_loop(ctx, "run_b", fstep=(step_at, STEP_B_PPM), cycles=CYCLES + 1)
    trace = r["freq"][:CYCLES + 1]
    say(f"run_b: lock error over cycles 1 and 2 {m.lock_error(r['errors'], 1, 2) * 1e12:.2f} ps; DCO frequency "
        f"change since cycle 3, mean of cycles 8 to 10: "
        f"{(sum(trace[k] for k in (8, 9, 10)) / 3 - trace[3]) / F_DCO * 1e6:+.1f} ppm of 3.2 GHz")
    # the model's DCO and divider from the run's cycles 0 to 2 (FB edges 0 to 3), the thresholds'
    # offset from conversions 0 to 2: what comes before the step and apart from the cycles compared
    err = model_compare(ctx, "run_b", r, trace, 3, "f_dco_hz", fitted=run_fit(ctx, r, 3), last_conversion=2,
                        freq_step_ppm=STEP_B_PPM, step_at=2.25)
    if err is not None:
        say(f"run_b: model minus transistors over the transistors' change: {err:+.2f} %")
        figure("freq_step_err_pct", abs(err))


STEP_A = 60e-12                      # run A: reference phase step after cycle 5
STEP_B_PPM = 1000.0                  # run B: reference frequency step after cycle 2


def behavioural_blocks():
    behavioural = {part for part in os.environ.get("HATCH_LOOP_BEHAVIOURAL", "").split(",") if part}
    if behavioural - {"dco", "div", "tdc"}:
        raise BenchError(f"HATCH_LOOP_BEHAVIOURAL may name dco, div, tdc only, not {behavioural}")
    return behavioural
