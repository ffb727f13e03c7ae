.subckt coil_pi p n vss
* differential pi model of the DCO coil (a model, never drawn; the specification allows its
* ideal R, L and C): 1.5 nH, Q = 10 at 3.15 GHz
* winding: series R = wL/Q = 2 pi 3.15 GHz 1.5 nH / 10
L1 p m 1.5n
R1 m n 2.97
* end p: 50 fF of oxide to the substrate, 200 ohm of substrate
C1 p sp 50f
R2 sp vss 200
* end n: the same
C2 n sn 50f
R3 sn vss 200
.ends coil_pi
