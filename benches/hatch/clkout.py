"""clkout: duty cycle of the ADC sampling clock, dco_buf -> clkdiv2 -> clkbuf (DR-13).

dco_buf is driven at p, n by an ideal differential sine like the tank's: 3.2 GHz, 0.6 V a
side (1.2 V differential amplitude) around vdd/2. Its ckh drives clkdiv2, whose o/ob drive
clkbuf, with 150 fF (the ADC's clock pin) on each clkbuf output; ckd carries 30 fF, the
prescaler's clock load. One transient holds two copies of this chain from the same
sources: copy A starts with both divider flops at 0, copy B with both at 1 (.ic), so
each start-up from equal states is checked. Copy A gives the figures: after 5 ns of
start-up, 20 output cycles at 200+ time steps a cycle, each output's duty at its own
mid-swing (vdd/2), the skew of o rising against ob falling, and the power of clkdiv2 +
clkbuf (separate supply vdda). Prints duty_pct (the output farther from 50 %),
duty_p_pct, duty_n_pct, skew_ps, power_mw and dco_buf_power_mw.
"""
from .common import BenchError, Corner, crossings, deck, figure, measures, ngspice, read_table, say

FIN = 3.2e9                 # DCO frequency, Hz
AMP = 0.6                   # sine amplitude a side, V
START = 5e-9                # start-up ignored, s
CYCLES = 20                 # output cycles measured
TOUT = 2 / FIN              # output period
STEP = TOUT / 200           # max time step: 200 a cycle
STOP = START + (CYCLES + 1.5) * TOUT


def chain(tag, state):
    """One dco_buf -> clkdiv2 -> clkbuf chain from the shared sine, divider flops at state."""
    return f"""
xbuf{tag} p n ckd{tag} ckh{tag} vddb{tag} 0 dco_buf
cckd{tag} ckd{tag} 0 30f
xdiv{tag} ckh{tag} i{tag} ib{tag} vdda{tag} 0 clkdiv2
xout{tag} i{tag} ib{tag} o{tag} ob{tag} vdda{tag} 0 clkbuf
co{tag} o{tag} 0 150f
cob{tag} ob{tag} 0 150f
vddb{tag} vddb{tag} 0 {{vdd}}
vdda{tag} vdda{tag} 0 {{vdd}}
.ic v(xdiv{tag}.a)={state} v(xdiv{tag}.b)={state}
"""


def duty_pct(t, v, level, start, cycles):
    """Duty (%) of v at level over `cycles` whole periods from its first rising crossing after
    start: the mean high time over the mean period (first to last rising edge)."""
    if len(t) != len(v) or len(t) < 3:
        raise BenchError(f"duty: {len(t)} times for {len(v)} values")
    rise = [x for x in crossings(t, v, level, True) if x > start][:cycles + 1]
    if len(rise) < cycles + 1:
        raise BenchError(f"duty: {len(rise)} rising crossings after {start * 1e9:g} ns, {cycles + 1} needed")
    fall = [f for f in crossings(t, v, level, False) if f > rise[0]][:cycles]
    if len(fall) < cycles or any(not (r < f < r2) for r, f, r2 in zip(rise, fall, rise[1:])):
        raise BenchError("duty: falling crossings do not alternate with the rising ones")
    period = (rise[-1] - rise[0]) / cycles
    high = sum(f - r for r, f in zip(rise, fall)) / cycles
    return 100 * high / period


def worse_duty(dp, dn):
    """The duty farther from 50 %."""
    return dp if abs(dp - 50) >= abs(dn - 50) else dn


def complementary(name, t, o, ob, level, start, cycles=CYCLES, tout=TOUT):
    """(period, worst): o toggles at 1 / tout after start, and every o rise after start has an ob
    fall within a quarter cycle, that fall before start or after it (an edge pair may straddle
    start). Raises BenchError otherwise."""
    rise = [x for x in crossings(t, o, level, True) if x > start]
    fall = crossings(t, ob, level, False)
    if len(rise) < cycles or len([f for f in fall if f > start]) < cycles:
        raise BenchError(f"{name}: {len(rise)} o rises, {len([f for f in fall if f > start])} ob falls after "
                         f"{start * 1e9:g} ns")
    period = (rise[-1] - rise[0]) / (len(rise) - 1)
    if abs(period / tout - 1) > 0.01:
        raise BenchError(f"{name}: o period {period * 1e12:.1f} ps, not {tout * 1e12:.1f} ps")
    worst = max(min(abs(f - r) for f in fall) for r in rise)
    if worst > tout / 4:
        raise BenchError(f"{name}: o and ob not complementary (an o rise is {worst * 1e12:.0f} ps from any ob fall)")
    return period, worst


def main():
    corner = Corner()
    say(corner.describe())
    say(f"drive: ideal differential sine {FIN / 1e9:g} GHz, {AMP:g} V a side around vdd/2; "
        f"150 fF on o and ob; max step {STEP * 1e12:.2f} ps ({TOUT / STEP:.0f} a cycle)")
    body = f"""
.option method=trap
vp p 0 sin({{vdd/2}} {AMP} {FIN})
vn n 0 sin({{vdd/2}} {-AMP} {FIN})
{chain('a', 0)}
{chain('b', '{vdd}')}
.tran {STEP} {STOP} 0 {STEP}
.meas tran i_div avg i(vddaa) from={START} to={STOP}
.meas tran i_buf avg i(vddba) from={START} to={STOP}
.control
set wr_singlescale
run
wrdata clkout.txt v(oa) v(oba) v(ob) v(obb)
.endc
"""
    path = deck(corner, "clkout", body)
    log = ngspice(path, minutes=5)
    m = measures(log, ["i_div", "i_buf"], path)
    t, oa, oba, ob_, obb = read_table(corner.dir / "clkout.txt")
    half = corner.vdd / 2

    for name, o, ob in (("start from both flops at 0", oa, oba), ("start from both flops at 1", ob_, obb)):
        period, worst = complementary(name, t, o, ob, half, START)
        say(f"{name}: o and ob complementary, period {period * 1e12:.1f} ps, o rise to ob fall within {worst * 1e12:.1f} ps")

    dp, dn = duty_pct(t, oa, half, START, CYCLES), duty_pct(t, oba, half, START, CYCLES)
    rise = [x for x in crossings(t, oa, half, True) if x > START][:CYCLES]
    fall = crossings(t, oba, half, False)          # all of them: a pair may straddle START
    skew = sum(min(fall, key=lambda f: abs(f - r)) - r for r in rise) / len(rise)
    figure("duty_pct", worse_duty(dp, dn))
    figure("duty_p_pct", dp)
    figure("duty_n_pct", dn)
    figure("skew_ps", skew * 1e12)
    figure("power_mw", -m["i_div"] * corner.vdd * 1e3)
    figure("dco_buf_power_mw", -m["i_buf"] * corner.vdd * 1e3)
    figure("fin_ghz", FIN / 1e9)
