*==============================================================================
* hotcell_half.sp    One device of a cell 10 K hotter
*==============================================================================
* Two operating points of the whole driver in mission mode, 50 ohm at both RF ports: as drawn,
* then with XQ3a alone (half a of cell 3) given a +10 K instance temperature offset on top of its
* self-heating, its partner XQ3b as drawn. Each half has its own R_E, so the offset should move
* the two devices apart by a few percent only.
.param vdd=1.2 vddio=3.3
.include mission.inc
RSRC rfin 0 50
RLD  rfout 0 50
.control
* the start point at this temperature (benches/start.inc)
let start = $temp
alterparam start_temp = $&start
reset
op
* each operating point is its own plot: figures of the first one before the second
let drawn_apart_pct = 100 * (@q.xdut.xarr.xq3a.qnpn13g2[ic] - @q.xdut.xarr.xq3b.qnpn13g2[ic]) / @q.xdut.xarr.xq3b.qnpn13g2[ic]
print drawn_apart_pct
alter @q.xdut.xarr.xq3a.qnpn13g2[dtemp]=10
op
let hot = @q.xdut.xarr.xq3a.qnpn13g2[ic]
let partner = @q.xdut.xarr.xq3b.qnpn13g2[ic]
let others = @q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic]
let others = others + @q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic]
let others = others + @q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic]
let others = others + @q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic]
let others = others + @q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic]
let others = others + @q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic]
let others = others + @q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
* figures: device currents, and the hot device over its partner
let hot_ic_ma = 1e3 * hot
let partner_ic_ma = 1e3 * partner
let others_ic_ma = 1e3 * others / 14
let apart_pct = 100 * (hot - partner) / partner
print hot_ic_ma
print partner_ic_ma
print others_ic_ma
print apart_pct
.endc
.end
