"""equiv: hatch_ctrl now against hatch_ctrl at a git commit, cycle by cycle (tests/rtl/tb_equiv.sv).

    python3 tests/rtl/equiv.py REF OUT [plusargs...]

Takes rtl/*.sv of commit REF from git, renames each module and the package with a suffix
_ref, builds both with the testbench in Verilator in folder OUT and runs it. Prints the
testbench's lines; exits 0 only when every compared signal matched in every cycle, 1 on a
mismatch, 2 when anything could not be built or run (never a pass).
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIGNALS = ("e_q", "e_c", "fc", "cb", "dth", "div_sel")   # must match; the others are reported


def renamed(sources):
    """Each module and package name of sources (name -> text) suffixed with _ref."""
    names = set()
    for text in sources.values():
        names.update(re.findall(r"^\s*(?:module|package)\s+(\w+)", text, re.M))
    if not names:
        raise ValueError("no module in the reference sources")
    pattern = re.compile(r"\b(" + "|".join(sorted(names, key=len, reverse=True)) + r")\b")
    return {f: pattern.sub(r"\1_ref", text) for f, text in sources.items()}


def parse(stdout):
    """The mismatch counts and the cycle count; a missing or garbled line is an error."""
    counts = dict((k, int(v)) for k, v in re.findall(r"^mismatch (\w+) = (\d+)$", stdout, re.M))
    cycles = re.findall(r"^cycles = (\d+)$", stdout, re.M)
    missing = [s for s in SIGNALS if s not in counts]
    if missing or len(cycles) != 1 or int(cycles[0]) == 0:
        raise ValueError(f"the testbench did not report (missing: {', '.join(missing) or 'cycles'})")
    return counts, int(cycles[0])


def main(argv):
    if len(argv) < 3:
        print(__doc__)
        return 2
    ref, out, plus = argv[1], Path(argv[2]), argv[3:]
    out.mkdir(parents=True, exist_ok=True)
    try:
        listing = subprocess.run(["git", "ls-tree", "--name-only", ref, "rtl/"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split()
        sources = {f: subprocess.run(["git", "show", f"{ref}:{f}"], cwd=ROOT, capture_output=True,
                                     text=True, check=True).stdout for f in listing if f.endswith(".sv")}
        ref_files = []
        for f, text in renamed(sources).items():
            path = out / ("ref_" + Path(f).name)
            path.write_text(text)
            ref_files.append(path)
    except (subprocess.CalledProcessError, ValueError) as err:
        print(f"equiv: no reference sources at {ref}: {err}")
        return 2
    pkgs = lambda files: sorted(files, key=lambda p: not str(p).endswith("_pkg.sv"))
    new_files = pkgs((ROOT / "rtl").glob("*.sv"))
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--timescale", "1ns/1ps",
           "--Mdir", str(out / "obj"), "--top-module", "tb_equiv", "-o", "tb_equiv",
           *map(str, new_files), *map(str, pkgs(ref_files)), str(ROOT / "tests" / "rtl" / "tb_equiv.sv")]
    build = subprocess.run(cmd, capture_output=True, text=True)
    (out / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        print(f"equiv: the testbench did not build; see {out / 'build.log'}")
        return 2
    sim = subprocess.run([str(out / "obj" / "tb_equiv"), *plus], capture_output=True, text=True, timeout=1200)
    (out / "sim.log").write_text(sim.stdout + sim.stderr)
    try:
        if sim.returncode != 0:
            raise ValueError(f"exit {sim.returncode}")
        counts, cycles = parse(sim.stdout)
    except ValueError as err:
        print(f"equiv: the testbench did not finish ({err}); see {out / 'sim.log'}")
        return 2
    print(sim.stdout.strip())
    bad = [s for s in SIGNALS if counts[s]]
    print(f"equiv against {ref}: {cycles} cycles, " + ("identical" if not bad else "differ in " + ", ".join(bad)))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
