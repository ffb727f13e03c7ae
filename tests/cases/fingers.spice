* three-finger pmos (alternating drain and source), a single nmos, a gate cap, and a wire
.subckt cell in out vdd vss
X0 out in p vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X1 p in out vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 out in p vdd sky130_fd_pr__pfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 vdd p vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=2.142k ps=1.5k w=4 l=4
Cw0 out vss 2.5e-15
.ends cell
