*==============================================================================
* bias_ota.spice    Two-stage Miller OTA of the replica-bias loop
*==============================================================================
.subckt bias_ota inp inn out pbias vddio dvdd ena gnd

*------------------------------------------------------------------------------
* First stage
*------------------------------------------------------------------------------
XMT  tail pbias vddio vddio sg13_hv_pmos  w=20u   l=2u  ng=2  as=6.8p ad=3.8p ps=41.36u pd=20.76u
* wide and long pair in weak inversion: offset small against 0.12 V
XM1  d1   inn   tail  tail  sg13_hv_pmos  w=40u   l=4u  ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
XM2  x    inp   tail  tail  sg13_hv_pmos  w=40u   l=4u  ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
XM3  d1   d1    sn    gnd   sg13_hv_nmos  w=40u   l=4u  ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
XM4  x    d1    sn    gnd   sg13_hv_nmos  w=40u   l=4u  ng=4  as=10.6p ad=7.6p ps=62.12u pd=41.52u
* opens the path dvdd, MC, M2, M1, M3 while off
XMS  sn   ena   gnd   gnd   sg13_hv_nmos  w=8u    l=0.5u ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u

*------------------------------------------------------------------------------
* Second stage
*------------------------------------------------------------------------------
XM5  out  x     gnd   gnd   sg13_hv_nmos  w=216u  l=1u  ng=24  as=43.74p ad=41.04p ps=243.7u pd=225.1u
XM6  out  pbias vddio vddio sg13_hv_pmos  w=300u  l=2u  ng=30  as=60p ad=57p ps=332u pd=311.4u
XRZ  x    z     gnd         rppd          w=1u    l=3.6u
XCC  z    out   cap_cmim    w=51.6u l=51.6u
* clamps the Miller node to dvdd while off, so M5 holds out low
XMC  x    ena   dvdd  dvdd  sg13_hv_pmos  w=2u    l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias_ota
