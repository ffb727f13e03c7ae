* prescaler45: TSPC 4/5 dual-modulus prescaler, logic merged into the first stage of FF1
* Ports: ck mc o vdd vss
* Divides ck by 5 when mc = 1 (vdd), by 4 when mc = 0; o rises once a division cycle.
* Each TSPC flop is three stages (gate with a clocked pull-up, precharged n-stage,
* clocked output stage) and stores the complement of its first-stage gate function:
*   FF1: q1  = not(q2 or (q3 and mc))   AOI21 in the first stage
*   FF2: q2b = not(q1)
*   FF3: q3  = not(q2b) = q2 delayed
* States q1 q2 q3: /5 000 100 110 011 001, /4 100 110 011 001. mc is read at the clock
* edge that leaves 001, three ck periods after o rises: the counters get ~3 periods.
* Loop FF1 -> FF2 -> inverter -> FF1 sets the top frequency; FF3 -> FF1 has no inverter.
.subckt prescaler45 ck mc o vdd vss
* ---- FF1, first stage: AOI21 under a clocked pull-up (x1 = not(q2 + q3 mc) while ck low)
* three series pfets (ck, q2, q3|mc) at 3 um each: pull-up as strong as a 1 um nfet
XP1A s1a mc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XP1B s1a q3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XP1C s1b q2 s1a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XP1K x1 ck s1b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
* pull-down: q2 alone, or q3 and mc in series (2 um for the stacked pair)
XN1A x1 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XN1B x1 q3 s1c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN1C s1c mc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* FF1, second stage: y1 precharged while ck low, discharged on the rising edge when x1 = 1
XP1D y1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN1D y1 x1 s1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN1E s1d ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* FF1, output stage: q1 = not(y1) while ck high, held while ck low
XP1F q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN1F q1 ck s1f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN1G s1f y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* ---- FF2 (q2b = not q1): plain TSPC, same stage sizes as FF1 with a 2 um / 1 um input
XP2A s2a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP2K x2 ck s2a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN2A x2 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2D y2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN2D y2 x2 s2d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN2E s2d ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* q2b drives FF3, the loop inverter and the output inverter: 3 um / 2 um output stage
XP2F q2b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XN2F q2b ck s2f vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XN2G s2f y2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* loop inverter q2 = not q2b, small: it drives only FF1's q2 gates (~6 fF)
XP2I q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN2I q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ---- FF3 (q3 = q2 one ck period late): plain TSPC as FF2, lighter output (drives FF1 only)
XP3A s3a q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP3K x3 ck s3a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN3A x3 q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP3D y3 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN3D y3 x3 s3d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN3E s3d ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XP3F q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN3F q3 ck s3f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XN3G s3f y3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* ---- output: o = not q2b (rises with q2), one inverter off the loop, sized for the
* counters' clock (~40 fF of TSPC clock gates): 4 um / 2 um
XPO o q2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNO o q2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends prescaler45
