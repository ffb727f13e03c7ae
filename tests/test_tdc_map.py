#!/usr/bin/env python3
"""Check analog/tdc.spice against the comparator map of tools/tdc_map.py (design review DR-1).

Checks, on the transistor netlist: the committed file equals tools/gen_tdc.py's output; saff i has
ck on slow tap m_i and d on fast tap n_i; its output reaches q[i] through retiming flop i; every
configuration has a comparator for every code -16..+15 with n in [c+3, c+7]; every tap of a line
carries the same number of saff inputs. Run: python3 tests/test_tdc_map.py (exit 1 on a failure).
"""
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_tdc  # noqa: E402
import tdc_map  # noqa: E402

failures = []


def check(ok, what):
    print(("ok    " if ok else "FAIL  ") + what)
    if not ok:
        failures.append(what)


def subckt_body(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}\b", text, re.M | re.S)
    if not match:
        return None, []
    return match.group(1).split(), [l for l in match.group(2).split("\n") if l.strip() and not l.startswith("*")]


def main():
    text = (ROOT / "analog" / "tdc.spice").read_text()
    check(text == gen_tdc.netlist(), "analog/tdc.spice equals the output of tools/gen_tdc.py")
    ports, body = subckt_body(text, "tdc")
    check(ports is not None, "analog/tdc.spice holds .subckt tdc ... .ends tdc")
    if ports is None:
        return
    want = (["start", "stop", "cal_zero", "dth0", "dth1"] + [f"ds{k}" for k in range(9)] +
            [f"df{k}" for k in range(9)] + [f"q{i}" for i in range(52)] + ["vdd", "vss"])
    check(ports == want, "tdc ports in the order of the architecture, buses bit by bit from bit 0")

    pairs = tdc_map.comparators()
    saffs = {}
    for line in body:
        f = line.split()
        if f and f[0].upper().startswith("X") and len(f) >= 8 and f[7] == "saff":
            saffs[f[0]] = f[1:7]          # d ck q qb vdd vss
    comps = {name: pins for name, pins in saffs.items() if re.fullmatch(r"XC\d+", name)}
    check(len(comps) == len(pairs) == 52, f"52 comparators (found {len(comps)}, map has {len(pairs)})")
    wrong = []
    for i, (m, n) in enumerate(pairs):
        pins = comps.get(f"XC{i}")
        if pins is None or pins[0] != f"tf{n}" or pins[1] != f"ts{m}" or pins[2] != f"sq{i}":
            wrong.append(i)
    check(not wrong, "saff i: ck = slow tap m_i, d = fast tap n_i, output sq_i" + (f" (wrong: {wrong})" if wrong else ""))

    # line taps: the slow line's taps are ts0..ts11, the fast line's tf0..tf11
    lines = {f[0]: f for f in (l.split() for l in body) if f and f[-1] == "vdl_line"}
    check(set(lines) == {"XLS", "XLF"}, "two vdl_lines, XLS (slow) and XLF (fast)")
    if set(lines) == {"XLS", "XLF"}:
        check(lines["XLS"][1:] == ["ins", "outs"] + [f"ts{k}" for k in range(12)] + [f"ds{k}" for k in range(9)] + ["vdd", "vss", "vdl_line"],
              "slow line: taps ts0..ts11, code ds0..ds8")
        check(lines["XLF"][1:] == ["inf", "outf"] + [f"tf{k}" for k in range(12)] + [f"df{k}" for k in range(9)] + ["vdd", "vss", "vdl_line"],
              "fast line: taps tf0..tf11, code df0..df8")

    # retiming: flop i takes sq_i (transmission gate XMA i) and drives q_i (output inverter XMK i)
    devs = {f[0]: f for f in (l.split() for l in body) if f}
    bad = [i for i in range(52) if devs.get(f"XMA{i}", [None, None])[1] != f"sq{i}" or devs.get(f"XMK{i}", [None, None])[1] != f"q{i}"]
    check(not bad, "retiming flop i: input sq_i, output q_i" + (f" (wrong: {bad})" if bad else ""))

    # DR-1: every configuration has every code -16..+15, with n in [c+3, c+7]
    on_net = {(int(pins[1][2:]), int(pins[0][2:])) for pins in comps.values()}
    missing = []
    for c in range(4):
        for t in range(tdc_map.T_MIN, tdc_map.T_MAX + 1):
            reps = [(m, n) for (m, n) in on_net if 5 * m - 4 * n == t and c + 3 <= n <= c + 7]
            if len(reps) != 1:
                missing.append((c, t, len(reps)))
    check(not missing, "every configuration 0..3 has exactly one comparator for every code -16..+15 "
          "(threshold 5m - 4n, n in [c+3, c+7])" + (f" (not so: {missing[:6]})" if missing else ""))

    # equal tap loads: the gate width, NMOS and PMOS apart, that each tap drives through the
    # comparators' inputs and the dummy loads must be that of SLOW_LOAD saff ck inputs on every
    # slow tap and FAST_LOAD saff d inputs on every fast tap
    saff_text = (ROOT / "analog" / "saff.spice").read_text().split("\n")
    saff_ports = next(l.split()[2:] for l in saff_text if l.startswith(".subckt saff"))
    def gate_width(lines, gate):
        """{kind: summed W} of the devices in lines whose gate is `gate`."""
        out = Counter()
        for f in (l.split() for l in lines):
            if len(f) > 5 and f[0].upper().startswith("X") and "sky130_fd_pr__" in f[5] and f[2] == gate:
                w = float(next(x for x in f if x.startswith("w="))[2:])
                out["n" if "nfet" in f[5] else "p"] += w
        return out
    ck_unit, d_unit = gate_width(saff_text, "ck"), gate_width(saff_text, "d")
    assert saff_ports[:2] == ["d", "ck"], saff_ports
    def tap_load(tap, pin):
        unit = ck_unit if pin == 1 else d_unit
        load = Counter()
        for pins in saffs.values():
            if pins[pin] == tap:
                load.update(unit)
        load.update(gate_width(body, tap))
        return {k: round(v, 3) for k, v in load.items()}
    want_ck = {k: round(v * gen_tdc.SLOW_LOAD, 3) for k, v in ck_unit.items()}
    want_d = {k: round(v * gen_tdc.FAST_LOAD, 3) for k, v in d_unit.items()}
    ck = {f"ts{k}": tap_load(f"ts{k}", 1) for k in range(12)}
    d = {f"tf{k}": tap_load(f"tf{k}", 0) for k in range(1, 12)}
    check(tap_load("tf0", 0) == want_ck, f"fast tap 0 (no comparator) drives the slow taps' load, {want_ck} um,"
          " so both input buffers drive the same load")
    check(all(v == want_ck for v in ck.values()),
          f"every slow tap drives the gates of {gen_tdc.SLOW_LOAD} saff ck inputs, {want_ck} um" +
          ("" if all(v == want_ck for v in ck.values()) else f" (not so: {ck})"))
    check(all(v == want_d for v in d.values()),
          f"every fast tap but tap 0 drives the gates of {gen_tdc.FAST_LOAD} saff d inputs, {want_d} um" +
          ("" if all(v == want_d for v in d.values()) else f" (not so: {d})"))
    no_cross = all(not pins[0].startswith("ts") and not pins[1].startswith("tf") for pins in saffs.values())
    check(no_cross, "no saff takes d from a slow tap or ck from a fast tap")


if __name__ == "__main__":
    main()
    print(f"{len(failures)} failure(s)")
    sys.exit(1 if failures else 0)
