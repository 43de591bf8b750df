* stepped EMF into a 50/50 divider, two plateaus 1.0 V and 1.6 V (scratch; not IP)
*==============================================================================
* meas_tran_divider.cir Stepped EMF into a 50/50 divider
*==============================================================================
* Writes the meas_*.txt beside it: ngspice -b meas_tran_divider.cir (run in tests/cases; ngspice-45). Test input of tests/test_rf.py / test_cells.py.
* plateau 0: 0..8.7 ns, ramp 0.2 ns, plateau 1: 8.9 ns to the end; 21 periods of 2.45 GHz = 8.571 ns.
* tstop is a whole number (345) of linearize steps: otherwise linearize adds a point past the end.
Vamp amp 0 pwl(0 1.0 8.7n 1.0 8.9n 1.6 17.6n 1.6)
Bsrc src 0 v = v(amp)*sin(2*3.14159265358979*2.45e9*time)
Rs src rfout 50
Rl rfout 0 50
Vcc vcc 0 1.2
R0 vcc n0 200k
R1 vcc n1 210k
R2 vcc n2 220k
R3 vcc n3 230k
R4 vcc n4 240k
R5 vcc n5 250k
R6 vcc n6 260k
R7 vcc n7 270k
V0 n0 0 0
V1 n1 0 0
V2 n2 0 0
V3 n3 0 0
V4 n4 0 0
V5 n5 0 0
V6 n6 0 0
V7 n7 0 0
.control
set num_threads=1
tran 51.0204082p 17.60204082n 0 2p
linearize v(amp) v(src) v(rfout) v(vcc) i(v0) i(v1) i(v2) i(v3) i(v4) i(v5) i(v6) i(v7)
let ib0 = i(v0)
let ic0 = 700*i(v0)
let ib1 = i(v1)
let ic1 = 700*i(v1)
let ib2 = i(v2)
let ic2 = 700*i(v2)
let ib3 = i(v3)
let ic3 = 700*i(v3)
let ib4 = i(v4)
let ic4 = 700*i(v4)
let ib5 = i(v5)
let ic5 = 700*i(v5)
let ib6 = i(v6)
let ic6 = 700*i(v6)
let ib7 = i(v7)
let ic7 = 700*i(v7)
set wr_singlescale
set wr_vecnames
wrdata meas_tran_divider.txt v(amp) v(src) v(rfout) v(vcc) ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7
.endc
.end
