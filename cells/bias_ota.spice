* bias_ota: the replica-bias loop's amplifier, a two-stage Miller OTA on the 3.3 V IO rail.
*
* out rises when inp rises above inn. In replica_bias, inp takes V_REF (about 0.11 V) and inn
* the replica's emitter voltage, and out is vb. The inputs sit near 0.1 V, so the input pair is
* PMOS (each device in its own n-well, bulk on its source tail) into an NMOS mirror; the second
* stage is an NMOS common source with a PMOS current source that sources 300 uA, four times the
* array's worst base current (design review R7), and sinks as much as its NMOS carries.
* pbias is the gate line of the reference's PMOS mirror (50 uA in a w=20u l=2u unit): at vddio
* it turns every current of the OTA off. ena is 3.3 V logic, high = on: while it is low, MC clamps
* the Miller node (the second stage's gate) to dvdd (1.2 V), so M5 is on and holds out low. At
* enable the first stage pulls the Miller node down to M5's working point and out then rises as
* the Miller integrator allows; released from gnd instead, M5 stayed off while M6 slewed out at
* 9 V/us past its final value (array current 1.6x final in a hand run of the wake bench).
*
* Sizes:
*  MT   tail, 20 uA: w=8u l=2u, 0.4 of the reference unit's width at its density.
*  M1 M2 input pair, 10 uA each: w=4u l=2u; long and narrow on purpose, so gm1 stays small
*       (about 40 uS) and the loop's unity-gain frequency stays near 2 to 3.5 MHz with a 1 pF C_C
*       (loop bench: 1.8 to 3.8 MHz, phase margin 72 to 78 deg, three corners at -20 and 85 C).
*  M3 M4 mirror load, 10 uA: w=9u l=1u; low current density keeps the drains low (0.70 to
*       0.82 V in hand runs at the three corners, -20 and 85 C), near the input devices' gate
*       (0.1 V) plus their threshold (about 0.75 V), the edge of their saturation.
*  M5   second stage, 230..270 uA: w=216u l=1u, 24 fingers of the mirror's 9u: the same
*       current density as M3 at 270 uA, so the first stage balances with no systematic offset.
*  M6   output source, 300 uA: w=120u l=2u, six reference units.
*  CC   Miller capacitor 1 pF: cap_cmim 25.8u x 25.8u (666 um2 at 1.5 fF/um2).
*  RZ   1 kohm rppd in series with CC: moves the Miller zero from the right half-plane.
*  MC   Miller-node clamp, hv PMOS (its gate sees 3.3 V) w=2u l=0.5u from dvdd: pulls 1 pF of
*       gate up within a few ns.
*  MS   switch in the mirror's common source, on with ena (w=4u l=0.5u, a few mV at 20 uA, the
*       same for M3 and M4): while off it opens the path dvdd -> MC -> M2 -> M1 -> M3 -> gnd, in
*       which the clamped Miller node drove the unbiased input pair backwards (8 uA from dvdd
*       at en = 0 in a hand run).
.subckt bias_ota inp inn out pbias vddio dvdd ena gnd
XMT  tail pbias vddio vddio sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1  d1 inn tail tail sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2  x inp tail tail sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3  d1 d1 sn gnd sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XM4  x d1 sn gnd sg13_hv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMS  sn ena gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5  out x gnd gnd sg13_hv_nmos w=216u l=1u ng=24 as=43.74p ad=41.04p ps=243.7u pd=225.1u
XM6  out pbias vddio vddio sg13_hv_pmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XRZ  x z gnd rppd w=1u l=3.6u
XCC  z out cap_cmim w=25.8u l=25.8u
XMC  x ena dvdd dvdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_ota
