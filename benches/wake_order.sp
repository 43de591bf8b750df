* wake_order: start-up of the whole Leybal driver with a late supply, runs b and c of wake
*==============================================================================
* wake_order.sp    Late-supply start-ups alone, for the mismatch samples
*==============================================================================
*
* Runs b and c of benches/wake.sp (en high before vddio; en tied to dvdd, dvdd last), which are
* all that the rows over fixed-seed mismatch samples read. meas.wake_post --late prints
* late_settle_us and late_err_pct from them.
.control
set wake_b wake_c
.endc
.include wake.inc
.end
