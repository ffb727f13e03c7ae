.subckt clkbuf i ib o ob vdd vss
* two identical chains, i -> n1 -> n2 -> ob and ib -> p1 -> p2 -> o, with cross-coupled
* inverter pairs at every stage pulling each edge toward the mean of it and its complement,
* so each output's duty follows the edge pairs, not the divider's rise/fall skew.
* Couplers are ~1/3 of the stage they load: they average but do not latch. Wp = 3 Wn sets
* where rise and fall cross mid-swing, an error common to both sides that the averaging cannot
* remove: with the wire and junction loads 3.4 gave 50.1 % at tt and 51.7 % at ss, 3.0 centres
* ss and ff (clkout bench, no mismatch)
* stage 1, 2 um / 6 um: ~11 fF on clkdiv2
XP1 n1 i vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XN1 n1 i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B p1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XN1B p1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* couplers n1, p1
XPC1 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNC1 n1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XPC1B p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNC1B p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* stage 2, 5 um / 15 um: fanout ~2.5
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2B p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24
XN2B p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* couplers n2, p2
XPC2 n2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36
XNC2 n2 p2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPC2B p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36
XNC2B p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
* stage 3, 12 um / 36 um: ~35 ps edges into the adc's 150 fF and the wire
XP3 ob n2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
XN3 ob n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XP3B o p2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
XN3B o p2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* couplers o, ob
XPC3 ob o vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XNC3 ob o vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC3B o ob vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XNC3B o ob vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* o and ob to the adc's clock pins, ~200 um each, routed as a pair
Cwo o vss 40f
Cwob ob vss 40f
.ends clkbuf
