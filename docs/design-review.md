# Leybal design review: the project's table

For each finding of "Leybal design review of the architecture" (R1 to R11) and each case of the
second review of the plan (cases 1 and 2), the bench, test or recorded run that shows it, and its
status now. Every figure is from the schematic (no layout is drawn yet); the run that made it is
named in the README's results, a `signoff run signoff/leybal.toml` unless said otherwise.

## First review (R1 to R11)

| id | finding, in short | shown by | status |
|---|---|---|---|
| R1 | collector headroom at slow, 85 C, 1.14 V | rf_6dbm and rf_p1db at slow_cold with the locked rows' temperatures (compression_6dbm runs slow_cold at -20 and 85 C); coil block: L with 0.1 ohm/nH series and a parallel R_p for Q 10 | built; compression_6dbm met after the fix of Leybal design failures, entry 26 (README). Headroom terms measured at slow_cold, 85 C: choke R_dc 0.5 ohm, 12 mV at 23 mA; R_S bypass 8.6 mV at 27 mA (test block's hand run at ss, 85 C); R_E about 47 ohm hot and slow (rsil wcs x 1.14, +3100 ppm/K), 0.14 V at 2.9 mA; the collector's lowest point 0.55 V at 6.4 dBm out, so 0.6 V of downward swing on the rail (hand run of the rf_6dbm deck with its nodes saved, before the fix) |
| R2 | no DC block at rfout | testmode with rfout loaded by 50 ohm (healthy_word); wake prints rfout_dc_ua | built: C_OUT is a series cap_cmim; rfout DC current about 1e-9 uA at every corner the wake bench ran |
| R3 | pre-driver had no bias input | ipd port; wake prints ipd_ma at every corner; rf_sp gain at slow_cold, 85 C | built; the pre-driver's first mirror spread 2.9 to 7.8 mA (Leybal design failures, entry 10), now an exact 1:8 copy fed 1.0 mA (8 mA), see entry 26 |
| R4 | cell currents not measurable after extraction | pa_array ports g0..g7; benches read each cell's npn13G2 currents (@q...[ic], [ib]), which keep their names in an extracted array; the current arithmetic is tested in tests/test_cells.py and tests/test_rf.py | built for the schematic; the extracted array does not exist yet |
| R5 | mismatch budget | mismatch row, 30 fixed-seed samples; Nx 8 cells; replica of four Nx 1 units | built; the recorded run of testmode over mismatch samples (least window margin of healthy and doubled-R_E cells) is not built yet: pending |
| R6 | 13 pF MIM can't be drawn | C_E as two 6.5 pF cap_cmim (4330 um2 each, under 5625 um2); rf_sp gain | built in the schematic; DRC waits for the drawn array |
| R7 | bias OTA output starved | bias_ota's output stage sources 300 uA; loop_pm and wake at both temperature ends | built; a loop run with the 6 dBm drive's base current and the settle after a cell enable in testmode are not recorded yet: pending |
| R8 | IO rail first winds up the loop | wake runs (a) vddio first then a fast vcc step and (b) en before vddio; project row wake_peak (peak over final at most 1.5) | built: enable is en AND vcc-good, vb held low and the Miller node clamped until then, vb clamp at about 1.35 V; wake_peak met (at most 1.03, README's run; the ratio is taken over the main run's settled current, Leybal design failures, entry 29); in order b the bias wakes slowly and the bases are not held while the IO rail is down: both open |
| R9 | comparators sampled asynchronously | comparators latched on strobe with hysteresis; two samples must agree; project row edge_repeat (tests/cases/testmode_edge.toml: a cell at the low window edge, the word twice, no unknown bit) | built |
| R10 | hot-cell budget used the wrong dVbe/dT | hotcell prints vbe_shift_mv_per_k beside ic_dev_pct | built: about -0.6 to -0.7 mV/K at the hot cell's current |
| R11 | efficiency stretch out of class-A reach | rf_p1db prints eff_pct at every corner | built: rf_p1db prints eff_pct at every corner; at P1dB (7.9 to 9.3 dBm, higher than the plan's 6.7) the array's average current rises, and the stretch row printed met (21.9 to 22.0 %) in the README's run |

## Second review of the plan (cases by reading, nothing simulated by the reviewer)

| case | finding, in short | shown by | status |
|---|---|---|---|
| 1 | nothing defined the cell enables outside test mode: a sequencer resetting en to 0 would leave the array dead in mission | test_block connects every bk to vb while tm = 0, whatever en0..en7 say; seq also holds en = 8'hFF in reset, idle and after done; project row mission_after_test: the testmode bench, with the sequencer co-simulated, prints the least cell current after reset and after done (at least 2.4 mA) | fixed, and kept as a row |
| 2 | the wake row passes a bias that never starts, or settles at the wrong current | wake starts from discharged supplies, then raises en; project row wake_final: the array current after wake-up within 20 % of 25.6 mA, at every corner and both temperature ends | fixed, and kept as a row |
