* loop: phase margin of the replica-bias loop, with the array's base current as its load
*
* replica_bias with its real loads: test_block in mission mode (tm = 0, every en_k high), so every
* cell's base line sits on vb; pa_array on the collector rail through the choke; the pre-driver as
* the load of ipd and the driver of the array's C_F. The loop is broken between vb (OTA output,
* C_VB and the array) and vbr (the replica's bases) with Middlebrook's two injections (Tian's
* form): a series voltage source and a shunt current source at the break, each in its own .ac
* run about one closed-loop operating point. With T_v = -v(vb)/v(vbr) and T_i = -i_y/i_x,
* T = (T_v T_i - 1) / (T_v + T_i + 2); pm_deg = 180 + phase(T) where |T| falls through 1, for a
* loop whose T starts near 0 deg at 1 kHz (negative feedback); see the control block for the
* other sign.
* Prints pm_deg and ugb_mhz; a measure that fails stops the run with no figure.

.include ../cells/replica_bias.spice

* 1 pS from every node to ground, and the typical mission operating point as the start of Newton
* (benches/start_loop.inc, generated): without a start near the solution the operating point
* failed at some corners and temperatures (NaN in the HBTs' self-heating in the first Newton
* steps). The checks after the op below reject a wrong operating point.
.option rshunt=1e12
.include start_loop.inc

* supplies through a small source resistance
Vvcc   vcc_s   0 {vdd}
Rvcc   vcc_s   vcc 0.1
Vdvdd  dvdd_s  0 {vdd}
Rdvdd  dvdd_s  dvdd 1
Vio    vio_s   0 {vddio}
Rio    vio_s   vddio 0.5

* logic: mission mode, everything enabled
Ven    en_s  0 {vdd}
Ren    en_s  en 300
Vtm    tm    0 0
Vstb   strobe 0 0
Vcen   cen_s 0 {vdd}
Rcen   cen_s cen 300

* the loop's break: vb (OTA side) -> vbr (replica side)
Vinj   vbr vb dc 0 ac 0
Iinj   0   vbr dc 0 ac 0

xrb  vb vbr ipd iwin vcc vddio dvdd en 0 replica_bias
xtb  vcc vcc_pa vb b0 b1 b2 b3 b4 b5 b6 b7 cen cen cen cen cen cen cen cen tm iwin strobe
+    vddio dvdd win_hi win_lo 0 test_block
xarr col drv b0 b1 b2 b3 b4 b5 b6 b7 0 0 0 0 0 0 0 0 0 pa_array
* choke from the sensed rail to the collectors, output through a DC block into 50 ohm
xlc  vcc_pa col coil l=5n
xco  col rfout cap_cmim w=65.8u l=65.8u
Rload rfout 0 50
* pre-driver: 50 ohm source through C_IN, load coil to vcc, output on the array's drive line
Rsrc rfin_s in_s 50
Vrf  rfin_s 0 0
xci  in_s pdin cap_cmim w=36u l=36u
xpd  pdin drv ipd vcc en 0 predriver
xlpd vcc drv coil l=2n

.control
set num_threads=1
op
let vbop = v(vb)
let iarr = @q.xarr.xq0a.qnpn13g2[ic] + @q.xarr.xq0b.qnpn13g2[ic] + @q.xarr.xq1a.qnpn13g2[ic] + @q.xarr.xq1b.qnpn13g2[ic] + @q.xarr.xq2a.qnpn13g2[ic] + @q.xarr.xq2b.qnpn13g2[ic]
+ + @q.xarr.xq3a.qnpn13g2[ic] + @q.xarr.xq3b.qnpn13g2[ic] + @q.xarr.xq4a.qnpn13g2[ic] + @q.xarr.xq4b.qnpn13g2[ic] + @q.xarr.xq5a.qnpn13g2[ic] + @q.xarr.xq5b.qnpn13g2[ic]
+ + @q.xarr.xq6a.qnpn13g2[ic] + @q.xarr.xq6b.qnpn13g2[ic] + @q.xarr.xq7a.qnpn13g2[ic] + @q.xarr.xq7b.qnpn13g2[ic]
echo "loop: operating point vb $&vbop V, array current $&iarr A"
if vbop < 0.5 or vbop > 1.4
  echo "loop: vb is off its working range: the operating point is not the loop's"
  quit 1
end
if iarr < 10m or iarr > 40m
  echo "loop: the array current is off its working range"
  quit 1
end
* run 1: voltage injection
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 1g
let tv = -v(vb)/v(vbr)
* run 2: current injection, the voltage source now a plain short
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let iy = -i(vinj)
let ti = -iy/(iy + 1)
let tvv = ac1.tv
let tt = (tvv*ti - 1)/(tvv + ti + 2)
let tmag = mag(tt)
let tph = 180/pi*cph(tt)
let t0 = tmag[0]
echo "loop: |T| at 1 kHz $&t0"
if t0 < 10
  echo "loop: loop gain under 10 at 1 kHz: the loop is not closed"
  quit 1
end
meas ac fu when tmag=1 fall=1
if length(fu) < 1
  quit 1
end
meas ac phu find tph when tmag=1 fall=1
if length(phu) < 1
  quit 1
end
* The phase of T is continuous from 1 kHz. A loop that feeds back negatively starts near 0 deg
* and its margin is 180 + phase at the unity-gain frequency. One that starts near +-180 deg
* feeds back positively (its closed loop has a right half-plane pole): its margin is taken as
* the phase at unity gain less that start, which is negative, so the row fails.
let ph0 = tph[0]
echo "loop: phase of T at 1 kHz $&ph0 deg"
if ph0 > 90
  let pm = phu - 180
else
  if ph0 < -90
    let pm = phu + 180
  else
    let pm = 180 + phu
  end
end
let fmhz = fu/1e6
echo "pm_deg = $&pm"
echo "ugb_mhz = $&fmhz"
.endc
.end
