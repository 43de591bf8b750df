*==============================================================================
* test_block.spice    Rail sense, cell switches and window comparators
*==============================================================================
.subckt test_block vcc vcc_pa vb b0 b1 b2 b3 b4 b5 b6 b7 en0 en1 en2 en3 en4 en5 en6 en7 tm iwin
+ strobe vddio dvdd win_hi win_lo gnd

*------------------------------------------------------------------------------
* R_S and window taps
*------------------------------------------------------------------------------
* one rsil unit, 50 ohm at tt; the taps use the same unit, so the window
* edges (6/8 and 10/8 of one cell's drop) follow R_S
XRS   vcc vcc_pa gnd rsil w=4u l=27.3u
XRW1  vcc  tw1    gnd rsil w=4u l=27.3u
XRW2  tw1  tw2    gnd rsil w=4u l=27.3u
XRW3  tw2  tw3    gnd rsil w=4u l=27.3u
XRW4  tw3  tw4    gnd rsil w=4u l=27.3u
XRW5  tw4  tw5    gnd rsil w=4u l=27.3u
XRW6  tw5  tap_lo gnd rsil w=4u l=27.3u
XRW7  tap_lo tw7  gnd rsil w=4u l=27.3u
XRW8  tw7  tw8    gnd rsil w=4u l=27.3u
XRW9  tw8  tw9    gnd rsil w=4u l=27.3u
XRW10 tw9  iwin   gnd rsil w=4u l=27.3u

*------------------------------------------------------------------------------
* Bypass switch, on in mission
*------------------------------------------------------------------------------
* 12 mm: 8.6 mV at 27 mA at ss, 85 C, 2.97 V (hand run); 4 mm gave 26 mV
XMBYP vcc byp_g vcc_pa gnd sg13_hv_nmos w=12000u l=0.45u ng=600 as=2286p ad=2280p ps=308.6u pd=228u
* tapered hv chain, byp_g = NOT tm_h
XMB1N byp1 tm_h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1P byp1 tm_h vddio vddio sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2N byp2 byp1 gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMB2P byp2 byp1 vddio vddio sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=0.76u
XMB3N byp_g byp2 gnd gnd sg13_hv_nmos w=50u l=0.45u ng=4 as=13.25p ad=9.5p ps=52.12u pd=1.52u
XMB3P byp_g byp2 vddio vddio sg13_hv_pmos w=100u l=0.45u ng=8 as=22.75p ad=19p ps=53.64u pd=3.04u

*------------------------------------------------------------------------------
* Mode logic on dvdd
*------------------------------------------------------------------------------
* gr_k = tm AND NOT en_k grounds cell k
XITM  tmb tm dvdd gnd sg13g2_inv_1
XLSTM tm tmb tm_h tmb_h vddio gnd test_block_ls
XNR0 gr0 en0 tmb dvdd gnd sg13g2_nor2_1
XIN0 on0 gr0 dvdd gnd sg13g2_inv_1
XLS0 on0 gr0 onh0 offh0 vddio gnd test_block_ls
XNR1 gr1 en1 tmb dvdd gnd sg13g2_nor2_1
XIN1 on1 gr1 dvdd gnd sg13g2_inv_1
XLS1 on1 gr1 onh1 offh1 vddio gnd test_block_ls
XNR2 gr2 en2 tmb dvdd gnd sg13g2_nor2_1
XIN2 on2 gr2 dvdd gnd sg13g2_inv_1
XLS2 on2 gr2 onh2 offh2 vddio gnd test_block_ls
XNR3 gr3 en3 tmb dvdd gnd sg13g2_nor2_1
XIN3 on3 gr3 dvdd gnd sg13g2_inv_1
XLS3 on3 gr3 onh3 offh3 vddio gnd test_block_ls
XNR4 gr4 en4 tmb dvdd gnd sg13g2_nor2_1
XIN4 on4 gr4 dvdd gnd sg13g2_inv_1
XLS4 on4 gr4 onh4 offh4 vddio gnd test_block_ls
XNR5 gr5 en5 tmb dvdd gnd sg13g2_nor2_1
XIN5 on5 gr5 dvdd gnd sg13g2_inv_1
XLS5 on5 gr5 onh5 offh5 vddio gnd test_block_ls
XNR6 gr6 en6 tmb dvdd gnd sg13g2_nor2_1
XIN6 on6 gr6 dvdd gnd sg13g2_inv_1
XLS6 on6 gr6 onh6 offh6 vddio gnd test_block_ls
XNR7 gr7 en7 tmb dvdd gnd sg13g2_nor2_1
XIN7 on7 gr7 dvdd gnd sg13g2_inv_1
XLS7 on7 gr7 onh7 offh7 vddio gnd test_block_ls

*------------------------------------------------------------------------------
* Base switches
*------------------------------------------------------------------------------
* on: 40 um, 50 to 80 ohm against R_B's 1 kohm
* off: weak, limits the current taken from vb at a switch-over
XMON0  b0 onh0  vb  gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u
XMOF0  b0 offh0 gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON1  b1 onh1  vb  gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u
XMOF1  b1 offh1 gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON2  b2 onh2  vb  gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u
XMOF2  b2 offh2 gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON3  b3 onh3  vb  gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u
XMOF3  b3 offh3 gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON4  b4 onh4  vb  gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u
XMOF4  b4 offh4 gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON5  b5 onh5  vb  gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u
XMOF5  b5 offh5 gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON6  b6 onh6  vb  gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u
XMOF6  b6 offh6 gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON7  b7 onh7  vb  gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=42.12u pd=1.52u
XMOF7  b7 offh7 gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* Base hold while vddio is down
*------------------------------------------------------------------------------
* The switches above float every bk without vddio, and the vcc ramp
* pumps the bases through C_F. hold follows vcc until vddio turns MHD on.
XRH    vcc  hold gnd  rhigh w=0.5u l=110u
XMHD   hold vddio gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH0   b0   hold gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH1   b1   hold gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH2   b2   hold gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH3   b3   hold gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH4   b4   hold gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH5   b5   hold gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH6   b6   hold gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH7   b7   hold gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*------------------------------------------------------------------------------
* Comparator bias, test only
*------------------------------------------------------------------------------
* 20 uA; pb pulled to vddio outside test, so the comparators draw nothing
XMBD  pb pb vddio vddio sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRBI  pb pbr gnd rppd w=0.5u l=211u
XMBE  pbr tm_h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBU  pb tm_h vddio vddio sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*------------------------------------------------------------------------------
* Window comparators
*------------------------------------------------------------------------------
* out high when vcc_pa is under the tap; reset while tm = 0
XCLO tap_lo vcc_pa pb tmb_h strobe tm win_lo vddio dvdd gnd test_block_cmp
XCHI iwin   vcc_pa pb tmb_h strobe tm win_hi vddio dvdd gnd test_block_cmp
.ends test_block

*==============================================================================
* Level shifter 1.2 V to 3.3 V
*==============================================================================
* the NMOS must win with a 1.14 V gate at the slow corner (hv Vth 0.7 V)
.subckt test_block_ls in inb out outb vddio gnd
XMN1 outb in  gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 out  inb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 outb out  vddio vddio sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 out  outb vddio vddio sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends test_block_ls

*==============================================================================
* Latched comparator
*==============================================================================
* Cross-coupled to diode-load ratio 1.03 gives +-2.4 mV of hysteresis (hand
* DC sweeps, three corners); 1.1 gave +-11.7 mV, too much of the window.
* PMOS pair 20u/2u for a small offset
.subckt test_block_cmp inp inn pb offb_h clk rst_b out vddio dvdd gnd
XMT  t   pb  vddio vddio sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMI1 d1  inp t t sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=0.76u
XMI2 d2  inn t t sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=0.76u
XMD1 d1  d1  gnd gnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2 d2  d2  gnd gnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMX1 d1  d2  gnd gnd sg13_hv_nmos w=4.12u l=4u ng=1 as=1.4p ad=1.4p ps=8.92u pd=8.92u
XMX2 d2  d1  gnd gnd sg13_hv_nmos w=4.12u l=4u ng=1 as=1.4p ad=1.4p ps=8.92u pd=8.92u
* output mirrors; o low when inp > inn
XMO1 o1  d1  gnd gnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO2 o   d2  gnd gnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 o1  o1  vddio vddio sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 o   o1  vddio vddio sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* off: o held low
XMOZ o   offb_h gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* shift to dvdd; ol high when inp > inn
XMSN ol  o   gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP ol  o   dvdd dvdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBUF d   ol  dvdd gnd sg13g2_buf_1
XFF  out outn clk d rst_b dvdd gnd sg13g2_dfrbp_1
.ends test_block_cmp
