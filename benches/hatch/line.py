"""Bench line: the Vernier delay line alone, loaded as the slow line of the TDC.

Each tap drives 8 saff clock inputs (the saff's tail, reference and two precharge gates, merged
into one device of each kind a tap, as tdc.loaded_line draws them) and the tap's wire across
the comparator array, the capacitor that analog/tdc.spice puts on a slow tap. One transient
runs four copies of the line side by side at codes 0 (the fastest), 1, 64 and 127 of range 0;
tau is the least-squares slope of the 12 tap crossings at vdd/2. Figure: tau_fastest_ps (locked
row line_reach); the other codes are printed as comments and must give longer delays.
"""
import time

from hatch.common import BenchError, Corner, figure, say
from hatch import tdc

CODES = (0, 1, 64, 127)          # code 0 has every DAC leg on: the fastest


def main():
    corner = Corner()
    say(corner.describe())
    if corner.seed:
        raise BenchError("the line bench has no mismatch figure: run it without samples")
    begin = time.time()
    taus = tdc.run_lines(corner, "line", [("slow", c) for c in CODES])
    say(f"slow-line load a tap: {tdc.SLOW_LOAD} saff ck inputs and {tdc.tap_wire_ff('slow'):g} fF of wire (analog/tdc.spice)")
    for code, tau in zip(CODES, taus):
        say(f"code {code:3d} (range {code >> 7}, fine {code & 127:3d}): tau = {tau * 1e12:7.2f} ps")
    if not all(a < b for a, b in zip(taus, taus[1:])):
        raise BenchError(f"tau does not rise with the code: {[round(t * 1e12, 2) for t in taus]} ps at codes {CODES}")
    figure("tau_fastest_ps", taus[0] * 1e12)
    say(f"bench time {time.time() - begin:.0f} s on one core")
