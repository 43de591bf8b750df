rf_6dbm: compression and base current of the whole Leybal driver at the drive giving 6 dBm
*==============================================================================
* rf_6dbm.sp    Compression and base current at 6 dBm out
*==============================================================================
* From the settled operating point, one transient steps the source's EMF through 18 plateaus of
* 40 periods of 2.45 GHz each (1 dB apart from 0.05 V to 0.32 V, after a small-signal plateau of 0.01 V),
* through 50 ohm, into a 50 ohm load. meas.rf_6dbm_post takes each plateau's last half and prints
* gain_drop_db (small-signal gain less the gain at 6 dBm out), ib_min_ua (least of the eight
* cells' average base currents there, positive into the base) and pout_max_dbm.
.param vdd=1.2 vddio=3.3
.param f0=2.45e9 tp={40/f0} tr=0.4n tstep={1/(32*f0)}
.include mission.inc
* the signal generator: EMF amp x sin(2 pi f0 t), 50 ohm source resistance
VAMP amp 0 pwl(0 0.01 {1*tp} 0.01 {1*tp+tr} 0.05 {2*tp} 0.05 {2*tp+tr} 0.0561 {3*tp} 0.0561 {3*tp+tr} 0.0629 {4*tp} 0.0629 {4*tp+tr} 0.0706 {5*tp} 0.0706 {5*tp+tr} 0.0792 {6*tp} 0.0792 {6*tp+tr} 0.0889 {7*tp} 0.0889 {7*tp+tr} 0.0998 {8*tp} 0.0998 {8*tp+tr} 0.1119 {9*tp} 0.1119 {9*tp+tr} 0.1256 {10*tp} 0.1256 {10*tp+tr} 0.1409 {11*tp} 0.1409 {11*tp+tr} 0.1581 {12*tp} 0.1581 {12*tp+tr} 0.1774 {13*tp} 0.1774 {13*tp+tr} 0.1991 {14*tp} 0.1991 {14*tp+tr} 0.2233 {15*tp} 0.2233 {15*tp+tr} 0.2506 {16*tp} 0.2506 {16*tp+tr} 0.2812 {17*tp} 0.2812 {17*tp+tr} 0.3155)
BSRC src 0 v=v(amp)*sin(2*3.14159265358979*f0*time)
RSRC src rfin 50
RLD  rfout 0 50
.save v(amp) v(src) v(rfout) @q.xdut.xarr.xq0a.qnpn13g2[ib] @q.xdut.xarr.xq0b.qnpn13g2[ib] @q.xdut.xarr.xq1a.qnpn13g2[ib] @q.xdut.xarr.xq1b.qnpn13g2[ib]
+ @q.xdut.xarr.xq2a.qnpn13g2[ib] @q.xdut.xarr.xq2b.qnpn13g2[ib] @q.xdut.xarr.xq3a.qnpn13g2[ib] @q.xdut.xarr.xq3b.qnpn13g2[ib] @q.xdut.xarr.xq4a.qnpn13g2[ib] @q.xdut.xarr.xq4b.qnpn13g2[ib]
+ @q.xdut.xarr.xq5a.qnpn13g2[ib] @q.xdut.xarr.xq5b.qnpn13g2[ib] @q.xdut.xarr.xq6a.qnpn13g2[ib] @q.xdut.xarr.xq6b.qnpn13g2[ib] @q.xdut.xarr.xq7a.qnpn13g2[ib] @q.xdut.xarr.xq7b.qnpn13g2[ib]
.tran {tstep} {18*40*32*tstep}
.control
set wr_singlescale
set wr_vecnames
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
