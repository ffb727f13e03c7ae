.subckt tdc start stop cal_zero dth0 dth1 ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 df0 df1 df2 df3 df4 df5 df6 df7 df8 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 vdd vss
* 2-D Vernier TDC: start (REF) runs down the slow line (code ds, tauS), stop (FB) down the fast
* line (code df, tauF). q[i] = saff(d = fast tap n, ck = slow tap m) is 1 when
* t_stop - t_start < (5m - 4n) LSB, retimed on the falling edge of start. dth = 0..3 delays the
* start edge by dth x LSB/4; cal_zero = 1 feeds the start edge to the fast line through a path
* matched to the stop path (offset trim). Every slow tap and fast tap 0 carry 8 saff ck inputs,
* every other fast tap 7 d inputs, dummies included, so every cell of a line sees the same load.
* diffusion strips 0.29 um
* REF and FB routes, 150 um each from refbuf and the counters: at this end (those blocks carry their ~10 um to their pins)
Cwstart start vss 30f $ 150 um
Cwstop stop vss 30f $ 150 um
* input paths: four equal inverters, each with the dither's two switched caps
* es: start -> slow line, dithered; eb: stop -> fast line; ec: start -> fast line under cal_zero; ed: stop, dummy
XMENs es start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one mux leg in ~25 ps
XMEPs es start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDS0s es dth0 c0s vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ dither LSB/4: 3.75 ps at tt
XMDC0s vss c0s vss vss sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XMDS1s es dth1 c1s vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ dither LSB/2: 7.5 ps at tt
XMDC1s vss c1s vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
XMENb eb stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEPb eb stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDS0b eb vss c0b vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
XMDC0b vss c0b vss vss sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XMDS1b eb vss c1b vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XMDC1b vss c1b vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
XMENc ec start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEPc ec start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDS0c ec vss c0c vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
XMDC0c vss c0c vss vss sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XMDS1c ec vss c1c vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XMDC1c vss c1c vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
XMENd ed stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEPd ed stop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDS0d ed vss c0d vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
XMDC0d vss c0d vss vss sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XMDS1d ed vss c1d vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XMDC1d vss c1d vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
* cal_zero inverter, minimum (static)
XMZN calb cal_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZP calb cal_zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* zero-input mux: two equal 2:1 muxes of tristate inverters; the slow line's always passes es
XMTPs0 tps0 es vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTPEs0 ins vss tps0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNEs0 ins vdd tns0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNs0 tns0 es vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPs1 tps1 ed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTPEs1 ins vdd tps1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNEs1 ins vss tns1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNs1 tns1 ed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPf0 tpf0 eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTPEf0 inf cal_zero tpf0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNEf0 inf calb tnf0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNf0 tnf0 eb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPf1 tpf1 ec vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTPEf1 inf calb tpf1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNEf1 inf cal_zero tnf1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNf1 tnf1 ec vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwins ins vss 4f $ 20 um to the slow line
Cwinf inf vss 4f $ 20 um to the fast line
* the two lines; both input buffers starved from the slow line's PMOS bias (vdl_line)
XLS ins outs ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 vbps vbps vdd vss vdl_line
XLF inf outf tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 df0 df1 df2 df3 df4 df5 df6 df7 df8 vbpf vbps vdd vss vdl_line
Cwvbps vbps vss 8f $ 40 um from the slow line's input end to the fast line's
* tap wires across the comparator array (sites 8 um wide, 12 um tall): a slow tap runs up
* its column of 8 sites, a fast tap along its row of 12, each 96 um and 20 um from the line
Cwts0 ts0 vss 23.2f $ 116 um
Cwts1 ts1 vss 23.2f $ 116 um
Cwts2 ts2 vss 23.2f $ 116 um
Cwts3 ts3 vss 23.2f $ 116 um
Cwts4 ts4 vss 23.2f $ 116 um
Cwts5 ts5 vss 23.2f $ 116 um
Cwts6 ts6 vss 23.2f $ 116 um
Cwts7 ts7 vss 23.2f $ 116 um
Cwts8 ts8 vss 23.2f $ 116 um
Cwts9 ts9 vss 23.2f $ 116 um
Cwts10 ts10 vss 23.2f $ 116 um
Cwts11 ts11 vss 23.2f $ 116 um
Cwtf0 tf0 vss 23.2f $ 116 um
Cwtf1 tf1 vss 23.2f $ 116 um
Cwtf2 tf2 vss 23.2f $ 116 um
Cwtf3 tf3 vss 23.2f $ 116 um
Cwtf4 tf4 vss 23.2f $ 116 um
Cwtf5 tf5 vss 23.2f $ 116 um
Cwtf6 tf6 vss 23.2f $ 116 um
Cwtf7 tf7 vss 23.2f $ 116 um
Cwtf8 tf8 vss 23.2f $ 116 um
Cwtf9 tf9 vss 23.2f $ 116 um
Cwtf10 tf10 vss 23.2f $ 116 um
Cwtf11 tf11 vss 23.2f $ 116 um
* comparators in map order: saff i takes d from fast tap n, ck from slow tap m; code 5m - 4n
XC0 tf3 ts0 sq0 sqb0 vdd vss saff $ code -12
XC1 tf4 ts0 sq1 sqb1 vdd vss saff $ code -16
XC2 tf3 ts1 sq2 sqb2 vdd vss saff $ code -7
XC3 tf4 ts1 sq3 sqb3 vdd vss saff $ code -11
XC4 tf5 ts1 sq4 sqb4 vdd vss saff $ code -15
XC5 tf3 ts2 sq5 sqb5 vdd vss saff $ code -2
XC6 tf4 ts2 sq6 sqb6 vdd vss saff $ code -6
XC7 tf5 ts2 sq7 sqb7 vdd vss saff $ code -10
XC8 tf6 ts2 sq8 sqb8 vdd vss saff $ code -14
XC9 tf3 ts3 sq9 sqb9 vdd vss saff $ code +3
XC10 tf4 ts3 sq10 sqb10 vdd vss saff $ code -1
XC11 tf5 ts3 sq11 sqb11 vdd vss saff $ code -5
XC12 tf6 ts3 sq12 sqb12 vdd vss saff $ code -9
XC13 tf7 ts3 sq13 sqb13 vdd vss saff $ code -13
XC14 tf3 ts4 sq14 sqb14 vdd vss saff $ code +8
XC15 tf4 ts4 sq15 sqb15 vdd vss saff $ code +4
XC16 tf5 ts4 sq16 sqb16 vdd vss saff $ code +0
XC17 tf6 ts4 sq17 sqb17 vdd vss saff $ code -4
XC18 tf7 ts4 sq18 sqb18 vdd vss saff $ code -8
XC19 tf8 ts4 sq19 sqb19 vdd vss saff $ code -12
XC20 tf9 ts4 sq20 sqb20 vdd vss saff $ code -16
XC21 tf3 ts5 sq21 sqb21 vdd vss saff $ code +13
XC22 tf4 ts5 sq22 sqb22 vdd vss saff $ code +9
XC23 tf5 ts5 sq23 sqb23 vdd vss saff $ code +5
XC24 tf6 ts5 sq24 sqb24 vdd vss saff $ code +1
XC25 tf7 ts5 sq25 sqb25 vdd vss saff $ code -3
XC26 tf8 ts5 sq26 sqb26 vdd vss saff $ code -7
XC27 tf9 ts5 sq27 sqb27 vdd vss saff $ code -11
XC28 tf10 ts5 sq28 sqb28 vdd vss saff $ code -15
XC29 tf4 ts6 sq29 sqb29 vdd vss saff $ code +14
XC30 tf5 ts6 sq30 sqb30 vdd vss saff $ code +10
XC31 tf6 ts6 sq31 sqb31 vdd vss saff $ code +6
XC32 tf7 ts6 sq32 sqb32 vdd vss saff $ code +2
XC33 tf8 ts6 sq33 sqb33 vdd vss saff $ code -2
XC34 tf9 ts6 sq34 sqb34 vdd vss saff $ code -6
XC35 tf10 ts6 sq35 sqb35 vdd vss saff $ code -10
XC36 tf5 ts7 sq36 sqb36 vdd vss saff $ code +15
XC37 tf6 ts7 sq37 sqb37 vdd vss saff $ code +11
XC38 tf7 ts7 sq38 sqb38 vdd vss saff $ code +7
XC39 tf8 ts7 sq39 sqb39 vdd vss saff $ code +3
XC40 tf9 ts7 sq40 sqb40 vdd vss saff $ code -1
XC41 tf10 ts7 sq41 sqb41 vdd vss saff $ code -5
XC42 tf7 ts8 sq42 sqb42 vdd vss saff $ code +12
XC43 tf8 ts8 sq43 sqb43 vdd vss saff $ code +8
XC44 tf9 ts8 sq44 sqb44 vdd vss saff $ code +4
XC45 tf10 ts8 sq45 sqb45 vdd vss saff $ code +0
XC46 tf8 ts9 sq46 sqb46 vdd vss saff $ code +13
XC47 tf9 ts9 sq47 sqb47 vdd vss saff $ code +9
XC48 tf10 ts9 sq48 sqb48 vdd vss saff $ code +5
XC49 tf9 ts10 sq49 sqb49 vdd vss saff $ code +14
XC50 tf10 ts10 sq50 sqb50 vdd vss saff $ code +10
XC51 tf10 ts11 sq51 sqb51 vdd vss saff $ code +15
* dummy loads: 8 saff ck inputs on every slow tap and on fast tap 0, 7 d inputs on every
* other fast tap, comparators included. A tap's k dummy inputs are merged into one device of
* each kind, k times the saff's (junctions of k devices): ck = tail and reference NMOS 0.5 um,
* two precharge PMOS 0.42 um; d = input NMOS 0.5 um, 3/4 with its tail on and 1/4 precharged,
* as the comparators' d inputs while the stop edge runs (a lone one with its tail on). Whole saffs cost 1,400 transistors.
XDTs0 vss ts0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=9.48 ps=9.48 $ 6 ck inputs
XDRs0 vdd ts0 vdd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=9.48 ps=9.48
XDPs0 vdd ts0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=17.04 ps=17.04
XDTs1 vss ts1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=7.9 ps=7.9 $ 5 ck inputs
XDRs1 vdd ts1 vdd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=7.9 ps=7.9
XDPs1 vdd ts1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=14.2 ps=14.2
XDTs2 vss ts2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ 4 ck inputs
XDRs2 vdd ts2 vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=6.32 ps=6.32
XDPs2 vdd ts2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XDTs3 vss ts3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.74 ps=4.74 $ 3 ck inputs
XDRs3 vdd ts3 vdd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.74 ps=4.74
XDPs3 vdd ts3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=8.52 ps=8.52
XDTs4 vss ts4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 ck inputs
XDRs4 vdd ts4 vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPs4 vdd ts4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XDTs6 vss ts6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 ck inputs
XDRs6 vdd ts6 vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPs6 vdd ts6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XDTs7 vss ts7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2 ck inputs
XDRs7 vdd ts7 vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XDPs7 vdd ts7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XDTs8 vss ts8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ 4 ck inputs
XDRs8 vdd ts8 vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=6.32 ps=6.32
XDPs8 vdd ts8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XDTs9 vss ts9 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=7.9 ps=7.9 $ 5 ck inputs
XDRs9 vdd ts9 vdd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=7.9 ps=7.9
XDPs9 vdd ts9 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=14.2 ps=14.2
XDTs10 vss ts10 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=9.48 ps=9.48 $ 6 ck inputs
XDRs10 vdd ts10 vdd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=9.48 ps=9.48
XDPs10 vdd ts10 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=17.04 ps=17.04
XDTs11 vss ts11 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=11.06 ps=11.06 $ 7 ck inputs
XDRs11 vdd ts11 vdd vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=11.06 ps=11.06
XDPs11 vdd ts11 vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=19.88 ps=19.88
XDTf0 vss tf0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=12.64 ps=12.64 $ tap 0 has no comparator: the slow taps' load, so both input buffers match
XDRf0 vdd tf0 vdd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=12.64 ps=12.64
XDPf0 vdd tf0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
XDL1 vss tf1 vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 ad=0.7612 as=0.7612 pd=8.295 ps=8.295 $ 7 d inputs
XDH1 vdd tf1 vdd vss sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.2537 as=0.2537 pd=2.765 ps=2.765
XDL2 vss tf2 vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 ad=0.7612 as=0.7612 pd=8.295 ps=8.295 $ 7 d inputs
XDH2 vdd tf2 vdd vss sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.2537 as=0.2537 pd=2.765 ps=2.765
XDL3 vss tf3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 d input, tail on
XDL6 vss tf6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 d input, tail on
XDL7 vss tf7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 d input, tail on
XDL8 vss tf8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 d input, tail on
XDL11 vss tf11 vss vss sky130_fd_pr__nfet_01v8 w=2.625 l=0.15 ad=0.7612 as=0.7612 pd=8.295 ps=8.295 $ 7 d inputs
XDH11 vdd tf11 vdd vss sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 ad=0.2537 as=0.2537 pd=2.765 ps=2.765
* retiming clock: rc rises at the falling edge of start
XMR1N r1 start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1P r1 start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2N rcb r1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR2P rcb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR3N rc rcb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3P rc rcb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwrc rc vss 172f $ 860 um: eight rows of 96 um and a 96 um spine
* the same first two stages on stop (dummy), so start and stop carry the same input load
XMQ1N r1d stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ1P r1d stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ2N r2d r1d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQ2P r2d r1d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* retiming flops in map order
XR0 sq0 rc q0 vdd vss retime
XR1 sq1 rc q1 vdd vss retime
XR2 sq2 rc q2 vdd vss retime
XR3 sq3 rc q3 vdd vss retime
XR4 sq4 rc q4 vdd vss retime
XR5 sq5 rc q5 vdd vss retime
XR6 sq6 rc q6 vdd vss retime
XR7 sq7 rc q7 vdd vss retime
XR8 sq8 rc q8 vdd vss retime
XR9 sq9 rc q9 vdd vss retime
XR10 sq10 rc q10 vdd vss retime
XR11 sq11 rc q11 vdd vss retime
XR12 sq12 rc q12 vdd vss retime
XR13 sq13 rc q13 vdd vss retime
XR14 sq14 rc q14 vdd vss retime
XR15 sq15 rc q15 vdd vss retime
XR16 sq16 rc q16 vdd vss retime
XR17 sq17 rc q17 vdd vss retime
XR18 sq18 rc q18 vdd vss retime
XR19 sq19 rc q19 vdd vss retime
XR20 sq20 rc q20 vdd vss retime
XR21 sq21 rc q21 vdd vss retime
XR22 sq22 rc q22 vdd vss retime
XR23 sq23 rc q23 vdd vss retime
XR24 sq24 rc q24 vdd vss retime
XR25 sq25 rc q25 vdd vss retime
XR26 sq26 rc q26 vdd vss retime
XR27 sq27 rc q27 vdd vss retime
XR28 sq28 rc q28 vdd vss retime
XR29 sq29 rc q29 vdd vss retime
XR30 sq30 rc q30 vdd vss retime
XR31 sq31 rc q31 vdd vss retime
XR32 sq32 rc q32 vdd vss retime
XR33 sq33 rc q33 vdd vss retime
XR34 sq34 rc q34 vdd vss retime
XR35 sq35 rc q35 vdd vss retime
XR36 sq36 rc q36 vdd vss retime
XR37 sq37 rc q37 vdd vss retime
XR38 sq38 rc q38 vdd vss retime
XR39 sq39 rc q39 vdd vss retime
XR40 sq40 rc q40 vdd vss retime
XR41 sq41 rc q41 vdd vss retime
XR42 sq42 rc q42 vdd vss retime
XR43 sq43 rc q43 vdd vss retime
XR44 sq44 rc q44 vdd vss retime
XR45 sq45 rc q45 vdd vss retime
XR46 sq46 rc q46 vdd vss retime
XR47 sq47 rc q47 vdd vss retime
XR48 sq48 rc q48 vdd vss retime
XR49 sq49 rc q49 vdd vss retime
XR50 sq50 rc q50 vdd vss retime
XR51 sq51 rc q51 vdd vss retime
.ends tdc
