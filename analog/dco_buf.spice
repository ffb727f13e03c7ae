* dco_buf: two AC-coupled self-biased inverter buffers from the LC tank
* Ports: p n ckd ckh vdd vss
* p -> ckd (to prescaler45), n -> ckh (to clkdiv2): each tank node carries one identical
* buffer input, so the tank is loaded symmetrically: ~3 fF a node by .ac at 3.2 GHz (tt),
* plus in layout the coupling cap's top-plate parasitic (budget 60 fF a node).
* MIM pin c0 (top plate, capm) faces the tank, c1 (bottom plate, met3) the inverter, so the
* larger bottom-plate parasitic loads the inverter, not the tank.
* Input: ~1-1.5 V differential (0.5-0.75 V a side) around ~0.9 V at 3.1-3.2 GHz.
* Each input inverter is held at its own trip point by a feedback resistor, the tank
* swing is coupled in by a MIM cap; three more inverters square it up rail to rail.
.subckt dco_buf p n ckd ckh vdd vss
* ---- buffer D: p -> ckd
* coupling cap: 7 x 7 um = ~100 fF, ~10x the first gate with its Miller share (~10 fF):
* keeps ~90 % of the swing
XCD p ad sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* bias resistor: xhigh_po 0.35 x 20 um (~115 k); with 100 fF, tau ~ 11 ns >> 0.31 ns period
XRD ad bd vss sky130_fd_pr__res_xhigh_po_0p35 l=20
* input inverter, self-biased at its trip point; small (Wn 1, Wp 2) to load the tank lightly
XND1 bd ad vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPD1 bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* taper x2.5 a stage: stage 2 squares the swing, stage 3 drives the prescaler clock (~30 fF)
XND2 cd bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPD2 cd bd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XND3 ckd cd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XPD3 ckd cd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
* ---- buffer H: n -> ckh, a copy of buffer D
XCH n ah sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRH ah bh vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XNH1 bh ah vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPH1 bh ah vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNH2 ch bh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPH2 ch bh vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNH3 ckh ch vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XPH3 ckh ch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
.ends dco_buf
