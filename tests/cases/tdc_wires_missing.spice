.subckt tdc start stop vdd vss
Cwstart start vss 30f $ 150 um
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
.ends tdc
