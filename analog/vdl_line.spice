* vdl_line: Vernier delay line of the TDC, 12 unit cells of two current-starved inverters
* Ports: in out tap0 ... tap11 ds0 ... ds8 vdd vss
* Used twice: slow line (start edge, tauS = 75 ps, code ds) and fast line (stop edge, tauF = 60 ps,
* code df). The input buffer has the unit cell's devices but is not starved, so tap k =
* t(in) + d_buf + k tau with d_buf the same in both lines. tap k is the input of cell k; out is
* the output of cell 11.
* Only the rising edge is timed (saff ck and d rise with it): the first inverter of a cell is
* NMOS-strong, the second PMOS-strong; the other devices are minimum to keep the tap load small.
* Tuning: a current DAC sets vbn and vbp for the timed side of the 24 cell inverters. Each code bit = 1
* switches its DAC leg OFF, so a larger code gives less current and a LONGER delay:
*   I_dac = I_u x (16 + 96 x (3 - r) + (127 - f)),  r = 2 ds8 + ds7 (range),  f = ds6..ds0 (fine)
* Ranges overlap by 31 fine steps. tau spans about 45 to 300 ps at tt with 8 ck loads a tap (scratch
* runs of the first cut); the tdc bench finds the codes for 75 and 60 ps at each corner. Why not
* per-cell switched legs: the off legs' diffusion on each inverter's source node stored more charge
* than one edge takes, so they hardly starved (failure note). Diffusions: 0.29 um, shared by fingers.
.subckt vdl_line in out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 vdd vss
*
* ---- bias DAC: PMOS legs, gate = code bit (on at 0); L = 20 um, the longest the models take, so
* a 0.42 um unit gives ~0.4 uA at tt
* keep-alive leg: 16 units, always on; bounds the longest delay (~300-480 ps) so the line never stops
XMK vbn vss vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=2 ad=1.949 as=1.949 pd=14.6 ps=14.6
* fine bit 0: 1 unit (0.42 um each), binary
XMF0 vbn ds0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine bit 1: 2 units (0.42 um each), binary
XMF1 vbn ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.244 as=0.244 pd=2.26 ps=2.26
* fine bit 2: 4 units (0.42 um each), binary
XMF2 vbn ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.487 as=0.487 pd=3.94 ps=3.94
* fine bit 3: 8 units (0.42 um each), binary
XMF3 vbn ds3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=20 ad=0.974 as=0.974 pd=7.3 ps=7.3
* fine bit 4: 16 units (0.42 um each), binary
XMF4 vbn ds4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=2 ad=1.949 as=1.949 pd=14.6 ps=14.6
* fine bit 5: 32 units (0.42 um each), binary
XMF5 vbn ds5 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=20 nf=4 ad=2.923 as=2.923 pd=21.9 ps=21.9
* fine bit 6: 64 units (0.42 um each), binary
XMF6 vbn ds6 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=20 nf=8 ad=4.872 as=4.872 pd=36.5 ps=36.5
* range bit 7: 96 units, less than the fine span of 127 so adjacent ranges overlap
XMR7 vbn ds7 vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=20 nf=12 ad=6.821 as=6.821 pd=51.1 ps=51.1
* range bit 8: 192 units
XMR8 vbn ds8 vdd vdd sky130_fd_pr__pfet_01v8 w=80.64 l=20 nf=22 ad=12.756 as=12.756 pd=94.93 ps=94.93
* NMOS diode: 2.4 um, 3/20 of the 16 um starving NMOS: a cell draws up to 6.7x the DAC current, so
* the DAC's fastest code reaches 75 ps at ss with the symmetric saffs' ck load (with 1/5 the slow
* line stopped at 79 ps there, LSB 18.3 ps); the DAC and its mirror draw ~0.2 mA at tt
XMDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* mirror to the PMOS side: same as the diode; PMOS diode 6 um, 3/20 of the 40 um starving PMOS
XMNM vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bias decoupling: 4 x 4 um gate caps (~0.15 pF) hold vbn, vbp against the cells' gate kick
XMCN vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* ---- input buffer: the unit cell's devices, NOT starved, so tap0 = t(in) + d_buf with the same
* d_buf in the slow and the fast line whatever their codes: a starved copy of the cell put one
* cell of delay (tauS - tauF = 1 LSB, 14 ps in the tdc bench) between the lines' tap0s, an
* offset of every threshold
* inverter 1: LVT NMOS 3.2 um pulls a down fast (rising tap edge); PMOS 1 um resets a
XMN1b ab in vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP1b ab in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter 2: PMOS 8 um (nf 2, shared drain) drives the tap's 8 saff loads; LVT NMOS 1 um pulls
* the tap down on the falling edge
XMN2b tap0 ab vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2b tap0 ab vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
*
* ---- cell 0: tap0 -> tap1
* inverter 1: LVT NMOS 3.2 um pulls a down fast (rising tap edge); PMOS 1 um, not starved, resets
* a for the falling edge (~0.1 ns a cell, so the line settles well within half a REF period)
XMN10 a0 tap0 n10 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP10 a0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter 2: PMOS 8 um (nf 2, shared drain) drives the tap's 8 saff loads; LVT NMOS 1 um, not
* starved, pulls the tap down on the falling edge
XMN20 tap1 a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP20 tap1 a0 p20 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* starving pair: 16 um NMOS and 40 um PMOS at minimum length on the timed path (twice the
* minimum cost 20 % of speed the slow corner can't spare)
XMSN10 n10 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP20 p20 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 1: tap1 -> tap2
XMN11 a1 tap1 n11 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP11 a1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN21 tap2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP21 tap2 a1 p21 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN11 n11 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP21 p21 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 2: tap2 -> tap3
XMN12 a2 tap2 n12 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP12 a2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN22 tap3 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP22 tap3 a2 p22 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN12 n12 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP22 p22 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 3: tap3 -> tap4
XMN13 a3 tap3 n13 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP13 a3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN23 tap4 a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP23 tap4 a3 p23 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN13 n13 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP23 p23 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 4: tap4 -> tap5
XMN14 a4 tap4 n14 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP14 a4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN24 tap5 a4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP24 tap5 a4 p24 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN14 n14 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP24 p24 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 5: tap5 -> tap6
XMN15 a5 tap5 n15 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP15 a5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN25 tap6 a5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP25 tap6 a5 p25 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN15 n15 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP25 p25 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 6: tap6 -> tap7
XMN16 a6 tap6 n16 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP16 a6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN26 tap7 a6 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP26 tap7 a6 p26 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN16 n16 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP26 p26 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 7: tap7 -> tap8
XMN17 a7 tap7 n17 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP17 a7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN27 tap8 a7 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP27 tap8 a7 p27 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN17 n17 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP27 p27 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 8: tap8 -> tap9
XMN18 a8 tap8 n18 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP18 a8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN28 tap9 a8 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP28 tap9 a8 p28 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN18 n18 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP28 p28 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 9: tap9 -> tap10
XMN19 a9 tap9 n19 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP19 a9 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN29 tap10 a9 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP29 tap10 a9 p29 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN19 n19 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP29 p29 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 10: tap10 -> tap11
XMN110 a10 tap10 n110 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP110 a10 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN210 tap11 a10 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP210 tap11 a10 p210 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN110 n110 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP210 p210 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
*
* ---- cell 11: tap11 -> out
XMN111 a11 tap11 n111 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMP111 a11 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN211 out a11 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP211 out a11 p211 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSN111 n111 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMSP211 p211 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
.ends vdl_line
