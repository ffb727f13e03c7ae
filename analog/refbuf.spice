.subckt refbuf in out vdd vss
* out rises ~1.19 ns after the sine's falling zero crossing at tt (the loop bench's fit: 6.19 ns after the rising one)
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
* squarer stage 1: the same 1:2.5 ratio at minimum length (same trip point as the first stage)
XMN2 y x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* squarer stage 2 (output): 3 um / 7.5 um drives the TDC's start input and the logic clock
* buffer (~50 fF) with edges near 40 ps
XMN3 out y vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3 out y vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
* ref_ck to the tdc's start input and the logic's clock buffer, ~150 um
Cwout out vss 30f
.ends refbuf
