* counters: TSPC program and swallow counters behind prescaler45, N = 4M + S = 31 or 32
* Ports: ck div_sel fb mc fbcnt0 fbcnt1 vdd vss
* ck is prescaler45's o. Program counter M = 7: a 4-flop twisted ring with a NOR feedback
* (Q1 <- not(Q3 or Q4), Q2 <- Q1, Q3 <- Q2, Q4 <- Q3), counts 0..6 as
*   Q1..Q4 = 0000 1000 1100 1110 0111 0011 0001; every one of the 16 states joins this
*   ring within 4 clocks, so it needs no reset.
* fb = not Q4: high in counts 0-3 (~5 ns at 3.2 GHz), rising on the edge into count 0.
* mc (registered, the swallow counter): mc <- not(Q2 or (Q3 and not dsr)), so the
*   prescaler divides by 5 in counts 0, 1, 2 and, when dsr = 1, in count 6: S = 3 + dsr.
* dsr: div_sel sampled by the falling edge of fb, the edge into count 4 (~5 ns after the
*   rising fb edge, DR-6); it sets count 6 of the same fb cycle, so the fb cycle that starts
*   at rising edge k lasts 31 + div_sel(at edge k + 4 counts) ck periods of prescaler45.
* fbcnt1 fbcnt0: 2-bit Gray count of rising fb edges (00 01 11 10), a twisted ring too.
* TSPC flop: stage 1 = gate under a clocked pull-up, stage 2 = precharged n-stage,
* stage 3 = clocked output; it stores the stage-1 gate function at the rising ck edge.
* Sizes: ck is at most ~1 GHz (4.1 GHz / 4), so 1 um-class devices; stacks of three pfets
* are 1.5 um.
.subckt counters ck div_sel fb mc fbcnt0 fbcnt1 vdd vss
* ---- FA: a = Q1 <- NOR(Q3, Q4); Q3 = c, Q4 = q4
XPAA sa1 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPAB sa2 c sa1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPAK xa ck sa2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNAA xa c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNAB xa q4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPAD ya ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNAD ya xa sa3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNAE sa3 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPAF a ya vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNAF a ck sa4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNAG sa4 ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ---- FB: b = not Q2 <- not a
XPBA sb1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPBK xb ck sb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNBA xb a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPBD yb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNBD yb xb sb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNBE sb3 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPBF b yb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNBF b ck sb4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNBG sb4 yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* q2 = not b = Q2, for the swallow gate (minimum inverter, one gate load)
XPBI q2 b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNBI q2 b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* ---- FC: c = Q3 <- not b
XPCA sc1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPCK xc ck sc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNCA xc b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPCD yc ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNCD yc xc sc3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNCE sc3 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPCF c yc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNCF c ck sc4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNCG sc4 yc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ---- FD: d = not Q4 <- not c  (d is fb before buffering)
XPDA sd1 c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPDK xd ck sd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNDA xd c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPDD yd ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNDD yd xd sd3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNDE sd3 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* d drives the q4 inverter only: output stage as the others
XPDF d yd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNDF d ck sd4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNDG sd4 yd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* q4 = Q4 = not fb: feeds FA, clocks the dsr flop and drives the fb inverter (~15 fF)
XPDI q4 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNDI q4 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* fb output: 4 um / 2 um for the TDC stop input, the Gray flops and wiring (~50 fF)
XPFB fb q4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNFB fb q4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* ---- FS: dsrb <- not div_sel, clocked by q4 (rising = falling fb = entry into count 4)
XPSA ss1 div_sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPSK xs q4 ss1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNSA xs div_sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPSD ys q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNSD ys xs ss3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNSE ss3 q4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPSF dsrb ys vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNSF dsrb q4 ss4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNSG ss4 ys vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* ---- FM: mc <- AOI21 not(Q2 + Q3 dsrb); output drives prescaler45's mc gates (~10 fF)
XPMA sm1 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPMB sm1 dsrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPMC sm2 q2 sm1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPMK xm ck sm2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNMA xm q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNMB xm c sm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNMC sm3 dsrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPMD ym ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNMD ym xm sm4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNME sm4 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPMF mc ym vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNMF mc ck sm5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XNMG sm5 ym vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* ---- Gray count of fb: g0 <- not g1, g1b <- not g0, g1 = not g1b (00 01 11 10)
XPGA sg1 fbcnt1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPGK xg fb sg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNGA xg fbcnt1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPGD yg fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNGD yg xg sg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNGE sg3 fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPGF g0 yg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNGF g0 fb sg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNGG sg4 yg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPHA sh1 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPHK xh fb sh1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNHA xh g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPHD yh fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNHD yh xh sh3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNHE sh3 fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPHF g1b yh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNHF g1b fb sh4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNHG sh4 yh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* static outputs for the logic: fbcnt1 = not g1b (also the ring's feedback), fbcnt0 = g0
* through two inverters; 2 um / 1 um each
XPG1 fbcnt1 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNG1 fbcnt1 g1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPG2 g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNG2 g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPG3 fbcnt0 g0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNG3 fbcnt0 g0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends counters
