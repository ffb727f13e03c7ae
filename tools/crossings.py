"""The corner crossings: each block's shortest bench at the four crossing corners of
crossings/*.toml, the pll bench at those and eight more, run side by side with signoff sim, and the table doc/crossings.rst written from
what each run printed (its rows, met or missed, and the runs that failed).

    python3 tools/crossings.py [-j CORES] [--out DIR] [--from-runs] [--only BENCH,...]

Runs outside CI. Each run's output is kept in DIR/BENCH-CORNER.txt, headed by its exit status,
minutes and commit; --from-runs writes the table from those files without running, and --only
reruns the named benches and takes the others from their files. Each row of the table names the
commit its run was made at. The table is generated: rerun the tool rather than edit it."""
import argparse
import concurrent.futures
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("ss_cold", "ff_hot", "ss_rclow", "ff_rchigh")
# the supply and temperature crossings that those and the specification's three leave out: the pll
# bench's cold start alone runs there (the rows cal_lsb and cal_range)
CAL_CORNERS = ("tt_lv_cold", "tt_lv_hot", "tt_hv_cold", "tt_hv_hot", "ss_hv_cold", "ss_hv_hot", "ff_lv_cold",
               "ff_hv_hot")
ABOUT = {
    "ss_cold": "ss, 1.71 V, -40 C, resistors and capacitors high",
    "ff_hot": "ff, 1.71 V, 125 C, resistors and capacitors low",
    "ss_rclow": "ss, 1.71 V, 125 C, resistors and capacitors low",
    "ff_rchigh": "ff, 1.89 V, -40 C, resistors and capacitors high",
    "tt_lv_cold": "tt, 1.71 V, -40 C, resistors and capacitors nominal",
    "tt_lv_hot": "tt, 1.71 V, 125 C, resistors and capacitors nominal",
    "tt_hv_cold": "tt, 1.89 V, -40 C, resistors and capacitors nominal",
    "tt_hv_hot": "tt, 1.89 V, 125 C, resistors and capacitors nominal",
    "ss_hv_cold": "ss, 1.89 V, -40 C, resistors and capacitors high",
    "ss_hv_hot": "ss, 1.89 V, 125 C, resistors and capacitors high",
    "ff_lv_cold": "ff, 1.71 V, -40 C, resistors and capacitors low",
    "ff_hv_hot": "ff, 1.89 V, 125 C, resistors and capacitors low",
}
# each block's shortest bench: (configuration, bench, the blocks it holds, its corners)
BENCHES = (
    ("crossings/hatch.toml", "clkout", "dco_buf, clkdiv2, clkbuf", CORNERS),
    ("crossings/vdl_line.toml", "line", "vdl_line", CORNERS),
    ("crossings/hatch.toml", "dco", "bias, coil_pi, dco, dco_buf", CORNERS),
    ("crossings/hatch.toml", "tdc", "refbuf, vdl_line, saff, retime, dco_buf, prescaler45, counters", CORNERS),
    ("crossings/hatch.toml", "divsel", "prescaler45, counters", CORNERS),
    ("crossings/hatch.toml", "divbuf", "bias, coil_pi, dco, dco_buf, prescaler45, counters, clkdiv2, clkbuf", CORNERS),
    # the delay calibration's reach: the model's cold start on the bench's fit, the TDC at its end codes
    ("crossings/hatch.toml", "pll", "refbuf, bias, coil_pi, dco, dco_buf, prescaler45, counters, vdl_line, saff, "
     "retime, clkdiv2, clkbuf", CORNERS + CAL_CORNERS),
)
ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (.+?) \((at (?:most|least) [^)]*)\) at (\S+)$")


def figures_of(text, bench, corner):
    """The figures line that signoff sim printed for the bench at the corner ('' if none)."""
    head = f"{bench} {corner}"
    for line in text.splitlines():
        if line.startswith(head) and ": " in line:
            return line.split(": ", 1)[1].strip()
    return ""


def rows_of(text):
    """The rows that a signoff sim run printed: [(name, met, figure, limit)]."""
    out = []
    for line in text.splitlines():
        m = ROW.match(line.strip())
        if m:
            out.append((m.group(1), m.group(2) == "met", m.group(3), m.group(4)))
    return out


def judged(bench, corner, text, returncode, minutes, commit):
    rows = rows_of(text)
    error = ""
    if returncode != 0 and not rows:
        tail = [l for l in text.splitlines() if l.strip()][-3:]
        error = " / ".join(tail) or f"exit {returncode}"
    return bench, corner, rows, error, minutes, figures_of(text, bench, corner), commit


def run(cfg, bench, corner, out, commit):
    folder = out / f"{bench}-{corner}"
    began = time.time()
    done = subprocess.run(["signoff", "sim", cfg, bench, "--corner", corner, "--samples", "0", "--out", str(folder),
                           "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    minutes = (time.time() - began) / 60
    (out / f"{bench}-{corner}.txt").write_text(f"# exit {done.returncode}, {minutes:.2f} minutes, commit {commit}\n"
                                               + text)
    return judged(bench, corner, text, done.returncode, minutes, commit)


def from_file(bench, corner, out):
    path = out / f"{bench}-{corner}.txt"
    if not path.exists():
        return bench, corner, [], f"no run ({path.name} missing)", 0.0, "", "-"
    text = path.read_text()
    m = re.match(r"# exit (-?\d+), ([0-9.]+) minutes, commit ([0-9a-f]{7,40})\n", text)
    if not m:
        return bench, corner, [], f"{path.name} has no exit line with its commit", 0.0, "", "-"
    return judged(bench, corner, text, int(m.group(1)), float(m.group(2)), m.group(3))


def table(results, commit):
    lines = [
        "Corner crossings",
        "================",
        "",
        f"Generated by ``tools/crossings.py`` (``make crossings``) at commit {commit}, from runs made at the "
        "commits of the table's last column; rerun it rather than edit this file. Each block's shortest bench at four corners beyond the specification's three, "
        "and the pll bench (the delay calibration's result, rows cal_lsb and cal_range) at eight more, with "
        "``signoff sim`` of ``crossings/hatch.toml`` or ``crossings/vdl_line.toml`` (the project's "
        "configurations with these corners), every row that the bench's figures feed judged there; mismatch "
        "samples left out (``--samples 0``), so a sampled row (duty) is not judged and its nominal figure "
        "stands in the figures column, as signoff sim printed it.",
        "",
    ]
    for c in CORNERS + CAL_CORNERS:
        lines += [f"- ``{c}``: {ABOUT[c]}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - bench (blocks)", "     - corner", "     - rows", "     - figures", "     - minutes",
              "     - commit"]
    for cfg, bench, blocks, corners in BENCHES:
        for c in corners:
            _, _, rows, error, minutes, figs, made = results[bench, c]
            if error:
                cell = f"run failed: {error}"
            elif not rows:
                cell = "no row printed"
            else:
                cell = "; ".join(f"{n} {'met' if ok else 'MISSED'}: {fig} ({lim})" for n, ok, fig, lim in rows)
            lines += [f"   * - {bench} ({blocks})", f"     - {c}", f"     - {cell}", f"     - {figs or '-'}",
                      f"     - {minutes:.1f}", f"     - {made}"]
    return "\n".join(lines) + "\n"


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=8)
    ap.add_argument("--out", default=str(ROOT / "build/crossings"))
    ap.add_argument("--table", default=str(ROOT / "doc/crossings.rst"))
    ap.add_argument("--from-runs", action="store_true")
    ap.add_argument("--only", default="", help="benches to rerun, comma-separated; the others from their files")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    jobs = [(cfg, bench, c) for cfg, bench, _, corners in BENCHES for c in corners]
    # the longest benches first
    jobs.sort(key=lambda j: {"pll": 0, "divbuf": 1, "divsel": 2}.get(j[1], 3))
    results = {}
    only = [b for b in a.only.split(",") if b]
    unknown = set(only) - {bench for _, bench, _, _ in BENCHES}
    if unknown or (only and a.from_runs):
        raise SystemExit(f"crossings: --only takes benches of {[b for _, b, _, _ in BENCHES]} without --from-runs")
    fresh = [j for j in jobs if not a.from_runs and (not only or j[1] in only)]
    for cfg, bench, c in jobs:
        if (cfg, bench, c) not in fresh:
            results[bench, c] = from_file(bench, c, out)
    if fresh:
        with concurrent.futures.ThreadPoolExecutor(max_workers=a.j) as pool:
            for r in pool.map(lambda j: run(j[0], j[1], j[2], out, commit), fresh):
                results[r[0], r[1]] = r
                print(f"{r[0]} {r[1]}: {len(r[2])} rows, {sum(not ok for _, ok, _, _ in r[2])} missed"
                      + (f", run failed: {r[3]}" if r[3] else "") + f" ({r[4]:.1f} min)", flush=True)
    Path(a.table).write_text(table(results, commit))
    print(f"table written to {a.table}")


if __name__ == "__main__":
    main(sys.argv[1:])
