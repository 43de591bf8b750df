*==============================================================================
* leybal.spice    The whole Leybal 2.45 GHz driver
*==============================================================================
.subckt leybal rfin rfout vcc vddio dvdd en tm strobe en0 en1 en2 en3 en4 en5 en6 en7 win_hi win_lo gnd

*------------------------------------------------------------------------------
* Logic in, two kit inverters a pin
*------------------------------------------------------------------------------
XIena en_n en dvdd gnd sg13g2_inv_1
XIenb en_i en_n dvdd gnd sg13g2_inv_2
XItma tm_n tm dvdd gnd sg13g2_inv_1
XItmb tm_i tm_n dvdd gnd sg13g2_inv_2
XIstrobea strobe_n strobe dvdd gnd sg13g2_inv_1
XIstrobeb st_i strobe_n dvdd gnd sg13g2_inv_2
XIen0a en0_n en0 dvdd gnd sg13g2_inv_1
XIen0b e0_i en0_n dvdd gnd sg13g2_inv_2
XIen1a en1_n en1 dvdd gnd sg13g2_inv_1
XIen1b e1_i en1_n dvdd gnd sg13g2_inv_2
XIen2a en2_n en2 dvdd gnd sg13g2_inv_1
XIen2b e2_i en2_n dvdd gnd sg13g2_inv_2
XIen3a en3_n en3 dvdd gnd sg13g2_inv_1
XIen3b e3_i en3_n dvdd gnd sg13g2_inv_2
XIen4a en4_n en4 dvdd gnd sg13g2_inv_1
XIen4b e4_i en4_n dvdd gnd sg13g2_inv_2
XIen5a en5_n en5 dvdd gnd sg13g2_inv_1
XIen5b e5_i en5_n dvdd gnd sg13g2_inv_2
XIen6a en6_n en6 dvdd gnd sg13g2_inv_1
XIen6b e6_i en6_n dvdd gnd sg13g2_inv_2
XIen7a en7_n en7 dvdd gnd sg13g2_inv_1
XIen7b e7_i en7_n dvdd gnd sg13g2_inv_2

*------------------------------------------------------------------------------
* Logic out
*------------------------------------------------------------------------------
XOwin_hia win_hi_n whi_i dvdd gnd sg13g2_inv_1
XOwin_hib win_hi win_hi_n dvdd gnd sg13g2_inv_2
XOwin_loa win_lo_n wlo_i dvdd gnd sg13g2_inv_1
XOwin_lob win_lo win_lo_n dvdd gnd sg13g2_inv_2

*------------------------------------------------------------------------------
* RF path

*------------------------------------------------------------------------------
* C_IN 3.75 pF, 17.3 ohm at 2.45 GHz
XCIN  rfin pin cap_cmim w=50u l=50u
XPD   pin drv ipd vcc en_i gnd predriver
* L_PD resonates the array input
XLPD  drv vpd coil l=2n
* R_PF, 1 ohm in L_PD's feed, lowers the interstage's Q below the band. With vcc stiff at
* the pin, mu fell to 0.97 at 0.74 GHz at fast_hot, -20 C. 14 um wide: 0.6 mA/um at 8 mA.
XRPF  vpd vcc gnd rsil w=14u l=2u
XARR  col drv b0 b1 b2 b3 b4 b5 b6 b7 gnd pa_array
* L_C choke, 0.5 ohm DC: 13 mV at 26.9 mA
XLC   vcc_pa col coil l=5n
* Output match. L_C, L_S and C_SH present about 32 ohm at col; a 7 nH choke gave
* mu 0.91 near 1 GHz. C_OUT 8 pF blocks DC from the load, at the cap_cmim PCell's
* largest (7.98 pF; at 73 um it was 8.005 pF, over the PCell's 8 pF).
XLS   col mo coil l=1.2n
XCSH  mo gnd cap_cmim w=20u l=20u
XCOUT mo rfout cap_cmim w=72.9u l=72.9u
* R_BL takes |S22| under 1 where the match is reactive (10 MHz, 20 GHz)
XRBL  rfout gnd gnd rppd w=1u l=3.6u

*------------------------------------------------------------------------------
* Bias and test
*------------------------------------------------------------------------------
XRB   vb vb ipd iwin vcc vddio dvdd en_i gnd replica_bias
XTB   vcc vcc_pa vb b0 b1 b2 b3 b4 b5 b6 b7 e0_i e1_i e2_i e3_i e4_i e5_i e6_i e7_i tm_i iwin st_i vddio dvdd whi_i wlo_i gnd test_block
* vb wire, about 600 um along the array
XWVB  vb gnd cparasitic c=100f

*------------------------------------------------------------------------------
* Decoupling, 7.35 pF units

*------------------------------------------------------------------------------
* vcc_pa, the choke's cold end: 2.2 ohm at 2.45 GHz
XDPA1 vcc_pa gnd cap_cmim w=70u l=70u
XDPA2 vcc_pa gnd cap_cmim w=70u l=70u
XDPA3 vcc_pa gnd cap_cmim w=70u l=70u
XDPA4 vcc_pa gnd cap_cmim w=70u l=70u
* vcc
XDCC1 vcc gnd cap_cmim w=70u l=70u
XDCC2 vcc gnd cap_cmim w=70u l=70u
* vddio and dvdd
XDIO  vddio gnd cap_cmim w=70u l=70u
XDDV  dvdd gnd cap_cmim w=70u l=70u

.ends leybal
