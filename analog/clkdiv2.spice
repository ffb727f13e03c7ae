* clkdiv2: divide-by-two for the ADC sampling clock, two identical TSPC toggle flops
* Ports: ck o ob vdd vss
* FF A toggles (a <- not a). FF B takes its data from A's first-stage node xa = not a, so
* b <- a: one rising ck edge forces b opposite to a from any power-up state (both 0 or
* both 1 included), and from then on both toggle on the same edge (DR-13).
* The two flops are one layout: each output (a, b) and each first-stage node (xa, xb)
* carries the same gate load, with dummy first stages where the logic needs none, so
* a rises as b falls and vice versa with the same clock-to-output delays.
* Only rising ck edges are used: the duty of ck does not matter.
.subckt clkdiv2 ck o ob vdd vss
* ---- FF A, first stage: xa = not a while ck low (1.5 um / 0.75 um: ck is 3.2 GHz)
XPAA sa1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPAK xa ck sa1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNAA xa a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
* second stage: ya precharged while ck low, discharged on the rising edge if xa = 1
XPAD ya ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNAD ya xa sa3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNAE sa3 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* output stage: a = not ya while ck high; 3 um / 3 um drives the output inverter (~10 fF)
XPAF a ya vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XNAF a ck sa4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XNAG sa4 ya vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* ---- FF B, a copy of FF A with data xa: xb = not xa = a while ck low
XPBA sb1 xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPBK xb ck sb1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNBA xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XPBD yb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNBD yb xb sb3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNBE sb3 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPBF b yb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XNBF b ck sb4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XNBG sb4 yb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
* ---- dummy first stages: b sees the load that a sees from FF A's first stage, and xb
* sees the load that xa sees from FF B's first stage (outputs xdb, xdx unused)
XPCA sc1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPCK xdb ck sc1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNCA xdb b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XPDA sd1 xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPDK xdx ck sd1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNDA xdx xb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
* ---- static outputs: o = not b (in phase with a), ob = not a; 4 um / 2 um each drives
* clkbuf's first stage (~15 fF)
XPO o b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNO o b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPOB ob a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNOB ob a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends clkdiv2
