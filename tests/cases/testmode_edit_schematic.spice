*==============================================================================
* testmode_edit_schematic.spice Small pa_array in schematic form
*==============================================================================
* testmode_edit_schematic: a small pa_array in the hand-written form of cells/pa_array.spice.
* Input of tests/test_testmode_edit.py (the edit of meas/testmode_run.py); only its shape matters.
* Each cell's R_E has its own length (8.70u + k x 0.01u), so a test sees which device was copied.
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 g0 g1 g2 g3 g4 g5 g6 g7 gnd
* cell 0
XQ0  col bb0 e0 gnd npn13G2 Nx=8
XRE0 e0 g0 gnd rsil w=2u l=8.70u
XCE0 e0 g0 cap_cmim w=65.8u l=65.8u
XRB0 b0 bb0 gnd rppd w=1u l=3.6u
* cell 1
XQ1  col bb1 e1 gnd npn13G2 Nx=8
XRE1 e1 g1 gnd rsil w=2u l=8.71u
XCE1 e1 g1 cap_cmim w=65.8u l=65.8u
XRB1 b1 bb1 gnd rppd w=1u l=3.6u
* cell 2
XQ2  col bb2 e2 gnd npn13G2 Nx=8
XRE2 e2 g2 gnd rsil w=2u l=8.72u
XCE2 e2 g2 cap_cmim w=65.8u l=65.8u
XRB2 b2 bb2 gnd rppd w=1u l=3.6u
* cell 3
XQ3  col bb3 e3 gnd npn13G2 Nx=8
XRE3 e3 g3 gnd rsil w=2u l=8.73u
XCE3 e3 g3 cap_cmim w=65.8u l=65.8u
XRB3 b3 bb3 gnd rppd w=1u l=3.6u
* cell 4
XQ4  col bb4 e4 gnd npn13G2 Nx=8
XRE4 e4 g4 gnd rsil w=2u l=8.74u
XCE4 e4 g4 cap_cmim w=65.8u l=65.8u
XRB4 b4 bb4 gnd rppd w=1u l=3.6u
* cell 5
XQ5  col bb5 e5 gnd npn13G2 Nx=8
XRE5 e5 g5 gnd rsil w=2u l=8.75u
XCE5 e5 g5 cap_cmim w=65.8u l=65.8u
XRB5 b5 bb5 gnd rppd w=1u l=3.6u
* cell 6
XQ6  col bb6 e6 gnd npn13G2 Nx=8
XRE6 e6 g6 gnd rsil w=2u l=8.76u
XCE6 e6 g6 cap_cmim w=65.8u l=65.8u
XRB6 b6 bb6 gnd rppd w=1u l=3.6u
* cell 7
XQ7  col bb7 e7 gnd npn13G2 Nx=8
XRE7 e7 g7 gnd rsil w=2u l=8.77u
XCE7 e7 g7 cap_cmim w=65.8u l=65.8u
XRB7 b7 bb7 gnd rppd w=1u l=3.6u
* feedback, col to drv
XRFB col fbx gnd rppd w=2u l=3.6u
XCFB fbx drv cap_cmim w=53.5u l=53.5u
.ends pa_array
