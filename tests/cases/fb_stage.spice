.subckt fbchain q4 fb vdd vss
XPDI q4 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDI q4 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFB0 fbq q4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate on q4
XNFB0 fbq q4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFB1 fbp fbq vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XNFB1 fbp fbq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPFB fb fbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36
XNFB fb fbp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* a nor on q4 into a dead end: its series node must not open a path
XPAA sa1 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XPAB xa d sa1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Cwfb fb vss 2f
.ends fbchain
.subckt twoways a o vdd vss
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 c a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 o b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 o c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends twoways
