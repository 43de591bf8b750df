* pa_array: the output core of Leybal, eight npn13G2 cells with split ballast.
*
* Each cell carries 3.2 mA at quiescence. Its DC ballast sits in the emitter: R_E, a 35 ohm rsil,
* which its own MIM capacitance C_E (two 6.5 pF cap_cmim, 13 pF, 5 ohm at 2.45 GHz) shorts at RF,
* so the cells share current evenly without losing RF gain to degeneration. The base is fed DC
* through R_B, a 1 kohm rppd from its own bias line bk (small, so BVcer stays above the 1.8 V
* collector peak and the base current keeps its sign), and RF through its own MIM C_F from drv.
* gk is cell k's emitter return, a port of its own so that benches can take each cell's current
* on the extracted array; the top joins g0..g7 to gnd. gnd is also the substrate.
*
* Sizes (kit values at tt, 27 C):
*  npn13G2 Nx=8: 3.2 mA is 0.4 mA per unit emitter, well inside the model's 3 mA x Nx; Nx 8 keeps
*    the kit's area mismatch near 2.3 % a cell (design review R5) and rcx + rci + re low (R1).
*  R_E rsil w=2u l=8.71u: 7 ohm/sq x 4.355 sq + 2 x 2.25 ohm ends = 35 ohm; 112 mV at 3.2 mA.
*  C_E 2 x cap_cmim 65.8u x 65.8u: 4330 um2 each (under the 5625 um2 MIM limit), 6.5 pF each.
*  R_B rppd w=1u l=3.6u: 260 ohm/sq x 3.6 sq + ends = 1 kohm.
*  C_F cap_cmim 36u x 36u: 1.95 pF, 33 ohm at 2.45 GHz, small against the cell's input.
*  R_G rppd w=2u l=0.3u, about 108 ohm in each cell's RF feed: the emitter's 13 pF and the
*    cells' C_bc give the bare array a negative input resistance near 2.45 GHz (mu below 1 in
*    the whole driver); R_G makes it positive at the cost of about 2 dB of the excess gain.
*  R_FB rppd w=2u l=3.6u (about 500 ohm) with C_FB 4.3 pF from col to drv: shunt feedback that
*    takes the in-band gain down to the plan's and keeps mu above 1 from 10 MHz to 20 GHz.
*  Wire loads (kit cparasitic): the collector bus runs about 600 um along the eight cells,
*    200 fF; the drive line as long, 150 fF.
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 g0 g1 g2 g3 g4 g5 g6 g7 gnd
* cell 0
XQ0   col bb0 e0 gnd npn13G2 Nx=8
XRE0  e0 g0 gnd rsil w=2u l=8.71u
XCE0a e0 g0 cap_cmim w=65.8u l=65.8u
XCE0b e0 g0 cap_cmim w=65.8u l=65.8u
XRB0  b0 bb0 gnd rppd w=1u l=3.6u
XCF0  drv f0 cap_cmim w=36u l=36u
XRG0  f0 bb0 gnd rppd w=2u l=0.3u
* cell 1
XQ1   col bb1 e1 gnd npn13G2 Nx=8
XRE1  e1 g1 gnd rsil w=2u l=8.71u
XCE1a e1 g1 cap_cmim w=65.8u l=65.8u
XCE1b e1 g1 cap_cmim w=65.8u l=65.8u
XRB1  b1 bb1 gnd rppd w=1u l=3.6u
XCF1  drv f1 cap_cmim w=36u l=36u
XRG1  f1 bb1 gnd rppd w=2u l=0.3u
* cell 2
XQ2   col bb2 e2 gnd npn13G2 Nx=8
XRE2  e2 g2 gnd rsil w=2u l=8.71u
XCE2a e2 g2 cap_cmim w=65.8u l=65.8u
XCE2b e2 g2 cap_cmim w=65.8u l=65.8u
XRB2  b2 bb2 gnd rppd w=1u l=3.6u
XCF2  drv f2 cap_cmim w=36u l=36u
XRG2  f2 bb2 gnd rppd w=2u l=0.3u
* cell 3
XQ3   col bb3 e3 gnd npn13G2 Nx=8
XRE3  e3 g3 gnd rsil w=2u l=8.71u
XCE3a e3 g3 cap_cmim w=65.8u l=65.8u
XCE3b e3 g3 cap_cmim w=65.8u l=65.8u
XRB3  b3 bb3 gnd rppd w=1u l=3.6u
XCF3  drv f3 cap_cmim w=36u l=36u
XRG3  f3 bb3 gnd rppd w=2u l=0.3u
* cell 4
XQ4   col bb4 e4 gnd npn13G2 Nx=8
XRE4  e4 g4 gnd rsil w=2u l=8.71u
XCE4a e4 g4 cap_cmim w=65.8u l=65.8u
XCE4b e4 g4 cap_cmim w=65.8u l=65.8u
XRB4  b4 bb4 gnd rppd w=1u l=3.6u
XCF4  drv f4 cap_cmim w=36u l=36u
XRG4  f4 bb4 gnd rppd w=2u l=0.3u
* cell 5
XQ5   col bb5 e5 gnd npn13G2 Nx=8
XRE5  e5 g5 gnd rsil w=2u l=8.71u
XCE5a e5 g5 cap_cmim w=65.8u l=65.8u
XCE5b e5 g5 cap_cmim w=65.8u l=65.8u
XRB5  b5 bb5 gnd rppd w=1u l=3.6u
XCF5  drv f5 cap_cmim w=36u l=36u
XRG5  f5 bb5 gnd rppd w=2u l=0.3u
* cell 6
XQ6   col bb6 e6 gnd npn13G2 Nx=8
XRE6  e6 g6 gnd rsil w=2u l=8.71u
XCE6a e6 g6 cap_cmim w=65.8u l=65.8u
XCE6b e6 g6 cap_cmim w=65.8u l=65.8u
XRB6  b6 bb6 gnd rppd w=1u l=3.6u
XCF6  drv f6 cap_cmim w=36u l=36u
XRG6  f6 bb6 gnd rppd w=2u l=0.3u
* cell 7
XQ7   col bb7 e7 gnd npn13G2 Nx=8
XRE7  e7 g7 gnd rsil w=2u l=8.71u
XCE7a e7 g7 cap_cmim w=65.8u l=65.8u
XCE7b e7 g7 cap_cmim w=65.8u l=65.8u
XRB7  b7 bb7 gnd rppd w=1u l=3.6u
XCF7  drv f7 cap_cmim w=36u l=36u
XRG7  f7 bb7 gnd rppd w=2u l=0.3u
* array feedback, col to drv
XRFB  col fbx gnd rppd w=2u l=3.6u
XCFB  fbx drv cap_cmim w=53.5u l=53.5u
* estimated wire loads
XWCOL col gnd cparasitic c=200f
XWDRV drv gnd cparasitic c=150f
.ends pa_array
