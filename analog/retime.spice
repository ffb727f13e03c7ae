.subckt retime d p pb q vdd vss
* pulsed static latch, open while p is high (pb low): a pulse that the TDC makes from the slow
* line's end, after every comparator has been clocked (analog/tdc.spice). d is the saff's qb,
* which its NAND latch holds from one decision to the next: the saff is the master, this the
* slave, so q = not d holds from the pulse to the next cycle's pulse with no dynamic node.
* diffusion strips 0.29 um
* input: transmission gate, minimum: m is ~3 fF, driven by the saff's 0.42 um PMOS or its two
* 0.64 um NMOS in series
XMTN d p m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP d pb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* forward inverter, also the output: 0.64/1.26 um into q's 30 fF and a logic input; q follows
* pb's fall by 0.36 / 0.44 / 0.30 ns at tt / ss / ff in the whole TDC
XMON q m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMOP q m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* keeper: clocked inverter q -> m, on while p is low; minimum devices, the clock ones at m so
* that the keeper is off, not fighting, while the gate writes
XMKP1 kp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 m p kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 m pb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1 kn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwq q vss 30f $ 150 um to the logic's decoder across the array
.ends retime
