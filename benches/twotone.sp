twotone: output third-order intercept of the whole Leybal driver, two tones 20 MHz apart
*==============================================================================
* twotone.sp         Output third-order intercept, two tones
*==============================================================================
* Tones at 2.44 and 2.46 GHz, each 0.02 V EMF through 50 ohm (about -8 dBm out each, well below
* compression), into a 50 ohm load. After 30 ns of settling from the operating point, the last
* 50 ns hold whole cycles of both tones and of both third-order products (2.42 and 2.48 GHz).
* meas.twotone_post prints oip3_dbm (weaker tone, stronger product), p_tone_dbm and p_im3_dbm.
.param vdd=1.2 vddio=3.3
.include mission.inc
VT1  s1 0 dc 0 sin(0 0.02 2.44g)
VT2  src s1 dc 0 sin(0 0.02 2.46g)
RSRC src rfin 50
RLD  rfout 0 50
.save v(rfout)
.tran 25p 80n
.control
set wr_singlescale
set wr_vecnames
* the start point at this temperature (benches/start.inc)
let start = $temp
alterparam start_temp = $&start
reset
run
linearize v(rfout)
wrdata tt.txt v(rfout)
.endc
.end
