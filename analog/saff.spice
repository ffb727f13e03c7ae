.subckt saff d ck q qb vdd vss
* sense-amplifier flip-flop (StrongARM, inverters, NOR SR latch): ck from a slow tap, d from a fast tap,
* both rising at their edge. ck low: sb, rb precharge high and the latch holds. ck rises: q = 1
* when d rose before ck. The reference input is ck itself, so the pair is symmetric and its
* time offset is set by mismatch alone.
* diffusion strips 0.29 um
* tail: 0.5 um; with the reference and the two precharge gates it is the ck load (~2.8 fF), 8 of which sit on each
* slow tap, so it is kept small: the slow line's speed at ss is set by this load
XM0 t ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* input: 0.5 um at minimum length, the one d load on the fast tap (~0.8 fF, 7 a tap)
XM1 x1 d t vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference: the input's twin, its gate on ck itself: the pair compares the d edge with the ck
* edge, which rises with the tail, so equal edges balance by symmetry (zero offset but mismatch)
* and whichever gate rose first wins; a gate at a fixed level instead left d to win or lose on
* its ramp's level during the evaluation (offsets of -60 to +190 ps inside the TDC)
XM2 x2 ck t vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cross-coupled NMOS: 0.84 um, regenerates within about 30 ps of ck at tt
XM3 sb rb x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 rb sb x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* cross-coupled PMOS: 0.84 um, holds the decided side at vdd against the latch's input load
XM5 sb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6 rb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge: 0.42 um (minimum) restores sb, rb within the 5 ns low half of ck; small ck load
XM7 sb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 rb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* x1-x2 short: minimum device always on (Nikolic), keeps a DC path so no charge is left from
* the last decision (no hysteresis between conversions)
XM9 x1 vdd x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverters: minimum, the one load on sb and rb, the same whichever way the latch holds.
* A NAND latch on sb, rb held the last decision there: the side that had to flip it fought its
* Miller charge, and the threshold moved toward the last decision by 6 / 12 / 6 ps at tt / ss / ff
* (lone saff on the taps' edges, two conversions, 0.5 ps steps; scratch decks at c190a5e); none
* with these inverters (the same decks at 9fc1c9d)
XMIS sbb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIPS sbb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIR rbb rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIPR rbb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR SR latch: q = nor(rbb, qb), qb = nor(sbb, q); 0.84 um series PMOS, 0.42 um NMOS
XM10 n1 rbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 q qb n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 q rbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 n2 sbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM15 qb q n2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 qb sbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q to the retiming flop beside it
Cwq q vss 1f $ 5 um
.ends saff
