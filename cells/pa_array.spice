*==============================================================================
* pa_array.spice    Eight split-ballast npn13G2 cells of the output array
*==============================================================================
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 g0 g1 g2 g3 g4 g5 g6 g7 gnd

*------------------------------------------------------------------------------
* Cell 0
*------------------------------------------------------------------------------
XQ0a     col   bb0   e0    gnd   npn13G2   Nx=4
XQ0b     col   bb0   e0    gnd   npn13G2   Nx=4
XRE0     e0    g0    gnd   rsil      w=2u     l=8.71u
XCE0a    e0    g0          cap_cmim  w=65.8u  l=65.8u
XCE0b    e0    g0          cap_cmim  w=65.8u  l=65.8u
XRB0     b0    bb0   gnd   rppd      w=1u     l=3.6u
XCF0     drv   f0          cap_cmim  w=36u    l=36u
XRG0     f0    bb0   gnd   rppd      w=2.7u   l=0.5u
* two npn13G2 a cell, two area draws under one R_E (mismatch)
* R_E 35 ohm, shorted at RF by C_E (13 pF, 5 ohm at 2.45 GHz)
* R_B 1 kohm, low so BVcer holds at the collector peak
* R_G 74 ohm damps the input near 2.45 GHz, at the PCell's least length

*------------------------------------------------------------------------------
* Cell 1
*------------------------------------------------------------------------------
XQ1a     col   bb1   e1    gnd   npn13G2   Nx=4
XQ1b     col   bb1   e1    gnd   npn13G2   Nx=4
XRE1     e1    g1    gnd   rsil      w=2u     l=8.71u
XCE1a    e1    g1          cap_cmim  w=65.8u  l=65.8u
XCE1b    e1    g1          cap_cmim  w=65.8u  l=65.8u
XRB1     b1    bb1   gnd   rppd      w=1u     l=3.6u
XCF1     drv   f1          cap_cmim  w=36u    l=36u
XRG1     f1    bb1   gnd   rppd      w=2.7u   l=0.5u

*------------------------------------------------------------------------------
* Cell 2
*------------------------------------------------------------------------------
XQ2a     col   bb2   e2    gnd   npn13G2   Nx=4
XQ2b     col   bb2   e2    gnd   npn13G2   Nx=4
XRE2     e2    g2    gnd   rsil      w=2u     l=8.71u
XCE2a    e2    g2          cap_cmim  w=65.8u  l=65.8u
XCE2b    e2    g2          cap_cmim  w=65.8u  l=65.8u
XRB2     b2    bb2   gnd   rppd      w=1u     l=3.6u
XCF2     drv   f2          cap_cmim  w=36u    l=36u
XRG2     f2    bb2   gnd   rppd      w=2.7u   l=0.5u

*------------------------------------------------------------------------------
* Cell 3
*------------------------------------------------------------------------------
XQ3a     col   bb3   e3    gnd   npn13G2   Nx=4
XQ3b     col   bb3   e3    gnd   npn13G2   Nx=4
XRE3     e3    g3    gnd   rsil      w=2u     l=8.71u
XCE3a    e3    g3          cap_cmim  w=65.8u  l=65.8u
XCE3b    e3    g3          cap_cmim  w=65.8u  l=65.8u
XRB3     b3    bb3   gnd   rppd      w=1u     l=3.6u
XCF3     drv   f3          cap_cmim  w=36u    l=36u
XRG3     f3    bb3   gnd   rppd      w=2.7u   l=0.5u

*------------------------------------------------------------------------------
* Cell 4
*------------------------------------------------------------------------------
XQ4a     col   bb4   e4    gnd   npn13G2   Nx=4
XQ4b     col   bb4   e4    gnd   npn13G2   Nx=4
XRE4     e4    g4    gnd   rsil      w=2u     l=8.71u
XCE4a    e4    g4          cap_cmim  w=65.8u  l=65.8u
XCE4b    e4    g4          cap_cmim  w=65.8u  l=65.8u
XRB4     b4    bb4   gnd   rppd      w=1u     l=3.6u
XCF4     drv   f4          cap_cmim  w=36u    l=36u
XRG4     f4    bb4   gnd   rppd      w=2.7u   l=0.5u

*------------------------------------------------------------------------------
* Cell 5
*------------------------------------------------------------------------------
XQ5a     col   bb5   e5    gnd   npn13G2   Nx=4
XQ5b     col   bb5   e5    gnd   npn13G2   Nx=4
XRE5     e5    g5    gnd   rsil      w=2u     l=8.71u
XCE5a    e5    g5          cap_cmim  w=65.8u  l=65.8u
XCE5b    e5    g5          cap_cmim  w=65.8u  l=65.8u
XRB5     b5    bb5   gnd   rppd      w=1u     l=3.6u
XCF5     drv   f5          cap_cmim  w=36u    l=36u
XRG5     f5    bb5   gnd   rppd      w=2.7u   l=0.5u

*------------------------------------------------------------------------------
* Cell 6
*------------------------------------------------------------------------------
XQ6a     col   bb6   e6    gnd   npn13G2   Nx=4
XQ6b     col   bb6   e6    gnd   npn13G2   Nx=4
XRE6     e6    g6    gnd   rsil      w=2u     l=8.71u
XCE6a    e6    g6          cap_cmim  w=65.8u  l=65.8u
XCE6b    e6    g6          cap_cmim  w=65.8u  l=65.8u
XRB6     b6    bb6   gnd   rppd      w=1u     l=3.6u
XCF6     drv   f6          cap_cmim  w=36u    l=36u
XRG6     f6    bb6   gnd   rppd      w=2.7u   l=0.5u

*------------------------------------------------------------------------------
* Cell 7
*------------------------------------------------------------------------------
XQ7a     col   bb7   e7    gnd   npn13G2   Nx=4
XQ7b     col   bb7   e7    gnd   npn13G2   Nx=4
XRE7     e7    g7    gnd   rsil      w=2u     l=8.71u
XCE7a    e7    g7          cap_cmim  w=65.8u  l=65.8u
XCE7b    e7    g7          cap_cmim  w=65.8u  l=65.8u
XRB7     b7    bb7   gnd   rppd      w=1u     l=3.6u
XCF7     drv   f7          cap_cmim  w=36u    l=36u
XRG7     f7    bb7   gnd   rppd      w=2.7u   l=0.5u

*------------------------------------------------------------------------------
* Feedback from col to drv
*------------------------------------------------------------------------------
XRFB     col   fbx   gnd   rppd      w=2u     l=3.6u
XCFB     fbx   drv         cap_cmim  w=53.5u  l=53.5u
* 500 ohm and 4.3 pF, in-band gain down to plan, mu above 1

.ends pa_array
