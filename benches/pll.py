#!/usr/bin/env python3
"""benches/pll.py BENCH: every bench of signoff/hatch.toml, one module each in benches/hatch/.

Run through signoff (signoff sim signoff/hatch.toml BENCH --corner tt), which sets the
corner, the run folder and the blocks' netlist. Prints 'name = number' figures; any failed
simulation or measure gives a message on stderr and a non-zero exit.
"""
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hatch.common import BenchError  # noqa: E402

BENCHES = ("dco", "tdc", "line", "clkout", "divsel", "rtl", "loop", "loop_b", "pll", "transfer", "divbuf")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: benches/pll.py BENCH, with BENCH one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        importlib.import_module(f"hatch.{ {'pll': 'pllrows'}.get(argv[0], argv[0])}").main()
    except BenchError as error:
        print(f"bench {argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
