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
* Array, each cell's base feed through its own ammeter
*------------------------------------------------------------------------------
* The emitter returns are drawn onto the array's one gnd port, so each cell is read at its
* base: with equal devices a cell's base current follows its collector current.
xarr col drv b0 b1 b2 b3 b4 b5 b6 b7 0 pa_array
VB0  vbl  b0  0
VB1  vbl  b1  0
VB2  vbl  b2  0
VB3  vbl  b3  0
VB4  vbl  b4  0
VB5  vbl  b5  0
VB6  vbl  b6  0
VB7  vbl  b7  0

.control
set num_threads=1
op
let ib = vector(8)
let ib[0] = i(vb0)
let ib[1] = i(vb1)
let ib[2] = i(vb2)
let ib[3] = i(vb3)
let ib[4] = i(vb4)
let ib[5] = i(vb5)
let ib[6] = i(vb6)
let ib[7] = i(vb7)
let mean = mean(ib)
let iarr_ma = 1000 * i(vcc) * -1
if mean < 1u
  echo "array_spread: the cells are off, mean base current $&mean A"
  quit 1
end
let ib_spread_pct = 100 * (vecmax(ib) - vecmin(ib)) / mean
let ib_mean_ua = 1e6 * mean
print ib_spread_pct
print ib_mean_ua
print iarr_ma
.endc
.end
