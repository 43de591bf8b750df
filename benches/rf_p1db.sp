rf_p1db: output power at 1 dB compression of the whole Leybal driver, and the array's efficiency
*==============================================================================
* rf_p1db.sp    P1dB, efficiency and collector peak of the driver
*==============================================================================
* Two transients from the settled operating point step the source's EMF through 50 ohm into a
* 50 ohm load. The array's current settles some 400 periods of 2.45 GHz after a drive step (the
* bias loop), so the first pass (21-period plateaus 2 dB apart, coarse.txt) only places P1dB.
* The second (tran.txt) holds the small-signal level, then one level 0.4 dB under that estimate
* for 400 periods and one 0.4 dB over it for 100. meas.rf_p1db_post takes P1dB between those two
* and fails where either has not settled; it prints p1db_dbm, gain_ss_db, eff_pct (Pout over the
* array's collector DC power, at P1dB) and vce_peak_v (the highest collector-emitter voltage of
* any cell, at P1dB).
.param vdd=1.2 vddio=3.3
.param f0=2.45e9 per={1/f0} tstep={1/(32*f0)}
* pass and second-pass levels, set by the control block; lengths in periods
.param pass=1 lo=0.1 hi=0.112
.param ss=24 step=21 q={step+1} hold_lo=400 hold_hi=100
.param stop={pass == 1 ? ss + 7*q + 1 : ss + hold_lo + hold_hi + 2}
.include mission.inc

* the signal generator: EMF amp x sin(2 pi f0 t), 50 ohm source resistance
VONE one 0 pwl(0 0.01 {ss*per} 0.01 {(ss+1)*per} 0.0998 {(ss+q)*per} 0.0998 {(ss+q+1)*per} 0.1256 {(ss+2*q)*per} 0.1256 {(ss+2*q+1)*per} 0.1581 {(ss+3*q)*per} 0.1581 {(ss+3*q+1)*per} 0.1991 {(ss+4*q)*per} 0.1991 {(ss+4*q+1)*per} 0.2506 {(ss+5*q)*per} 0.2506 {(ss+5*q+1)*per} 0.3155 {(ss+6*q)*per} 0.3155 {(ss+6*q+1)*per} 0.3972)
VTWO two 0 pwl(0 0.01 {ss*per} 0.01 {(ss+1)*per} {lo} {(ss+1+hold_lo)*per} {lo} {(ss+2+hold_lo)*per} {hi})
BAMP amp 0 v=v(one)*({2-pass})+v(two)*({pass-1})
BSRC src 0 v=v(amp)*sin(2*3.14159265358979*f0*time)
RSRC src rfin 50
RLD  rfout 0 50
.save v(amp) v(src) v(rfout) v(vcc) @q.xdut.xarr.xq0a.qnpn13g2[ic] @q.xdut.xarr.xq0b.qnpn13g2[ic] @q.xdut.xarr.xq1a.qnpn13g2[ic] @q.xdut.xarr.xq1b.qnpn13g2[ic]
+ @q.xdut.xarr.xq2a.qnpn13g2[ic] @q.xdut.xarr.xq2b.qnpn13g2[ic] @q.xdut.xarr.xq3a.qnpn13g2[ic] @q.xdut.xarr.xq3b.qnpn13g2[ic] @q.xdut.xarr.xq4a.qnpn13g2[ic] @q.xdut.xarr.xq4b.qnpn13g2[ic]
+ @q.xdut.xarr.xq5a.qnpn13g2[ic] @q.xdut.xarr.xq5b.qnpn13g2[ic] @q.xdut.xarr.xq6a.qnpn13g2[ic] @q.xdut.xarr.xq6b.qnpn13g2[ic] @q.xdut.xarr.xq7a.qnpn13g2[ic] @q.xdut.xarr.xq7b.qnpn13g2[ic]
.tran {tstep} {stop*per}

* collector and emitters for the peak collector-emitter voltage (half a of each cell; the two
* halves of a cell carry equal currents through equal R_E)
.save v(xdut.col) v(xdut.xarr.e0a) v(xdut.xarr.e1a) v(xdut.xarr.e2a) v(xdut.xarr.e3a) v(xdut.xarr.e4a)
+ v(xdut.xarr.e5a) v(xdut.xarr.e6a) v(xdut.xarr.e7a)

* reltol 1e-3, the simulator's default, against the configuration's 1e-4: P1dB 0.01 dB higher
* and the compression at 6 dBm within 0.003 dB, in 11 to 15 % less time (Leybal design failures,
* entry 63). The default solver, not KLU: on the redrawn array KLU's operating point failed at
* every 85 C condition of CI but one, and the default solver's converged at all of them (entry 74).
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
* the start point at this temperature (benches/start.inc)
let start = $temp
alterparam start_temp = $&start
reset
set pass = 1
while $pass < 3
  run
  linearize
  let ic0=@q.xdut.xarr.xq0a.qnpn13g2[ic] + @q.xdut.xarr.xq0b.qnpn13g2[ic]
  let ic1=@q.xdut.xarr.xq1a.qnpn13g2[ic] + @q.xdut.xarr.xq1b.qnpn13g2[ic]
  let ic2=@q.xdut.xarr.xq2a.qnpn13g2[ic] + @q.xdut.xarr.xq2b.qnpn13g2[ic]
  let ic3=@q.xdut.xarr.xq3a.qnpn13g2[ic] + @q.xdut.xarr.xq3b.qnpn13g2[ic]
  let ic4=@q.xdut.xarr.xq4a.qnpn13g2[ic] + @q.xdut.xarr.xq4b.qnpn13g2[ic]
  let ic5=@q.xdut.xarr.xq5a.qnpn13g2[ic] + @q.xdut.xarr.xq5b.qnpn13g2[ic]
  let ic6=@q.xdut.xarr.xq6a.qnpn13g2[ic] + @q.xdut.xarr.xq6b.qnpn13g2[ic]
  let ic7=@q.xdut.xarr.xq7a.qnpn13g2[ic] + @q.xdut.xarr.xq7b.qnpn13g2[ic]
  let vce0=v(xdut.col)-v(xdut.xarr.e0a)
  let vce1=v(xdut.col)-v(xdut.xarr.e1a)
  let vce2=v(xdut.col)-v(xdut.xarr.e2a)
  let vce3=v(xdut.col)-v(xdut.xarr.e3a)
  let vce4=v(xdut.col)-v(xdut.xarr.e4a)
  let vce5=v(xdut.col)-v(xdut.xarr.e5a)
  let vce6=v(xdut.col)-v(xdut.xarr.e6a)
  let vce7=v(xdut.col)-v(xdut.xarr.e7a)
  if $pass = 1
    wrdata coarse.txt v(amp) v(src) v(rfout) v(vcc) ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 vce0 vce1 vce2 vce3 vce4 vce5 vce6 vce7

    * gain of each first-pass plateau over its last 10 periods but one; the plateau times are
    * those of the .param line (ss 24, step 21), 32 samples a period
    let ss = 24
    let q = 22
    let phase = 2*pi*vector(length(time))/32
    let level = vector(8)
    let gain = vector(8)
    let flat = 1
    let k = 0
    while k < 8
      let i1 = 32*(ss + k*q - 1) - 1
      let i0 = i1 + 1 - 32*10
      let out = v(rfout)[i0,i1]
      let re = mean(out*cos(phase[i0,i1]))
      let im = mean(out*sin(phase[i0,i1]))
      let level[k] = v(amp)[i1]
      let gain[k] = 2*sqrt(re*re + im*im)/level[k]
      if abs(v(amp)[i0] - level[k]) > 1e-6*level[k]
        let flat = 0
      end
      let k = k + 1
    end
    let drop = 20*log10(gain[0]/gain)

    * P1dB between the first plateaus whose drop brackets 1 dB, in dB of EMF
    let found = 0
    let k = 1
    while k < 8
      if drop[k] >= 1
        let found = 1
        let place = 20*log10(level[k-1]) + (1 - drop[k-1])/(drop[k] - drop[k-1])*20*log10(level[k]/level[k-1])
        break
      end
      let k = k + 1
    end
    set pass = 3
    if flat = 0
      echo "rf_p1db: the first pass's windows miss its plateaus (timing differs from the .param line)"
    else
      if found = 0
        echo "rf_p1db: no 1 dB compression in the first pass"
      else
        let lo = 10^((place - 0.4)/20)
        let hi = 10^((place + 0.4)/20)
        let emf = 10^(place/20)
        echo "rf_p1db: first pass places P1dB at $&emf V of EMF; second pass at $&lo and $&hi V"
        alterparam pass = 2
        alterparam lo = $&lo
        alterparam hi = $&hi
        reset
        set pass = 2
      end
    end
  else
    wrdata tran.txt v(amp) v(src) v(rfout) v(vcc) ic0 ic1 ic2 ic3 ic4 ic5 ic6 ic7 vce0 vce1 vce2 vce3 vce4 vce5 vce6 vce7
    set pass = 3
  end
end
.endc
.end
