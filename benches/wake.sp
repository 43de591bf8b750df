* wake: start-up of the whole Leybal driver from discharged supplies
*==============================================================================
* wake.sp    Start-up of the driver from discharged supplies
*==============================================================================
*
* Four transients of the whole driver (mission mode, no RF: rfin through 50 ohm from a 0 V source,
* rfout into 50 ohm), each writing its waveforms with wrdata for meas.wake_post:
*  main: vddio, vcc and dvdd ramp from 0 V (1 us ramps from 0.2 us), en rises at 2 us (100 ps
*        edge); record to 6 us. Gives settle_us, iq_err_pct, iq_ma, pq_mw, ipd_ma, rfout_dc_ua.
*  a:    vddio and dvdd first (en high at 1.5 us), then vcc in a 20 ns step at 2.5 us (R8).
*  b:    dvdd and vcc first, en high at 1.5 us, then vddio ramps at 2.5 us (R8, review C1 and C2).
*  c:    en tied to dvdd; vcc alone first at 0.2 us, vddio at 1.5 us, dvdd last at 2.8 us
*        (review C1 and C2).
* Array current: the sum of the eight cells' collector currents. Supplies through small source
* resistances; logic pins through 300 ohm; en0..en7 follow dvdd (high), tm and strobe low.
* Only the vectors that the post script needs are saved.

.include ../cells/replica_bias.spice
.include ../cells/leybal.spice

* 1 pS from every node to ground: without it the whole driver's operating point failed at some
* corners (NaN in the HBTs' self-heating in the first Newton steps)
.option rshunt=1e12 method=gear

* scenario times (main run); the .control block changes them for runs a, b and c
.param tio=0.2u rio=1u tcc=0.2u rcc=1u tdv=0.2u rdv=1u ten=2u tie=0

Vio   vios 0 pwl(0 0 {tio} 0 {tio+rio} {vddio})
Rio   vios vddio 0.5
Vcc   vccs 0 pwl(0 0 {tcc} 0 {tcc+rcc} {vdd})
Rcc   vccs vcc 0.1
Vdv   dvs  0 pwl(0 0 {tdv} 0 {tdv+rdv} {vdd})
Rdv   dvs  dvdd 1
Ven   ens  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren   ens  en {300 + 1e12*tie}
* run c ties en to the logic rail
Rtie  dvs  en {300 + 1e12*(1-tie)}
Rtm   tm 0 300
Rst   strobe 0 300
Re0   dvs en0 300
Re1   dvs en1 300
Re2   dvs en2 300
Re3   dvs en3 300
Re4   dvs en4 300
Re5   dvs en5 300
Re6   dvs en6 300
Re7   dvs en7 300
Cwh   win_hi 0 5f
Cwl   win_lo 0 5f
Vrf   rfs 0 0
Rrf   rfs rfin 50
Rload rfout 0 50

xdut rfin rfout vcc vddio dvdd en tm strobe en0 en1 en2 en3 en4 en5 en6 en7 win_hi win_lo 0 leybal

.save v(en) v(vcc) v(vddio) v(dvdd) v(rfout) i(vio) i(vcc) i(vdv)
.save @q.xdut.xarr.xq0a.qnpn13g2[ic] @q.xdut.xarr.xq0b.qnpn13g2[ic] @q.xdut.xarr.xq1a.qnpn13g2[ic] @q.xdut.xarr.xq1b.qnpn13g2[ic] @q.xdut.xarr.xq2a.qnpn13g2[ic] @q.xdut.xarr.xq2b.qnpn13g2[ic]
.save @q.xdut.xarr.xq3a.qnpn13g2[ic] @q.xdut.xarr.xq3b.qnpn13g2[ic] @q.xdut.xarr.xq4a.qnpn13g2[ic] @q.xdut.xarr.xq4b.qnpn13g2[ic] @q.xdut.xarr.xq5a.qnpn13g2[ic] @q.xdut.xarr.xq5b.qnpn13g2[ic]
.save @q.xdut.xarr.xq6a.qnpn13g2[ic] @q.xdut.xarr.xq6b.qnpn13g2[ic] @q.xdut.xarr.xq7a.qnpn13g2[ic] @q.xdut.xarr.xq7b.qnpn13g2[ic] @q.xdut.xpd.xq1.qnpn13g2[ic]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- main: supplies together, then en
tran 5n 6u
let iarr = @q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic] + @q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic] + @q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic] + @q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic] + @q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic] + @q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic] + @q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic] + @q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
let ipd = @q.xdut.xpd.xq1.qnpn13g2[ic]
let ven = v(en)
let vvcc = v(vcc)
let vvio = v(vddio)
let vdvdd = v(dvdd)
let vrfout = v(rfout)
let ivcc = -i(vcc)
let ivio = -i(vio)
let idvdd = -i(vdv)
wrdata wake_main.txt iarr ipd ven vvcc vvio vdvdd vrfout ivcc ivio idvdd
* ---- a: vddio and dvdd first, en high, then a fast vcc step
alterparam tio=0.2u
alterparam tdv=0.2u
alterparam ten=1.5u
alterparam tcc=2.5u
alterparam rcc=20n
reset
tran 5n 6u
let iarr = @q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic] + @q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic] + @q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic] + @q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic] + @q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic] + @q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic] + @q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic] + @q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
let ven = v(en)
let vvcc = v(vcc)
let vvio = v(vddio)
wrdata wake_a.txt iarr ven vvcc vvio
* ---- b: dvdd and vcc first, en high, then vddio
alterparam tcc=0.2u
alterparam rcc=1u
alterparam tdv=0.2u
alterparam ten=1.5u
alterparam tio=2.5u
reset
tran 5n 8u
let iarr = @q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic] + @q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic] + @q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic] + @q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic] + @q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic] + @q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic] + @q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic] + @q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
let ven = v(en)
let vvcc = v(vcc)
let vvio = v(vddio)
let vdvdd = v(dvdd)
wrdata wake_b.txt iarr ven vvcc vvio vdvdd
* ---- c: en tied to dvdd; vcc alone, then vddio, then dvdd
alterparam tie=1
alterparam ten=20u
alterparam tcc=0.2u
alterparam tio=1.5u
alterparam tdv=2.8u
reset
tran 5n 7u
let iarr = @q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic] + @q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic] + @q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic] + @q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic] + @q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic] + @q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic] + @q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic] + @q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
let ven = v(en)
let vvcc = v(vcc)
let vvio = v(vddio)
let vdvdd = v(dvdd)
wrdata wake_c.txt iarr ven vvcc vvio vdvdd
.endc
.end
