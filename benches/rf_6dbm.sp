rf_6dbm: compression and base current of the whole Leybal driver at the drive giving 6 dBm out
*==============================================================================
* rf_6dbm.sp    Compression and base current at 6 dBm out
*==============================================================================
* An AC analysis at 2.45 GHz gives the EMF that would give 6 dBm out at the small-signal gain.
* From the settled operating point, one transient then steps the source's EMF through 50 ohm
* into a 50 ohm load: a small-signal plateau of 0.01 V, that EMF for 300 periods of 2.45 GHz,
* 1.2 dB more for 100 (6 dBm lies between them while the compression there is under 1.2 dB), and
* 0.3155 V for 22. The array's current settles some 300 periods after the first step (the bias
* loop). meas.rf_6dbm_post prints gain_drop_db (small-signal gain less the gain at 6 dBm out),
* ib_min_ua (least of the eight cells' average base currents there, positive into the base) and
* pout_max_dbm, and fails where a plateau around 6 dBm has not settled.
.param vdd=1.2 vddio=3.3
.param f0=2.45e9 per={1/f0} tstep={1/(32*f0)}
* levels set by the control block; lengths in periods
.param lo=0.07 hi=0.08
.param ss=24 hold_lo=300 hold_hi=100 top=22
.include mission.inc

* the signal generator: EMF amp x sin(2 pi f0 t), 50 ohm source resistance; VAC carries the
* AC analysis's unit EMF and is 0 V in the transient
VAMP amp 0 pwl(0 0.01 {ss*per} 0.01 {(ss+1)*per} {lo} {(ss+1+hold_lo)*per} {lo} {(ss+2+hold_lo)*per} {hi} {(ss+2+hold_lo+hold_hi)*per} {hi} {(ss+3+hold_lo+hold_hi)*per} 0.3155)
BSRC emf 0 v=v(amp)*sin(2*3.14159265358979*f0*time)
VAC  src emf dc 0 ac 1
RSRC src rfin 50
RLD  rfout 0 50
.save v(amp) v(src) v(rfout) @q.xdut.xarr.xq0a.qnpn13g2[ib] @q.xdut.xarr.xq0b.qnpn13g2[ib] @q.xdut.xarr.xq1a.qnpn13g2[ib] @q.xdut.xarr.xq1b.qnpn13g2[ib]
+ @q.xdut.xarr.xq2a.qnpn13g2[ib] @q.xdut.xarr.xq2b.qnpn13g2[ib] @q.xdut.xarr.xq3a.qnpn13g2[ib] @q.xdut.xarr.xq3b.qnpn13g2[ib] @q.xdut.xarr.xq4a.qnpn13g2[ib] @q.xdut.xarr.xq4b.qnpn13g2[ib]
+ @q.xdut.xarr.xq5a.qnpn13g2[ib] @q.xdut.xarr.xq5b.qnpn13g2[ib] @q.xdut.xarr.xq6a.qnpn13g2[ib] @q.xdut.xarr.xq6b.qnpn13g2[ib] @q.xdut.xarr.xq7a.qnpn13g2[ib] @q.xdut.xarr.xq7b.qnpn13g2[ib]
.tran {tstep} {(ss+top+hold_lo+hold_hi+3)*per}

* reltol 1e-3, the simulator's default, against the configuration's 1e-4: P1dB 0.01 dB higher
* and the compression at 6 dBm within 0.003 dB, in 11 to 15 % less time (Leybal design failures,
* entry 63). The default solver, not KLU: on the redrawn array KLU's operating point failed at
* every 85 C condition of CI but one, and the default solver's converged at all of them (entry 74).
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
* the start point at this temperature (benches/start.inc)
let start = $temp
alterparam start_temp = $&start
reset
ac lin 1 2.45e9 2.45e9
let lo = sqrt(2*50*1e-3*10^(6/10))/mag(v(rfout))
let hi = lo*10^(1.2/20)
echo "rf_6dbm: 6 dBm at the small-signal gain at $&lo V of EMF; plateaus at $&lo and $&hi V"
alterparam lo = $&lo
alterparam hi = $&hi
reset
run
linearize
let ib0=@q.xdut.xarr.xq0a.qnpn13g2[ib] + @q.xdut.xarr.xq0b.qnpn13g2[ib]
let ib1=@q.xdut.xarr.xq1a.qnpn13g2[ib] + @q.xdut.xarr.xq1b.qnpn13g2[ib]
let ib2=@q.xdut.xarr.xq2a.qnpn13g2[ib] + @q.xdut.xarr.xq2b.qnpn13g2[ib]
let ib3=@q.xdut.xarr.xq3a.qnpn13g2[ib] + @q.xdut.xarr.xq3b.qnpn13g2[ib]
let ib4=@q.xdut.xarr.xq4a.qnpn13g2[ib] + @q.xdut.xarr.xq4b.qnpn13g2[ib]
let ib5=@q.xdut.xarr.xq5a.qnpn13g2[ib] + @q.xdut.xarr.xq5b.qnpn13g2[ib]
let ib6=@q.xdut.xarr.xq6a.qnpn13g2[ib] + @q.xdut.xarr.xq6b.qnpn13g2[ib]
let ib7=@q.xdut.xarr.xq7a.qnpn13g2[ib] + @q.xdut.xarr.xq7b.qnpn13g2[ib]
wrdata tran.txt v(amp) v(src) v(rfout) ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7
.endc
.end
