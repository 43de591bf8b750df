mismatch: the eight cell currents of the whole driver under the kit's mismatch models
*==============================================================================
* mismatch.sp    Eight cell currents under the kit's mismatch
*==============================================================================
* One operating point in mission mode, 50 ohm at both RF ports; each sample (a fixed seed that
* the row's samples set) draws the devices' mismatch. meas.cells_post prints ic_sigma_pct (the
* eight currents' standard deviation over their mean, no trim) and ic_mean_ma.
.param vdd=1.2 vddio=3.3
.include mission.inc
RSRC rfin 0 50
RLD  rfout 0 50
.control
set wr_singlescale
set wr_vecnames
* the start point at this temperature (benches/start.inc)
let start = $temp
alterparam start_temp = $&start
reset
op
let ic0=@q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic]
let ic1=@q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic]
let ic2=@q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic]
let ic3=@q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic]
let ic4=@q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic]
let ic5=@q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic]
let ic6=@q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic]
let ic7=@q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
wrdata op.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7
.endc
.end
