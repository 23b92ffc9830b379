* Lumped tank coil
.subckt coil P N CT

* Split the coil at its centre tap
L1 P loss_p 1n $ half of the 2 nH differential coil
R1 loss_p CT 3.1416 $ wL/Q for Q = 10 at 5 GHz
L2 CT loss_n 1n $ half of the 2 nH differential coil
R2 loss_n N 3.1416 $ wL/Q for Q = 10 at 5 GHz

* Add the winding capacitance
C1 P N 56f $ self-resonant near 15 GHz with the 2 nH

.ends coil
