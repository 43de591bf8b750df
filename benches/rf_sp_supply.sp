rf_sp_supply: S-parameters of the whole driver against the supply seen at its pins
*==============================================================================
* rf_sp_supply.sp    S-parameters against the supply network
*==============================================================================
* The same figures as rf_sp. supply picks the network from each source to its pin, the same
* on vcc, vddio and dvdd: 0 stiff (1 uohm), 1 a resistance of 0.1 ohm, 2 a 1 nH bond wire with
* 0.2 ohm. mission.inc's own feeds are opened (1 Gohm) and these stand beside them.
.param vdd=1.2 vddio=3.3 supply=0
.param lsup={supply > 1.5 ? 1n : 1e-15}
.param rsup={supply < 0.5 ? 1e-6 : supply < 1.5 ? 0.1 : 0.2}
.include mission.inc
V1   rfin 0 dc 0 ac 1 portnum 1 z0 50
V2   rfout 0 dc 0 ac 1 portnum 2 z0 50

* supply networks
LSCC vccs ncc {lsup}
RSCC ncc  vcc {rsup}
LSIO vios nio {lsup}
RSIO nio  vddio {rsup}
LSDV dvs  ndv {lsup}
RSDV ndv  dvdd {rsup}

.control
set wr_singlescale
set wr_vecnames
let start = $temp
alterparam start_temp = $&start
reset
alter rcc = 1e9
alter rio = 1e9
alter rdv = 1e9
op
sp lin 1999 10meg 20g
wrdata sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
