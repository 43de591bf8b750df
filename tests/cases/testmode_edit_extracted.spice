*==============================================================================
* testmode_edit_extracted.spice Small pa_array in extracted form
*==============================================================================
* testmode_edit_extracted: a small pa_array in an extracted-like form: devices renamed and
* grouped by kind, inner nets renamed (cell k: base net1k, emitter net2k), '+' continuation lines,
* port order kept, other subcircuits before and after (with rsil devices on nets named g2 and g5,
* which the edit must leave alone). Cell 5's R_E lists g5 first and l before w.
* Input of tests/test_testmode_edit.py; only its shape matters.
.subckt predriver in out ipd vcc en gnd
X0 vcc g2 gnd rsil w=2u l=8.71u
X1 g2 out gnd npn13G2 Nx=1
.ends predriver
.subckt pa_array col drv b0 b1 b2 b3 b4 b5 b6 b7
+ g0 g1 g2 g3 g4 g5 g6 g7 gnd
X0 col net10 net20 gnd npn13G2 Nx=8
X1 col net11 net21 gnd npn13G2 Nx=8
X2 col net12 net22 gnd npn13G2 Nx=8
X3 col net13 net23 gnd npn13G2 Nx=8
X4 col net14 net24 gnd npn13G2 Nx=8
X5 col net15 net25 gnd npn13G2 Nx=8
X6 col net16 net26 gnd npn13G2 Nx=8
X7 col net17 net27 gnd npn13G2 Nx=8
X8 net20 g0 gnd rsil w=2u l=8.70u
X9 net21 g1 gnd rsil w=2u l=8.71u
X10 net22 g2 gnd rsil
+ w=2u l=8.72u
X11 net23 g3 gnd rsil w=2u l=8.73u
X12 net24 g4 gnd rsil w=2u l=8.74u
X13 g5 net25 gnd rsil l=8.75u w=2u
X14 net26 g6 gnd rsil w=2u l=8.76u
X15 net27 g7 gnd rsil w=2u l=8.77u
X16 net20 g0 cap_cmim
+ w=65.8u l=65.8u
X17 net21 g1 cap_cmim
+ w=65.8u l=65.8u
X18 net22 g2 cap_cmim
+ w=65.8u l=65.8u
X19 net23 g3 cap_cmim
+ w=65.8u l=65.8u
X20 net24 g4 cap_cmim
+ w=65.8u l=65.8u
X21 net25 g5 cap_cmim
+ w=65.8u l=65.8u
X22 net26 g6 cap_cmim
+ w=65.8u l=65.8u
X23 net27 g7 cap_cmim
+ w=65.8u l=65.8u
X24 b0 net10 gnd rppd w=1u l=3.6u
X25 b1 net11 gnd rppd w=1u l=3.6u
X26 b2 net12 gnd rppd w=1u l=3.6u
X27 b3 net13 gnd rppd w=1u l=3.6u
X28 b4 net14 gnd rppd w=1u l=3.6u
X29 b5 net15 gnd rppd w=1u l=3.6u
X30 b6 net16 gnd rppd w=1u l=3.6u
X31 b7 net17 gnd rppd w=1u l=3.6u
.ends pa_array
.subckt replica vb iwin vcc gnd
X0 g5 iwin gnd rsil w=2u l=70u
X1 iwin vb g5 gnd npn13G2 Nx=1
.ends replica
XARR col drv b0 b1 b2 b3 b4 b5 b6 b7 g0 g1 g2 g3 g4 g5 g6 g7 0 pa_array
