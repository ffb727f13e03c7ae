.subckt refbuf in out vdd vss
* out rises ~1.05 ns after the source sine's falling zero crossing at tt, ~60 ps later than with
* the former 1 / 2.5 and 3 / 7.5 um stages (scratch decks at 74131ac, the TDC's start input as load)
* coupling: MIM 30 x 30 um (~1.8 pF); with the feedback resistor's Miller-reduced ~30 kohm the
* high-pass corner sits near 3 MHz, far below 100 MHz; the pad's 1.5 pF sees it in parallel
XC1 in g sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* feedback: res_high_po 0.35 x 320 um (~300 kohm at 325 ohm/sq), large against the inverter's
* output resistance so the stage keeps its gain; sets the bias, passes no signal
XR1 g x vss sky130_fd_pr__res_high_po w=0.35 l=320
* self-biased inverter: L = 0.3 um halves its flicker and its class-A current (~50 uA at mid-rail);
* PMOS 2.5x the NMOS puts the trip point near vdd/2 so the squarer's duty stays near 50 %
XMN1 x g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 x g vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
* squarer stage 1: the same 1:2.5 ratio at minimum length (same trip point as the first stage),
* 1.5 / 3.75 um: y drives the output stage and the logic clock's buffer
XMN2 y x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* squarer stage 2 (output): REF_CK, the TDC's start edge, carries only the TDC's start input and
* its wire. 4.5 / 11.25 um: 57 / 67 / 50 ps rise and 50 / 62 / 43 ps fall (20-80 %) at tt / ss / ff
* on that load, matched by FB's stage at the stop input (scratch decks at 74131ac with this stage)
XMN3 out y vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16
XMP3 out y vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2 ad=1.6313 as=3.2625 pd=11.83 ps=23.66
* ref_ck to refbuf's pin, ~10 um; the ~150 um route to the TDC's start input is the TDC's Cwstart
Cwout out vss 2f
* the logic's clock: its own buffer from stage 1, in step with out, so the clock tree never loads the
* TDC's start edge. The benches' d_cosim takes its clock through a bridge from out, so lck is internal
XMN4 lck y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 lck y vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* lck to the logic's clock root, ~200 um (estimate), and the root's input (a clkbuf_16's A, 7.4 fF
* in the kit's sky130_fd_sc_hd liberty at tt)
Cwlck lck vss 40f
Clck lck vss 7.4f
.ends refbuf
