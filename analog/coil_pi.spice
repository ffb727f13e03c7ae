* coil_pi: differential pi model of the DCO coil (a model, never drawn)
* Ports: p n vss
* L = 1.5 nH between p and n; series R = wL/Q = 2*pi*3.15 GHz*1.5 nH/10 = 2.97 ohm (Q = 10
* at 3.15 GHz); at each end 50 fF to the substrate through 200 ohm (oxide and substrate loss).
* Ideal R, L and C are allowed here only: the specification makes the coil a model.
.subckt coil_pi p n vss
* the winding: 1.5 nH, with the series loss that gives Q = 10 at 3.15 GHz
L1 p m 1.5n
R1 m n 2.97
* coil end at p: 50 fF of oxide to the substrate, 200 ohm of substrate
C1 p sp 50f
R2 sp vss 200
* coil end at n: the same
C2 n sn 50f
R3 sn vss 200
.ends coil_pi
