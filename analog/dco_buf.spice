.subckt dco_buf p n ckd ckh vdd vss
* two identical buffers, one on each tank node, so the tank is loaded symmetrically
* (~6 fF a node by .ac at 3.2 GHz, tt); input ~0.5-0.75 V a side around ~0.9 V
* buffer d: p to ckd (prescaler)
* 7 x 7 um mim, ~100 fF: keeps ~94 % of the swing at the first gate (.ac, tt);
* top plate (c0) on the tank, so the larger bottom-plate parasitic loads the inverter
XCD p ad sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* self-bias at the trip point: xhigh_po 0.35 x 20 um (~115 k), tau ~11 ns >> 0.31 ns
XRD ad bd vss sky130_fd_pr__res_xhigh_po_0p35 l=20
* input inverter, 2 / 4 um: from the partial swing its edge sets ckd's, and the tspc prescaler
* needs clock edges under ~35 ps at ss, 1.71 V, -40 C
XND1 bd ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD1 bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* squares the swing, x2
XND2 cd bd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2 cd bd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* drives the prescaler's clock (~30 fF) and the wire: ~30 ps 20-80 % at ss, 1.71 V, -40 C
XND3 ckd cd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPD3 ckd cd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* ckd to the prescaler, ~50 um
Cwckd ckd vss 10f
* buffer h: n to ckh (divide-by-two), a copy of buffer d
XCH n ah sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRH ah bh vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XNH1 bh ah vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH1 bh ah vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH2 ch bh vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPH2 ch bh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNH3 ckh ch vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPH3 ckh ch vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* ckh to the divide-by-two, ~50 um
Cwckh ckh vss 10f
.ends dco_buf
