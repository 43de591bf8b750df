*==============================================================================
* replica_bias.spice    Bias reference and replica loop of the output array
*==============================================================================
.subckt replica_bias vb vbr ipd iwin vcc vddio dvdd en gnd

*------------------------------------------------------------------------------
* Enable: en AND vcc on dvdd, shifted to vddio
*------------------------------------------------------------------------------
XL1    nen  en    vcc   dvdd  gnd  sg13g2_nand2_1
XL2    enl  nen   dvdd  gnd   sg13g2_inv_1
* A ratioed shift, not a latch: x1 follows enl alone, so an operating point has no fold here
* and the bias is held off while dvdd is down. MP1 draws 1.0 to 2.6 uA from vddio while on.
XMN1   x1   enl   gnd   gnd   sg13_hv_nmos  w=4u    l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1   x1   gnd   vddio vddio sg13_hv_pmos  w=0.35u l=20u   ng=1  as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMPI1  ena  x1    vddio vddio sg13_hv_pmos  w=2u    l=0.5u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNI1  ena  x1    gnd   gnd   sg13_hv_nmos  w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPI2  dis  ena   vddio vddio sg13_hv_pmos  w=2u    l=0.5u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNI2  dis  ena   gnd   gnd   sg13_hv_nmos  w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* PTAT core
*------------------------------------------------------------------------------
XMPA   na   pb    vddio vddio sg13_hv_pmos  w=20u   l=2u    ng=2  as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPB   pb   pb    vddio vddio sg13_hv_pmos  w=20u   l=2u    ng=2  as=6.8p ad=3.8p ps=41.36u pd=20.76u
* large gates: their offset falls on a 54 mV Delta-Vbe
XMNA   na   na    ea    gnd   sg13_hv_nmos  w=40u   l=4u    ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMNB   pb   na    eb    gnd   sg13_hv_nmos  w=40u   l=4u    ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
* four unit diodes against 32, each its own area draw
XQA0   ea   ea    gnd   gnd   npn13G2  Nx=1
XQA1   ea   ea    gnd   gnd   npn13G2  Nx=1
XQA2   ea   ea    gnd   gnd   npn13G2  Nx=1
XQA3   ea   ea    gnd   gnd   npn13G2  Nx=1
XQB0   eb   eb    rb    gnd   npn13G2  Nx=1
XQB1   eb   eb    rb    gnd   npn13G2  Nx=1
XQB2   eb   eb    rb    gnd   npn13G2  Nx=1
XQB3   eb   eb    rb    gnd   npn13G2  Nx=1
XQB4   eb   eb    rb    gnd   npn13G2  Nx=1
XQB5   eb   eb    rb    gnd   npn13G2  Nx=1
XQB6   eb   eb    rb    gnd   npn13G2  Nx=1
XQB7   eb   eb    rb    gnd   npn13G2  Nx=1
XQB8   eb   eb    rb    gnd   npn13G2  Nx=1
XQB9   eb   eb    rb    gnd   npn13G2  Nx=1
XQB10  eb   eb    rb    gnd   npn13G2  Nx=1
XQB11  eb   eb    rb    gnd   npn13G2  Nx=1
XQB12  eb   eb    rb    gnd   npn13G2  Nx=1
XQB13  eb   eb    rb    gnd   npn13G2  Nx=1
XQB14  eb   eb    rb    gnd   npn13G2  Nx=1
XQB15  eb   eb    rb    gnd   npn13G2  Nx=1
XQB16  eb   eb    rb    gnd   npn13G2  Nx=1
XQB17  eb   eb    rb    gnd   npn13G2  Nx=1
XQB18  eb   eb    rb    gnd   npn13G2  Nx=1
XQB19  eb   eb    rb    gnd   npn13G2  Nx=1
XQB20  eb   eb    rb    gnd   npn13G2  Nx=1
XQB21  eb   eb    rb    gnd   npn13G2  Nx=1
XQB22  eb   eb    rb    gnd   npn13G2  Nx=1
XQB23  eb   eb    rb    gnd   npn13G2  Nx=1
XQB24  eb   eb    rb    gnd   npn13G2  Nx=1
XQB25  eb   eb    rb    gnd   npn13G2  Nx=1
XQB26  eb   eb    rb    gnd   npn13G2  Nx=1
XQB27  eb   eb    rb    gnd   npn13G2  Nx=1
XQB28  eb   eb    rb    gnd   npn13G2  Nx=1
XQB29  eb   eb    rb    gnd   npn13G2  Nx=1
XQB30  eb   eb    rb    gnd   npn13G2  Nx=1
XQB31  eb   eb    rb    gnd   npn13G2  Nx=1
* 2.7 kohm: 20 uA of PTAT
XR1    rb   gnd   gnd         rppd          w=2u    l=20.4u

*------------------------------------------------------------------------------
* CTAT branch
*------------------------------------------------------------------------------
* NC copies na onto ec at NA's current density, so ec is QA's Vbe
XMPC   pc   pc    vddio vddio sg13_hv_pmos  w=40u   l=2u    ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMNC   pc   na    ec    gnd   sg13_hv_nmos  w=80u   l=4u    ng=8  as=18.2p ad=15.2p ps=103.6u pd=83.04u
* 17.8 kohm: about twice the PTAT current, for a flat array current
XR2    ec   gnd   gnd         rppd          w=1u    l=68.2u

*------------------------------------------------------------------------------
* Start-up and off state
*------------------------------------------------------------------------------
* MS pulls pb down until na rises and MNSU lets go; the core alone has no other state
XMPSU  su   dis   vddio vddio sg13_hv_pmos  w=0.5u  l=10u   ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSU  su   na    gnd   gnd   sg13_hv_nmos  w=2u    l=1u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS    pb   su    gnd   gnd   sg13_hv_nmos  w=1u    l=2u    ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSD  su   dis   gnd   gnd   sg13_hv_nmos  w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPPB  pb   ena   vddio vddio sg13_hv_pmos  w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPPC  pc   ena   vddio vddio sg13_hv_pmos  w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNNA  na   dis   gnd   gnd   sg13_hv_nmos  w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* V_REF and the pre-driver's current
*------------------------------------------------------------------------------
XMRP   vref pb    vddio vddio sg13_hv_pmos  w=40u   l=2u    ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMRC   vref pc    vddio vddio sg13_hv_pmos  w=80u   l=2u    ng=8  as=18.2p ad=15.2p ps=103.6u pd=83.04u
* length sets the array's 26.9 mA at tt
XRREF  vref gnd   gnd         rsil          w=1u    l=134.3u
* 1.2 % wide: the pre-driver's R_IN leaves them 1.5 V less drain voltage, 0.44 V at
* slow_cold, 85 C against 0.32 V of saturation
XMIPDP ipd  pb    vddio vddio sg13_hv_pmos  w=323.84u l=2u  ng=32  as=64.57p ad=61.53p ps=356.8u pd=336u
XMIPDC ipd  pc    vddio vddio sg13_hv_pmos  w=647.68u l=2u  ng=64  as=126.1p ad=123.1p ps=692.8u pd=672u

*------------------------------------------------------------------------------
* OTA, C_VB, hold-off and clamp on vb
*------------------------------------------------------------------------------
XOTA   vref ve    vb    pb    vddio dvdd  ena  gnd  bias_ota
XCVB1  vb   gnd   cap_cmim    w=63.2u l=63.2u
XCVB2  vb   gnd   cap_cmim    w=63.2u l=63.2u
XCVB3  vb   gnd   cap_cmim    w=63.2u l=63.2u
XMNVB  vb   dis   gnd   gnd   sg13_hv_nmos  w=2u    l=0.5u  ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clamp from about 1.1 V against wind-up
XMPCL  vset pb    vddio vddio sg13_hv_pmos  w=10u   l=2u    ng=1  as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPCB  ncl  ncl   vset  vset  sg13_hv_pmos  w=8u    l=1u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRSET  ncl  gnd   gnd         rppd          w=0.5u  l=79.5u
XMPCC  gnd  ncl   vb    vb    sg13_hv_pmos  w=80u   l=1u    ng=8  as=18.2p ad=15.2p ps=103.6u pd=83.04u

*------------------------------------------------------------------------------
* Replica: four units at an eighth of a cell's current
*------------------------------------------------------------------------------
XRB0   vbr  bb0   gnd         rppd          w=1u    l=30.5u
XQR0   vcc  bb0   er0   gnd   npn13G2  Nx=1
XRE00  er0    er0_1  gnd   rsil          w=2u    l=8.71u
XRE01  er0_1  er0_2  gnd   rsil          w=2u    l=8.71u
XRE02  er0_2  er0_3  gnd   rsil          w=2u    l=8.71u
XRE03  er0_3  er0_4  gnd   rsil          w=2u    l=8.71u
XRE04  er0_4  er0_5  gnd   rsil          w=2u    l=8.71u
XRE05  er0_5  er0_6  gnd   rsil          w=2u    l=8.71u
XRE06  er0_6  er0_7  gnd   rsil          w=2u    l=8.71u
XRE07  er0_7  gnd    gnd   rsil          w=2u    l=8.71u
XRA0   er0  ve     gnd         rppd          w=1u    l=7.43u
XRB1   vbr  bb1   gnd         rppd          w=1u    l=30.5u
XQR1   vcc  bb1   er1   gnd   npn13G2  Nx=1
XRE10  er1    er1_1  gnd   rsil          w=2u    l=8.71u
XRE11  er1_1  er1_2  gnd   rsil          w=2u    l=8.71u
XRE12  er1_2  er1_3  gnd   rsil          w=2u    l=8.71u
XRE13  er1_3  er1_4  gnd   rsil          w=2u    l=8.71u
XRE14  er1_4  er1_5  gnd   rsil          w=2u    l=8.71u
XRE15  er1_5  er1_6  gnd   rsil          w=2u    l=8.71u
XRE16  er1_6  er1_7  gnd   rsil          w=2u    l=8.71u
XRE17  er1_7  gnd    gnd   rsil          w=2u    l=8.71u
XRA1   er1  ve     gnd         rppd          w=1u    l=7.43u
XRB2   vbr  bb2   gnd         rppd          w=1u    l=30.5u
XQR2   vcc  bb2   er2   gnd   npn13G2  Nx=1
XRE20  er2    er2_1  gnd   rsil          w=2u    l=8.71u
XRE21  er2_1  er2_2  gnd   rsil          w=2u    l=8.71u
XRE22  er2_2  er2_3  gnd   rsil          w=2u    l=8.71u
XRE23  er2_3  er2_4  gnd   rsil          w=2u    l=8.71u
XRE24  er2_4  er2_5  gnd   rsil          w=2u    l=8.71u
XRE25  er2_5  er2_6  gnd   rsil          w=2u    l=8.71u
XRE26  er2_6  er2_7  gnd   rsil          w=2u    l=8.71u
XRE27  er2_7  gnd    gnd   rsil          w=2u    l=8.71u
XRA2   er2  ve     gnd         rppd          w=1u    l=7.43u
XRB3   vbr  bb3   gnd         rppd          w=1u    l=30.5u
XQR3   vcc  bb3   er3   gnd   npn13G2  Nx=1
XRE30  er3    er3_1  gnd   rsil          w=2u    l=8.71u
XRE31  er3_1  er3_2  gnd   rsil          w=2u    l=8.71u
XRE32  er3_2  er3_3  gnd   rsil          w=2u    l=8.71u
XRE33  er3_3  er3_4  gnd   rsil          w=2u    l=8.71u
XRE34  er3_4  er3_5  gnd   rsil          w=2u    l=8.71u
XRE35  er3_5  er3_6  gnd   rsil          w=2u    l=8.71u
XRE36  er3_6  er3_7  gnd   rsil          w=2u    l=8.71u
XRE37  er3_7  gnd    gnd   rsil          w=2u    l=8.71u
XRA3   er3  ve     gnd         rppd          w=1u    l=7.43u

*------------------------------------------------------------------------------
* Window copy unit: iwin sinks a replica unit's current
*------------------------------------------------------------------------------
XRBW   vb   bbw   gnd         rppd          w=1u    l=30.5u
XQW    iwin bbw   ew    gnd   npn13G2  Nx=1
XREW0  ew     ew_1   gnd   rsil          w=2u    l=8.71u
XREW1  ew_1   ew_2   gnd   rsil          w=2u    l=8.71u
XREW2  ew_2   ew_3   gnd   rsil          w=2u    l=8.71u
XREW3  ew_3   ew_4   gnd   rsil          w=2u    l=8.71u
XREW4  ew_4   ew_5   gnd   rsil          w=2u    l=8.71u
XREW5  ew_5   ew_6   gnd   rsil          w=2u    l=8.71u
XREW6  ew_6   ew_7   gnd   rsil          w=2u    l=8.71u
XREW7  ew_7   gnd    gnd   rsil          w=2u    l=8.71u

.ends replica_bias
