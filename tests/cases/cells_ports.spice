* two blocks, one with a continuation line
.subckt counters ck div_sel restart fb mc
+ fbcnt0 fbcnt1 vdd vss
XM1 fb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends counters
.subckt coil_pi p n vss
L1 p n 1.5n
.ends coil_pi
