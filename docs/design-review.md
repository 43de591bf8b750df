# Leybal design review: the project's table

For each finding of "Leybal design review of the architecture" (R1 to R11) and each case of the
second review of the plan (cases 1 and 2), the bench, test or recorded run that shows it, and its
status now. The run that made each figure is named in "Leybal 2.45 GHz power-amplifier driver,
datasheet", section 5, a `signoff run signoff/leybal.toml` on the extracted array unless said
otherwise. The review runs named below are in that datasheet's section 10.

## 1. First review (R1 to R11)

Each finding of the first review is given below with what shows it and its status.

| id | finding, in short | shown by | status |
|---|---|---|---|
| R1 | collector headroom at slow, 85 C, 1.14 V | rf_6dbm and rf_p1db at slow_cold with the locked rows' temperatures (compression_6dbm runs slow_cold at -20 and 85 C); coil block: L with 0.1 ohm/nH series and a parallel R_p for Q 10 | built; compression_6dbm met after the fix of Leybal design failures, entry 26. Headroom terms measured at slow_cold, 85 C: choke R_dc 0.5 ohm, 12 mV at 23 mA; R_S bypass 8.6 mV at 27 mA (test block's hand run at ss, 85 C); R_E about 47 ohm hot and slow (rsil wcs x 1.14, +3100 ppm/K), 0.14 V at 2.9 mA; the collector's lowest point 0.55 V at 6.4 dBm out, so 0.6 V of downward swing on the rail (hand run of the rf_6dbm deck with its nodes saved, before the fix) |
| R2 | no DC block at rfout | testmode with rfout loaded by 50 ohm (healthy_word); wake prints rfout_dc_ua | built: C_OUT is a series cap_cmim; rfout DC current about 1e-9 uA at every corner the wake bench ran |
| R3 | pre-driver had no bias input | ipd port; wake prints ipd_ma at every corner; rf_sp gain at slow_cold, 85 C | built; the pre-driver's first mirror spread 2.9 to 7.8 mA (Leybal design failures, entry 10), now an exact 1:8 copy fed 1.0 mA (8 mA), see entry 26 |
| R4 | cell currents not measurable after extraction | pa_array ports g0..g7; benches read each cell's npn13G2 currents (@q...[ic], [ib]), which keep their names in an extracted array; the current arithmetic is tested in tests/test_cells.py and tests/test_rf.py | built: every bench reads each cell's two devices on the extracted array (layout/name_devices.py names them) |
| R5 | mismatch budget | mismatch row, 30 fixed-seed samples; Nx 8 cells; replica of four Nx 1 units | built; `make testmode-margins` repeated on the repaired circuit with the extracted array (the datasheet, section 10): least healthy margin 27.5 mV, doubled-R_E cell at least 22.4 mV under the low edge, 5 samples at tt |
| R6 | 13 pF MIM can't be drawn | C_E as two 6.5 pF cap_cmim (4330 um2 each, under 5625 um2); rf_sp gain | built and drawn: zero DRC errors in signoff/pa_array.toml |
| R7 | bias OTA output starved | bias_ota's output stage sources 300 uA; loop_pm and wake at both temperature ends | built; `make loop-drive` and the settle after each cell enable repeated on the repaired circuit with the extracted array (the datasheet, section 10): phase margin moved by under 0.05 degree, settle at most 0.20 us |
| R8 | IO rail first winds up the loop | wake runs (a) vddio first then a fast vcc step and (b) en before vddio; project row wake_peak (peak over final at most 1.5) | built: enable is en AND vcc-good, vb held low and the Miller node clamped until then, vb clamp at about 1.35 V; wake_peak met (at most 1.03 in the CI run of 2026-12-23; the ratio is taken over the main run's settled current, Leybal design failures, entry 29); the slow wake in order b and the unheld bases are repaired (review of the first cut, C1 and C2) |
| R9 | comparators sampled asynchronously | comparators latched on strobe with hysteresis; two samples must agree; project row edge_repeat (tests/cases/testmode_edge.toml: a cell at the low window edge, the word twice, no unknown bit) | built |
| R10 | hot-cell budget used the wrong dVbe/dT | hotcell prints vbe_shift_mv_per_k beside ic_dev_pct | built: about -0.6 to -0.7 mV/K at the hot cell's current |
| R11 | efficiency stretch out of class-A reach | rf_p1db prints eff_pct at every corner | built: rf_p1db prints eff_pct at every corner; at P1dB (7.9 to 9.3 dBm, higher than the plan's 6.7) the array's average current rises, and the row printed met (21.16 to 21.85 %) in the run that the datasheet's section 5 names |

## 2. Second review of the plan (cases by reading, nothing simulated by the reviewer)

The two cases of the second review are given below in the same form.

| case | finding, in short | shown by | status |
|---|---|---|---|
| 1 | nothing defined the cell enables outside test mode: a sequencer resetting en to 0 would leave the array dead in mission | test_block connects every bk to vb while tm = 0, whatever en0..en7 say; seq also holds en = 8'hFF in reset, idle and after done; project row mission_after_test: the testmode bench, with the sequencer co-simulated, prints the least cell current after reset and after done (at least 2.4 mA) | fixed, and kept as a row |
| 2 | the wake row passes a bias that never starts, or settles at the wrong current | wake starts from discharged supplies, then raises en; project row wake_final: the array current after wake-up within 20 % of 25.6 mA, at every corner and both temperature ends | fixed, and kept as a row |

## 3. Review of the first cut (C1 to C10)

The review of the landed first cut, held by simulation of its netlists, found the cases below. The
table gives each case's severity, its fix, the row or recorded run that shows it, and its status.
Rows named here are the project's own rows in signoff/leybal.toml unless they are locked rows.
Figures are from the runs that the datasheet's section 5 names unless a run is named here.

| case | finding, in short | severity | fix | row or run | status |
|---|---|---|---|---|---|
| C1 | the reference can hold a low-current state | blocks the specification | the CTAT current in its own branch that copies the PTAT core, which alone has only the zero and the working state; no .nodeset in cells/ | wake_order_settle and wake_order_final (en high before vddio, and en tied high through the ramps, both temperature ends); the same two over 10 fixed-seed mismatch samples at slow_cold | built and met; the first core failed the same run (order b, slow_cold, 10 seeds: 3.8 to 13.5 mA at the end against 21.1 to 26.4 mA; Leybal design failures, entry 31) |
| C2 | cell bases float while the IO rail is down | major | each bk held low in the test block by an lv NMOS whose gate follows vcc, released by vddio | bias_off (array current while the bias is meant to be off, four supply orders, both temperature ends, at most 1 % of mission) | built and met |
| C3 | bias current moves 10.6 % under mismatch | major | OTA pair and mirror 40u/4u in weak inversion, the core's NMOS pair 40u/4u, QA four devices against 32 | bias_mismatch (sigma over mean of ic_mean_ma, 30 samples at tt, at most 4 %); rf_p1db on the lowest-current sample | built and met; the lowest sample of the bias repair's run (3.234 mA a cell, sample 11) gave P1dB 8.435 dBm against 8.679 dBm nominal (schematic, tt; deck that signoff wrote, seed 11, run by hand) |
| C4 | locked mismatch row unmet | blocks the specification | each cell as two npn13G2 Nx 4 under its one R_E (three attempts recorded in Leybal design failures, entry 36) | mismatch (locked, 30 samples) | met on the extracted array |
| C5 | the nodeset row's cold start is not cold | major | the cold deck has no nodeset: every node and supply from zero, supplies ramped by a DC sweep in 1 % steps | nodeset (locked) | built; on the repaired circuit the cold ramp converges at tt only (transient fallback at slow_cold, failure at fast_hot), and at none of the four crossings; three more attempts recorded (Leybal design failures, entry 44): unmet, open in signoff/pending |
| C6 | documents disagree with the netlists | minor | each figure given once: ipd 1.0 mA, R_G 74 ohm, bias_ota's ports, the choke's 13 mV, the 26.9 mA nominal of wake_final and wake_post, the cell's 3.36 mA and 168 mV in the architecture | reading of README, architecture, cell files and wake_post | done |
| C7 | crossings not run by the project | major | `make crossings` (benches/review.toml, outside CI) runs each block's shortest bench at the four crossings | recorded run, table in the datasheet, section 10 | run on the repaired circuit with the extracted array, testmode at all four: every row met but nodeset (cold start failed at all four), and loop_pm at the ss crossing, met after the fix of Leybal design failures, entry 49 (80.76 deg) |
| C8 | review runs R5 and R7 open | minor | `make testmode-margins` (R5 margins and the settle after each cell enable), `make loop-drive` (R7) | recorded runs, in the datasheet, section 10 | run on the repaired circuit with the extracted array: least healthy margin 27.5 mV, doubled-R_E cell at least 22.4 mV under the low edge (5 samples at tt); settle after an enable at most 0.20 us against 1.2 us; phase margin moved by under 0.05 degree with the 6 dBm base current |
| C9 | loop bench's phase-margin arithmetic untested | minor | the arithmetic in meas.loop, with short tests (known two-pole loops, positive feedback, a missing crossing, garbled records) | tests/test_loop.py; the planted OTA fault | built; the fault is still caught |
| C10 | the main row never asks the slow corner for P1dB at 85 C | major | project row p1db_temps: P1dB at least 6 dBm at both temperature ends of every corner | p1db_temps | built |
