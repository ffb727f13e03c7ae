* bias: constant-gm (beta-multiplier) reference on res_high_po for the DCO's PMOS tail
* Ports: en vbp vdd vss
* vbp is the gate of a diode-connected pfet_01v8_lvt, L = 0.5, W = 8; the DCO tail (same type
* and L, W = 800) copies it: ~5.0 mA at 0.4 V across the tail (4.94 tt, 5.00 ss, 5.06 ff).
* Iref = 1/(2 K'n (W/L)1 R^2) for K = 4, ~58 uA a branch: mobility falls with temperature as
* the poly resistor rises, so Iref holds over the corners. 0.21 mW at tt.
* en = vdd runs it (tail at 4 mA within ~0.15 us of en); en = 0 cuts both branches, holds vbp
* at vdd (tail off) and gn at vss, and draws leakage only (15 nA tt, 0.7 uA ss).
.subckt bias en vbp vdd vss
* ---- enable: enb = not en, for the pull-downs and the start-up
* minimum-size inverter: it drives three small gates only
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* ---- PMOS mirror: the output diode and its copy into the NMOS diode branch
* lvt, L = 0.5 as the tail it sets (1:100 to the tail); W = 8 gives Vsg ~ 0.76 V at 58 uA
XMPA vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=1.2 ps=1.2
XMPB gn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=1.2 ps=1.2
* ---- NMOS pair: M1 diode, M2 four times wider with R in its source (K = 4)
* L = 1 keeps the output resistance high and the pair matched
XMN1 gn gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMN2 vbp gn r vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=10 ps=10
* R: res_high_po 1.41 um wide (better matched than 0.35), 10.2 um long, ~2.6 kohm with its
* heads (0.15 V at 57 uA): sets Iref
XR r vss vss sky130_fd_pr__res_high_po_1p41 l=10.2
* ---- start-up: in the zero-current state gn = 0, so MS2 is off, MSU pulls s high and
* MS1 injects current from vbp into gn; running, gn ~ 0.93 V and MS2 (strong against
* the long, weak MSU) holds s at ~2 mV, so MS1 is off. Both are cut when en = 0.
XMSU s enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
XMS2 s gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMS1 vbp s gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSD s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- off state: vbp to vdd (DCO tail off), gn to vss. Weak keepers (long L, ~10 uA): they
* only hold the nodes once disabled, so an enable that arrives a few ns after power-up (or a
* short glitch) leaves the running loop and the 3.4 pF tail gate on vbp almost untouched;
* turning off takes ~0.3 us, which nothing needs faster
XMOFP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMOFN gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends bias
