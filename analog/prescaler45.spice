.subckt prescaler45 ck mc restart o vdd vss
* three TSPC flops, each storing its first-stage function: q1 <- not(q2 + q3 mc + rs), q2 <- q1,
* q3 <- q2; states q1 q2 q3 /5: 000 100 110 011 001, /4 drops 000; mc is read leaving 001
* ff1 first stage: aoi21 under a clocked pull-up
XP1A s1a mc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.3867 as=1.16 pd=2.86 ps=8.58
XP1B s1a q3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.3867 as=1.16 pd=2.86 ps=8.58
XP1C s1b q2 s1a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.3867 pd=4.29 ps=2.86
* three pfets in series at 4 um: ~1.3 um of nfet; 3 um missed 3.3 GHz at ss once the
* junctions were counted
XP1K x1 ck s1b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
XN1A x1 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um for the stacked pair
XN1B x1 q3 s1c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XN1C s1c mc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* restart: rs pulls x1 low against the pull-up (ratioed, 1 um against the pfet stack), so
* the loop holds at 000 with o low; no series device slows the loop
XN1R x1 rs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ff1 second stage: precharged while ck low
XP1D y1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1D y1 x1 s1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XN1E s1d ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* ff1 output stage
XP1F q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1F q1 ck s1f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XN1G s1f y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* ff2: q2b = not q1
XP2A s2a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XP2K x2 ck s2a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XN2A x2 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2D y2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2D y2 x2 s2d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XN2E s2d ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* 3 um output: q2b drives ff3, the loop inverter and the output inverter
XP2F q2b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2F q2b ck s2f vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
XN2G s2f y2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
* loop inverter, 3 um / 2 um: q2 must turn on ff1's pull-up early in ck's low half
XP2I q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2I q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ff3: q3 = q2 one ck period late, light output (ff1 only)
XP3A s3a q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XP3K x3 ck s3a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XN3A x3 q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3D y3 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3D y3 x3 s3d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XN3E s3d ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XP3F q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3F q3 ck s3f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XN3G s3f y3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* output: o = q2, off the loop; 4 um / 2 um for the counters' clock (~40 fF)
XPO o q2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO o q2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* o to the counters, ~20 um
Cwo o vss 4f
* restart retiming: the release is counted in whole ck periods from the edge that first sees
* it (e0). rs1, rs2, rs3 = restart one, two and three edges late; rs = rs2 or (rs3 and mc).
* The counters' restart holds mc low, so ff1 is freed after e1 and o rises at e3: with the
* counters' 26 + div_sel periods from count 0 the first fb comes 29 + div_sel periods after
* e0, one ref period after the release at either n (DR-25, DR-38). rs3's term no longer acts;
* flop r3 and the aoi stay, since taking them out moved the loop benches' model rows (failure
* 117). Each flop holds 0 when idle (first stage low, second stage never discharged): no
* output glitch at ck's edges and no switching but the clock gates'
XPRI rb restart vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRI rb restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* flop r1: rs1 = restart. Three flops on ck, each with 0.42 um clocked devices: 5 um of clock
* gate against 4 um for the one 1 um flop before (ck's edges set the top frequency behind
* dco_buf); nothing after them is fast
XPR1A sr1a rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPR1K xr1 ck sr1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR1A xr1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1D yr1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR1D yr1 xr1 sr1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR1E sr1d ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPR1F rs1 yr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR1F rs1 ck sr1f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR1G sr1f yr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* rs1b for flop r2, whose input must idle high
XPR1I rs1b rs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR1I rs1b rs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* flop r2: rs2 = rs1 one edge late
XPR2A sr2a rs1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPR2K xr2 ck sr2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR2A xr2 rs1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2D yr2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR2D yr2 xr2 sr2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR2E sr2d ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPR2F rs2 yr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR2F rs2 ck sr2f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR2G sr2f yr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPR2I rs2b rs2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR2I rs2b rs2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* flop r3: rs3 = rs2 one edge late
XPR3A sr3a rs2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPR3K xr3 ck sr3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR3A xr3 rs2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR3D yr3 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR3D yr3 xr3 sr3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR3E sr3d ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPR3F rs3 yr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR3F rs3 ck sr3f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNR3G sr3f yr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* rs = rs2 or (rs3 and mc): aoi21 and an inverter, static, so ff1 carries only XN1R as before;
* rs falls a flop, the aoi and the inverter after a ck edge, inside the period before ff1
* samples x1 (x1 is transparent while ck is low). 2 um pfets on rs2, rs3: the series pair sets
* the fall (at n = 32 through mc's pfet: at 0.42 um one of eight releases slipped a period at
* ss); mc's nfet minimum, off the release's path
XPAA sab rs2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.1933 as=0.58 pd=1.5267 ps=4.58
XPAB rsn rs3 sab vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.1933 pd=2.29 ps=1.5267
XPAC rsn mc sab vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.1933 pd=2.29 ps=1.5267
XNAA rsn rs2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XNAB rsn rs3 san vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
XNAC san mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPAI rs rsn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAI rs rsn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends prescaler45
