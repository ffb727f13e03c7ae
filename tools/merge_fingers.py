"""Merge the parallel fingers of a flat extracted netlist into one device each.

python3 tools/merge_fingers.py IN.spice OUT.spice

Magic writes every finger of a multi-finger transistor as its own instance (the delay line's
12 cells: 739 instances against the schematic's 76). The kit's device subcircuits cost
~0.8 MB of ngspice memory an instance, so eight extracted lines in one deck took 4.9 GB. Fingers
that share gate, bulk, model and length and join the same two nets (either way round) become one
instance with w summed, nf their count, and each net's junction area and perimeter summed onto the
side that touches it: the devices of the schematic, with the drawn diffusion. Capacitors and every
other line pass through unchanged. A line that can't be read fails.
"""
import re
import sys

PARAMS = ("ad", "pd", "as", "ps", "w", "l")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """An ngspice number with its scale suffix (2.142k); ValueError otherwise."""
    m = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2) or ""]


def parse_device(line):
    """X.. d g s b model k=v ... -> dict, or ValueError for a line that is not such a device."""
    tok = line.split()
    if len(tok) < 7 or not tok[0].upper().startswith("X"):
        raise ValueError(f"not a device line: {line!r}")
    name, d, g, s, b, model = tok[:6]
    kv = {}
    for t in tok[6:]:
        m = re.fullmatch(r"(\w+)=(\S+)", t)
        if not m:
            raise ValueError(f"unreadable parameter {t!r} in {line!r}")
        kv[m.group(1).lower()] = number(m.group(2))
    extra = set(kv) - set(PARAMS) - {"nf", "m"}
    missing = set(PARAMS) - set(kv)
    if extra or missing or kv.get("m", 1) != 1:
        raise ValueError(f"device {name}: parameters {sorted(kv)} are not ad pd as ps w l: {line!r}")
    return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "nf": int(kv.pop("nf", 1)), **kv}


def merge(devices):
    """Group fingers and return merged devices in the order of each group's first finger."""
    groups = {}
    for dev in devices:
        a, c = sorted((dev["d"], dev["s"]))
        key = (dev["model"], dev["g"], dev["b"], dev["l"], a, c)
        groups.setdefault(key, []).append(dev)
    out = []
    for (model, g, b, l, a, c), fingers in groups.items():
        area = {a: 0.0, c: 0.0}
        perim = {a: 0.0, c: 0.0}
        for f in fingers:
            area[f["d"]] += f["ad"]
            perim[f["d"]] += f["pd"]
            area[f["s"]] += f["as"]
            perim[f["s"]] += f["ps"]
        # a device whose drain and source are one net (a gate capacitor) holds both on that net
        out.append({"name": fingers[0]["name"], "d": a, "g": g, "s": c, "b": b, "model": model,
                    "w": sum(f["w"] for f in fingers), "l": l, "nf": sum(f["nf"] for f in fingers),
                    "ad": area[a] if a != c else area[a] / 2, "pd": perim[a] if a != c else perim[a] / 2,
                    "as": area[c] if a != c else area[c] / 2, "ps": perim[c] if a != c else perim[c] / 2})
    return out


def fmt(dev):
    nf = f" nf={dev['nf']}" if dev["nf"] > 1 else ""
    return (f"{dev['name']} {dev['d']} {dev['g']} {dev['s']} {dev['b']} {dev['model']} w={dev['w']:.6g} "
            f"l={dev['l']:.6g}{nf} ad={dev['ad']:.6g} as={dev['as']:.6g} pd={dev['pd']:.6g} ps={dev['ps']:.6g}")


def run(text):
    lines = text.splitlines()
    head, devices, rest = [], [], []
    for line in lines:
        if line[:1].upper() == "X":
            devices.append(parse_device(line))
        elif devices:
            rest.append(line)
        else:
            head.append(line)
    if not devices:
        raise ValueError("no device lines")
    if not any(l.lower().startswith(".subckt") for l in head) or not any(l.lower().startswith(".ends") for l in rest):
        raise ValueError("not one .subckt ... .ends with its devices inside")
    if any(l[:1].upper() == "X" for l in rest):
        raise ValueError("device lines after other lines")
    merged = merge(devices)
    note = f"* fingers merged by tools/merge_fingers.py: {len(devices)} instances into {len(merged)}"
    return "\n".join(head[:1] + [note] + head[1:] + [fmt(d) for d in merged] + rest) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        text = open(argv[1]).read()
        out = run(text)
    except (OSError, ValueError) as err:
        raise SystemExit(f"merge_fingers: {err}")
    open(argv[2], "w").write(out)


if __name__ == "__main__":
    main(sys.argv)
