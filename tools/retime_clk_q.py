"""retime_clk_q: the TDC's retiming flop, clock to q on its driver at the slow corner (the design
review, DR-41), for the input delay of q in tools/logic_timing.tcl.

    python3 tools/retime_clk_q.py [OUT]

Runs tools/retime_clk_q.spice (the kit's ss corner as the benches load it, 1.71 V, 125 C: REF_CK's
falling edge, the retiming clock's three inverters and 172 fF of wire, 52 retime flops, each q with
its wire and a logic input) in ngspice on one thread, in folder OUT (build/retime-clk-q), and prints
clk_ns (the retiming clock's 50 % rise after REF_CK's 50 % fall), q_rise_ns and q_fall_ns (q's
50 % crossings after REF_CK's), q_ns (the later), q_slew_ns (the slower q edge, 20-80 %) and
input_delay_ns = 5.0 + q_ns (q after the REF_CK rise, as OpenSTA takes it). Exits 1 when the run
fails, a measure is missing, or the flops did not capture as the deck drives them.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hatch.common import BenchError, measures, _ERRORS  # noqa: E402

DECK = ROOT / "tools" / "retime_clk_q.spice"
NAMES = ("t_ref", "t_rc", "t_qr", "t_qf", "t_qr20", "t_qr80", "t_qf80", "t_qf20", "q0_end", "q1_end")
VDD = 1.71
HALF_PERIOD_NS = 5.0
# signoff's start-up file for the benches: one thread, the kit's models without their checks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def figures(text):
    """The deck's measures to the figures (ns); a failed run or measure, or a wrong capture, raises."""
    bad = [m.group(0) for m in _ERRORS.finditer(text)]
    if bad:
        raise BenchError(f"ngspice: {bad[0]}")
    m = measures(text, NAMES)
    if not (m["q0_end"] > 0.8 * VDD and m["q1_end"] < 0.2 * VDD):
        raise BenchError(f"the flops did not capture 1 and 0 (q0 {m['q0_end']:.3f} V, q1 {m['q1_end']:.3f} V)")
    f = {"clk_ns": (m["t_rc"] - m["t_ref"]) * 1e9,
         "q_rise_ns": (m["t_qr"] - m["t_ref"]) * 1e9,
         "q_fall_ns": (m["t_qf"] - m["t_ref"]) * 1e9}
    if not 0 < f["clk_ns"] < min(f["q_rise_ns"], f["q_fall_ns"]):
        raise BenchError(f"edges out of order: clock {f['clk_ns']:.3f} ns, q {f['q_rise_ns']:.3f} / {f['q_fall_ns']:.3f} ns")
    slews = ((m["t_qr80"] - m["t_qr20"]) * 1e9, (m["t_qf20"] - m["t_qf80"]) * 1e9)
    if min(slews) <= 0:
        raise BenchError(f"q's 20-80 % edges out of order: {slews[0]:.3f} / {slews[1]:.3f} ns")
    f["q_ns"] = max(f["q_rise_ns"], f["q_fall_ns"])
    f["q_slew_ns"] = max(slews)
    f["input_delay_ns"] = HALF_PERIOD_NS + f["q_ns"]
    return f


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "retime-clk-q"
    out.mkdir(parents=True, exist_ok=True)
    deck = out / DECK.name
    shutil.copy(DECK, deck)
    (out / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(out))
    try:
        # the deck includes analog/retime.spice from the project's root
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, env=env, capture_output=True, text=True,
                              timeout=1200)
        text = done.stdout + "\n" + done.stderr
        (out / "retime_clk_q.log").write_text(text)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited {done.returncode}; see {out / 'retime_clk_q.log'}")
        f = figures(text)
    except (BenchError, subprocess.TimeoutExpired) as err:
        print(f"retime_clk_q: {err}")
        return 1
    for name, value in f.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
