* retime_clk_q: the retiming flop's clock to q on the TDC's retiming-clock driver, at the slow corner
* (the design review, DR-41), for tools/logic_timing.tcl's input delay of q. Run by tools/retime_clk_q.py.
* The kit's ss corner as signoff's header loads it for the benches (ss, res and cap high), 1.71 V, 125 C.
* start: REF_CK's falling edge as refbuf gives it with the TDC's load at ss, 119 ps 20-80 % (a ramp
* of 198 ps); the retiming clock's three inverters and its 172 fF of wire as analog/tdc.spice has
* them; the 52 retime flops (analog/retime.spice) with their 30 fF wire to the logic and 5 fF of
* logic input (a mux input of sky130_fd_sc_hd, ~2 to 5 fF). d is steady from the saff's decision:
* even flops capture 0 then 1 (q rises at the second fall), odd flops 1 then 0 (q falls).
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp 125
.param vdd=1.71
.include analog/retime.spice
.option method=trap
vdd vdd 0 {vdd}
* REF_CK: rises from 1 and 11 ns, falls with its 50 % at 6.0 and 16.0 ns
vstart start 0 pulse(0 {vdd} 1n 198p 198p 4.703n 10n)
Cwstart start 0 30f $ 150 um from refbuf, as in analog/tdc.spice
* retiming clock: rc rises at the falling edge of start (analog/tdc.spice)
XMR1N r1 start 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1P r1 start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2N rcb r1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR2P rcb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR3N rc rcb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3P rc rcb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwrc rc 0 172f $ 860 um: eight rows of 96 um and a 96 um spine
* d: even flops 0 then 1, odd 1 then 0, changed 1 ns after each REF rise (the saffs' decisions)
vd0 d0 0 pulse(0 {vdd} 12n 50p 50p 100n 200n)
vd1 d1 0 pulse({vdd} 0 12n 50p 50p 100n 200n)
* the 52 retiming flops, each with the logic's input on q
XR0 d0 rc q0 vdd 0 retime
XR1 d1 rc q1 vdd 0 retime
XR2 d0 rc q2 vdd 0 retime
XR3 d1 rc q3 vdd 0 retime
XR4 d0 rc q4 vdd 0 retime
XR5 d1 rc q5 vdd 0 retime
XR6 d0 rc q6 vdd 0 retime
XR7 d1 rc q7 vdd 0 retime
XR8 d0 rc q8 vdd 0 retime
XR9 d1 rc q9 vdd 0 retime
XR10 d0 rc q10 vdd 0 retime
XR11 d1 rc q11 vdd 0 retime
XR12 d0 rc q12 vdd 0 retime
XR13 d1 rc q13 vdd 0 retime
XR14 d0 rc q14 vdd 0 retime
XR15 d1 rc q15 vdd 0 retime
XR16 d0 rc q16 vdd 0 retime
XR17 d1 rc q17 vdd 0 retime
XR18 d0 rc q18 vdd 0 retime
XR19 d1 rc q19 vdd 0 retime
XR20 d0 rc q20 vdd 0 retime
XR21 d1 rc q21 vdd 0 retime
XR22 d0 rc q22 vdd 0 retime
XR23 d1 rc q23 vdd 0 retime
XR24 d0 rc q24 vdd 0 retime
XR25 d1 rc q25 vdd 0 retime
XR26 d0 rc q26 vdd 0 retime
XR27 d1 rc q27 vdd 0 retime
XR28 d0 rc q28 vdd 0 retime
XR29 d1 rc q29 vdd 0 retime
XR30 d0 rc q30 vdd 0 retime
XR31 d1 rc q31 vdd 0 retime
XR32 d0 rc q32 vdd 0 retime
XR33 d1 rc q33 vdd 0 retime
XR34 d0 rc q34 vdd 0 retime
XR35 d1 rc q35 vdd 0 retime
XR36 d0 rc q36 vdd 0 retime
XR37 d1 rc q37 vdd 0 retime
XR38 d0 rc q38 vdd 0 retime
XR39 d1 rc q39 vdd 0 retime
XR40 d0 rc q40 vdd 0 retime
XR41 d1 rc q41 vdd 0 retime
XR42 d0 rc q42 vdd 0 retime
XR43 d1 rc q43 vdd 0 retime
XR44 d0 rc q44 vdd 0 retime
XR45 d1 rc q45 vdd 0 retime
XR46 d0 rc q46 vdd 0 retime
XR47 d1 rc q47 vdd 0 retime
XR48 d0 rc q48 vdd 0 retime
XR49 d1 rc q49 vdd 0 retime
XR50 d0 rc q50 vdd 0 retime
XR51 d1 rc q51 vdd 0 retime
Cin0 q0 0 5f $ logic input
Cin1 q1 0 5f $ logic input
Cin2 q2 0 5f $ logic input
Cin3 q3 0 5f $ logic input
Cin4 q4 0 5f $ logic input
Cin5 q5 0 5f $ logic input
Cin6 q6 0 5f $ logic input
Cin7 q7 0 5f $ logic input
Cin8 q8 0 5f $ logic input
Cin9 q9 0 5f $ logic input
Cin10 q10 0 5f $ logic input
Cin11 q11 0 5f $ logic input
Cin12 q12 0 5f $ logic input
Cin13 q13 0 5f $ logic input
Cin14 q14 0 5f $ logic input
Cin15 q15 0 5f $ logic input
Cin16 q16 0 5f $ logic input
Cin17 q17 0 5f $ logic input
Cin18 q18 0 5f $ logic input
Cin19 q19 0 5f $ logic input
Cin20 q20 0 5f $ logic input
Cin21 q21 0 5f $ logic input
Cin22 q22 0 5f $ logic input
Cin23 q23 0 5f $ logic input
Cin24 q24 0 5f $ logic input
Cin25 q25 0 5f $ logic input
Cin26 q26 0 5f $ logic input
Cin27 q27 0 5f $ logic input
Cin28 q28 0 5f $ logic input
Cin29 q29 0 5f $ logic input
Cin30 q30 0 5f $ logic input
Cin31 q31 0 5f $ logic input
Cin32 q32 0 5f $ logic input
Cin33 q33 0 5f $ logic input
Cin34 q34 0 5f $ logic input
Cin35 q35 0 5f $ logic input
Cin36 q36 0 5f $ logic input
Cin37 q37 0 5f $ logic input
Cin38 q38 0 5f $ logic input
Cin39 q39 0 5f $ logic input
Cin40 q40 0 5f $ logic input
Cin41 q41 0 5f $ logic input
Cin42 q42 0 5f $ logic input
Cin43 q43 0 5f $ logic input
Cin44 q44 0 5f $ logic input
Cin45 q45 0 5f $ logic input
Cin46 q46 0 5f $ logic input
Cin47 q47 0 5f $ logic input
Cin48 q48 0 5f $ logic input
Cin49 q49 0 5f $ logic input
Cin50 q50 0 5f $ logic input
Cin51 q51 0 5f $ logic input
* REF_CK's second fall (50 %: 0.855 V), the clock's second rise (50 %), q's edges after it (50 %)
* and their slews (20-80 %: 0.342 and 1.368 V), q's levels at the end. Steps of 1 ps: with 2 ps
* (step and largest step) this ngspice stopped at the run's end with its time step too small,
* the measures within 0.01 ps of these
.control
set num_threads=1
tran 1p 17n 0 1p
meas tran t_ref when v(start)=0.855 fall=2
meas tran t_rc when v(rc)=0.855 rise=2
meas tran t_qr when v(q0)=0.855 rise=1 td=15n
meas tran t_qf when v(q1)=0.855 fall=1 td=15n
meas tran t_qr20 when v(q0)=0.342 rise=1 td=15n
meas tran t_qr80 when v(q0)=1.368 rise=1 td=15n
meas tran t_qf80 when v(q1)=1.368 fall=1 td=15n
meas tran t_qf20 when v(q1)=0.342 fall=1 td=15n
meas tran q0_end find v(q0) at=16.99n
meas tran q1_end find v(q1) at=16.99n
.endc
.end
