hotcell: one output cell 10 K hotter than the others, with the kit's self-heating on
*==============================================================================
* hotcell.sp    One cell 10 K hotter, with self-heating
*==============================================================================
* Two operating points of the whole driver in mission mode, 50 ohm at both RF ports: as drawn,
* then with cell 3 (an inner cell of the array) given a +10 K instance temperature offset
* (dtemp of its npn13G2) on top of its self-heating. meas.cells_post prints ic_dev_pct (its
* collector current from the median of the other seven) and vbe_shift_mv_per_k (design review
* R10: its Vbe shift per kelvin of offset, at the current the ballast lets it take).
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
let vbe3=v(xdut.xarr.bb3a)-v(xdut.xarr.e3a)
wrdata cold.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 vbe3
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
let vbe3=v(xdut.xarr.bb3a)-v(xdut.xarr.e3a)
wrdata hot.txt ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 vbe3
.endc
.end
