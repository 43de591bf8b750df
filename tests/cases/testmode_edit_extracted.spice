*==============================================================================
* testmode_edit_extracted.spice Small pa_array in extracted form
*==============================================================================
* A small pa_array as Magic's extraction writes it: flat, devices numbered and grouped by kind,
* model names in lower case, l before w, the schematic's net names kept (emitters ekh, bases
* bbkh). The R_E ends come in either order (gnd first in half b of an even cell and half a of an
* odd one), one R_E and the port list continue on '+' lines, an end-column dummy is kept, and
* the subcircuits before and after hold rsil devices on nets named e2a and e5b, which the edits
* must leave alone. R_E lengths as in testmode_edit_schematic.spice. Input of
* tests/test_testmode_edit.py and tests/test_testmode_margins.py; only its shape matters.
.subckt predriver in out ipd vcc en gnd
X0 vcc e2a gnd rsil l=18.72u w=2u
X1 e2a out gnd npn13g2 nx=1
.ends
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7
+ gnd
X0 e0a gnd cap_cmim l=65.8u w=65.8u
X1 e0b gnd cap_cmim l=65.8u w=65.8u
X2 e1a gnd cap_cmim l=65.8u w=65.8u
X3 e1b gnd cap_cmim l=65.8u w=65.8u
X4 e2a gnd cap_cmim l=65.8u w=65.8u
X5 e2b gnd cap_cmim l=65.8u w=65.8u
X6 e3a gnd cap_cmim l=65.8u w=65.8u
X7 e3b gnd cap_cmim l=65.8u w=65.8u
X8 e4a gnd cap_cmim l=65.8u w=65.8u
X9 e4b gnd cap_cmim l=65.8u w=65.8u
X10 e5a gnd cap_cmim l=65.8u w=65.8u
X11 e5b gnd cap_cmim l=65.8u w=65.8u
X12 e6a gnd cap_cmim l=65.8u w=65.8u
X13 e6b gnd cap_cmim l=65.8u w=65.8u
X14 e7a gnd cap_cmim l=65.8u w=65.8u
X15 e7b gnd cap_cmim l=65.8u w=65.8u
X16 e0a gnd gnd rsil l=18.70u w=2u
X17 gnd e0b gnd rsil l=18.80u w=2u
X18 gnd e1a gnd rsil l=18.71u w=2u
X19 e1b gnd gnd rsil l=18.81u w=2u
X20 e2a gnd gnd rsil
+ l=18.72u w=2u
X21 gnd e2b gnd rsil l=18.82u w=2u
X22 gnd e3a gnd rsil l=18.73u w=2u
X23 e3b gnd gnd rsil l=18.83u w=2u
X24 e4a gnd gnd rsil l=18.74u w=2u
X25 gnd e4b gnd rsil l=18.84u w=2u
X26 gnd e5a gnd rsil l=18.75u w=2u
X27 e5b gnd gnd rsil l=18.85u w=2u
X28 e6a gnd gnd rsil l=18.76u w=2u
X29 gnd e6b gnd rsil l=18.86u w=2u
X30 gnd e7a gnd rsil l=18.77u w=2u
X31 e7b gnd gnd rsil l=18.87u w=2u
X32 b0 bb0a gnd rppd l=7.47u w=1u
X33 b0 bb0b gnd rppd l=7.47u w=1u
X34 b1 bb1a gnd rppd l=7.47u w=1u
X35 b1 bb1b gnd rppd l=7.47u w=1u
X36 b2 bb2a gnd rppd l=7.47u w=1u
X37 b2 bb2b gnd rppd l=7.47u w=1u
X38 b3 bb3a gnd rppd l=7.47u w=1u
X39 b3 bb3b gnd rppd l=7.47u w=1u
X40 b4 bb4a gnd rppd l=7.47u w=1u
X41 b4 bb4b gnd rppd l=7.47u w=1u
X42 b5 bb5a gnd rppd l=7.47u w=1u
X43 b5 bb5b gnd rppd l=7.47u w=1u
X44 b6 bb6a gnd rppd l=7.47u w=1u
X45 b6 bb6b gnd rppd l=7.47u w=1u
X46 b7 bb7a gnd rppd l=7.47u w=1u
X47 b7 bb7b gnd rppd l=7.47u w=1u
X48 col bb0a e0a gnd npn13g2 nx=4
X49 col bb0b e0b gnd npn13g2 nx=4
X50 col bb1a e1a gnd npn13g2 nx=4
X51 col bb1b e1b gnd npn13g2 nx=4
X52 col bb2a e2a gnd npn13g2 nx=4
X53 col bb2b e2b gnd npn13g2 nx=4
X54 col bb3a e3a gnd npn13g2 nx=4
X55 col bb3b e3b gnd npn13g2 nx=4
X56 col bb4a e4a gnd npn13g2 nx=4
X57 col bb4b e4b gnd npn13g2 nx=4
X58 col bb5a e5a gnd npn13g2 nx=4
X59 col bb5b e5b gnd npn13g2 nx=4
X60 col bb6a e6a gnd npn13g2 nx=4
X61 col bb6b e6b gnd npn13g2 nx=4
X62 col bb7a e7a gnd npn13g2 nx=4
X63 col bb7b e7b gnd npn13g2 nx=4
X64 gnd gnd gnd gnd npn13g2 nx=4
X65 col fbx gnd rppd l=3.6u w=2u
X66 fbx drv cap_cmim l=53.5u w=53.5u
C0 col drv 0.25f
.ends
.subckt replica vb iwin vcc gnd
X0 e5b iwin gnd rsil l=70u w=2u
X1 iwin vb e5b gnd npn13g2 nx=1
.ends
XARR col drv b0 b1 b2 b3 b4 b5 b6 b7 0 pa_array
