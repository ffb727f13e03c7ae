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
* it (e0). rs1, rs2 = restart one and two edges late; rs3b = not(rs2 and mc) one edge later;
* rs = rs2 or (rs3 and mc). With mc held at not div_sel by the counters' restart, ff1 is freed
* after e1 (n = 32) or e2 (n = 31) and o rises at e3 or e4: with the counters' 26 + div_sel
* periods from count 0 the first fb comes 30 periods after e0 at either n, one ref period
* after the release at 3.2 GHz (the review's DR-25)
* the three retiming flops run on ckr, ck through two small inverters: ~2 fF on ck in place of
* ~15 fF of flop clock gates (ck's edges set the prescaler's top frequency behind dco_buf).
* restart comes in through a copy of that buffer with the same load, so the release is taken
* against ck's own edges as with the flop on ck (the divsel bench's restart stage: the same
* delays at tt and ff as with r1 on ck)
XPCA ckrb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCA ckrb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 3 um / 1.5 um for the flops' 12 um of clock gates
XPCB ckr ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNCB ckr ckrb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* restart's copy of the buffer
XPDA rda restart vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDA rda restart vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDB rdl rda vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNDB rdl rda vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummy gates on rdl: with rb's inverter, 12 um like ckr's
XPDX rdx rdl vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNDX rdx rdl vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XPDY rdy rdl vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNDY rdy rdl vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XPRI rb rdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRI rb rdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* flop r1: rs1 = restart, minimum
XPRA sra rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPRK xr ckr sra vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNRA xr rb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRD yr ckr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRD yr xr srd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNRE srd ckr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPRF rs1 yr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRF rs1 ckr srf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNRG srf yr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* flop r2: rs2b = not rs1, minimum
XPSA ssa rs1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPSK xs ckr ssa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNSA xs rs1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSD ys ckr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSD ys xs ssd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNSE ssd ckr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPSF rs2b ys vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSF rs2b ckr ssf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNSG ssf ys vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPSI rs2 rs2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSI rs2 rs2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* flop r3: rs3b = not(rs2 and mc), nand first stage, minimum
XPTA stb rs2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.0967 as=0.29 pd=0.86 ps=2.58
XPTB stb mc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.0967 as=0.29 pd=0.86 ps=2.58
XPTK xt ckr stb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.0967 pd=2.58 ps=0.86
XNTA xt rs2 stc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNTB stc mc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPTD yt ckr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTD yt xt std vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNTE std ckr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPTF rs3b yt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTF rs3b ckr stf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNTG stf yt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* rs = nand(rs2b, rs3b): a static gate, so ff1 carries only XN1R as before. rs falls ckr's lag,
* a flop and this gate after a ck edge, within the period before ff1 samples x1 (x1 is
* transparent while ck is low)
XPNA rs rs2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XPNB rs rs3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XNNA rs rs2b snn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XNNB snn rs3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends prescaler45
