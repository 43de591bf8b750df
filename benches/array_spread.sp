array_spread: the eight cells of pa_array alone, from one bias line
*==============================================================================
* array_spread.sp    Eight cell currents of pa_array from one bias line
*==============================================================================
.param vdd=1.2 vb=0.97

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
VCC  vcc   0    {vdd}
RCC  vcc   col  1
VB   vbs   0    {vb}
RB   vbs   vbl  100
RDRV drv   0    50

*------------------------------------------------------------------------------
* Array, each emitter return through its own ammeter
*------------------------------------------------------------------------------
xarr col drv vbl vbl vbl vbl vbl vbl vbl vbl g0 g1 g2 g3 g4 g5 g6 g7 0 pa_array
VG0  g0  0  0
VG1  g1  0  0
VG2  g2  0  0
VG3  g3  0  0
VG4  g4  0  0
VG5  g5  0  0
VG6  g6  0  0
VG7  g7  0  0

.control
set num_threads=1
op
let ie = vector(8)
let ie[0] = i(vg0)
let ie[1] = i(vg1)
let ie[2] = i(vg2)
let ie[3] = i(vg3)
let ie[4] = i(vg4)
let ie[5] = i(vg5)
let ie[6] = i(vg6)
let ie[7] = i(vg7)
let mean = mean(ie)
if mean < 0.1m
  echo "array_spread: the cells are off, mean emitter current $&mean A"
  quit 1
end
let ie_spread_pct = 100 * (vecmax(ie) - vecmin(ie)) / mean
let ie_mean_ma = 1000 * mean
print ie_spread_pct
print ie_mean_ma
.endc
.end
