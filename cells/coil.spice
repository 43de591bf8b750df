* coil: lumped model of an off-core coil (choke, match and pre-driver load).
* Outside the drawn core; the kit has no inductor model for ngspice, so the coil is its
* equivalent circuit: L, a small series DC resistance for the metal (0.1 ohm per nH), and a
* parallel loss R_p = Q x omega x L that gives Q = 10 at 2.45 GHz without a false DC drop
* (design review R1: an L + series R of Q 10 would put 1.5 ohm/nH in the choke's DC path).
.subckt coil a b l=1n
L1  a  m  {l}
* metal resistance: 0.1 ohm/nH keeps the choke's drop at 27 mA under 20 mV
R1  m  b  {0.1*l/1n}
* loss for Q = 10 at 2.45 GHz
R2  a  b  {10*2*3.14159265*2.45e9*l}
.ends coil
