*==============================================================================
* pa_array.spice    Eight split-ballast npn13G2 cells as sixteen halves
*==============================================================================
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 gnd

*------------------------------------------------------------------------------
* Cell 0
*------------------------------------------------------------------------------
XQ0a     col   bb0a  e0a   gnd   npn13G2   Nx=4
XRE0a    e0a   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE0a    e0a   gnd         cap_cmim  w=65.8u  l=65.8u
XRB0a    b0    bb0a  gnd   rppd      w=1u     l=7.47u
XCF0a    drv   f0a         cap_cmim  w=25.5u  l=25.5u
XRG0a    f0a   bb0a  gnd   rppd      w=1.35u  l=0.5u
XQ0b     col   bb0b  e0b   gnd   npn13G2   Nx=4
XRE0b    e0b   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE0b    e0b   gnd         cap_cmim  w=65.8u  l=65.8u
XRB0b    b0    bb0b  gnd   rppd      w=1u     l=7.47u
XCF0b    drv   f0b         cap_cmim  w=25.5u  l=25.5u
XRG0b    f0b   bb0b  gnd   rppd      w=1.35u  l=0.5u
* a cell is two self-contained halves, each its own npn13G2 area draw
* R_E 69.4 ohm a half (34.7 ohm a cell), shorted at RF by its own C_E; 2.2 um wide, so its
*   contacts carry 0.93 mA/um at the 2.0 mA of a half under drive (fast_hot, 85 C)
* C_E 6.5 pF a half, 10 ohm at 2.45 GHz, so no RF emitter current crosses the array
* R_B 2 kohm a half (1 kohm a cell), low so BVcer holds at the collector peak
* C_F 0.97 pF and R_G 147 ohm a half: the cell's 1.94 pF and 74 ohm, R_G at the PCell's least length

*------------------------------------------------------------------------------
* Cell 1
*------------------------------------------------------------------------------
XQ1a     col   bb1a  e1a   gnd   npn13G2   Nx=4
XRE1a    e1a   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE1a    e1a   gnd         cap_cmim  w=65.8u  l=65.8u
XRB1a    b1    bb1a  gnd   rppd      w=1u     l=7.47u
XCF1a    drv   f1a         cap_cmim  w=25.5u  l=25.5u
XRG1a    f1a   bb1a  gnd   rppd      w=1.35u  l=0.5u
XQ1b     col   bb1b  e1b   gnd   npn13G2   Nx=4
XRE1b    e1b   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE1b    e1b   gnd         cap_cmim  w=65.8u  l=65.8u
XRB1b    b1    bb1b  gnd   rppd      w=1u     l=7.47u
XCF1b    drv   f1b         cap_cmim  w=25.5u  l=25.5u
XRG1b    f1b   bb1b  gnd   rppd      w=1.35u  l=0.5u

*------------------------------------------------------------------------------
* Cell 2
*------------------------------------------------------------------------------
XQ2a     col   bb2a  e2a   gnd   npn13G2   Nx=4
XRE2a    e2a   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE2a    e2a   gnd         cap_cmim  w=65.8u  l=65.8u
XRB2a    b2    bb2a  gnd   rppd      w=1u     l=7.47u
XCF2a    drv   f2a         cap_cmim  w=25.5u  l=25.5u
XRG2a    f2a   bb2a  gnd   rppd      w=1.35u  l=0.5u
XQ2b     col   bb2b  e2b   gnd   npn13G2   Nx=4
XRE2b    e2b   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE2b    e2b   gnd         cap_cmim  w=65.8u  l=65.8u
XRB2b    b2    bb2b  gnd   rppd      w=1u     l=7.47u
XCF2b    drv   f2b         cap_cmim  w=25.5u  l=25.5u
XRG2b    f2b   bb2b  gnd   rppd      w=1.35u  l=0.5u

*------------------------------------------------------------------------------
* Cell 3
*------------------------------------------------------------------------------
XQ3a     col   bb3a  e3a   gnd   npn13G2   Nx=4
XRE3a    e3a   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE3a    e3a   gnd         cap_cmim  w=65.8u  l=65.8u
XRB3a    b3    bb3a  gnd   rppd      w=1u     l=7.47u
XCF3a    drv   f3a         cap_cmim  w=25.5u  l=25.5u
XRG3a    f3a   bb3a  gnd   rppd      w=1.35u  l=0.5u
XQ3b     col   bb3b  e3b   gnd   npn13G2   Nx=4
XRE3b    e3b   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE3b    e3b   gnd         cap_cmim  w=65.8u  l=65.8u
XRB3b    b3    bb3b  gnd   rppd      w=1u     l=7.47u
XCF3b    drv   f3b         cap_cmim  w=25.5u  l=25.5u
XRG3b    f3b   bb3b  gnd   rppd      w=1.35u  l=0.5u

*------------------------------------------------------------------------------
* Cell 4
*------------------------------------------------------------------------------
XQ4a     col   bb4a  e4a   gnd   npn13G2   Nx=4
XRE4a    e4a   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE4a    e4a   gnd         cap_cmim  w=65.8u  l=65.8u
XRB4a    b4    bb4a  gnd   rppd      w=1u     l=7.47u
XCF4a    drv   f4a         cap_cmim  w=25.5u  l=25.5u
XRG4a    f4a   bb4a  gnd   rppd      w=1.35u  l=0.5u
XQ4b     col   bb4b  e4b   gnd   npn13G2   Nx=4
XRE4b    e4b   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE4b    e4b   gnd         cap_cmim  w=65.8u  l=65.8u
XRB4b    b4    bb4b  gnd   rppd      w=1u     l=7.47u
XCF4b    drv   f4b         cap_cmim  w=25.5u  l=25.5u
XRG4b    f4b   bb4b  gnd   rppd      w=1.35u  l=0.5u

*------------------------------------------------------------------------------
* Cell 5
*------------------------------------------------------------------------------
XQ5a     col   bb5a  e5a   gnd   npn13G2   Nx=4
XRE5a    e5a   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE5a    e5a   gnd         cap_cmim  w=65.8u  l=65.8u
XRB5a    b5    bb5a  gnd   rppd      w=1u     l=7.47u
XCF5a    drv   f5a         cap_cmim  w=25.5u  l=25.5u
XRG5a    f5a   bb5a  gnd   rppd      w=1.35u  l=0.5u
XQ5b     col   bb5b  e5b   gnd   npn13G2   Nx=4
XRE5b    e5b   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE5b    e5b   gnd         cap_cmim  w=65.8u  l=65.8u
XRB5b    b5    bb5b  gnd   rppd      w=1u     l=7.47u
XCF5b    drv   f5b         cap_cmim  w=25.5u  l=25.5u
XRG5b    f5b   bb5b  gnd   rppd      w=1.35u  l=0.5u

*------------------------------------------------------------------------------
* Cell 6
*------------------------------------------------------------------------------
XQ6a     col   bb6a  e6a   gnd   npn13G2   Nx=4
XRE6a    e6a   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE6a    e6a   gnd         cap_cmim  w=65.8u  l=65.8u
XRB6a    b6    bb6a  gnd   rppd      w=1u     l=7.47u
XCF6a    drv   f6a         cap_cmim  w=25.5u  l=25.5u
XRG6a    f6a   bb6a  gnd   rppd      w=1.35u  l=0.5u
XQ6b     col   bb6b  e6b   gnd   npn13G2   Nx=4
XRE6b    e6b   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE6b    e6b   gnd         cap_cmim  w=65.8u  l=65.8u
XRB6b    b6    bb6b  gnd   rppd      w=1u     l=7.47u
XCF6b    drv   f6b         cap_cmim  w=25.5u  l=25.5u
XRG6b    f6b   bb6b  gnd   rppd      w=1.35u  l=0.5u

*------------------------------------------------------------------------------
* Cell 7
*------------------------------------------------------------------------------
XQ7a     col   bb7a  e7a   gnd   npn13G2   Nx=4
XRE7a    e7a   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE7a    e7a   gnd         cap_cmim  w=65.8u  l=65.8u
XRB7a    b7    bb7a  gnd   rppd      w=1u     l=7.47u
XCF7a    drv   f7a         cap_cmim  w=25.5u  l=25.5u
XRG7a    f7a   bb7a  gnd   rppd      w=1.35u  l=0.5u
XQ7b     col   bb7b  e7b   gnd   npn13G2   Nx=4
XRE7b    e7b   gnd   gnd   rsil      w=2.2u   l=20.71u
XCE7b    e7b   gnd         cap_cmim  w=65.8u  l=65.8u
XRB7b    b7    bb7b  gnd   rppd      w=1u     l=7.47u
XCF7b    drv   f7b         cap_cmim  w=25.5u  l=25.5u
XRG7b    f7b   bb7b  gnd   rppd      w=1.35u  l=0.5u

*------------------------------------------------------------------------------
* Feedback from col to drv
*------------------------------------------------------------------------------
XRFBa    col   fbxa  gnd   rppd      w=1u     l=3.6u
XCFBa    fbxa  drv         cap_cmim  w=37.83u l=37.83u
XRFBb    col   fbxb  gnd   rppd      w=1u     l=3.6u
XCFBb    fbxb  drv         cap_cmim  w=37.83u l=37.83u
* 500 ohm and 4.3 pF as two halves, one at the centre of each row
* in-band gain down to plan, mu above 1

.ends pa_array
