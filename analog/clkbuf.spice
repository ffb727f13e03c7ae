* clkbuf: differential clock buffer with cross-coupled edge-averaging inverter pairs
* Ports: i ib o ob vdd vss
* Drives clk_adc_p/n = o/ob (150 fF each) at 1.55-1.60 GHz. Two identical inverter chains,
* i -> n1 -> n2 -> ob and ib -> p1 -> p2 -> o: three inversions, so o is in phase with i.
* At every stage a pair of inverters, cross-coupled between the two chains, pulls each
* edge toward the mean of it and its complement: a late rise on one side and an early
* fall on the other meet half way, so each output's duty is set by when the edge pairs
* arrive, not by the rise/fall skew of the divider (DR-13).
* Couplers are ~1/3 of the stage they load: strong enough to average, weak enough that
* the chain is not a latch. The averaging cannot correct an error common to both sides
* (slow rises on both): Wp = 3.4 Wn makes rise and fall cross mid-swing together at tt
* (Wp = 2 Wn gave 47.6 % on both outputs, 3 gave 49.3 %, 3.4 gave 49.8 %).
.subckt clkbuf i ib o ob vdd vss
* ---- stage 1: 2 um / 7 um (input load ~12 fF on clkdiv2)
XP1 n1 i vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XN1 n1 i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XP1B p1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XN1B p1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* couplers n1 <-> p1: 0.7 um / 2.4 um
XPC1 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XNC1 n1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XPC1B p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
XNC1B p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
* ---- stage 2: 5 um / 17 um, fanout ~2.5
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XP2B p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15
XN2B p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
* couplers n2 <-> p2: 1.7 um / 5.8 um
XPC2 n2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15
XNC2 n2 p2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15
XPC2B p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15
XNC2B p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15
* ---- stage 3 (output): 12 um / 41 um into 150 fF, ~35 ps edges
XP3 ob n2 vdd vdd sky130_fd_pr__pfet_01v8 w=41 l=0.15
XN3 ob n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
XP3B o p2 vdd vdd sky130_fd_pr__pfet_01v8 w=41 l=0.15
XN3B o p2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
* couplers o <-> ob: 4 um / 13.6 um
XPC3 ob o vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.15
XNC3 ob o vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XPC3B o ob vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.15
XNC3B o ob vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends clkbuf
