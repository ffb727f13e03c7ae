.subckt bias en vbp vdd vss
* constant-gm (beta-multiplier) reference on res_high_po for the DCO's pfet_01v8_lvt tail
* (L = 0.5, W = 800, x100 the diode): ~5 mA across 0.4 V. Iref = 1/(2 K'n (W/L)1 R^2), K = 4,
* ~58 uA a branch: mobility falls with temperature as the poly resistor rises.
* The DCO pushes ~1 MHz per mV of vbp, so the diode's 5.3 nV/rtHz reaches vbp through ~1 Mohm
* and ~44 pF (corner ~3.5 kHz); for ~0.5 us after en rises a replica of the diode drives vbp
* past the resistor, so the tail starts within ~0.3 us, not the filter's ~40 us.
* en = 0 cuts both branches, holds vbp at vdd (tail off) and gn at vss; leakage only.
* enable: enb = not en
* minimum size: it drives small gates only
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PMOS mirror: diode vg and its copy into the NMOS diode branch
* lvt, L = 0.5 as the tail (1:100); W = 8 gives Vsg ~0.76 V at 58 uA
XMPA vg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPB gn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* NMOS pair: M1 diode, M2 four times wider with R in its source (K = 4)
* L = 1 for output resistance and matching
XMN1 gn gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 vg gn r vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 1.41 um wide for matching, ~2.6 kohm with heads (0.15 V at 57 uA): sets Iref
XR r vss vss sky130_fd_pr__res_high_po_1p41 l=10.2
* start-up: at zero current gn = 0, MS2 is off, MSU pulls s high and MS1 injects from
* vg into gn; running, gn ~0.93 V and MS2 holds s at ~2 mV, MS1 off. All cut when en = 0.
* MSU long and weak, MS2 strong against it
XMSU s enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 s gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 vg s gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off state: vg to vdd, gn to vss. Weak keepers (long L, ~10 uA): a late enable or a short
* glitch leaves the running bias and the filter almost untouched; off takes ~0.3 us
XMOFP vg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFN gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* filter: vg -> vbp
* ~1 Mohm: its own noise at vbp, sqrt(4kT/R)/(2 pi f C), ~0.5 nV/rtHz at 1 MHz (folded, ~700 um2)
XRF vg vbp vss sky130_fd_pr__res_high_po_0p35 l=1050
* ~44 pF of MIM, 24 of 30 x 30 um, to vdd so the tail's Vsg holds with vdd. MIM, not MOS: a
* long MOS gate with drain and source tied reads almost no channel charge in ngspice, and the
* kit's varactor model starts wrong from initial conditions (uic)
XCF vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24
* vbp from the bias to the DCO tail, 150 um: 30 fF
CW vbp vss 30f
* start-up: for ~0.5 us after en a replica of the diode, eight times its current at the
* same density (same Vsg), drives vbp through a switch and charges the filter in ~0.1 us;
* the bias itself never sees the 44 pF
* replica: diode x8 on vr, sunk by a copy of MN1 x8 (~0.46 mA, only while rs = 1); the switch
* sits on the drain side, so the copy's source and gate match MN1's
XMPR vr vr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMRS vr rs xr vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMNR xr gn vss vss sky130_fd_pr__nfet_01v8 w=31.5 l=1 nf=8 ad=4.567 as=5.709 pd=33.82 ps=42.27
* switch vr -> vbp, two in series (T): lvt, on at rsb = 0 with ~1 V of Vsg, ~0.3 kohm
* against 44 pF; once open, their middle sits at vg, so nothing leaks into the filter
XSW1 vr rsb sm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XSW2 sm rsb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XSWM sm rs vg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timer: ed ramps from en through a weak pfet (~1.4 uA) into ~0.8 pF
XMDP ed enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* discharge on en = 0: weak, so a short enable glitch does not restart the window
XMDN ed enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 19 x 19 um MIM, ~0.8 pF (linear, so the operating point has no steep node here)
XCD ed vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* three minimum inverters square the ramp: rsb opens the switch, then rs turns the replica off,
* so vbp is never left on a replica with less current
XID1N ed1 ed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID1P ed1 ed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID2N rsb ed1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2P rsb ed1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID3N rs rsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID3P rs rsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off state: vbp to vdd; weak (L = 4, ~5 uA), so the loop deck's late enable moves vbp by
* ~0.1 mV. Off takes ~0.3 us at tt: the window reopens and its switch joins vbp to the idle replica
XMOFB vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
