.subckt vdl_line in out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 vbp bufbp vdd vss
* Vernier delay line, used twice: slow line (start edge, tauS = 75 ps, code ds) and fast line
* (stop edge, tauF = 60 ps, code df). tap k is the input of cell k, out the output of cell 11.
* Only the rising edge is timed: inverter 1 of a cell is NMOS-strong, inverter 2 PMOS-strong.
* vbp: the line's PMOS bias (out); bufbp: the input buffer's PMOS bias (in), the slow line's vbp
* in both lines of the TDC, the line's own when alone.
* A code bit = 1 switches its DAC leg off (longer delay):
*   I_dac = I_u x (16 + 96 (3 - r) + (127 - f)),  r = 2 ds8 + ds7,  f = ds6..ds0
* One DAC biases the cells' 24 timed inverters: per-cell switched legs hardly starved, as their
* off legs' diffusion held more charge than an edge takes.
* diffusion strips 0.29 um, nf + 1 of them, inner ones shared by two fingers
*
* bias DAC: PMOS legs, gate = code bit (on at 0); L = 20 um, the longest the models take, so
* a 0.42 um unit gives ~0.4 uA at tt
* keep-alive leg: 16 units, always on; bounds the longest delay so the line never stops
XMK vbn vss vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=2 ad=0.9744 as=1.9488 pd=7.3 ps=14.6
* fine bit 0: 1 unit (0.42 um each), binary
XMF0 vbn ds0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fine bit 1: 2 units (0.42 um each), binary
XMF1 vbn ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fine bit 2: 4 units (0.42 um each), binary
XMF2 vbn ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fine bit 3: 8 units (0.42 um each), binary
XMF3 vbn ds3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* fine bit 4: 16 units (0.42 um each), binary
XMF4 vbn ds4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=2 ad=0.9744 as=1.9488 pd=7.3 ps=14.6
* fine bit 5: 32 units (0.42 um each), binary
XMF5 vbn ds5 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=20 nf=4 ad=1.9488 as=2.9232 pd=14.6 ps=21.9
* fine bit 6: 64 units (0.42 um each), binary
XMF6 vbn ds6 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=20 nf=8 ad=3.8976 as=4.872 pd=29.2 ps=36.5
* range bit 7: 96 units, less than the fine span of 127 so adjacent ranges overlap
XMR7 vbn ds7 vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=20 nf=12 ad=5.8464 as=6.8208 pd=43.8 ps=51.1
* range bit 8: 192 units
XMR8 vbn ds8 vdd vdd sky130_fd_pr__pfet_01v8 w=80.64 l=20 nf=22 ad=11.6928 as=12.7558 pd=87.02 ps=94.931
* NMOS diode: 2.4 um against 72 um of starving NMOS a cell: up to 30x the DAC current
XMDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* mirror to the PMOS side: same as the diode; PMOS diode 6 um against 180 um of starving PMOS
XMNM vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* bias decoupling: 4 x 4 um gate caps (~0.15 pF) hold vbn, vbp against the cells' gate kick
XMCN vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* no wire estimates here: the line is drawn (layout/vdl_line.tcl), and every deck simulates its
* extraction; the taps' wire across the comparator array stands in analog/tdc.spice
*
* input buffer: a cell's inverter 2 starved from bufbp, inverter 1 not starved. Both lines take
* the slow line's vbp, so tap0 = t(in) + d_buf with one d_buf in both whatever their codes (a copy
* starved by each line's own bias put one cell, tauS - tauF, between the lines' tap0s), and slow
* tap 0 rises as the starved taps do: 70 / 95 / 125 ps against tap 5's 72 / 98 / 128 (20-80 %) at
* ss / tt / ff. Unstarved, its 26 ps edge at tt moved the offset of the saffs clocked by slow tap 0
* by 40 to 55 ps: q0 never read 1.
* inverter 1: LVT NMOS 14.4 um pulls ab down fast; PMOS 3 um resets ab
XMN1b ab in vss vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP1b ab in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* inverter 2: the cells' PMOS 36 um and starving PMOS 180 um drive the tap's 8 saff loads and 116 um
* of wire; LVT NMOS 3 um, not starved, pulls the tap down on the falling edge
XMN2b tap0 ab vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2b tap0 ab p2b vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSP2b p2b bufbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 0: tap0 -> tap1
* inverter 1: LVT NMOS 14.4 um pulls a down fast (rising tap edge); PMOS 3 um, not starved, resets
* a for the falling edge: with 1 um a falling edge took ~0.54 ns a cell at tt and the next rising
* edge caught it at tap 10 in the full TDC; 2 um gave ~0.27 ns at tt, 0.35 ns at ss, until the
* output PMOS grew to 36 um
XMN10 a0 tap0 n10 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP10 a0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* inverter 2: PMOS 36 um drives the tap's 8 saff loads and 116 um of wire; LVT NMOS 3 um, not
* starved, pulls the tap down on the falling edge
XMN20 tap1 a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP20 tap1 a0 p20 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
* starving pair: 72 um NMOS and 180 um PMOS at minimum length, the cell 1.5 times the first
* drawn one, whose wire (~7 fF on a, n1 and the tap) slowed the fastest code to 74 ps at ss;
* even so the fast line's 60 ps at ss lies only 2.5 % above its fastest code, 58.5 ps
* (twice the minimum length cost 20 % of speed)
XMSN10 n10 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP20 p20 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 1: tap1 -> tap2
XMN11 a1 tap1 n11 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP11 a1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN21 tap2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP21 tap2 a1 p21 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN11 n11 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP21 p21 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 2: tap2 -> tap3
XMN12 a2 tap2 n12 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP12 a2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN22 tap3 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP22 tap3 a2 p22 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN12 n12 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP22 p22 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 3: tap3 -> tap4
XMN13 a3 tap3 n13 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP13 a3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN23 tap4 a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP23 tap4 a3 p23 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN13 n13 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP23 p23 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 4: tap4 -> tap5
XMN14 a4 tap4 n14 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP14 a4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN24 tap5 a4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP24 tap5 a4 p24 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN14 n14 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP24 p24 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 5: tap5 -> tap6
XMN15 a5 tap5 n15 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP15 a5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN25 tap6 a5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP25 tap6 a5 p25 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN15 n15 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP25 p25 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 6: tap6 -> tap7
XMN16 a6 tap6 n16 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP16 a6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN26 tap7 a6 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP26 tap7 a6 p26 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN16 n16 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP26 p26 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 7: tap7 -> tap8
XMN17 a7 tap7 n17 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP17 a7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN27 tap8 a7 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP27 tap8 a7 p27 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN17 n17 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP27 p27 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 8: tap8 -> tap9
XMN18 a8 tap8 n18 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP18 a8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN28 tap9 a8 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP28 tap9 a8 p28 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN18 n18 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP28 p28 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 9: tap9 -> tap10
XMN19 a9 tap9 n19 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP19 a9 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN29 tap10 a9 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP29 tap10 a9 p29 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN19 n19 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP29 p29 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 10: tap10 -> tap11
XMN110 a10 tap10 n110 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP110 a10 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN210 tap11 a10 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP210 tap11 a10 p210 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN110 n110 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP210 p210 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
*
* cell 11: tap11 -> out
XMN111 a11 tap11 n111 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 nf=3 l=0.15 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMP111 a11 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN211 out a11 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP211 out a11 p211 vdd sky130_fd_pr__pfet_01v8 w=36 nf=6 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32
XMSN111 n111 vbn vss vss sky130_fd_pr__nfet_01v8 w=72 nf=12 l=0.15 ad=10.44 as=12.18 pd=75.48 ps=88.06
XMSP211 p211 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 nf=30 l=0.15 ad=26.1 as=27.84 pd=188.7 ps=201.28
.ends vdl_line
