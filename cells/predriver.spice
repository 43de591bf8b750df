*==============================================================================
* predriver.spice    Common-emitter pre-driver with shunt feedback
*==============================================================================
.subckt predriver in out ipd vcc en gnd

*------------------------------------------------------------------------------
* Bias mirror
*------------------------------------------------------------------------------
* QD is a 1:8 copy of Q1 (Nx 1 against Nx 8, R_ED and R_BD eight units in
* series): Q1 carries 8.1 to 8.4 x ipd over the corners and temperatures
XQD    ipm  bd   ed   gnd  npn13G2  Nx=1
XRBD1  ipm  bd1  gnd       rppd     w=1u  l=8.2u
XRBD2  bd1  bd2  gnd       rppd     w=1u  l=8.2u
XRBD3  bd2  bd3  gnd       rppd     w=1u  l=8.2u
XRBD4  bd3  bd4  gnd       rppd     w=1u  l=8.2u
XRBD5  bd4  bd5  gnd       rppd     w=1u  l=8.2u
XRBD6  bd5  bd6  gnd       rppd     w=1u  l=8.2u
XRBD7  bd6  bd7  gnd       rppd     w=1u  l=8.2u
XRBD8  bd7  bd   gnd       rppd     w=1u  l=8.2u
XRED1  ed   ed1  gnd       rsil     w=4u  l=2.6u
XRED2  ed1  ed2  gnd       rsil     w=4u  l=2.6u
XRED3  ed2  ed3  gnd       rsil     w=4u  l=2.6u
XRED4  ed3  ed4  gnd       rsil     w=4u  l=2.6u
XRED5  ed4  ed5  gnd       rsil     w=4u  l=2.6u
XRED6  ed5  ed6  gnd       rsil     w=4u  l=2.6u
XRED7  ed6  ed7  gnd       rsil     w=4u  l=2.6u
XRED8  ed7  gnd  gnd       rsil     w=4u  l=2.6u

* R_IN 1.5 kohm bounds what the feed's PMOS mirror can push into QD to (vddio - Vbe) / R_IN.
* Without it a plain deck's operating point at fast_hot, -20 C failed gmin and source stepping
* with NaN in the self-heating; with 1 kohm one of 90 plain decks still failed.
XRIN   ipd  ipm  gnd       rppd     w=2u  l=11.6u

* R_BB 2.2 kohm keeps the base's RF out of the mirror decoupling
XRBB   ipm  in   gnd       rppd     w=1u  l=8.2u
* mirror decoupling, 2 pF
XCD    ipm  gnd            cap_cmim w=36u l=36u

*------------------------------------------------------------------------------
* Gain stage
*------------------------------------------------------------------------------
* Nx 8 at 8 mA, 1 mA a unit: near peak fT, inside the model's range
XQ1    out  in   e1   gnd  npn13G2  Nx=8
* unbypassed emitter, 6.8 ohm series feedback
XRE1   e1   gnd  gnd       rsil     w=4u  l=2.6u
* shunt feedback R_F 95 ohm through C_FB 1.95 pF
XRF    out  fb   gnd       rppd     w=2u  l=0.5u
XCFB   fb   in             cap_cmim w=36u l=36u
* R_PD 37 ohm across the load coil: de-Qs the interstage, mu fell to 0.95
* near 0.9 GHz at fast_hot, -20 C with 50 ohm (the PCell's least length at w=4u)
XRPD   out  vcc  gnd       rppd     w=5.4u  l=0.5u

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
* en low grounds the mirror node
XMEN   ipm  en   gnd  ipm  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends predriver
