"""logic_timing: the summary of tools/logic_timing.tcl's report (make logic-timing).

    python3 tools/logic_timing.py REPORT

Prints the worst REF_CK path register to register and from the TDC's q, each register named
by its bus (bits merged), the slack against the 10 ns period, and
ref_ck_reg_to_reg_ns = the worst path's data arrival (clock to q and logic) and
ref_ck_q_to_reg_ns = the same from q's launch on the falling edge. Exits 1 when the report
has no such line (a failed run is never a pass) and 3 when a path misses its clock.
"""
import re
import sys

LINE = re.compile(r"^(reg_to_reg|q_to_reg) \d+: (\S+) -> (\S+)  arrival (-?[\d.]+) ns  slack (-?[\d.]+) ns$")


def bus(name):
    return re.sub(r"\[\d+\]$", "", name)


def parse(text):
    """{kind: [(start bus, end bus, arrival, slack), ...]} in the report's order, worst first."""
    paths = {"reg_to_reg": [], "q_to_reg": []}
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
    for kind, label, launch in (("reg_to_reg", "register to register", 0.0),
                                ("q_to_reg", "from q (launched at the REF_CK fall, 5 ns)", 5.0)):
        seen = set()
        print(f"worst paths {label}:")
        for start, end, arrival, slack in paths[kind]:
            if (start, end) in seen:
                continue
            seen.add((start, end))
            if len(seen) <= 6:
                print(f"  {start} -> {end}: {arrival - launch:.3f} ns, slack {slack:.3f} ns")
        worst = paths[kind][0]
        print(f"ref_ck_{kind}_ns = {worst[2] - launch:.3f}")
    return 3 if min(p[0][3] for p in paths.values()) < 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
