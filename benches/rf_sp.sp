rf_sp: small-signal S-parameters of the whole Leybal driver, 50 ohm in and out
*==============================================================================
* rf_sp.sp           Small-signal S-parameters of the whole driver
*==============================================================================
* Figures (meas.rf_sp_post, from sp.txt): gain_db (|S21| at 2.45 GHz), mu_min (least
* Edwards-Sinsky mu from 10 MHz to 20 GHz), mu_f_ghz, s11_db, s22_db. Mission mode.
* The two ports are ngspice's 50 ohm port sources; they also hold rfin and rfout at 0 V DC.
* Stiff rails: before the sweep, mission.inc's supply resistances are set to 1 uohm, so that
* vcc, vddio and dvdd are held at the pins and mu rests on the driver's own decoupling.
.param vdd=1.2 vddio=3.3
.include mission.inc
V1   rfin 0 dc 0 ac 1 portnum 1 z0 50
V2   rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
* the start point at this temperature (benches/start.inc)
let start = $temp
alterparam start_temp = $&start
reset
op
alter rcc = 1e-6
alter rio = 1e-6
alter rdv = 1e-6
* 10 MHz steps from 10 MHz to 20 GHz: 2.45 GHz is a point of the sweep
sp lin 1999 10meg 20g
wrdata sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
