*==============================================================================
* testmode_edit_schematic.spice Small pa_array in schematic form
*==============================================================================
* A small pa_array in the hand-written form of cells/pa_array.spice, every cell two halves.
* Input of tests/test_testmode_edit.py and tests/test_testmode_margins.py; only its shape matters.
* Each half's R_E has its own length (half a 18.70u + k x 0.01u, half b 18.80u + k x 0.01u), so a
* test sees which device was copied.
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 gnd
* cell 0
XQ0a  col bb0a e0a gnd npn13G2 Nx=4
XRE0a e0a gnd gnd rsil w=2u l=18.70u
XCE0a e0a gnd cap_cmim w=65.8u l=65.8u
XRB0a b0 bb0a gnd rppd w=1u l=7.47u
XQ0b  col bb0b e0b gnd npn13G2 Nx=4
XRE0b e0b gnd gnd rsil w=2u l=18.80u
XCE0b e0b gnd cap_cmim w=65.8u l=65.8u
XRB0b b0 bb0b gnd rppd w=1u l=7.47u
* cell 1
XQ1a  col bb1a e1a gnd npn13G2 Nx=4
XRE1a e1a gnd gnd rsil w=2u l=18.71u
XCE1a e1a gnd cap_cmim w=65.8u l=65.8u
XRB1a b1 bb1a gnd rppd w=1u l=7.47u
XQ1b  col bb1b e1b gnd npn13G2 Nx=4
XRE1b e1b gnd gnd rsil w=2u l=18.81u
XCE1b e1b gnd cap_cmim w=65.8u l=65.8u
XRB1b b1 bb1b gnd rppd w=1u l=7.47u
* cell 2
XQ2a  col bb2a e2a gnd npn13G2 Nx=4
XRE2a e2a gnd gnd rsil w=2u l=18.72u
XCE2a e2a gnd cap_cmim w=65.8u l=65.8u
XRB2a b2 bb2a gnd rppd w=1u l=7.47u
XQ2b  col bb2b e2b gnd npn13G2 Nx=4
XRE2b e2b gnd gnd rsil w=2u l=18.82u
XCE2b e2b gnd cap_cmim w=65.8u l=65.8u
XRB2b b2 bb2b gnd rppd w=1u l=7.47u
* cell 3
XQ3a  col bb3a e3a gnd npn13G2 Nx=4
XRE3a e3a gnd gnd rsil w=2u l=18.73u
XCE3a e3a gnd cap_cmim w=65.8u l=65.8u
XRB3a b3 bb3a gnd rppd w=1u l=7.47u
XQ3b  col bb3b e3b gnd npn13G2 Nx=4
XRE3b e3b gnd gnd rsil w=2u l=18.83u
XCE3b e3b gnd cap_cmim w=65.8u l=65.8u
XRB3b b3 bb3b gnd rppd w=1u l=7.47u
* cell 4
XQ4a  col bb4a e4a gnd npn13G2 Nx=4
XRE4a e4a gnd gnd rsil w=2u l=18.74u
XCE4a e4a gnd cap_cmim w=65.8u l=65.8u
XRB4a b4 bb4a gnd rppd w=1u l=7.47u
XQ4b  col bb4b e4b gnd npn13G2 Nx=4
XRE4b e4b gnd gnd rsil w=2u l=18.84u
XCE4b e4b gnd cap_cmim w=65.8u l=65.8u
XRB4b b4 bb4b gnd rppd w=1u l=7.47u
* cell 5
XQ5a  col bb5a e5a gnd npn13G2 Nx=4
XRE5a e5a gnd gnd rsil w=2u l=18.75u
XCE5a e5a gnd cap_cmim w=65.8u l=65.8u
XRB5a b5 bb5a gnd rppd w=1u l=7.47u
XQ5b  col bb5b e5b gnd npn13G2 Nx=4
XRE5b e5b gnd gnd rsil w=2u l=18.85u
XCE5b e5b gnd cap_cmim w=65.8u l=65.8u
XRB5b b5 bb5b gnd rppd w=1u l=7.47u
* cell 6
XQ6a  col bb6a e6a gnd npn13G2 Nx=4
XRE6a e6a gnd gnd rsil w=2u l=18.76u
XCE6a e6a gnd cap_cmim w=65.8u l=65.8u
XRB6a b6 bb6a gnd rppd w=1u l=7.47u
XQ6b  col bb6b e6b gnd npn13G2 Nx=4
XRE6b e6b gnd gnd rsil w=2u l=18.86u
XCE6b e6b gnd cap_cmim w=65.8u l=65.8u
XRB6b b6 bb6b gnd rppd w=1u l=7.47u
* cell 7
XQ7a  col bb7a e7a gnd npn13G2 Nx=4
XRE7a e7a gnd gnd rsil w=2u l=18.77u
XCE7a e7a gnd cap_cmim w=65.8u l=65.8u
XRB7a b7 bb7a gnd rppd w=1u l=7.47u
XQ7b  col bb7b e7b gnd npn13G2 Nx=4
XRE7b e7b gnd gnd rsil w=2u l=18.87u
XCE7b e7b gnd cap_cmim w=65.8u l=65.8u
XRB7b b7 bb7b gnd rppd w=1u l=7.47u
* feedback, col to drv
XRFB col fbx gnd rppd w=2u l=3.6u
XCFB fbx drv cap_cmim w=53.5u l=53.5u
.ends pa_array
