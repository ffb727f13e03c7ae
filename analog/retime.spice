.subckt retime d ck q vdd vss
* true single-phase clock flop (11 devices), captures d when ck rises, the falling edge of REF in
* the TDC. x, y and z hold their levels on their own capacitance for at most half a REF cycle
* (5 ns). d, from the saff's latch, is steady from its decision to the next REF rise.
* stage 1, x = not d while ck is low; while ck is high x can only fall
XM1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series: 2x
XM2 x ck a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
* stage 2, y precharged high while ck is low, y = not x once ck rises
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 ns to precharge
XM5 y x b2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pair
XM6 b2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* stage 3, z = not y while ck is high, held while ck is low
XM7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 z ck b3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM9 b3 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* output: 0.64/1.26 um drives the wire to the logic in well under a nanosecond
XMON q z vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMOP q z vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cwq q vss 30f $ 150 um to the logic's decoder across the array
.ends retime
