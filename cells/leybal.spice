* leybal: the whole Leybal driver, 2.45 GHz power-amplifier driver on IHP SG13G2.
*
* rfin -> C_IN -> predriver (load coil L_PD) -> drv -> pa_array (eight split-ballast cells) -> col
* col -> choke L_C from vcc_pa; output match: series coil L_S, shunt C_SH, DC block C_OUT -> rfout.
* replica_bias sets vb (and ipd, iwin); test_block switches the cells' bias lines and senses the
* array's current in R_S in test mode. Logic pins are 1.2 V CMOS on dvdd: each reaches the analog
* blocks through two kit inverters, and each comparator output leaves through two.
* g0..g7, the cells' emitter returns, are joined to gnd here.
*
* Match (chosen by simulation of the whole chain; runs recorded in Leybal design failures, 1 to 5):
*  L_C 5 nH and L_S 1.2 nH coils, C_SH 0.6 pF and C_OUT 8 pF cap_cmim present about 32 ohm at col
*  at 2.45 GHz (the plan's 27 to 30 ohm; 6 dBm is 0.5 V peak there) and keep mu above 1 from
*  10 MHz to 20 GHz with the array's feedback and the interstage's R_PD. A larger choke (7 nH)
*  gave mu 0.91 near 1 GHz.
*  R_BL, 1 kohm rppd from rfout to gnd: takes |S22| below 1 where the match is reactive (10 MHz,
*  20 GHz), so mu stays above 1 there too, and discharges the output pin; costs 0.2 dB.
.subckt leybal rfin rfout vcc vddio dvdd en tm strobe en0 en1 en2 en3 en4 en5 en6 en7 win_hi win_lo gnd
* ---- logic in: two kit inverters each, on dvdd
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
* ---- logic out
XOwin_hia win_hi_n whi_i dvdd gnd sg13g2_inv_1
XOwin_hib win_hi win_hi_n dvdd gnd sg13g2_inv_2
XOwin_loa win_lo_n wlo_i dvdd gnd sg13g2_inv_1
XOwin_lob win_lo win_lo_n dvdd gnd sg13g2_inv_2
* ---- RF path
* C_IN: input DC block, 3.75 pF (13 ohm at 2.45 GHz)
XCIN  rfin pin cap_cmim w=50u l=50u
XPD   pin drv ipd vcc en_i gnd predriver
* L_PD: the pre-driver's load coil, resonating the array's input with the interstage's capacitance
XLPD  drv vcc coil l=2n
XARR  col drv b0 b1 b2 b3 b4 b5 b6 b7 gnd gnd gnd gnd gnd gnd gnd gnd gnd pa_array
* L_C: collector choke from the sensed rail vcc_pa (0.5 ohm DC, 2.5 mV at 26 mA)
XLC   vcc_pa col coil l=5n
* output match: L_S, C_SH (0.6 pF), C_OUT (8 pF, DC block: no DC into the load, design review R2)
XLS   col mo coil l=1.2n
XCSH  mo gnd cap_cmim w=20u l=20u
XCOUT mo rfout cap_cmim w=73u l=73u
XRBL  rfout gnd gnd rppd w=1u l=3.6u
* ---- bias and test
XRB   vb vb ipd iwin vcc vddio dvdd en_i gnd replica_bias
XTB   vcc vcc_pa vb b0 b1 b2 b3 b4 b5 b6 b7 e0_i e1_i e2_i e3_i e4_i e5_i e6_i e7_i tm_i iwin st_i vddio dvdd whi_i wlo_i gnd test_block
* vb runs about 600 um along the array to the cell switches: estimated wire load
XWVB  vb gnd cparasitic c=100f
* ---- decoupling (cap_cmim, 7.35 pF each at 70 um x 70 um)
* vcc_pa: the choke's cold end, RF ground for the collector path: 4 x 7.35 pF (2.2 ohm at 2.45 GHz)
XDPA1 vcc_pa gnd cap_cmim w=70u l=70u
XDPA2 vcc_pa gnd cap_cmim w=70u l=70u
XDPA3 vcc_pa gnd cap_cmim w=70u l=70u
XDPA4 vcc_pa gnd cap_cmim w=70u l=70u
* vcc: the pre-driver's load coil and the replica's collectors, 2 x 7.35 pF
XDCC1 vcc gnd cap_cmim w=70u l=70u
XDCC2 vcc gnd cap_cmim w=70u l=70u
* vddio and dvdd, 7.35 pF each
XDIO  vddio gnd cap_cmim w=70u l=70u
XDDV  dvdd gnd cap_cmim w=70u l=70u
.ends leybal
