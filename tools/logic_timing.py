"""logic_timing: the summary of tools/logic_timing.tcl's report (make logic-timing).

    python3 tools/logic_timing.py REPORT

Prints the worst REF_CK path register to register and from the TDC's q, each register named
by its bus (bits merged), the slack against the 10 ns period, and
ref_ck_reg_to_reg_ns = the worst path's data arrival (clock to q and logic),
ref_ck_q_to_reg_ns = the same from q's launch (the report's first line, q_launch, after the
REF rise: the TDC's retiming latches close early in the cycle), ref_ck_q_slack_ns = the worst
q path's slack and ref_ck_reg_to_reg_slack_ns. Exits 1 when the report has no such line or
no single launch (a failed run is never a pass) and 3 when a path misses its clock.
"""
import re
import sys

LAUNCH = re.compile(r"^q_launch (-?[\d.]+) ns$", re.M)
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


def launch(text):
    """q's launch after the REF rise (ns), from the report's single q_launch line."""
    found = LAUNCH.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} q_launch lines in the report, not one")
    value = float(found[0])
    if not 0 <= value < 10:
        raise ValueError(f"q_launch {value} ns is not within the 10 ns REF period")
    return value


def main(argv):
    if len(argv) != 2:
        print(__doc__)
        return 1
    try:
        with open(argv[1]) as f:
            text = f.read()
        paths = parse(text)
        q_launch = launch(text)
    except (OSError, ValueError) as err:
        print(f"logic_timing: {err}")
        return 1
    for kind, label, t_launch in (("reg_to_reg", "register to register", 0.0),
                                ("q_to_reg", f"from q (launched {q_launch:.3f} ns after the REF rise)", q_launch)):
        seen = set()
        print(f"worst paths {label}:")
        for start, end, arrival, slack in paths[kind]:
            if (start, end) in seen:
                continue
            seen.add((start, end))
            if len(seen) <= 6:
                print(f"  {start} -> {end}: {arrival - t_launch:.3f} ns, slack {slack:.3f} ns")
        worst = paths[kind][0]
        print(f"ref_ck_{kind}_ns = {worst[2] - t_launch:.3f}")
    print(f"ref_ck_reg_to_reg_slack_ns = {paths['reg_to_reg'][0][3]:.3f}")
    print(f"ref_ck_q_slack_ns = {paths['q_to_reg'][0][3]:.3f}")
    return 3 if min(p[0][3] for p in paths.values()) < 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
