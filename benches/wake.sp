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
* The circuit and the runs are in benches/wake.inc; this deck asks for all four.
.control
set wake_main wake_a wake_b wake_c
.endc
.include wake.inc
.end
