model_wake: wake-up after en and the sensed rail after a cell enable, for the model
*==============================================================================
* model_wake.sp    Wake-up and test-mode rail for the model
*==============================================================================
* meas.model_run adds the corner's header, the netlist and the kit's standard cells.
.include ../cells/replica_bias.spice
.include ../cells/leybal.spice
.option rshunt=1e12 method=gear

*------------------------------------------------------------------------------
* Supplies from zero, then en
*------------------------------------------------------------------------------
Vio   vios 0    pwl(0 0 0.2u 0 1.2u {vddio})
Rio   vios vddio 0.5
Vcc   vccs 0    pwl(0 0 0.2u 0 1.2u {vdd})
Rcc   vccs vcc  0.1
Vdv   dvs  0    pwl(0 0 0.2u 0 1.2u {vdd})
Rdv   dvs  dvdd 1
Ven   ens  0    pwl(0 0 2u 0 2.0001u {vdd})
Ren   ens  en   300

*------------------------------------------------------------------------------
* Test mode from 4.5 us: no cell, cell 0 at 5 us, cell 1 in its place at 6 us
*------------------------------------------------------------------------------
* 50 ns edges on the test-mode inputs: with 1 ns and then 10 ns ones the step after cell 0's
* enable failed ('timestep too small') at tt and slow_cold (Leybal design failures, entries 76, 83)
Vtm   tms  0    pwl(0 0 4.5u 0 4.55u {vdd})
Rtm   tms  tm   300
Vall  alls 0    pwl(0 0 0.2u 0 1.2u {vdd} 4.5u {vdd} 4.55u 0)
Ve0   e0s  0    pwl(0 0 0.2u 0 1.2u {vdd} 4.5u {vdd} 4.55u 0 5u 0 5.05u {vdd} 6u {vdd} 6.05u 0)
Ve1   e1s  0    pwl(0 0 0.2u 0 1.2u {vdd} 4.5u {vdd} 4.55u 0 6u 0 6.05u {vdd})
Re0   e0s  en0  300
Re1   e1s  en1  300
Re2   alls en2  300
Re3   alls en3  300
Re4   alls en4  300
Re5   alls en5  300
Re6   alls en6  300
Re7   alls en7  300
Rst   strobe 0  300
Cwh   win_hi 0  5f
Cwl   win_lo 0  5f
Vrf   rfs  0    0
Rrf   rfs  rfin 50
Rload rfout 0   50

xdut rfin rfout vcc vddio dvdd en tm strobe en0 en1 en2 en3 en4 en5 en6 en7 win_hi win_lo 0 leybal

.save v(en) v(vcc) v(xdut.vcc_pa)
.save @q.xdut.xarr.xq0a.qnpn13g2[ic] @q.xdut.xarr.xq0b.qnpn13g2[ic] @q.xdut.xarr.xq1a.qnpn13g2[ic] @q.xdut.xarr.xq1b.qnpn13g2[ic]
.save @q.xdut.xarr.xq2a.qnpn13g2[ic] @q.xdut.xarr.xq2b.qnpn13g2[ic] @q.xdut.xarr.xq3a.qnpn13g2[ic] @q.xdut.xarr.xq3b.qnpn13g2[ic]
.save @q.xdut.xarr.xq4a.qnpn13g2[ic] @q.xdut.xarr.xq4b.qnpn13g2[ic] @q.xdut.xarr.xq5a.qnpn13g2[ic] @q.xdut.xarr.xq5b.qnpn13g2[ic]
.save @q.xdut.xarr.xq6a.qnpn13g2[ic] @q.xdut.xarr.xq6b.qnpn13g2[ic] @q.xdut.xarr.xq7a.qnpn13g2[ic] @q.xdut.xarr.xq7b.qnpn13g2[ic]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 7u
let iarr = @q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic] + @q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic] + @q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic] + @q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic] + @q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic] + @q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic] + @q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic] + @q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
let ven = v(en)
let vsense = v(vcc) - v(xdut.vcc_pa)
wrdata wake.txt iarr ven vsense
.endc
.end
