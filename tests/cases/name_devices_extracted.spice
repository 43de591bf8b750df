*==============================================================================
* name_devices_extracted.spice Short extracted pa_array case
*==============================================================================
* pa_array, extracted by Magic (a short case for layout/name_devices.py)
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7 g0 g1 g2 g3 g4 g5 g6 g7 gnd
X0 e0 g0 cap_cmim l=65.8u w=65.8u
X1 g1 e1 gnd rsil l=8.71u w=2u
X50 col bb2 e2 gnd npn13g2 nx=4
X51 col bb2 e2 gnd npn13g2 nx=4
X52 col bb4 e4 gnd npn13g2 nx=4
X53 col bb4 e4 gnd npn13g2 nx=4
X54 col bb7 e7 gnd npn13g2 nx=4
X55 col bb7 e7 gnd npn13g2 nx=4
X56 col bb6 e6 gnd npn13g2 nx=4
X57 col bb6 e6 gnd npn13g2 nx=4
X58 col bb0 e0 gnd npn13g2 nx=4
X59 col bb0 e0 gnd npn13g2 nx=4
X60 col bb1 e1 gnd npn13g2 nx=4
X61 col bb1 e1 gnd npn13g2 nx=4
X62 col bb5 e5 gnd npn13g2 nx=4
X63 col bb5 e5 gnd npn13g2 nx=4
X64 col bb3 e3 gnd npn13g2 nx=4
X65 col bb3 e3 gnd npn13g2 nx=4
X66 gnd gnd gnd gnd npn13g2 nx=4
C0 col drv 0.25f
.ends
