* R-C-R two-port for a real sp.txt: 10 ohm in, 1 pF shunt, 20 ohm out (scratch; not IP)
*==============================================================================
* meas_sp_rcr.cir    R-C-R two-port for sp.txt
*==============================================================================
* Writes the meas_*.txt beside it: ngspice -b meas_sp_rcr.cir (run in tests/cases; ngspice-45). Test input of tests/test_rf.py / test_cells.py.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in mid 10
C1 mid 0 1p
R2 mid out 20
.control
set num_threads=1
sp lin 3 10e6 4.89e9
set wr_singlescale
set wr_vecnames
wrdata meas_sp_rcr.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
