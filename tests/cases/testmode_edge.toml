#==============================================================================
# testmode_edge.toml A cell at the low window edge
#==============================================================================
# Run: python3 -m meas.testmode_run tests/cases/testmode_edge.toml (command bench testmode_edge, tt).
# The emitter rsil of each half of cell 3 (the one on net e3a or e3b of pa_array, in a copy of the
# netlist) gets an extra rsil of the same width in series, extra_l_um long, so the cell's R_E rises
# by the same fraction in both halves. At tt that puts the cell's test-mode current on the low
# edge: the low comparator's inputs (tap_lo - vcc_pa) differ by about 0 mV. Hand transient runs of
# the sequence at tt on the schematic array, cell 3's input at its strobes: extra 0 (as drawn)
# +42.00 mV, 6.0 um +7.66 mV, 7.0 um +4.10 mV, 8.0 um +0.73 mV, 8.2 um +0.08 mV, 8.3 um -0.24 mV.
# Those runs had R_E 2 um wide. With R_E 2.2 um wide (the same 69.4 ohm), extra_l_um keeps the
# extra rsil's resistance by the kit's model (7 ohm/sq over l/(w + 0.01 um), 4.5 ohm um/w an end):
# 8.2 um at 2 um is 9.15 um at 2.2 um, 33.1 ohm. The sequence runs twice in one transient; the
# figure is 1 when both words are equal and hold no unknown bit, else 0. Recalibrate extra_l_um
# when R_S, the taps or the cells change.
name = "edge"
figure = "edge_repeat"
cell = 3
edit = "series"
extra_l_um = 9.15
runs = 2
