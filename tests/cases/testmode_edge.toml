#==============================================================================
# testmode_edge.toml A cell at the low window edge
#==============================================================================
# Run: python3 -m meas.testmode_run tests/cases/testmode_edge.toml (command bench testmode_edge, tt).
# Cell 3's emitter rsil (the one at port g3 of pa_array, in a copy of the netlist) gets an extra rsil
# of the same width in series, extra_l_um long. At tt that puts the cell's test-mode current on the
# low edge: the low comparator's inputs (tap_lo - vcc_pa) differ by about 0 mV. Hand op runs at tt
# with the project's blocks: extra 3.0 um gave +3.35 mV, 3.5 um +0.21 mV, 4.0 um -2.76 mV (one
# cell's drop is 160 mV, so 1 mV is 0.6 % of the cell current). On the extracted array the
# transient holds -0.24 mV at the strobes (tt), inside the comparator's hysteresis.
# The sequence runs twice in one transient; the figure is 1 when both words are equal and hold no
# unknown bit, else 0. Recalibrate extra_l_um when R_S, the taps or the cells change.
name = "edge"
figure = "edge_repeat"
cell = 3
edit = "series"
extra_l_um = 3.5
runs = 2
