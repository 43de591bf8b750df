* two tones through y = a1 x - a3 x^3, a1 = 4, a3 = 8, tone amplitude 0.05 V (scratch; not IP)
*==============================================================================
* meas_tt_cubic.cir  Two tones through a cubic
*==============================================================================
* Writes the meas_*.txt beside it: ngspice -b meas_tt_cubic.cir (run in tests/cases; ngspice-45). Test input of tests/test_rf.py / test_cells.py.
Bx x 0 v = 0.05*sin(2*3.14159265358979*2.44e9*time) + 0.05*sin(2*3.14159265358979*2.46e9*time)
Bout rfout 0 v = 4*v(x) - 8*v(x)*v(x)*v(x)
Rl rfout 0 50
.control
set num_threads=1
tran 50p 55n 0 5p
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata meas_tt_cubic.txt v(rfout)
.endc
.end
