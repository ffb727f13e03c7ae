"""rtl: the logic's test cases, with no corner (no_corners in signoff/hatch.toml).

Builds tests/rtl/tb_hatch.sv against rtl/*.sv with Verilator (--binary --timing) in
$SIGNOFF_DIR and runs it; each case prints PASS or FAIL with its name. Two more cases
check the sources themselves: Verilator lint (-Wall) of hatch_ctrl, and Yosys synthesis
of hatch_ctrl mapped to the kit's sky130_fd_sc_hd cells (tt, 25 C, 1.8 V: dfflibmap and
abc to the library), within the plan's 4000 library cells; the log also gives the count
of Yosys's generic cells before mapping. Prints tests = N and failures = M; a failing
case is counted, and only a build or run that breaks raises BenchError.
The reset test, tests/rtl/tb_reset.sv in Icarus (iverilog -g2012), prints
reset_unknown = the number of unknown output bits seen with reset held and after it.
"""
import json
import os
import re
import subprocess
from pathlib import Path

from .common import ROOT, BenchError, figure, say

TOP = "hatch_ctrl"
MAX_CELLS = 4000                      # the plan's budget for the whole logic, in library cells
LIB_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_PREFIX = "sky130_fd_sc_hd__"
DONT_USE = "*lpflow*"                 # power-gating cells, not for core logic
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tests" / "rtl" / "tb_hatch.sv"
TB_RESET = ROOT / "tests" / "rtl" / "tb_reset.sv"
PKG = [p for p in RTL if p.endswith("_pkg.sv")]     # Icarus wants packages first


def run(cmd, cwd, minutes):
    env = dict(os.environ, OBJCACHE="")   # no ccache: nothing written outside the run folder
    try:
        return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cmd[0]} ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise BenchError(f"{cmd[0]} is not installed") from None


def case(results, name, ok, detail=""):
    results.append((name, ok))
    say(f"{'PASS' if ok else 'FAIL'} {name}" + (f": {detail}" if detail else ""))


def reset_unknown(work):
    sources = PKG + [p for p in RTL if p not in PKG] + [str(TB_RESET)]
    build = run(["iverilog", "-g2012", "-o", str(work / "tb_reset.vvp"), *sources], work, 2)
    (work / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"the reset test did not build in Icarus; see {work / 'reset_build.log'}")
    sim = run(["vvp", "-n", str(work / "tb_reset.vvp")], work, 2)
    (work / "reset.log").write_text(sim.stdout + sim.stderr)
    n = parse_reset(sim.stdout, sim.returncode, work / "reset.log")
    for line in sim.stdout.splitlines():
        if line.startswith("#"):
            say(line.lstrip("# "))
    figure("reset_unknown", n)


def parse_reset(stdout, returncode, log):
    """The count of unknown output bits from the reset test's output; a run that failed or
    printed no single count line is an error, never a zero."""
    found = re.findall(r"^reset_unknown = (\d+)$", stdout, re.M)
    if returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test did not finish; see {log}")
    return int(found[0])


def parse_cells(text, prefix=None):
    """The design's cell count from Yosys's stat -json; with prefix, every cell must be a
    library cell of that name (an unmapped cell is an error). Garbled text is an error."""
    try:
        design = json.loads(text)["design"]
        n = design["num_cells"]
        by_type = design["num_cells_by_type"]
    except (ValueError, KeyError, TypeError):
        raise BenchError("the synthesis statistics are unreadable") from None
    if not isinstance(n, int) or n < 0 or sum(by_type.values()) != n:
        raise BenchError("the synthesis statistics do not add up")
    if prefix is not None:
        other = sorted(c for c in by_type if not c.startswith(prefix))
        if other:
            raise BenchError(f"cells left unmapped: {', '.join(other[:5])}")
    return n


def synth_cells(work, results):
    name = "rtl_synth_sky130_hd_cells"
    lib = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIB_NAME
    if not lib.is_file():
        case(results, name, False, f"no liberty file {lib}")
        return
    script = (f"read_slang {' '.join(RTL)} --top {TOP}; synth -top {TOP}; "
              f"tee -q -o {work / 'stat_generic.json'} stat -json; "
              f"dfflibmap -dont_use {DONT_USE} -liberty {lib}; abc -dont_use {DONT_USE} -liberty {lib}; opt_clean; "
              f"tee -q -o {work / 'stat_lib.json'} stat -json -liberty {lib}; write_verilog -noattr {work / 'netlist.v'}")
    synth = run(["yosys", "-p", script], work, 5)
    (work / "yosys.log").write_text(synth.stdout + synth.stderr)
    try:
        if synth.returncode != 0:
            raise BenchError("synthesis failed")
        generic = parse_cells((work / "stat_generic.json").read_text())
        n = parse_cells((work / "stat_lib.json").read_text(), CELL_PREFIX)
    except (BenchError, OSError) as err:
        case(results, name, False, str(err))
        return
    case(results, name, n <= MAX_CELLS,
         f"{n} sky130_fd_sc_hd cells (tt), budget {MAX_CELLS}; {generic} Yosys generic cells before mapping")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("run through signoff (signoff sim signoff/hatch.toml rtl): SIGNOFF_DIR unset")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    say("no corner: RTL simulation of the logic (Verilator), lint and synthesis")
    if not RTL:
        raise BenchError("no rtl/*.sv")

    build = run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--timescale", "1ns/1ps",
                 "--Mdir", str(work / "obj"), "--top-module", "tb_hatch", "-o", "tb_hatch", *RTL, str(TB)],
                work, 10)
    (work / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"the testbench did not build; see {work / 'build.log'}")

    sim = run([str(work / "obj" / "tb_hatch")], work, 5)
    (work / "sim.log").write_text(sim.stdout + sim.stderr)
    closing = re.search(r"^tests = (\d+)\s*^failures = (\d+)", sim.stdout, re.M)
    if sim.returncode != 0 or not closing:
        raise BenchError(f"the testbench did not finish; see {work / 'sim.log'}")
    results = [(name, status == "PASS") for status, name in re.findall(r"^(PASS|FAIL) ([^\s:]+)", sim.stdout, re.M)]
    if len(results) != int(closing.group(1)) or sum(not ok for _, ok in results) != int(closing.group(2)):
        raise BenchError(f"the testbench's count does not match its cases; see {work / 'sim.log'}")
    for line in sim.stdout.splitlines():
        if line.startswith(("PASS", "FAIL", "#")):
            say(line.lstrip("# "))

    lint = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *RTL], work, 2)
    (work / "lint.log").write_text(lint.stdout + lint.stderr)
    warnings = len(re.findall(r"^%(Warning|Error)", lint.stderr, re.M))
    case(results, "rtl_lint_verilator_wall", lint.returncode == 0 and warnings == 0, f"{warnings} messages")

    synth_cells(work, results)

    reset_unknown(work)
    figure("tests", len(results))
    figure("failures", sum(not ok for _, ok in results))
