*==============================================================================
* wake.inc    The wake benches' circuit and their four runs
*==============================================================================
* Included by wake.sp and wake_order.sp, whose own .control block sets the variables wake_main,
* wake_a, wake_b and wake_c of the runs it wants (benches/wake.sp describes the runs). Main runs
* first on the .param line's times; a, b and c set every time that they use, so b and c may run
* without the runs before them.
* Array current: the sum of the eight cells' collector currents. Supplies through small source
* resistances; logic pins through 300 ohm; en0..en7 follow dvdd (high), tm and strobe low.
* Only the vectors that the post script needs are saved.

.include ../cells/replica_bias.spice
.include ../cells/leybal.spice

* 1 pS from every node to ground: without it the whole driver's operating point failed at some
* corners (NaN in the HBTs' self-heating in the first Newton steps). reltol stays at the
* configuration's 1e-4: with 1e-3, run c stopped with 'timestep too small' at fast_hot, -20 C
* (Leybal design failures, entry 67).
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
if $?wake_main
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
end
* ---- a: vddio and dvdd first, en high, then a fast vcc step
if $?wake_a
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
end
* ---- b: dvdd and vcc first, en high, then vddio
if $?wake_b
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
end
* ---- c: en tied to dvdd; vcc alone, then vddio, then dvdd
if $?wake_c
  alterparam tie=1
  alterparam ten=20u
  alterparam tcc=0.2u
  alterparam rcc=1u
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
end
.endc
