* eight generic npn cells with emitter and base ballast, one of them 10 K hotter (scratch; not IP)
*==============================================================================
* meas_cells.cir     Eight generic ballasted cells, one hot
*==============================================================================
* Writes the meas_*.txt beside it: ngspice -b meas_cells.cir (run in tests/cases; ngspice-45). Test input of tests/test_rf.py / test_cells.py.
.param dt3=0
.model qn npn is=1e-16 bf=700 vaf=50
Vcc vcc 0 1.2
Vb vb 0 0.95
.subckt cell c b d=0
RB b bb 1k
Q1 c bb e qn dtemp={d}
RE e 0 35
.ends
X0 vcc vb cell
X1 vcc vb cell
X2 vcc vb cell
X3 vcc vb cell d={dt3}
X4 vcc vb cell
X5 vcc vb cell
X6 vcc vb cell
X7 vcc vb cell
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ic0 = @q.x0.q1[ic]
let ic1 = @q.x1.q1[ic]
let ic2 = @q.x2.q1[ic]
let ic3 = @q.x3.q1[ic]
let ic4 = @q.x4.q1[ic]
let ic5 = @q.x5.q1[ic]
let ic6 = @q.x6.q1[ic]
let ic7 = @q.x7.q1[ic]
let vbe3 = v(x3.bb) - v(x3.e)
wrdata meas_cells_cold.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 vbe3
alter @q.x3.q1[dtemp]=10
op
let ic0 = @q.x0.q1[ic]
let ic1 = @q.x1.q1[ic]
let ic2 = @q.x2.q1[ic]
let ic3 = @q.x3.q1[ic]
let ic4 = @q.x4.q1[ic]
let ic5 = @q.x5.q1[ic]
let ic6 = @q.x6.q1[ic]
let ic7 = @q.x7.q1[ic]
let vbe3 = v(x3.bb) - v(x3.e)
wrdata meas_cells_hot.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 vbe3
.endc
.end
