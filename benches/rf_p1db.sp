rf_p1db: output power at 1 dB compression of the whole Leybal driver, and the array's efficiency
*==============================================================================
* rf_p1db.sp    P1dB, efficiency and collector peak of the driver
*==============================================================================
* From the settled operating point, one transient steps the source's EMF through 14 plateaus
* (1.5 dB apart from 0.05 V, after a small-signal plateau of 0.01 V), through 50 ohm, into a
* 50 ohm load. Plateaus hold 40 periods of 2.45 GHz, and 400 from 0.1 to 0.2 V, where P1dB lies
* at every corner: the array's current settles about 150 ns after a step (the bias loop), and
* 40-period plateaus read P1dB 0.2 dB high at fast_hot, 85 C. meas.rf_p1db_post takes each
* plateau's last half, fails where P1dB falls outside the long plateaus, and prints p1db_dbm,
* gain_ss_db, eff_pct (Pout over the array's collector DC power, at P1dB) and vce_peak_v (the
* highest collector-emitter voltage of any cell, at P1dB).
.param vdd=1.2 vddio=3.3
.param f0=2.45e9 tp={40/f0} tr=0.4n tstep={1/(32*f0)}
.include mission.inc
* the signal generator: EMF amp x sin(2 pi f0 t), 50 ohm source resistance
VAMP amp 0 pwl(0 0.01 {1*tp} 0.01 {1*tp+tr} 0.05 {2*tp} 0.05 {2*tp+tr} 0.0596 {3*tp} 0.0596 {3*tp+tr} 0.0708 {4*tp} 0.0708 {4*tp+tr} 0.0841 {5*tp} 0.0841 {5*tp+tr} 0.1 {15*tp} 0.1 {15*tp+tr} 0.119 {25*tp} 0.119 {25*tp+tr} 0.141 {35*tp} 0.141 {35*tp+tr} 0.168 {45*tp} 0.168 {45*tp+tr} 0.2 {55*tp} 0.2 {55*tp+tr} 0.238 {56*tp} 0.238 {56*tp+tr} 0.283 {57*tp} 0.283 {57*tp+tr} 0.336 {58*tp} 0.336 {58*tp+tr} 0.4)
BSRC src 0 v=v(amp)*sin(2*3.14159265358979*f0*time)
RSRC src rfin 50
RLD  rfout 0 50
.save v(amp) v(src) v(rfout) v(vcc) @q.xdut.xarr.xq0a.qnpn13g2[ic] @q.xdut.xarr.xq0b.qnpn13g2[ic] @q.xdut.xarr.xq1a.qnpn13g2[ic] @q.xdut.xarr.xq1b.qnpn13g2[ic]
+ @q.xdut.xarr.xq2a.qnpn13g2[ic] @q.xdut.xarr.xq2b.qnpn13g2[ic] @q.xdut.xarr.xq3a.qnpn13g2[ic] @q.xdut.xarr.xq3b.qnpn13g2[ic] @q.xdut.xarr.xq4a.qnpn13g2[ic] @q.xdut.xarr.xq4b.qnpn13g2[ic]
+ @q.xdut.xarr.xq5a.qnpn13g2[ic] @q.xdut.xarr.xq5b.qnpn13g2[ic] @q.xdut.xarr.xq6a.qnpn13g2[ic] @q.xdut.xarr.xq6b.qnpn13g2[ic] @q.xdut.xarr.xq7a.qnpn13g2[ic] @q.xdut.xarr.xq7b.qnpn13g2[ic]
.tran {tstep} {59*40*32*tstep}

* collector and emitters for the peak collector-emitter voltage
.save v(xdut.col) v(xdut.xarr.e0) v(xdut.xarr.e1) v(xdut.xarr.e2) v(xdut.xarr.e3) v(xdut.xarr.e4)
+ v(xdut.xarr.e5) v(xdut.xarr.e6) v(xdut.xarr.e7)

.control
set wr_singlescale
set wr_vecnames
run
linearize
let ic0=@q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic]
let ic1=@q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic]
let ic2=@q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic]
let ic3=@q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic]
let ic4=@q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic]
let ic5=@q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic]
let ic6=@q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic]
let ic7=@q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
let vce0=v(xdut.col)-v(xdut.xarr.e0)
let vce1=v(xdut.col)-v(xdut.xarr.e1)
let vce2=v(xdut.col)-v(xdut.xarr.e2)
let vce3=v(xdut.col)-v(xdut.xarr.e3)
let vce4=v(xdut.col)-v(xdut.xarr.e4)
let vce5=v(xdut.col)-v(xdut.xarr.e5)
let vce6=v(xdut.col)-v(xdut.xarr.e6)
let vce7=v(xdut.col)-v(xdut.xarr.e7)
wrdata tran.txt v(amp) v(src) v(rfout) v(vcc) ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 vce0 vce1 vce2 vce3 vce4 vce5 vce6 vce7
.endc
.end
