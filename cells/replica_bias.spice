* replica_bias: the array's bias loop on the 3.3 V IO rail.
*
* A current reference (start-up included) sums a PTAT current, npn Delta-Vbe over R1, and a CTAT
* current, Vbe over R2 (both rppd), in the ratio that cancels their temperature slopes. Its PMOS
* mirror feeds R_REF (rsil), so V_REF = I_REF x R_REF is about 0.11 V; bias_ota drives vb until
* the mean emitter voltage of the replica (four npn13G2 Nx=1 units at one eighth of a cell's
* current, each with the cell's R_E x 8 and R_B x 8) equals V_REF. Each unit then carries 0.4 mA
* and each cell, at the same vb and current density, 3.2 mA. R_REF and R_E are both rsil, so the
* cell current follows I_REF: flat over temperature and within rppd's +-10% at the corners (hand
* runs of the wake bench: 22.9 to 28.4 mA for the array, 25.5 mA at tt, 27 C). A first cut with a
* plain PTAT over rsil gave 21.3 to 30.6 mA (rsil's +-14% corners).
* vb is the OTA output (C_VB 18 pF); vbr feeds the replica bases: the top joins them, and the
* loop bench breaks the loop there. ipd sources 1.0 mA (a PMOS mirror) into the pre-driver's
* diode-connected npn; iwin is the collector of one more replica unit (base fed from vb), which
* sinks 0.4 mA from the test block's window taps.
* Enable: en (1.2 V logic, high = on) AND vcc (the collector rail, read as a logic input on dvdd:
* above the NAND's threshold, about half of dvdd, where the replica and the cells both have VCE of
* about 0.5 V or more and track each other; design review R8)
* is shifted to 3.3 V (ena high = on, dis high = off). While off, the reference's mirror lines are
* pulled to their rails, the OTA's Miller node is clamped to dvdd (its output device on) and vb is
* pulled to gnd: only leakage flows. A PMOS clamp holds vb under about 1.35 V against wind-up.
*
* Sizes (first cut, tt, 27 C):
*  core: QA one npn13G2 Nx=1, QB eight Nx=1 (own instances: eight area draws average). NA NB
*    (hv NMOS w=20u l=2u, equal currents) hold ea = eb, so Delta-Vbe = VT ln 8 (54 mV) falls on
*    R1, rppd w=1u l=12.5u (3.3 kohm): 17 uA PTAT in each npn. R2A R2B, rppd w=1u l=89.4u
*    (23 kohm), from ea and eb add Vbe / R2, 32 uA CTAT; about 1.9 CTAT to PTAT gave the flattest
*    array current from -20 to 85 C at tt (l=90u and 104u gave +4.7% and +6.5% over the range).
*    About 50 uA a branch. PA PB hv PMOS w=20u l=2u, the mirror unit (50 uA); long L keeps the
*    mirror ratios within a few % across VSD.
*  start-up: MPSU (w=0.5u l=10u, about 3 uA) lifts su while the core is off; MS then pulls pb down
*    until na rises and MNSU grounds su.
*  R_REF rsil w=1u, 100 uA (two units) from MPREF; its length sets a 26.9 mA array at tt (3.36 mA a
*    cell, 5 % over the plan's 3.2 mA: at slow_cold, 85 C, the array's current is 10 % low and the
*    cells compressed 1.1 dB at 6 dBm; Leybal design failures, entry 26).
*  ipd: MPIPD twenty units, 1.0 mA: the pre-driver mirrors it 8:1 at equal density.
*  replica: R_B rppd w=1u l=30.5u = 8 kohm (260 ohm/sq x 30.5 + 2 x 35 ohm ends); R_E eight
*    rsil w=2u l=8.71u in series, each the very resistor of a cell's R_E, so the ratio is 8 at
*    every corner and temperature. The four emitters are averaged for the OTA through 2 kohm rppd
*    each (w=1u l=7.43u); the OTA's gate draws no current.
*  C_VB: three cap_cmim 63.2u x 63.2u (4000 um2, 6.0 pF each).
*  vb clamp: MPCL (10 uA) into MPCB's diode (w=8u l=1u) and R_SET (rppd w=0.5u l=79.5u, 41 kohm)
*    sets vset = I x R_SET + |Vgs| near 1.35 V; MPCC, ten times MPCB, sinks vb above vset. It
*    stops wind-up (vb toward vddio), not a 1.5x overshoot: with the loop wound up (replica
*    bases grounded, hand runs) it held vb at 1.35 V and the array at 90 to 107 mA (3.5 to 4x). With vset 1.17 V (25 kohm) it drew 12 to 27 uA at the working vb (hv PMOS subthreshold
*    slope near 95 mV/decade), so it sits 0.35 V or more above vb.
*  level shifter: MN1 MN2 w=4u l=0.5u against weak cross-coupled MP1 MP2 (w=0.5u l=2u); MNK, a
*    long weak NMOS, holds the latch off while dvdd is down.
.subckt replica_bias vb vbr ipd iwin vcc vddio dvdd en gnd
* ---- enable: en AND vcc on dvdd, shifted to vddio
XL1   nen en vcc dvdd gnd sg13g2_nand2_1
XL2   enl nen dvdd gnd sg13g2_inv_1
XMN1  x1 enl gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2  x2 nen gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1  x1 x2 vddio vddio sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2  x2 x1 vddio vddio sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNK  x2 vddio gnd gnd sg13_hv_nmos w=0.35u l=20u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMPI1 ena x1 vddio vddio sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNI1 ena x1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPI2 dis x2 vddio vddio sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNI2 dis x2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- reference core: PTAT (R1) plus CTAT (R2A, R2B) current
XMPA  na pb vddio vddio sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPB  pb pb vddio vddio sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMNA  na na ea gnd sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMNB  pb na eb gnd sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XQA   ea ea gnd gnd npn13G2 Nx=1
XQB1  eb eb rb gnd npn13G2 Nx=1
XQB2  eb eb rb gnd npn13G2 Nx=1
XQB3  eb eb rb gnd npn13G2 Nx=1
XQB4  eb eb rb gnd npn13G2 Nx=1
XQB5  eb eb rb gnd npn13G2 Nx=1
XQB6  eb eb rb gnd npn13G2 Nx=1
XQB7  eb eb rb gnd npn13G2 Nx=1
XQB8  eb eb rb gnd npn13G2 Nx=1
XR1   rb gnd gnd rppd w=1u l=12.5u
XR2A  ea gnd gnd rppd w=1u l=89.4u
XR2B  eb gnd gnd rppd w=1u l=89.4u
* start-up and off state
XMPSU su dis vddio vddio sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSU su na gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS   pb su gnd gnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSD su dis gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPPB pb ena vddio vddio sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNNA na dis gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- V_REF, pre-driver current
XMPREF vref pb vddio vddio sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRREF vref gnd gnd rsil w=1u l=168.4u
XMPIPD ipd pb vddio vddio sg13_hv_pmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* ---- OTA, C_VB, hold-off and clamp on vb
XOTA  vref ve vb pb vddio dvdd ena gnd bias_ota
XCVB1 vb gnd cap_cmim w=63.2u l=63.2u
XCVB2 vb gnd cap_cmim w=63.2u l=63.2u
XCVB3 vb gnd cap_cmim w=63.2u l=63.2u
XMNVB vb dis gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCL vset pb vddio vddio sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCB ncl ncl vset vset sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRSET ncl gnd gnd rppd w=0.5u l=79.5u
XMPCC gnd ncl vb vb sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* ---- replica: four units, collectors on vcc, bases from vbr
XRB0  vbr bb0 gnd rppd w=1u l=30.5u
XQR0  vcc bb0 er0 gnd npn13G2 Nx=1
XRE00 er0 er0_1 gnd rsil w=2u l=8.71u
XRE01 er0_1 er0_2 gnd rsil w=2u l=8.71u
XRE02 er0_2 er0_3 gnd rsil w=2u l=8.71u
XRE03 er0_3 er0_4 gnd rsil w=2u l=8.71u
XRE04 er0_4 er0_5 gnd rsil w=2u l=8.71u
XRE05 er0_5 er0_6 gnd rsil w=2u l=8.71u
XRE06 er0_6 er0_7 gnd rsil w=2u l=8.71u
XRE07 er0_7 gnd gnd rsil w=2u l=8.71u
XRA0  er0 ve gnd rppd w=1u l=7.43u
XRB1  vbr bb1 gnd rppd w=1u l=30.5u
XQR1  vcc bb1 er1 gnd npn13G2 Nx=1
XRE10 er1 er1_1 gnd rsil w=2u l=8.71u
XRE11 er1_1 er1_2 gnd rsil w=2u l=8.71u
XRE12 er1_2 er1_3 gnd rsil w=2u l=8.71u
XRE13 er1_3 er1_4 gnd rsil w=2u l=8.71u
XRE14 er1_4 er1_5 gnd rsil w=2u l=8.71u
XRE15 er1_5 er1_6 gnd rsil w=2u l=8.71u
XRE16 er1_6 er1_7 gnd rsil w=2u l=8.71u
XRE17 er1_7 gnd gnd rsil w=2u l=8.71u
XRA1  er1 ve gnd rppd w=1u l=7.43u
XRB2  vbr bb2 gnd rppd w=1u l=30.5u
XQR2  vcc bb2 er2 gnd npn13G2 Nx=1
XRE20 er2 er2_1 gnd rsil w=2u l=8.71u
XRE21 er2_1 er2_2 gnd rsil w=2u l=8.71u
XRE22 er2_2 er2_3 gnd rsil w=2u l=8.71u
XRE23 er2_3 er2_4 gnd rsil w=2u l=8.71u
XRE24 er2_4 er2_5 gnd rsil w=2u l=8.71u
XRE25 er2_5 er2_6 gnd rsil w=2u l=8.71u
XRE26 er2_6 er2_7 gnd rsil w=2u l=8.71u
XRE27 er2_7 gnd gnd rsil w=2u l=8.71u
XRA2  er2 ve gnd rppd w=1u l=7.43u
XRB3  vbr bb3 gnd rppd w=1u l=30.5u
XQR3  vcc bb3 er3 gnd npn13G2 Nx=1
XRE30 er3 er3_1 gnd rsil w=2u l=8.71u
XRE31 er3_1 er3_2 gnd rsil w=2u l=8.71u
XRE32 er3_2 er3_3 gnd rsil w=2u l=8.71u
XRE33 er3_3 er3_4 gnd rsil w=2u l=8.71u
XRE34 er3_4 er3_5 gnd rsil w=2u l=8.71u
XRE35 er3_5 er3_6 gnd rsil w=2u l=8.71u
XRE36 er3_6 er3_7 gnd rsil w=2u l=8.71u
XRE37 er3_7 gnd gnd rsil w=2u l=8.71u
XRA3  er3 ve gnd rppd w=1u l=7.43u
* ---- window copy unit: collector is iwin, base from vb
XRBW  vb bbw gnd rppd w=1u l=30.5u
XQW   iwin bbw ew gnd npn13G2 Nx=1
XREW0 ew ew_1 gnd rsil w=2u l=8.71u
XREW1 ew_1 ew_2 gnd rsil w=2u l=8.71u
XREW2 ew_2 ew_3 gnd rsil w=2u l=8.71u
XREW3 ew_3 ew_4 gnd rsil w=2u l=8.71u
XREW4 ew_4 ew_5 gnd rsil w=2u l=8.71u
XREW5 ew_5 ew_6 gnd rsil w=2u l=8.71u
XREW6 ew_6 ew_7 gnd rsil w=2u l=8.71u
XREW7 ew_7 gnd gnd rsil w=2u l=8.71u
* ---- DC convergence aid: nodesets at the working point of the reference, the OTA inputs and vb.
* With the whole driver, the operating point from zero failed at some corners and temperatures
* (the HBT self-heating went NaN in the first Newton steps). These seeds, a 1e12 ohm rshunt and
* nodesets on the array's nodes in the bench made 39 of 39 hand runs of the loop bench's circuit
* converge (three corners, -20 to 90 C); without rshunt 3 of 39 failed. A nodeset only seeds the
* operating point; the start-up circuit is exercised by the wake bench's transient from
* discharged supplies.
.nodeset v(pb)=2.05 v(na)=1.85 v(ea)=0.74 v(eb)=0.74 v(rb)=0.057 v(vref)=0.11 v(ve)=0.11 v(vb)=0.95
.ends replica_bias
