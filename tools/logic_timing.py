"""logic_timing: the summary of tools/logic_timing.tcl's report (make logic-timing).

    python3 tools/logic_timing.py REPORT

Prints the worst REF_CK paths register to register, from the TDC's q, and from q's counts'
registers (the decode and cancel), each register named by its bus (bits merged), the slack
against the 10 ns period, and the figures
  ref_ck_q_to_reg_ns   the worst path from q, from q's launch at the REF_CK fall (5 ns)
  ref_ck_q_stage_ns    the worst path from q's counts' registers (clock to q and logic)
  ref_ck_reg_to_reg_ns the worst path register to register
  q_slack_ns           the q paths' worst slack (the two above from q)
  reg_to_reg_slack_ns  the worst slack register to register.
Exits 1 when the report lacks any of the three kinds (a failed run is never a pass) and 3 when
a q path misses its clock. The register-to-register paths (the filter's product and adders, and
what hangs off them) are left to the logic's flow: their slack is printed as a figure and does
not fail the target on its own.
"""
import re
import sys

LINE = re.compile(r"^(reg_to_reg|q_to_reg|q_stage) \d+: (\S+) -> (\S+)  arrival (-?[\d.]+) ns  slack (-?[\d.]+) ns$")
KINDS = (("q_to_reg", "from q (launched at the REF_CK fall, 5 ns)", 5.0),
         ("q_stage", "from q's counts' registers (decode and cancel)", 0.0),
         ("reg_to_reg", "register to register (left to the flow)", 0.0))


def bus(name):
    return re.sub(r"\[\d+\]$", "", name)


def parse(text):
    """{kind: [(start bus, end bus, arrival, slack), ...]}, worst first."""
    paths = {kind: [] for kind, _, _ in KINDS}
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            kind, start, end, arrival, slack = m.groups()
            paths[kind].append((bus(start), bus(end), float(arrival), float(slack)))
    for kind, found in paths.items():
        if not found:
            raise ValueError(f"no {kind} path in the report")
        found.sort(key=lambda p: p[3])
    return paths


def main(argv):
    if len(argv) != 2:
        print(__doc__)
        return 1
    try:
        with open(argv[1]) as f:
            paths = parse(f.read())
    except (OSError, ValueError) as err:
        print(f"logic_timing: {err}")
        return 1
    for kind, label, launch in KINDS:
        seen = set()
        print(f"worst paths {label}:")
        for start, end, arrival, slack in paths[kind]:
            if (start, end) in seen:
                continue
            seen.add((start, end))
            if len(seen) <= 6:
                print(f"  {start} -> {end}: {arrival - launch:.3f} ns, slack {slack:.3f} ns")
        print(f"ref_ck_{kind}_ns = {paths[kind][0][2] - launch:.3f}")
    q_slack = min(paths["q_to_reg"][0][3], paths["q_stage"][0][3])
    print(f"q_slack_ns = {q_slack:.3f}")
    print(f"reg_to_reg_slack_ns = {paths['reg_to_reg'][0][3]:.3f}")
    if q_slack < 0:
        print("logic_timing: a q path misses the REF_CK period")
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
