*==============================================================================
* coil.spice    Lumped Q = 10 coil, outside the drawn core
*==============================================================================
.subckt coil a b l=1n

* The kit has no inductor model for ngspice. Loss sits in a parallel R_p so the
* choke carries no false DC drop (an L + series R of Q 10 is 1.5 ohm/nH).
L1  a  m  {l}
* metal, 0.1 ohm/nH
R1  m  b  {0.1*l/1n}
* R_p = Q x omega x L, Q 10 at 2.45 GHz
R2  a  b  {10*2*3.14159265*2.45e9*l}

.ends coil
