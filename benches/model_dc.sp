model_dc: operating points and kit devices for the model's cell and window parameters
*==============================================================================
* model_dc.sp    Operating points and devices for the model
*==============================================================================
* meas.model_run adds the corner's header, the netlist and the kit's standard cells.
.include mission.inc
RSRC rfin 0 50
RLD  rfout 0 50

*------------------------------------------------------------------------------
* One npn13G2 Nx 4 at half a cell's current
*------------------------------------------------------------------------------
* base grounded, collector 0.23 V, emitter current forced: Vce near 1.07 V
VCD   cd   0    0.23
XQDA  cd   0    eda  0  npn13G2  Nx=4  dtemp=-5
XQDB  cd   0    edb  0  npn13G2  Nx=4  dtemp=5
XQDC  cd   0    edc  0  npn13G2  Nx=4
XQDD  cd   0    edd  0  npn13G2  Nx=4
IDA   eda  0    1.69m
IDB   edb  0    1.69m
IDC   edc  0    1.69m
IDD   edd  0    2.028m

*------------------------------------------------------------------------------
* R_S unit of the test block
*------------------------------------------------------------------------------
XRSU  rsu  0    0  rsil  w=4u  l=27.3u
IRSU  0    rsu  1m

.control
set num_threads=1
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
let ib0=@q.xdut.xarr.xq0a.qnpn13g2[ib] + @q.xdut.xarr.xq0b.qnpn13g2[ib]
let ib1=@q.xdut.xarr.xq1a.qnpn13g2[ib] + @q.xdut.xarr.xq1b.qnpn13g2[ib]
let ib2=@q.xdut.xarr.xq2a.qnpn13g2[ib] + @q.xdut.xarr.xq2b.qnpn13g2[ib]
let ib3=@q.xdut.xarr.xq3a.qnpn13g2[ib] + @q.xdut.xarr.xq3b.qnpn13g2[ib]
let ib4=@q.xdut.xarr.xq4a.qnpn13g2[ib] + @q.xdut.xarr.xq4b.qnpn13g2[ib]
let ib5=@q.xdut.xarr.xq5a.qnpn13g2[ib] + @q.xdut.xarr.xq5b.qnpn13g2[ib]
let ib6=@q.xdut.xarr.xq6a.qnpn13g2[ib] + @q.xdut.xarr.xq6b.qnpn13g2[ib]
let ib7=@q.xdut.xarr.xq7a.qnpn13g2[ib] + @q.xdut.xarr.xq7b.qnpn13g2[ib]
let ve0=v(xdut.xarr.e0a)
let ve1=v(xdut.xarr.e1a)
let ve2=v(xdut.xarr.e2a)
let ve3=v(xdut.xarr.e3a)
let ve4=v(xdut.xarr.e4a)
let ve5=v(xdut.xarr.e5a)
let ve6=v(xdut.xarr.e6a)
let ve7=v(xdut.xarr.e7a)
let vbb0=v(xdut.xarr.bb0a)
let vbb1=v(xdut.xarr.bb1a)
let vbb2=v(xdut.xarr.bb2a)
let vbb3=v(xdut.xarr.bb3a)
let vbb4=v(xdut.xarr.bb4a)
let vbb5=v(xdut.xarr.bb5a)
let vbb6=v(xdut.xarr.bb6a)
let vbb7=v(xdut.xarr.bb7a)
let vb=v(xdut.vb)
let vcol=v(xdut.col)
let vvcc=v(vcc)
let vtaplo=v(xdut.xtb.tap_lo)
let viwin=v(xdut.iwin)
let icda=@q.xqda.qnpn13g2[ic]
let icdb=@q.xqdb.qnpn13g2[ic]
let icdc=@q.xqdc.qnpn13g2[ic]
let icdd=@q.xqdd.qnpn13g2[ic]
let vbeda=-v(eda)
let vbedb=-v(edb)
let vbedc=-v(edc)
let vbedd=-v(edd)
let vced=v(cd)-v(edc)
let rsu=v(rsu)/1m
wrdata cold.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ve0 ve1 ve2 ve3 ve4 ve5 ve6 ve7 vbb0 vbb1 vbb2 vbb3 vbb4 vbb5 vbb6 vbb7 vb vcol vvcc vtaplo viwin icda icdb icdc icdd vbeda vbedb vbedc vbedd vced rsu
* cell 3 10 K hotter (instance offset), as the hotcell bench
alter @q.xdut.xarr.xq3a.qnpn13g2[dtemp]=10
alter @q.xdut.xarr.xq3b.qnpn13g2[dtemp]=10
op
let ic0=@q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic]
let ic1=@q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic]
let ic2=@q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic]
let ic3=@q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic]
let ic4=@q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic]
let ic5=@q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic]
let ic6=@q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic]
let ic7=@q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
wrdata hot.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7
.endc
.end
