"""The TDC netlist analog/tdc.spice against the comparator map of tools/tdc_map.py (design review DR-1).

Read from the transistor netlist: saff i sits on slow tap m_i (ck) and fast tap n_i (d) and feeds
retiming flop i, which drives q[i]; every configuration has one comparator for every code -16..+15
with n in [c+3, c+7]; every slow tap and fast tap 0 carry 8 saff ck inputs and every other fast tap
7 d inputs, dummies (m = k) included, with equal wires. Each check also runs on a copy of the
netlist with one fault written in, which it must find.
"""
import re
import sys
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import tdc_map  # noqa: E402

NETLIST = (ROOT / "analog" / "tdc.spice").read_text()
SLOW_LOAD, FAST_LOAD = 8, 7


def body_of(text, name="tdc"):
    """(ports, [fields of each element line]) of .subckt name; ValueError when it is missing."""
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}\b", text, re.M | re.S)
    if not match:
        raise ValueError(f"no .subckt {name} ... .ends {name}")
    rows = [l.split("$")[0].split() for l in match.group(2).split("\n")]
    return match.group(1).split(), [f for f in rows if f and not f[0].startswith("*")]


def instances(rows, cell):
    """{name: (pins, multiplier)} of the instances of a subcircuit cell."""
    out = {}
    for f in rows:
        if f[0].upper().startswith("X"):
            params = [x for x in f[1:] if "=" in x]
            words = [x for x in f[1:] if "=" not in x]
            if words and words[-1] == cell:
                mult = [int(p.split("=")[1]) for p in params if p.lower().startswith("m=")]
                out[f[0]] = (words[:-1], mult[0] if mult else 1)
    return out


def problems(text):
    """Every way the netlist departs from the map and the equal-load rule, as sentences."""
    out = []
    ports, rows = body_of(text)
    want = (["start", "stop", "cal_zero", "dth0", "dth1"] + [f"ds{k}" for k in range(9)] +
            [f"df{k}" for k in range(9)] + [f"q{i}" for i in range(52)] + ["vdd", "vss"])
    if ports != want:
        out.append("ports differ from the plan's tdc row")
    pairs = tdc_map.comparators()
    saffs = instances(rows, "saff")
    comps = {k: v for k, v in saffs.items() if re.fullmatch(r"XC\d+", k)}
    if len(comps) != len(pairs):
        out.append(f"{len(comps)} comparators, the map has {len(pairs)}")
    names = [f[0] for f in rows if re.fullmatch(r"XC\d+", f[0])]
    if names != [f"XC{i}" for i in range(len(names))]:
        out.append("comparators not in map order")
    for i, (m, n) in enumerate(pairs):
        pins, mult = comps.get(f"XC{i}", ([], 0))
        if pins[:3] != [f"tf{n}", f"ts{m}", f"sq{i}"] or mult != 1:
            out.append(f"saff {i}: not d = tf{n}, ck = ts{m}, q = sq{i}")
    flops = instances(rows, "retime")
    for i in range(len(pairs)):
        pins, mult = flops.get(f"XR{i}", ([], 0))
        if pins[:3] != [f"sq{i}", "rc", f"q{i}"] or mult != 1:
            out.append(f"retime {i}: not d = sq{i}, ck = rc, q = q{i}")
    lines = instances(rows, "vdl_line")
    taps = lambda p: [f"{p}{k}" for k in range(12)]
    if lines.get("XLS", ([],))[0][2:14] != taps("ts") or lines.get("XLF", ([],))[0][2:14] != taps("tf"):
        out.append("the lines' taps are not ts0..ts11 (XLS) and tf0..tf11 (XLF)")
    # DR-1: every configuration has exactly one comparator for every code, read from the netlist
    on = Counter()
    for pins, mult in comps.values():
        if pins[0].startswith("tf") and pins[1].startswith("ts"):
            on[(int(pins[1][2:]), int(pins[0][2:]))] += mult
    for c in range(4):
        for t in range(tdc_map.T_MIN, tdc_map.T_MAX + 1):
            reps = sum(k for (m, n), k in on.items() if 5 * m - 4 * n == t and c + 3 <= n <= c + 7)
            if reps != 1:
                out.append(f"configuration {c}, code {t:+d}: {reps} comparators")
    # equal loads: saff inputs (dummies counted by m) and wires on every tap
    ck, d = Counter(), Counter()
    for pins, mult in saffs.values():
        d[pins[0]] += mult
        ck[pins[1]] += mult
    for k in range(12):
        if ck[f"ts{k}"] != SLOW_LOAD or d[f"ts{k}"]:
            out.append(f"slow tap {k}: {ck[f'ts{k}']} ck and {d[f'ts{k}']} d inputs")
        want_ck, want_d = (SLOW_LOAD, 0) if k == 0 else (0, FAST_LOAD)
        if ck[f"tf{k}"] != want_ck or d[f"tf{k}"] != want_d:
            out.append(f"fast tap {k}: {ck[f'tf{k}']} ck and {d[f'tf{k}']} d inputs")
    wires = Counter()
    for f in rows:
        if f[0].upper().startswith("C") and re.fullmatch(r"t[sf]\d+", f[1]):
            wires[f[1]] += 1
            wires[("value", f[3])] += 1
    if any(wires[f"{p}{k}"] != 1 for p in ("ts", "tf") for k in range(12)):
        out.append("not one wire capacitor on every tap")
    if len([key for key in wires if isinstance(key, tuple)]) != 1:
        out.append("unequal tap wires")
    return out


class TdcNetlist(unittest.TestCase):
    def test_netlist_follows_the_map(self):
        self.assertEqual(problems(NETLIST), [])

    def test_every_code_in_every_configuration(self):
        # the map itself: 52 comparators, m = 0..11, n = 3..10
        pairs = tdc_map.comparators()
        self.assertEqual(len(pairs), 52)
        self.assertEqual({m for m, _ in pairs}, set(range(12)))
        self.assertEqual({n for _, n in pairs}, set(range(3, 11)))
        for c, row in tdc_map.table().items():
            self.assertEqual([5 * pairs[i][0] - 4 * pairs[i][1] for i in row], list(range(-16, 16)))

    def test_swapped_inputs_found(self):
        bad = NETLIST.replace("XC7 tf5 ts2 ", "XC7 ts2 tf5 ")
        self.assertIn("saff 7: not d = tf5, ck = ts2, q = sq7", problems(bad))

    def test_wrong_tap_found(self):
        # comparator 16 (m 4, n 5, code 0) moved to fast tap 6: code 0 goes missing in every configuration
        bad = NETLIST.replace("XC16 tf5 ts4 ", "XC16 tf6 ts4 ")
        found = problems(bad)
        self.assertIn("configuration 0, code +0: 0 comparators", found)
        self.assertTrue(any(p.startswith("fast tap 5: 0 ck and 6 d") for p in found), found)

    def test_missing_dummy_found(self):
        bad = re.sub(r"^XDS0 .*$", "", NETLIST, flags=re.M)
        self.assertTrue(any(p.startswith("slow tap 0:") for p in problems(bad)))

    def test_unequal_wire_found(self):
        bad = re.sub(r"^(Cwts3 ts3 vss )\S+", r"\g<1>10f", NETLIST, flags=re.M)
        self.assertIn("unequal tap wires", problems(bad))

    def test_retime_order_found(self):
        bad = NETLIST.replace("XR3 sq3 rc q3 ", "XR3 sq4 rc q3 ")
        self.assertIn("retime 3: not d = sq3, ck = rc, q = q3", problems(bad))

    def test_garbled_netlist_fails(self):
        with self.assertRaises(ValueError):
            problems((ROOT / "tests" / "cases" / "tdc_garbled.spice").read_text())


if __name__ == "__main__":
    unittest.main()
