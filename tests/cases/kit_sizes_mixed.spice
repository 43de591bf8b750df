*==============================================================================
* kit_sizes_mixed.spice    Passives at and past the PCells' limits
*==============================================================================
.subckt kit_sizes_mixed a b gnd
* drawable
XRA    a  b  gnd  rppd      w=5.4u  l=0.5u
XRB    a  b  gnd  rsil      w=0.5u  l=0.5u
XRC    a  b  gnd  rhigh     w=0.5u  l=0.96u
XCA    a  b       cap_cmim  w=72.9u l=72.9u
XCB    a  b       cap_cmim  w=1.14u l=1.14u
* not drawable
XRD    a  b  gnd  rppd      w=4u    l=0.3u
XRE    a  b  gnd  rsil      w=0.4u  l=2u
XRF    a  b  gnd  rhigh     w=1u    l=0.9u
XCC    a  b       cap_cmim  w=73u   l=73u
XCD    a  b       cap_cmim  w=1u    l=20u
.ends kit_sizes_mixed
