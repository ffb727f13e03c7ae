* dco: complementary cross-coupled LC core, 3.1-3.2 GHz with the coil_pi tank
* Ports: p n vbp cb0 cb1 cb2 cb3 cb4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 vdd vss
* Tank: coil_pi (1.5 nH, Q 10) across p-n; 1.44 to 1.98 pF differential over the codes (tt).
* Codes: a bit at vdd switches its capacitor in, so a larger code is a lower frequency.
*   cb[4:0]: binary coarse bank, one unit = one band step (12-19 MHz, 14.6 mean at tt);
*   fc[7:0]: binary fine bank, one unit ~ 0.13 MHz at 3.2 GHz, span ~ 2 band steps.
* At tt, cb = 0 / fc = 0 gives 3.39 GHz and cb = 31 / fc = 255 gives 2.91 GHz.
* The tail (pfet_01v8_lvt L = 0.5, W = 800) copies the bias block's diode (W = 8) x100: 5 mA at tt.
* Drain and source areas (ad, as, pd, ps) are shared-diffusion estimates, so junctions load the tank.
.subckt dco p n vbp cb0 cb1 cb2 cb3 cb4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 vdd vss
* ---- tail: 5 mA from vbp; L = 0.5 keeps its flicker low; W = 800 (Vdsat ~0.31 V) keeps it
* saturated with the ~0.35-0.4 V that the two pairs leave of 1.8 V; lvt for the headroom
XMT t vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=80 ad=116 as=116 pd=46.4 ps=46.4
* ---- PMOS pair: lvt (pfet_01v8 needs ~1.1 V Vsg at 2.5 mA); L = 0.35 is the lvt minimum;
* W = 240 takes 2.5 mA at ~0.7 V Vsg, so both pairs fit over the tail; gm 13 mS at balance
XMP1 p n t vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=34.8 pd=13.92 ps=13.92
XMP2 n p t vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=34.8 pd=13.92 ps=13.92
* ---- NMOS pair: lvt, minimum L for gm per capacitance; W = 90 sets the tank common mode ~0.74 V
* with gm 26 mS: (gmn + gmp)/2 = 20 mS against 3.4 mS of coil loss, ~6x to start at every corner
XMN1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=13.05 pd=10.44 ps=10.44
XMN2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=13.05 pd=10.44 ps=10.44
* ---- fixed tank capacitor p-n: 19.9 x 19.9 um MIM = 804 fF, sets the top band (cb = 0, fc = 0);
* the pairs, the buffers, the coil ends and the banks (off) make up the rest
XCF p n sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
* ---- coarse bank: bit k = 2^k units; a unit is a 4.2 x 4.2 um MIM (38 fF) from each tank node
* to its own plate node, and an nfet W = 8 joining the two plates (on: 19 fF differential,
* Q 29 at 3.2 GHz; off: its junctions leave 1.9 fF, Q 2). res_high_po ~19 k from each plate to
* the bit's inverse holds the plates at 0 (on) or vdd (off, junctions reverse biased);
* the inverter is minimum size, it drives only those resistors
* bit 0: 1 unit
XIN0 cbb0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP0 cbb0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCP0 p cx0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1
XCN0 n cy0 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1
XS0 cx0 cb0 cy0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=1.16 m=1
XRX0 cx0 cbb0 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY0 cy0 cbb0 vss sky130_fd_pr__res_high_po_0p35 l=20
* bit 1: 2 units
XIN1 cbb1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP1 cbb1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCP1 p cx1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=2
XCN1 n cy1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=2
XS1 cx1 cb1 cy1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=1.16 m=2
XRX1 cx1 cbb1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY1 cy1 cbb1 vss sky130_fd_pr__res_high_po_0p35 l=20
* bit 2: 4 units
XIN2 cbb2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP2 cbb2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCP2 p cx2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=4
XCN2 n cy2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=4
XS2 cx2 cb2 cy2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=1.16 m=4
XRX2 cx2 cbb2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY2 cy2 cbb2 vss sky130_fd_pr__res_high_po_0p35 l=20
* bit 3: 8 units
XIN3 cbb3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP3 cbb3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCP3 p cx3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=8
XCN3 n cy3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=8
XS3 cx3 cb3 cy3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=1.16 m=8
XRX3 cx3 cbb3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY3 cy3 cbb3 vss sky130_fd_pr__res_high_po_0p35 l=20
* bit 4: 16 units
XIN4 cbb4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP4 cbb4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCP4 p cx4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=16
XCN4 n cy4 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=16
XS4 cx4 cb4 cy4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=1.16 m=16
XRX4 cx4 cbb4 vss sky130_fd_pr__res_high_po_0p35 l=20
XRY4 cy4 cbb4 vss sky130_fd_pr__res_high_po_0p35 l=20
* ---- fine bank: bit j = 2^j unit pfet_01v8_hvt MOS capacitors on each tank node, W = 0.42,
* L = 0.15, hvt (the smallest gate, and the highest Vt: ~0.28 fF a side over the swing),
* gate on the tank, body at vdd,
* source and drain on the bit: bit = vdd inverts the channel (cap in), bit = 0 depletes it
XFP0 fc0 p fc0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=1
XFN0 fc0 n fc0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=1
XFP1 fc1 p fc1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=2
XFN1 fc1 n fc1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=2
XFP2 fc2 p fc2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=4
XFN2 fc2 n fc2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=4
XFP3 fc3 p fc3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=8
XFN3 fc3 n fc3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=8
XFP4 fc4 p fc4 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=16
XFN4 fc4 n fc4 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=16
XFP5 fc5 p fc5 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=32
XFN5 fc5 n fc5 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=32
XFP6 fc6 p fc6 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=64
XFN6 fc6 n fc6 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=64
XFP7 fc7 p fc7 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=128
XFN7 fc7 n fc7 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.16 ps=1.16 m=128
.ends dco
