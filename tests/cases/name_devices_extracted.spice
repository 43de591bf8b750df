*==============================================================================
* name_devices_extracted.spice Short extracted pa_array case
*==============================================================================
* pa_array, extracted by Magic (a short case for layout/name_devices.py)
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 gnd
X0 e0a gnd cap_cmim l=65.8u w=65.8u
X1 gnd e1b gnd rsil l=18.72u w=2u
X50 col bb2b e2b gnd npn13g2 nx=4
X51 col bb4a e4a gnd npn13g2 nx=4
X52 col bb7a e7a gnd npn13g2 nx=4
X53 col bb6b e6b gnd npn13g2 nx=4
X54 col bb0a e0a gnd npn13g2 nx=4
X55 col bb1b e1b gnd npn13g2 nx=4
X56 col bb5a e5a gnd npn13g2 nx=4
X57 col bb3b e3b gnd npn13g2 nx=4
X58 col bb2a e2a gnd npn13g2 nx=4
X59 col bb4b e4b gnd npn13g2 nx=4
X60 col bb7b e7b gnd npn13g2 nx=4
X61 col bb6a e6a gnd npn13g2 nx=4
X62 col bb0b e0b gnd npn13g2 nx=4
X63 col bb1a e1a gnd npn13g2 nx=4
X64 col bb5b e5b gnd npn13g2 nx=4
X65 col bb3a e3a gnd npn13g2 nx=4
X66 gnd gnd gnd gnd npn13g2 nx=4
C0 col drv 0.25f
.ends
