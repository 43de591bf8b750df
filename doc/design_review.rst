=========================================
Leybal design review: the project's table
=========================================

For each finding of "Leybal design review of the architecture" (R1 to R11), each case of the
second review of the plan (cases 1 and 2), of the review of the first cut (C1 to C10) and of the
review of the drawn array and the repaired circuit (D1 to D13) and of the review of the sign-off's
repair (E1 to E5), the bench, test or recorded run that shows it, and its status now. The run that made each figure is named in "Leybal 2.45 GHz power-amplifier driver,
datasheet", section 5, a ``signoff run signoff/leybal.toml`` on the extracted array unless said
otherwise. The review runs named below are in that datasheet's section 10.

1. First review (R1 to R11)
---------------------------

Each finding of the first review is given below with what shows it and its status.

.. list-table::
   :header-rows: 1

   * - id
     - finding, in short
     - shown by
     - status
   * - R1
     - collector headroom at slow, 85 C, 1.14 V
     - rf_6dbm and rf_p1db at slow_cold with the locked rows' temperatures (compression_6dbm runs slow_cold at -20 and 85 C); coil block: L with 0.1 ohm/nH series and a parallel R_p for Q 10
     - built; compression_6dbm met after the fix of Leybal design failures, entry 26. Headroom terms measured at slow_cold, 85 C: choke R_dc 0.5 ohm, 12 mV at 23 mA; R_S bypass 8.6 mV at 27 mA (test block's hand run at ss, 85 C); R_E about 47 ohm hot and slow (rsil wcs x 1.14, +3100 ppm/K), 0.14 V at 2.9 mA; the collector's lowest point 0.55 V at 6.4 dBm out, so 0.6 V of downward swing on the rail (hand run of the rf_6dbm deck with its nodes saved, before the fix)
   * - R2
     - no DC block at rfout
     - testmode with rfout loaded by 50 ohm (healthy_word); wake prints rfout_dc_ua
     - built: C_OUT is a series cap_cmim; rfout DC current about 1e-9 uA at every corner the wake bench ran
   * - R3
     - pre-driver had no bias input
     - ipd port; wake prints ipd_ma at every corner; rf_sp gain at slow_cold, 85 C
     - built; the pre-driver's first mirror spread 2.9 to 7.8 mA (Leybal design failures, entry 10), now a 1:8 copy fed 1.0 mA (8.1 to 8.4 mA over the corners, design review D12), see entry 26
   * - R4
     - cell currents not measurable after extraction
     - benches read each half's npn13G2 currents (@q...[ic], [ib]), which keep their names in an extracted array (the ports g0..g7 of the first drawing are gone with the drawn ground); the current arithmetic is tested in tests/test_cells.py and tests/test_rf.py
     - built: every bench reads each cell's two devices on the extracted array (layout/name_devices.py names them)
   * - R5
     - mismatch budget
     - mismatch row, 30 fixed-seed samples; Nx 8 cells; replica of four Nx 1 units
     - built; ``make testmode-margins`` over 20 mismatch samples at tt and 10 each at slow_cold and fast_hot, healthy and both defects on the same draws, comparators included (design review D10, the datasheet, section 6.5): no healthy part failed and no faulty part passed; least doubled-R_E margin 8.44 mV at slow_cold
   * - R6
     - 13 pF MIM can't be drawn
     - C_E as two 6.5 pF cap_cmim (4330 um2 each, under 5625 um2); rf_sp gain
     - built and drawn: zero DRC errors in signoff/pa_array.toml
   * - R7
     - bias OTA output starved
     - bias_ota's output stage sources 300 uA; loop_pm and wake at both temperature ends
     - built; ``make loop-drive`` and the settle after each cell enable repeated on the repaired circuit with the extracted array (the datasheet, section 10): phase margin moved by under 0.05 degree; settle at most 0.25 us over the 40 mismatch samples of design review D10
   * - R8
     - IO rail first winds up the loop
     - wake runs (a) vddio first then a fast vcc step and (b) en before vddio; project row wake_peak (peak over final at most 1.5)
     - built: enable is en AND vcc-good, vb held low and the Miller node clamped until then, vb clamp from about 1.1 V (design review D12); wake_peak met (at most 1.04 in the CI run that the datasheet's section 5 names; the ratio is taken over the main run's settled current, Leybal design failures, entry 29); the slow wake in order b and the unheld bases are repaired (review of the first cut, C1 and C2)
   * - R9
     - comparators sampled asynchronously
     - comparators latched on strobe with hysteresis; two samples must agree; project row edge_repeat (tests/cases/testmode_edge.toml: a cell at the low window edge, the word twice, no unknown bit)
     - built
   * - R10
     - hot-cell budget used the wrong dVbe/dT
     - hotcell prints vbe_shift_mv_per_k beside ic_dev_pct
     - built: about -0.6 to -0.7 mV/K at the hot cell's current
   * - R11
     - efficiency stretch out of class-A reach
     - rf_p1db prints eff_pct at every corner
     - built: rf_p1db prints eff_pct at every corner; at P1dB (8.0 to 9.3 dBm, higher than the plan's 6.7) the array's average current rises, and the row printed met (21.67 to 22.11 %) in the run that the datasheet's section 5 names; at slow_cold, 85 C it was 17.67 %, under 18 %, on the first drawing (ci7; design review D11), and 18.18 % on the redrawn array (ci9)

2. Second review of the plan (cases by reading, nothing simulated by the reviewer)
----------------------------------------------------------------------------------

The two cases of the second review are given below in the same form.

.. list-table::
   :header-rows: 1

   * - case
     - finding, in short
     - shown by
     - status
   * - 1
     - nothing defined the cell enables outside test mode: a sequencer resetting en to 0 would leave the array dead in mission
     - test_block connects every bk to vb while tm = 0, whatever en0..en7 say; seq also holds en = 8'hFF in reset, idle and after done; project row mission_after_test: the testmode bench, with the sequencer co-simulated, prints the least cell current after reset and after done (at least 2.4 mA)
     - fixed, and kept as a row
   * - 2
     - the wake row passes a bias that never starts, or settles at the wrong current
     - wake starts from discharged supplies, then raises en; project row wake_final: the array current after wake-up within 20 % of 25.6 mA, at every corner and both temperature ends
     - fixed, and kept as a row

3. Review of the first cut (C1 to C10)
--------------------------------------

The review of the landed first cut, held by simulation of its netlists, found the cases below. The
table gives each case's severity, its fix, the row or recorded run that shows it, and its status.
Rows named here are the project's own rows in signoff/leybal.toml unless they are locked rows.
Figures are from the runs that the datasheet's section 5 names unless a run is named here.

.. list-table::
   :header-rows: 1

   * - case
     - finding, in short
     - severity
     - fix
     - row or run
     - status
   * - C1
     - the reference can hold a low-current state
     - blocks the specification
     - the CTAT current in its own branch that copies the PTAT core, which alone has only the zero and the working state; no .nodeset in cells/
     - wake_order_settle and wake_order_final (en high before vddio, and en tied high through the ramps, both temperature ends); the same two over 10 fixed-seed mismatch samples at slow_cold
     - built and met; the first core failed the same run (order b, slow_cold, 10 seeds: 3.8 to 13.5 mA at the end against 21.1 to 26.4 mA; Leybal design failures, entry 31)
   * - C2
     - cell bases float while the IO rail is down
     - major
     - each bk held low in the test block by an lv NMOS whose gate follows vcc, released by vddio
     - bias_off (array current while the bias is meant to be off, four supply orders, both temperature ends, at most 1 % of mission)
     - built and met
   * - C3
     - bias current moves 10.6 % under mismatch
     - major
     - OTA pair and mirror 40u/4u in weak inversion, the core's NMOS pair 40u/4u, QA four devices against 32
     - bias_mismatch (sigma over mean of ic_mean_ma, 30 samples at tt, at most 4 %); rf_p1db on the lowest-current sample
     - built and met; the lowest sample of the bias repair's run (3.234 mA a cell, sample 11) gave P1dB 8.435 dBm against 8.679 dBm nominal (schematic, tt; deck that signoff wrote, seed 11, run by hand)
   * - C4
     - locked mismatch row unmet
     - blocks the specification
     - each cell as two npn13G2 Nx 4 under its one R_E (three attempts recorded in Leybal design failures, entry 36)
     - mismatch (locked, 30 samples)
     - met on the extracted array
   * - C5
     - the nodeset row's cold start is not cold
     - major
     - the cold deck has no nodeset: every node and supply from zero, supplies ramped by a DC sweep in 1 % steps
     - nodeset (locked)
     - built and met: the cold ramp raises vcc, dvdd and the logic inputs first and the IO rail last (design review D7); the row left signoff/pending
   * - C6
     - documents disagree with the netlists
     - minor
     - each figure given once: ipd 1.0 mA, R_G 74 ohm, bias_ota's ports, the choke's 13 mV, the 26.9 mA nominal of wake_final and wake_post, the cell's 3.36 mA and 168 mV in the architecture
     - reading of README, architecture, cell files and wake_post
     - done
   * - C7
     - crossings not run by the project
     - major
     - ``make crossings`` (benches/review.toml, outside CI) runs each block's shortest bench at the four crossings
     - recorded run, table in the datasheet, section 10
     - run on the repaired circuit with the extracted array, testmode at all four: every row met but nodeset, and loop_pm at the ss crossing, met after the fix of Leybal design failures, entry 49 (80.76 deg); nodeset met at all four after the fix of design review D7 (the datasheet, section 10)
   * - C8
     - review runs R5 and R7 open
     - minor
     - ``make testmode-margins`` (R5 margins and the settle after each cell enable), ``make loop-drive`` (R7)
     - recorded runs, in the datasheet, section 10
     - run on the repaired circuit with the extracted array: settle after an enable at most 0.25 us against 1.2 us (40 samples at three corners); phase margin moved by under 0.05 degree with the 6 dBm base current; the margins, first over 5 samples at tt, now over 40 samples at three corners (design review D10)
   * - C9
     - loop bench's phase-margin arithmetic untested
     - minor
     - the arithmetic in meas.loop, with short tests (known two-pole loops, positive feedback, a missing crossing, garbled records)
     - tests/test_loop.py; the planted OTA fault
     - built; the fault is still caught
   * - C10
     - the main row never asks the slow corner for P1dB at 85 C
     - major
     - project row p1db_temps: P1dB at least 6 dBm at both temperature ends of every corner
     - p1db_temps
     - built

4. Review of the drawn array and the repaired circuit (D1 to D13)
-----------------------------------------------------------------

The review of the circuit with the drawn array found the cases below, given in the same form.
D1 to D5 concern the drawing of the output array, which was redrawn for them. Figures are from the
runs named in each line; "the sign-off run" is the one that the datasheet's section 5 names.

.. list-table::
   :header-rows: 1

   * - case
     - finding, in short
     - severity
     - fix
     - row or run
     - status
   * - D1
     - wire and via resistance of the drawn array costs about 4.7 dB of gain, hidden by the capacitance-only extraction
     - blocks the specification
     - via arrays as wide as the plates on C_E, C_F and the R_E ends, the C_E tap at the strap's centre, gk on thick metal; a table of every path's series resistance from the drawn via counts
     - the path table in the datasheet's layout section; a recorded run with signoff's rc extraction of the redrawn array
     - done: the path table of the datasheet's section 8, generated from the drawn via counts and widths (`make paths`, in CI): each half's C_E branch 0.666 ohm, emitter DC path 0.964 ohm, RF feed 1.753 ohm, against 1, 1 and 2 ohm; the ground plane shared to the gnd port adds 0.601 ohm for the farthest half, with every half's current counted. signoff's rc extraction of the redrawn array as ci11 signed it off, before its TopMetal2 was respaced to 5 um (a copy of signoff/pa_array.toml with parasitics = "rc"): rf_sp gain 22.476 dB at tt, 27 C and 19.602 dB at slow_cold, 85 C, 0.177 and 0.136 dB under the capacitance-only figures of ci9, and P1dB 7.174 dBm at slow_cold, 85 C, 0.052 dB under; its network read by tools/rc_network.py (the datasheet, section 8)
   * - D2
     - metal and vias over the kit's current limits
     - major
     - wider straps, at least 9 vias at each R_E end, collector risers the bar's full width
     - the same table, every wire and via against the kit's DC limits
     - done: every wire and via within the kit's DC limits at a half's 2.0 mA (the largest average under drive, fast_hot, 85 C), R_E widened to 2.2 um for it (0.93 mA/um in its contacts; Leybal design failures, entry 77); at the RF peak the R_E contacts and R_G's Metal1 link are over the DC figures, which the kit gives for average current only
   * - D3
     - the live HBTs have no contacted substrate tie
     - major
     - every HBT's ring contacted and strapped to a grounded ring around the array
     - LVS with the ring on gnd; the drawing
     - done: each live npn13G2's tie ring has 18 contacts on each side, strapped in Metal1 to its row's substrate rail, which joins the grounded ring of Metal1 and ptap1 around the array and the ground plane; LVS matches with every ring on gnd (100 devices and 11 ports)
   * - D4
     - the emitter return is not drawn
     - major
     - a ground bus on thick metal joining every C_E bottom plate and R_E end to one gnd port
     - LVS; the path table
     - done: every C_E bottom plate reaches a TopMetal1 ground rail through 308 TopVia1 along its width and the TopMetal2 ground plane through 96 TopVia2; every R_E ground end goes up to the plane by its own stack; the plane and the two ground verticals join at one gnd port; LVS, and the path table's ground-bus row
   * - D5
     - the array is not common-centroid, and a cell's two devices share one emitter node (one device 10 K hotter takes 23 % more than its partner)
     - major
     - each device with its own R_E and C_E, the halves of every cell mirrored about the array's centre
     - mismatch and hot_cell on the redrawn array; a recorded run with one device 10 K hotter; half-cell defects in test mode, listed
     - done: each cell two halves with their own R_E, C_E, R_B and RF feed, the halves at points mirrored through the array's centre, dummies at both ends of both rows, col and drv fed from the centre, the feedback halves in the rows. hot_cell 3.98 to 6.25 % and mismatch 0.821 to 2.67 % (30 samples, tt) in the sign-off run; one device of cell 3 10 K hotter (`make hotcell-half`, tt, 85 C) took 1.796 mA against its partner's 1.718 mA, 4.49 % apart (23 % before); one half's R_E shorted gives the word 251 (caught) and one half's R_E doubled 255 (missed, its cell 7.9 mV inside the window; `make testmode-halves`, tt, 27 C), listed in the datasheet and signoff/pending
   * - D6
     - the pre-driver's R_PD is drawn at a length the kit cannot make, which hides an instability at fast_hot, -20 C
     - major
     - rppd w=5.4u l=0.5u (37.0 ohm)
     - project row mu_temps (rf_sp.mu_min at least 1 at -20 and 85 C at every corner, on the runs of the gain row); tools/kit_sizes.py in the tests, every rsil, rppd, rhigh and cap_cmim of cells/ against its PCell's limits
     - done: R_PD is rppd w=5.4u l=0.5u; mu_min 1.048 to 1.072 over both temperature ends of every corner in the run that the datasheet's section 5 names (1.066 at fast_hot, -20 C); the size check found no other resistor under its PCell's least size, and C_OUT over the cap_cmim PCell's 8 pF (8.005 pF at 73 um, now 72.9 um and 7.98 pF; Leybal design failures, entry 66)
   * - D7
     - the cold start's DC ramp folds at the enable latch
     - blocks the specification
     - vcc, dvdd and the logic inputs ramped over the first half of the sweep and the IO rail over the second, in 0.25 % steps (Leybal design failures, entry 50)
     - nodeset row at the three corners; ``make crossings`` at the four crossings
     - met: nodeset 1.3e-4, 3.3e-5 and 2.2e-5 % at tt, slow_cold and fast_hot in ci7 (3.7e-5, 2.3e-5 and 2.4e-5 % in ci9, on the redrawn array), and 1.4e-5 to 1.6e-4 % at the four crossings (the datasheet, section 10); the row left signoff/pending
   * - D8
     - operating points reached only by ngspice's transient fallback
     - major
     - the fallback taken away in both configurations, so that a missed operating point fails its run; rails on sources scaled by one ramp source, so that source stepping raises them in the latch's order; the loop's start point keeps the reference, latch and OTA (entry 51)
     - no fallback can occur in a CI run; every condition of CI converged by Newton, gmin or source stepping
     - done for CI: no fallback can occur, and every condition of the CI run converged by Newton, gmin or source stepping (ci7 and ci9, SIGNOFF PASS); outside CI the mismatch bench's operating point still fails at fast_hot, sample 2 (Leybal design failures, entry 65), where the mismatch rows do not run
   * - D9
     - CI took 234 CPU-minutes, about two hours on 2 cores
     - major
     - p1db_temps split by corner; rf_p1db in two passes (21-period plateaus, then a settled pair 0.4 dB either side of P1dB) and rf_6dbm's pair placed by an AC analysis, both with a settling check; the production test's clock digital and its step 20 ns; reltol 1e-3 in the RF transients; wake's mismatch samples run its two late-supply runs alone; the sequencer bench's model in 5 ns steps (Leybal design failures, entries 53 to 64 and 67)
     - CI at most 120 CPU-minutes, no single simulation over 6 minutes, recorded in the README
     - met: a fresh clone with an empty HOME ran ``.ci/run`` green on two cores in 96.5 CPU-minutes and 50 min 16 s (ci7, recorded in the README); the longest simulation took 2.9 minutes (rf_6dbm at tt, 85 C, 1.26 V); on the redrawn array ci9 ran in 89.2 CPU-minutes and 46 min 32 s, its longest simulation 4.0 minutes (rf_p1db at slow_cold, 85 C); every row, condition, corner, sample and fault kept
   * - D10
     - the production test's margins under mismatch rest on five samples, and the comparators' offset was never simulated
     - major
     - none needed in the circuit: the run found no healthy part failed and no faulty part passed, so the window copy QW stays one unit; the run itself as the review asked, with the comparators' trip points found on the same draws
     - ``make testmode-margins``: 20 samples at tt and 10 each at slow_cold and fast_hot, healthy, every R_E shorted and every R_E doubled on the same draws, comparators included
     - run again on the redrawn array (the datasheet, section 6.5): least healthy margin 18.72, 22.40 and 30.10 mV, least doubled-R_E margin 14.95, 12.16 and 18.22 mV, least shorted-R_E margin 449.0, 342.9 and 631.0 mV at tt, slow_cold and fast_hot; no fail or escape in 40 samples; one defective cell against all eight agree within 0.05 uV (signoff leaves that check unmeasured as its two samples print the same; signoff/pending, review_r5_check)
   * - D11
     - the efficiency stretch figure was quoted at the corners' own temperatures only
     - minor
     - efficiency at both temperature ends of every corner, from the rf_p1db runs of the main and p1db_temps rows
     - the datasheet, section 5.4 (generated table)
     - done: efficiency at P1dB at both temperature ends of every corner (ci7), 17.67 % at slow_cold, 85 C, under the 18 % stretch figure, and 19.69 to 25.45 % elsewhere; on the redrawn array (ci9) 18.18 % there and 20.42 to 26.62 % elsewhere
   * - D12
     - comments that the circuit does not bear out
     - minor
     - corrected: the vb clamp starts at about 1.1 V, C_IN is 17.3 ohm, the pre-driver's mirror gives 8.1 to 8.4 times ipd, the cells are translated copies
     - reading of the cell files, layout script, architecture and datasheet
     - done
   * - D13
     - project files named issues and sessions, and the review table was not where the specification names it
     - minor
     - plain section titles in signoff/leybal.toml and the design failures; the documents under doc/, this table in doc/design_review.rst
     - reading
     - done

5. Review of the sign-off's repair (E1 to E5)
--------------------------------------------

The review of the repaired sign-off found the cases below. Each stays in signoff/pending until it
is built, and E4's bond wire stays there as unmet.

.. list-table::
   :header-rows: 1

   * - case
     - finding, in short
     - severity
     - fix
     - row or run
     - status
   * - E1
     - model_p1db compares the transistors' P1dB with a curve fitted to the same sweep, so it cannot fail
     - blocks the specification
     - the model's parameters from block runs of the pre-driver and of the array at each corner, cascaded; a block change (every R_E 30 % longer) that the model follows
     - model_p1db against the whole driver's rf_p1db; a recorded block-change run
     - open: not built yet
   * - E2
     - the datasheet's summary quotes efficiency as met at every corner, where section 5.4 has 17.67 % at slow_cold, 85 C
     - major
     - the summary row takes every run that printed the figure; tools/sim_table.py lists a row only where it runs
     - the datasheet from the CI run
     - open: not built yet
   * - E3
     - the README no longer opens as the IP's front page
     - minor
     - a paragraph on the IP, its block diagram and a generated table of the main results, then `make sim` and `make test`
     - the README from the CI run
     - open: not built yet
   * - E4
     - stability rests on the benches' supply resistance: with stiff rails mu is 0.977 at 0.74 GHz at fast_hot, -20 C
     - major
     - damping in the circuit of what resonates near 0.7 GHz; rf_sp with stiff rails and a project row at both temperature ends of every corner; a supply sweep
     - the stiff-rail row; a recorded supply sweep
     - stiff rails done, bond wire unmet: R_PF (1 ohm) in L_PD's feed; rf_sp holds the rails stiff, and mu_temps and rf_stability held 1.048 or more at both temperature ends of every corner in ci12; ``make supply-sweep`` gave 1.048 or more stiff and through 0.1 ohm, and -0.233 at 1.47 GHz with a 1 nH bond wire and 0.2 ohm, in signoff/pending (review_e4_bond_wire) with three attempts (Leybal design failures, entries 78 and 79); the datasheet, section 3.1, states that vcc must be stiff at the pin
   * - E5
     - the operating point is found only with the benches' start points and ramp order; mismatch runs at tt alone
     - major
     - an operating point that a plain deck reaches by DC means, by the circuit or by an integration view; plain_op at both temperature ends of every corner; the mismatch rows at slow_cold and fast_hot
     - plain_op and the mismatch rows at every corner
     - done: the enable latch of replica_bias became a ratioed shift with no fold, and R_IN (1.5 kohm rppd) bounds the feed into the pre-driver's mirror (Leybal design failures, entries 80 to 82); the plain_op bench (an integrator's plain deck, no start point, no transient fallback) and the rows plain_op, mismatch_corners and bias_mismatch_corners were met at every corner in ci12; no integration view is needed
