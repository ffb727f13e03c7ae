"""The TDC netlist analog/tdc.spice against the comparator map of tools/tdc_map.py (design review DR-1).

Read from the transistor netlist: saff i sits on slow tap m_i (ck) and fast tap n_i (d) and feeds
retiming flop i, which drives q[i]; every configuration has one comparator for every code -16..+15
with n in [c+3, c+7]; every slow tap and fast tap 0 carry 8 saff ck inputs and every other fast tap
7 d inputs (gate widths, the merged dummy devices included), with equal wires; both lines' input
buffers take the slow line's PMOS bias (equal tap 0s); no instance carries a multiplier. Each check also runs on a copy of the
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
SAFF = (ROOT / "analog" / "saff.spice").read_text()
LINE = (ROOT / "analog" / "vdl_line.spice").read_text()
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


def width(fields):
    return float(next(x for x in fields if x.startswith("w="))[2:])


def saff_gates(pin):
    """{"n": W, "p": W} (um) of the saff's transistors whose gate is its port `pin`."""
    ports, rows = body_of(SAFF, "saff")
    assert ports[:2] == ["d", "ck"], ports
    out = Counter()
    for f in rows:
        if len(f) > 5 and "sky130_fd_pr__" in f[5] and f[2] == pin:
            out["p" if "pfet" in f[5] else "n"] += width(f)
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
    line_ports = body_of(LINE, "vdl_line")[0]
    pin = lambda inst, port: dict(zip(line_ports, lines.get(inst, ([],))[0])).get(port)
    slow_bias = pin("XLS", "vbp")
    if slow_bias is None or pin("XLS", "bufbp") != slow_bias or pin("XLF", "bufbp") != slow_bias \
            or pin("XLF", "vbp") == slow_bias:
        out.append("the lines' input buffers do not both take the slow line's vbp")
    narrow = [f[0] for f in rows if len(f) > 5 and "sky130_fd_pr__" in f[5] and width(f) < 0.42]
    if narrow:
        out.append(f"transistors under the kit's 0.42 um, which has no model for them: {narrow}")
    if any(mult != 1 for pins, mult in list(saffs.values()) + list(flops.values())):
        out.append("a multiplier on a saff or retime instance (the kit's devices ignore it)")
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
    # equal loads: the gate width, NMOS and PMOS apart, that each tap drives through the saffs'
    # inputs and the merged dummy devices: that of 8 saff ck inputs on every slow tap and on fast
    # tap 0, of 7 d inputs on every other fast tap
    unit_ck, unit_d = saff_gates("ck"), saff_gates("d")
    load = {f"{p}{k}": Counter() for p in ("ts", "tf") for k in range(12)}
    for pins, mult in saffs.values():
        for pin, unit in ((pins[0], unit_d), (pins[1], unit_ck)):
            if pin in load:
                for kind, w in unit.items():
                    load[pin][kind] += w * mult
    for f in rows:
        if len(f) > 5 and f[0].upper().startswith("X") and "sky130_fd_pr__" in f[5] and f[2] in load:
            load[f[2]]["p" if "pfet" in f[5] else "n"] += width(f)
    rounded = lambda c: {k: round(v, 3) for k, v in c.items() if round(v, 3)}
    want_ck = rounded(Counter({k: v * SLOW_LOAD for k, v in unit_ck.items()}))
    want_d = rounded(Counter({k: v * FAST_LOAD for k, v in unit_d.items()}))
    for tap, c in load.items():
        want = want_ck if tap.startswith("ts") or tap == "tf0" else want_d
        if rounded(c) != want:
            out.append(f"{'slow' if tap.startswith('ts') else 'fast'} tap {tap[2:]}: gates {rounded(c)} um, not {want}")
    if any(pins[0].startswith("ts") or pins[1].startswith("tf") for pins, _ in saffs.values()):
        out.append("a saff takes d from a slow tap or ck from a fast tap")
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
        self.assertIn("fast tap 5: gates {'n': 3.0} um, not {'n': 3.5}", found)

    def test_missing_dummy_found(self):
        bad = re.sub(r"^XDPs0 .*$", "", NETLIST, flags=re.M)
        self.assertTrue(any(p.startswith("slow tap 0:") for p in problems(bad)))

    def test_unequal_wire_found(self):
        bad = re.sub(r"^(Cwts3 ts3 vss )\S+", r"\g<1>10f", NETLIST, flags=re.M)
        self.assertIn("unequal tap wires", problems(bad))

    def test_multiplier_found(self):
        # m = k on an instance is ignored by the kit's devices inside it (an m = 4 saff took the
        # charge of one)
        bad = NETLIST.replace("XC20 tf9 ts4 sq20 sqb20 vdd vss saff", "XC20 tf9 ts4 sq20 sqb20 vdd vss saff m=2")
        self.assertIn("a multiplier on a saff or retime instance (the kit's devices ignore it)", problems(bad))

    def test_narrow_device_found(self):
        bad = NETLIST.replace("XDL3 vss tf3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ", "XDL3 vss tf3 vss vss sky130_fd_pr__nfet_01v8 w=0.375 ")
        self.assertIn("transistors under the kit's 0.42 um, which has no model for them: ['XDL3']", problems(bad))

    def test_retime_order_found(self):
        bad = NETLIST.replace("XR3 sq3 rc q3 ", "XR3 sq4 rc q3 ")
        self.assertIn("retime 3: not d = sq3, ck = rc, q = q3", problems(bad))

    def test_buffer_bias_found(self):
        # the fast line's buffer on its own bias: the tap 0s part by the lines' starved delays
        bad = NETLIST.replace("df8 vbpf vbps vdd vss vdl_line", "df8 vbpf vbpf vdd vss vdl_line")
        self.assertIn("the lines' input buffers do not both take the slow line's vbp", problems(bad))
        # both buffers on the fast line's bias
        bad = NETLIST.replace("ds8 vbps vbps vdd", "ds8 vbps vbpf vdd").replace("df8 vbpf vbps vdd", "df8 vbpf vbpf vdd")
        self.assertIn("the lines' input buffers do not both take the slow line's vbp", problems(bad))

    def test_garbled_netlist_fails(self):
        with self.assertRaises(ValueError):
            problems((ROOT / "tests" / "cases" / "tdc_garbled.spice").read_text())


if __name__ == "__main__":
    unittest.main()
