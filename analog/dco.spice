.subckt dco p n vbp cb0 cb1 cb2 cb3 cb4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 vdd vss
* complementary cross-coupled LC core, 3.1-3.2 GHz with the coil_pi tank across p-n
* a code bit at vdd switches its capacitor in: a larger code is a lower frequency
* cb[4:0]: binary coarse bank, one unit = one band step; fc[7:0]: binary fine bank on taps
* fp, fn behind series MIMs
* tail: 5 mA from vbp; L = 0.5 keeps its flicker low; W = 800 (Vdsat ~0.31 V) keeps it
* saturated with the ~0.35-0.4 V that the two pairs leave of 1.8 V; lvt for the headroom
XMT t vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
* PMOS pair: lvt (pfet_01v8 needs ~1.1 V Vsg at 2.5 mA); L = 0.35 is the lvt minimum;
* W = 240 takes 2.5 mA at ~0.7 V Vsg, so both pairs fit over the tail; gm 13 mS at balance
XMP1 p n t vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XMP2 n p t vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
* NMOS pair: lvt, minimum L for gm per capacitance; W = 90 sets the tank common mode ~0.74 V
* with gm 26 mS: (gmn + gmp)/2 = 20 mS against 3.4 mS of coil loss, ~6x to start at every corner
XMN1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
XMN2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
* tank wires to the banks and the buffers, 120 um a side: 24 fF
CWP p vss 24f
CWN n vss 24f
* fixed tank capacitor p-n: 19.9 x 19.9 um MIM = 804 fF, sets the top band (cb = 0, fc = 0);
* the pairs, the buffers, the coil ends and the banks (off) make up the rest
XCF p n sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
* coarse bank: bit k = 2^k units; a unit is a 4.2 x 4.2 um MIM (38 fF) from each tank node
* to its own plate node, and an nfet W = 8 joining the two plates (on: 19 fF differential,
* Q 29 at 3.2 GHz; off: its junctions leave 1.9 fF, Q 2). res_high_po ~19 k from each plate to
* the bit's inverse holds the plates at 0 (on) or vdd (off, junctions reverse biased);
* the inverter is minimum size, it drives only those resistors
* bit 0: 1 unit
XIN0 cbb0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 cbb0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP0 p cx0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1
XCN0 n cy0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1
XS0 cx0 cb0 cy0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
XRX0 cx0 cbb0 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY0 cy0 cbb0 vss sky130_fd_pr__res_high_po_0p35 l=20
* bit 1: 2 units
XIN1 cbb1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 cbb1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP1 p cx1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=2
XCN1 n cy1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=2
XS1 cx1 cb1 cy1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=2
XRX1 cx1 cbb1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY1 cy1 cbb1 vss sky130_fd_pr__res_high_po_0p35 l=20
* bit 2: 4 units
XIN2 cbb2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 cbb2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP2 p cx2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=4
XCN2 n cy2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=4
XS2 cx2 cb2 cy2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=4
XRX2 cx2 cbb2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY2 cy2 cbb2 vss sky130_fd_pr__res_high_po_0p35 l=20
* bit 3: 8 units
XIN3 cbb3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 cbb3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP3 p cx3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=8
XCN3 n cy3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=8
XS3 cx3 cb3 cy3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=8
XRX3 cx3 cbb3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY3 cy3 cbb3 vss sky130_fd_pr__res_high_po_0p35 l=20
* bit 4: 16 units
XIN4 cbb4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 cbb4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP4 p cx4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=16
XCN4 n cy4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=16
XS4 cx4 cb4 cy4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=16
XRX4 cx4 cbb4 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY4 cy4 cbb4 vss sky130_fd_pr__res_high_po_0p35 l=20
* fine bank: bit j = 2^j unit pfet_01v8_hvt MOS capacitors on each tap, W = 0.42,
* L = 0.15, hvt: the smallest gate; gate on the tap, body at vdd, source and drain on the
* bit: bit = vdd inverts the channel (cap in), bit = 0 depletes it
* taps: a series MIM from each tank node scales the fine step and span by (Cs/(Cs + Ctap))^2
* 20 x 20 um, ~0.85 pF: ~0.84x, the step under 130 kHz at 3.2 GHz (top plate on the tank)
XSP p fp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XSN n fn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* tap DC from its tank node, so the units keep the tank's bias; ~3 kohm: a code step's kick
* settles in ~3 ns, and through the MIM's division it loads the tank as ~0.4 Mohm
XRTP fp p vss sky130_fd_pr__res_high_po_0p35 l=2
XRTN fn n vss sky130_fd_pr__res_high_po_0p35 l=2
* tap wires across the fine array, 30 um a side: 6 fF
CWFP fp vss 6f
CWFN fn vss 6f
XFP0 fc0 fp fc0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XFN0 fc0 fn fc0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XFP1 fc1 fp fc1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XFN1 fc1 fn fc1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XFP2 fc2 fp fc2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XFN2 fc2 fn fc2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XFP3 fc3 fp fc3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XFN3 fc3 fn fc3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XFP4 fc4 fp fc4 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XFN4 fc4 fn fc4 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XFP5 fc5 fp fc5 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XFN5 fc5 fn fc5 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XFP6 fc6 fp fc6 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XFN6 fc6 fn fc6 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XFP7 fc7 fp fc7 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XFN7 fc7 fn fc7 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
.ends dco
