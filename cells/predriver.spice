* predriver: the pre-driver stage of Leybal, a common-emitter npn13G2 with shunt feedback.
*
* in:  RF input (after the top's DC block C_IN); the stage's base.
* out: collector; the top feeds it from vcc through the load coil L_PD (a coil block, outside the
*      drawn core), which resonates the array's input capacitance at 2.45 GHz.
* ipd: bias current (about 1.0 mA) sourced by replica_bias into the mirror QD.
* en:  1.2 V logic; low pulls the mirror node to ground, so the stage is off with its bias.
*
* The stage is a broadband feedback amplifier of modest gain: the array after it has gain to
* spare, and the whole driver must keep mu above 1 from 10 MHz to 20 GHz. Its emitter resistor is
* left unbypassed (series feedback), R_F sets the input near 50 ohm, and R_PD across the load coil
* takes the interstage Q down so that no resonance there can peak the gain out of band.
*
* Bias: QD is an exact 1:8 copy of Q1 at the same current density (Nx 1 against Nx 8, R_ED eight
* of R_E1's unit in series, R_BD eight of R_BB's unit in series), so Q1 carries 8 x ipd = 8 mA
* at every corner and temperature, and both base currents drop the same voltage in their feeds.
* 8 mA, not the plan's 6 mA: with R_PD and the array's input as its load, 5 mA compressed 0.3 dB
* at 6 dBm out at slow_cold, 85 C (Leybal design failures, entry 26).
* A first mirror of 60:1 at unequal density gave 2.9 to 7.8 mA over the corners (Leybal design
* failures, entry 10).
.subckt predriver in out ipd vcc en gnd
* ---- mirror: QD's base fed from ipd through R_BD (8 x 2.2 kohm), its emitter through R_ED
XQD   ipd bd ed gnd npn13G2 Nx=1
XRBD1 ipd bd1 gnd rppd w=1u l=8.2u
XRBD2 bd1 bd2 gnd rppd w=1u l=8.2u
XRBD3 bd2 bd3 gnd rppd w=1u l=8.2u
XRBD4 bd3 bd4 gnd rppd w=1u l=8.2u
XRBD5 bd4 bd5 gnd rppd w=1u l=8.2u
XRBD6 bd5 bd6 gnd rppd w=1u l=8.2u
XRBD7 bd6 bd7 gnd rppd w=1u l=8.2u
XRBD8 bd7 bd  gnd rppd w=1u l=8.2u
XRED1 ed  ed1 gnd rsil w=4u l=2.6u
XRED2 ed1 ed2 gnd rsil w=4u l=2.6u
XRED3 ed2 ed3 gnd rsil w=4u l=2.6u
XRED4 ed3 ed4 gnd rsil w=4u l=2.6u
XRED5 ed4 ed5 gnd rsil w=4u l=2.6u
XRED6 ed5 ed6 gnd rsil w=4u l=2.6u
XRED7 ed6 ed7 gnd rsil w=4u l=2.6u
XRED8 ed7 gnd gnd rsil w=4u l=2.6u
* base feed of Q1 from the mirror node: R_BB 2.2 kohm rppd keeps the RF at the base out of the
* mirror's decoupling
XRBB  ipd in gnd rppd w=1u l=8.2u
* decoupling of the mirror node, 2 pF
XCD   ipd gnd cap_cmim w=36u l=36u
* gain device: Nx 8 at 8 mA (1 mA a unit), near its peak fT inside the model's range
XQ1   out in e1 gnd npn13G2 Nx=8
* emitter resistor, unbypassed series feedback: rsil w=4u l=2.6u, 4.55 + 2.25 ohm = 6.8 ohm
XRE1  e1 gnd gnd rsil w=4u l=2.6u
* shunt feedback: R_F rppd w=2u l=0.5u (95 ohm) through the DC block C_FB (1.95 pF)
XRF   out fb gnd rppd w=2u l=0.5u
XCFB  fb in cap_cmim w=36u l=36u
* de-Q of the interstage: R_PD rppd w=4u l=0.3u (35 ohm) across the load coil, out to vcc;
* at 51 ohm mu fell to 0.98 near 1 GHz
XRPD  out vcc gnd rppd w=4u l=0.3u
* enable: an lv PMOS from the mirror node to ground, on while en is low
XMEN  ipd en gnd ipd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends predriver
