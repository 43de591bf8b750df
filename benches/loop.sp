loop: phase margin of the replica-bias loop, with the array's base current as its load
*==============================================================================
* loop.sp    Replica-bias loop gain, broken at vb
*==============================================================================
* The loop is broken between vb (OTA side) and vbr (replica side) by Tian's two injections, a
* series voltage source and a shunt current source, each in its own .ac run about one closed-loop
* operating point. meas.loop_post takes the loop gain and its phase margin from the two records.

.include ../cells/replica_bias.spice

* 1 pS from every node to ground, and the typical mission operating point as the start of Newton
* (benches/start_loop.inc, generated): without a start near the solution the operating point
* failed at some corners and temperatures (NaN in the HBTs' self-heating in the first Newton
* steps). The checks after the op below reject a wrong operating point.
.option rshunt=1e12
.include start_loop.inc

* supplies through a small source resistance, each at its value with vramp at 1
* Where Newton and gmin stepping miss the operating point, ngspice's source stepping raises
* vramp: vcc, dvdd and the enables over its first half and the IO rail over its second, so the
* bias's enable is on as the IO rail rises (as in mission.inc). With every rail stepped together
* it failed at tt and fast_hot, -20 C, with the enable latch that the bias then had.
Vramp  ramp    0 1
Bvcc   vcc_s   0 v={vdd}*min(2*v(ramp),1)
Rvcc   vcc_s   vcc 0.1
Bdvdd  dvdd_s  0 v={vdd}*min(2*v(ramp),1)
Rdvdd  dvdd_s  dvdd 1
Bio    vio_s   0 v={vddio}*max(2*v(ramp)-1,0)
Rio    vio_s   vddio 0.5

* logic: mission mode, everything enabled
Ben    en_s  0 v={vdd}*min(2*v(ramp),1)
Ren    en_s  en 300
Vtm    tm    0 0
Vstb   strobe 0 0
Bcen   cen_s 0 v={vdd}*min(2*v(ramp),1)
Rcen   cen_s cen 300

* the loop's break: vb (OTA side) -> vbr (replica side)
Vinj   vbr vb dc 0 ac 0
Iinj   0   vbr dc 0 ac 0

xrb  vb vbr ipd iwin vcc vddio dvdd en 0 replica_bias
xtb  vcc vcc_pa vb b0 b1 b2 b3 b4 b5 b6 b7 cen cen cen cen cen cen cen cen tm iwin strobe
+    vddio dvdd win_hi win_lo 0 test_block
xarr col drv b0 b1 b2 b3 b4 b5 b6 b7 0 pa_array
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
set wr_singlescale
set wr_vecnames
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 1g
wrdata loop_v.txt v(vb) v(vbr)

* run 2: current injection, the voltage source a plain short
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
wrdata loop_i.txt i(vinj)
.endc
.end
