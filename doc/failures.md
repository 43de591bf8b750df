# Leybal design failures

Each entry is a design that did not work when simulated, with its cause and its fix. Figures name the
run that made them, and are from the schematic unless the entry names the extracted array. "Hand run of the RF
chain" means a scratch deck, not kept, holding predriver, pa_array, the coils and the match, with
the bias given by ideal sources (vb 0.955 V, ipd 100 uA) in place of replica_bias; it was used only
to choose sizes, and every figure in the datasheet comes from the project's benches instead.

## 1. RF path

1. **Bare array: negative input resistance, mu below 1.** Hand run of the array alone (50 ohm at
   drv, choke 6 nH, high-pass match), ngspice .sp at tt: input impedance -4 - j46 ohm at 2.45 GHz,
   gain 25.7 dB. Cause: with C_E shorting R_E at RF, the cells' C_bc and the inductive collector
   load give the array a negative input conductance. Fix: R_G, about 69 ohm of rppd in each cell's
   RF feed after C_F, and shunt feedback R_FB (500 ohm with 4.3 pF) from col to drv.
2. **High-pass output match: a resonance at 0.8 GHz.** Same hand run: |S21| = 20 and mu = -0.84
   at 0.79 GHz. Cause: the choke (6 nH) with the series C_OUT and shunt coil of the high-pass match
   leaves col at a high impedance below the band. Fix: a low-pass match (series coil L_S, shunt C_SH)
   with C_OUT as a DC block, and a smaller choke.
3. **Far too much gain, unstable whole chain.** Hand run of the RF chain, tt: 30 to 40 dB, |S22|
   above 1 (+7.9 dB) near 2.5 GHz. Cause: a pre-driver with a bypassed emitter and a 600 ohm R_F,
   into an undamped interstage coil. Fix: the pre-driver's emitter resistor left unbypassed, R_F 95
   ohm, R_PD across the interstage coil; gain 21.6 dB with mu above 1 from 10 MHz to 20 GHz.
4. **P1dB 5.5 dBm, short of 6 dBm.** Hand run of the RF chain, stepped-drive transient at tt: gain
   fell 1 dB at about 5.5 dBm while the collector swing was only 0.44 V. Cause: the collectors saw
   20 + j7 ohm (choke 3 nH, L_S 1.6 nH, C_SH 1.2 pF), so the cells' current clipped first (class A
   limit). Fix: choke 5 nH, L_S 1.2 nH, C_SH 0.6 pF: 32 ohm at col; P1dB 7.5 dBm in the rf_p1db
   bench at tt (schematic).
5. **A larger choke made the chain unstable near 1 GHz.** Hand run, .sp at tt: choke 7 nH gave mu
   0.91 at 0.94 GHz. Cause: the choke's impedance below the band with the array's negative output
   conductance there. Fix: choke 5 nH and R_PD lowered from 51 to 35 ohm (mu 1.05).

## 2. Benches and tools

6. **Operating point failed at -20 C with the hot cell.** hotcell bench, tt at -20 C (`signoff sim
   signoff/leybal.toml hotcell --corner tt`): after the +10 K offset on cell 3, ngspice's Newton
   iterations, gmin and source stepping all failed. Cause: the default limit of 100 iterations for
   the operating point of the whole driver with its self-heating HBTs. Fix: itl1 = 500 in the
   configuration's ngspice options; it converged with 300.
7. **nodeset bench could not load the circuit.** The command bench's decks held only the leaf cells
   that signoff writes; the bias block's kit NAND gate was missing. Fix: the bench includes the kit's
   standard-cell SPICE after the leaf cells.
8. **ngspice crashed in a scratch S-parameter run** (segmentation fault) when one control block ran
   .sp, then computed mu with let and meas on the complex vectors. Not a design failure: the project
   computes mu in its own measurement (meas.rf) from the S-parameters that ngspice writes.
9. **No operating point at slow_cold, -20 C.** rf_sp, rf_6dbm, rf_p1db, hotcell and nodeset at
   slow_cold and -20 C (`signoff sim signoff/leybal.toml rf_sp ...`): "the temperature limiting
   function received NaN", then gmin and source stepping and the transient fallback failed, with
   every node at NaN. Cause: the self-heating npn13G2 models' first Newton steps from an all-zero
   start at the cold, slow corner. Fix: ngspice's rshunt = 1e12 (1 Tohm from every node to
   ground, far below any leakage in the circuit) in the configuration's options; the operating
   point then converged (array cell 2.67 mA, vb 0.971 V at that corner).
10. **Pre-driver current from 2.9 to 7.8 mA over the corners.** rf_6dbm at slow_cold, 85 C, 1.26 V:
    gain 3.0 dB down at 6 dBm, the pre-driver compressing first at 2.9 mA (a hand run of that
    deck with the stage's nodes saved); the bias block's report gave 2.85 to 7.8 mA over its
    corner runs. Cause: a 60:1 mirror at unequal current density (Nx 1 at 0.1 mA against Nx 8 at
    6 mA), whose ratio rests on a Vbe difference that moves with temperature and process, and Q1's
    base current dropping 20 to 40 mV in its 2.2 kohm feed. Fix: the mirror diode is an exact 1:8
    copy of Q1 (emitter and base resistors eight of Q1's units in series), fed with 0.7 mA.
11. **Operating points still failed at some corner and temperature pairs** after entry 9: with
    rshunt, tt at 85 C failed; without it, slow_cold at -20 C; option sets (gmin, KLU, pivoting,
    rshunt values, nodesets on the thermal nodes or on the bias nodes) each failed somewhere (nine
    op-only runs of the rf_sp deck for each set, all corner and temperature pairs). Cause: the
    first Newton steps from a far start put the poly resistors beyond their model's voltage range
    and the self-heating HBTs at NaN. Fix: every bench that includes mission.inc starts from the
    typical mission solution (benches/start.inc, generated by benches/make_start.py); all nine
    converged, to the same currents as the runs that had converged before. The nodeset bench keeps
    its own cold and hot starts for the output cells.

## 3. Bias loop (hand runs and `signoff sim` of the loop and wake benches)

12. **Array current 21.3 to 30.6 mA over the corners** with a plain PTAT reference over rsil
    (rsil's corners are +-14 %), too near the 20 % bound of the wake_final row. Fix: the reference
    sums a PTAT and a CTAT current over rppd; 22.9 to 28.4 mA over the corners and both ends.
13. **Wake-up overshoot 1.62x (run a) and 1.22x (main run)**: the Miller node clamped to gnd left
    the output NMOS off at enable, so vb slewed past its final value. Fix: the Miller node clamped
    to dvdd while off; peak now at most 1.05x.
14. **8 uA drawn at en = 0** by that clamp, through the unbiased input pair running backwards.
    Fix: a switch in the mirror's common source; about 2 nA now.
15. **vb clamp drew 12 to 27 uA at the working vb** when set at 1.17 V (hv PMOS subthreshold
    slope). Fix: clamp raised, to start at about 1.1 V (1.09 to 1.12 V in the operating points
    of the review of the drawn array, D12); 0.5 to 3 uA.
16. **Settling 1.09 us at tt with a 2 pF Miller capacitor.** Fix: 1 pF; 0.56 us, phase margin 72
    to 78 degrees.

## 4. Production test (`signoff sim` and hand runs of the testmode bench)

17. **d_cosim found no sequencer**: ngspice lower-cases d_cosim's sim_args, so a path with capitals
    was not found, and ngspice only warned and ran with the outputs stuck at 0. Fix: the bench
    copies the compiled sequencer into its run folder, names it by a plain file name, and fails
    on the log's "Unable to open" or "mismatched" lines.
18. **The sequence ran at double speed**: an adc_bridge with a band on the clock made 0 -> X -> 1,
    which Icarus counts as two rising edges. Fix: one threshold for clk, rst_n and start; the band
    is kept only on win_hi and win_lo, so a mid-rail level arrives as unknown.
19. **Comparator hysteresis +-11.7 mV** with a cross-coupled to diode-load ratio of 1.1. Fix: ratio
    1.03, +-2.4 mV.
20. **Operating point failed in the testmode decks** (slow_cold; fast_hot with cell 5 doubled).
    Fix: the rails ramp from 0 V and en rises at 0.8 us, so the decks need no operating point
    with the bias on.
21. **Timestep too small** mid-sequence at fast_hot with a 5 ns step. Fix: 2 ns.
22. **Repeated time points in wrdata output** broke the word decoder's check. Fix: it accepts
    non-decreasing time and rejects only time going backwards.
23. **The netlist edit for a defective cell carried an end-of-line comment** into the copied
    device, so a series copy's l= fell inside the comment (found by its test). Fix: end-of-line
    comments are dropped before the edit.

## 5. Measurements

24. **A two-tone test input gave no IM3 products** (-122 dBm): ngspice's B source computed (x)^3
    on |x| for a negative base. Fix: v(x)*v(x)*v(x) in the test deck.
25. **A last plateau 0.03 % off**: linearize with a stop time that is not a whole number of steps
    added a final point. Fix: stop times are whole multiples of the step, and the drive
    measurement skips each plateau's last sample.

## 6. Compression at slow_cold, 85 C

26. **Gain 1.18 dB down at 6 dBm at slow_cold, 85 C** (`signoff run signoff/leybal.toml`,
    compression_6dbm; 1.12 dB on the 1.26 V rail). A hand run of that deck with the stages' nodes
    saved: the pre-driver lost 0.3 dB (5 mA into R_PD and the array's input) and the array 0.8 dB,
    its cells at 2.9 mA (the reference runs 10 % low at that corner) swinging 2.2 mA of
    fundamental each. Fix: the pre-driver at 8 mA (ipd 1.0 mA) and the array at 3.36 mA a cell
    (R_REF 5 % longer); the row then read 0.77 dB worst (`signoff sim signoff/leybal.toml rf_6dbm
    --corner slow_cold,tt`). Quiescent power at tt rises by about 5 mW.

## 7. Benches, further

27. **The nodeset bench's cold start failed at fast_hot, 85 C**, after the bias changes of entry 26
    (`signoff run` in a clean clone): with the output cells' bases set far down (0.3 to 0.6 V),
    Newton went to NaN at once, while the same start had converged before those changes. Fix: the
    cold start moves the cells' thermal state alone (junctions at ambient) from the typical
    solution; the hot start still sets the bases high, the emitters up and the junctions 60 K
    over ambient. Both converge to currents within 2e-4 % at the three corners.
28. **The planted fault (OTA inputs swapped) was not caught** (`signoff run`, faults check): the
    loop bench printed a phase margin of 253 degrees for a loop whose feedback had turned
    positive, since it took 180 + the phase at unity gain whatever the phase at low frequency.
    Fix: a loop whose gain starts near +-180 degrees at 1 kHz gets the phase at unity gain less
    that start as its margin (about -105 degrees with the fault; 73.5 degrees without it at tt).
29. **The wake-up peak ratio was measured against a record still moving** (`signoff run`, wake at
    tt, -20 C: peak_b 1.47). Run b (en high before the IO rail rises) ended at 7 us with the array
    at 14 mA, still rising to its 26.6 mA; its "final" value was the last 2 % of that record. Cause:
    the measurement took any record's end as settled, and in that order the bias wakes slowly: it
    starts about 1.5 to 2.5 us after the IO rail is up and then crawls (at slow_cold, -20 C, from
    6 us to about 12 us) before it settles. Fix: the peak ratio divides by the main run's settled
    current and refuses a record that has not reached it by its end; run b now lasts 16 us
    (peak_b 1.00 at every corner). The slow wake-up in that order is itself open (signoff/pending).
30. **During the collector rail's ramp with the IO rail still at 0 V** (run b), the array drew
    6 mA (slow_cold, -20 C) to 20 mA (tt, -20 C) for about half a microsecond before en: the cell
    bases are not held while the bias block has no supply. Under the final current, so the R8 row
    holds, but it is open (signoff/pending).

## 8. Bias block (review of the first cut C1 to C3, schematic)

31. **The reference held a low-current state** (design review C1). Wake run b (en high before the IO
    rail rises) alone, first cut, slow_cold, seeds 1 to 10: 2 us after vddio was good the array
    carried about 0 mA in 7 of 10 samples, and at 9.9 us 5.3 to 25.1 mA with V_REF at 17.5 to
    104 mV. Cause: R2A and R2B across both diodes carried nearly all the current below 25 uA a
    branch, so the two branches matched and the core's loop gain was about 1 there; a 1 % mirror
    error held the low state. Fix: the CTAT current moved to its own branch that copies the PTAT
    core, which alone has only the zero state (left by the start-up) and the working point; the
    same samples then gave 23.7 to 25.1 mA.
32. **Cell bases floating while the IO rail is down** (C2). Wake run b, first cut: 12.5 mA (46 % of
    mission) at 1.2 us at slow_cold, 14.5 mA at tt. Cause: both base switches have their gates on
    vddio, so every bk floats while vddio is at 0 V and the collector rail's ramp pumps the bases
    through C_F. A pull-down on vb cannot reach the bases then. Fix: a hold on each bk in the test
    block, an lv NMOS whose gate follows vcc through 300 kohm, released by vddio; 0.019 % at most.
33. **Bias current spread 9 % under mismatch** (C3). Mismatch bench at tt, 30 samples: mean cell
    current 2.96 to 4.34 mA. Cause: the OTA mirror's gm was about three times that of its narrow
    input pair, which magnified its offset against the 0.12 V comparison; the core pair's offset
    fell on a 54 mV Delta-Vbe, and QA was one device. Fix: input pair and mirror both 40u/4u in
    weak inversion, NA and NB 40u/4u, QA four devices against 32; sigma over mean 2.2 %.
34. **`make start` failed without the cell's nodesets.** NaN in the HBTs' self-heating at the
    first Newton step from zero. Fix: the generator starts from the committed start point, with the
    new core's nodes set from a small table.
35. **A first OTA compensation of 8 pF** gave a loop unity-gain frequency of 0.64 to 1.1 MHz (loop
    bench, three corners). Fix: 4 pF; 1.25 to 2.16 MHz and 78.7 to 81.9 degrees.

## 9. Output array and its layout

36. **Mismatch with R_E at 46 ohm** (C4, attempt 2 of 3). Mismatch row at tt, 30 samples, on a
    copy with one Nx 8 device a cell and rsil l = 11.86 um: 4.64 % worst, against the 2.0 % a
    cell estimate, and 35 to 45 mV less headroom. Attempts 1 and 3, each cell as several npn13G2
    under one R_E: 2 x Nx 4 gave 2.86 % and 4 x Nx 2 gave 1.85 % (schematic). Fix: 2 x Nx 4, the
    same emitter area, density and headroom with half the devices of 4 x Nx 2; 2.58 % worst on
    the extracted array.
37. **Every PCell placed at the origin.** `signoff extract signoff/pa_array.toml` found 5 devices
    and col shorted to drv. Cause: a CellInstArray with a DTrans reads offsets in database units.
    Fix: DCellInstArray.
38. **Bench probes found no device on the extracted array.** Mismatch at tt, 30 of 30 runs: "no
    such device q.xdut.xarr.xq0a.qnpn13g2". Cause: the extraction numbers a cell's two parallel
    npn13G2, whose names cannot be told apart by connectivity. Giving each its own R_B and R_G,
    or Nx 3 with Nx 5, did not help (LVS merged the latter). Fix: layout/name_devices.py names
    each cell's two devices from their emitter net, and leybal signs off on that copy
    (`extracted`), which signoff still matches against the schematic.
39. **Operating point failed at 85 C on the extracted array** (rf_sp, rf_6dbm and hotcell at
    fast_hot and slow_cold, 85 C: "timestep too small"). Cause: the end columns' dummy npn13G2,
    every terminal on gnd, sit at zero current, where the kit's self-heating model stalls. Fix:
    the shorted dummies are left out of the simulated netlist, as LVS drops them.

## 10. Cold start and operating points

40. **The nodeset row's cold start from zero** (design review C5). Hand runs of the nodeset decks
    with no start: ngspice's own source stepping failed at all three corners (NaN in the HBTs'
    self-heating), and gmin stepping from zero failed at fast_hot, 85 C. Fix: the cold deck ramps
    the supplies from zero by a DC sweep in 1 % steps, each point from the last.
41. **The cold ramp stalled at the ff crossing** (85 C, 1.14 V), 70 % of the way up, at the
    pre-driver's mirror diode (`make crossings`). Cause: the default 50 DC iterations a point.
    Fix: itl2 = 500.
42. **Plateaus too short for the bias to settle** (`make p1db-settle`, first cut). 40-period
    plateaus read P1dB 0.21 dB high at fast_hot, 85 C (9.349 against 9.134 dBm with 800 periods)
    and 0.04 dB low at slow_cold, 85 C. Cause: the array current settles about 150 ns after a
    drive step, with a slower tail at the slow corner. Fix: the plateaus from 0.1 to 0.2 V of EMF
    hold 400 periods (within 0.02 dB of 800), and the measurement fails where P1dB falls outside
    them.
43. **Operating point of the RF benches at slow_cold, -20 C, 1.14 V** after the bias repair
    (`signoff sim signoff/leybal.toml rf_6dbm rf_p1db --corner slow_cold --at temp=-20`):
    "Transient op failed" with NaN in the self-heating, from the regenerated start point. Tried
    on op-only copies of the deck: gmin 1e-12, gear integration, a 20 us pseudo-transient with a
    10 us supply ramp, more gmin and source steps; every supply on one ramp source (which
    converged once in an op-only copy, then failed in the benches and broke the nodeset bench's
    cold ramp, so it was taken back). The cause was not found. Fix: 1 nS of rshunt in mission.inc
    (1 pS before); the operating point then converged by gmin stepping at slow_cold, -20 C, and
    rf_sp and hotcell converged at every corner and both temperature ends (`signoff sim
    signoff/leybal.toml rf_sp hotcell`).

## 11. Cold start and the production test at fast_hot

44. **The nodeset row's cold start at fast_hot and slow_cold**, three more attempts on hand copies
    of the CI run's cold decks (ngspice 45, one thread each). Finer ramp, 0.25 % steps: slow_cold
    converged with no fallback (401 points, 64 s); fast_hot stopped at 45.75 % of the ramp at the
    pre-driver's mirror diode QD ("temperature limiting function received NaN", then "timestep too
    small"), as with 1 % steps at 46 %; the same deck with itl2 2000 and gmin 1e-10, or with 10 nS
    of rshunt, stopped there too. Cold nodesets and a plain op (cells' bases, emitters and thermal
    nodes at 0, the reference at zero current: pb and pc at vddio, na, ea, eb, ec and vref at 0):
    slow_cold converged by gmin stepping (3.036 mA a cell); tt and fast_hot went on to the
    transient fallback, which failed at tt; without the reference's nodesets the same. The IO rail
    and dvdd ramped over the first half of the sweep and vcc over the second: the transient
    fallback at all three corners. Cause not found; the stop lies where the reference's start-up
    and the pre-driver's mirror turn on together. Not mended: the row stays open with its best
    figure, 1.06e-6 % at tt, the cold start's 1 % ramp.
45. **The production test at fast_hot ran past its time limit** (CI runs of 2026-12-23: the short
    deck past 33 and 40 minutes). A hand copy of that deck, stopped at each microsecond, went
    from 11 to 11.62 us in 20,000 steps: with cell 2's R_E shorted and the cell alone on, vcc_pa
    falls to 0.34 V, the cell saturates, and the collector node rings at about 0.5 GHz, decaying
    from 0.7 to 0.2 mV in 100 ns, which held the step near 12 ps under the corner's reltol of
    1e-4. Fix: the testmode decks set reltol 1e-3, the simulator's default, for their digital
    word: 69 s from 0 to 13.8 us on the same deck (a copy with trapezoidal integration and
    reltol 1e-4, run beside it, had not reached 13.8 us after two and a half minutes). The whole
    testmode bench at fast_hot then gave 255, 251 and 223 in 14 minutes on one core (`signoff
    sim`), and again in the fresh-clone CI run of 2026-12-23 named ci4 in the datasheet.
46. **The OTA fault was not counted as caught** (CI run of 2026-12-23): with the OTA's inputs
    swapped, the loop bench's operating point fails at five of six points, and a run with no
    value is no catch. The fault now names the wake_final row, which reads the array current
    100 % from 26.9 mA at tt on a patched copy (`signoff sim signoff/leybal.toml wake`).

## 12. Model

47. **The model's P1dB 0.27 dB under the transistors' at tt** (model bench, tt, on the extracted
    array's rf_p1db sweep). The pre-driver and the array were fitted as two Rapp stages, and the
    pre-driver's gain rises slightly before it compresses, which two limiters cannot follow. The
    drive's own self-heating, already inside the fitted curve, was also applied a second time
    through the cell currents (0.19 dB more). Fix: one Rapp limiter through the whole sweep, its
    gain scaled only by the wake-up and by the array's current at rest: 0.057 dB at tt
    (`signoff sim signoff/leybal.toml model --corner tt`).
48. **The model's wake-up started one delay early.** An always block on en's edge raced the model's
    time step at the same time. Fix: the step itself takes en's rise.

## 13. Review runs

49. **The loop bench's operating point failed at the ss crossing** (ss, -20 C, 1.26 V, IO rail
    3.63 V; `make crossings` on the repaired circuit with the extracted array): "temperature
    limiting function received NaN" in the first step, then every node at NaN, trouble at the
    replica's QA0, and the transient fallback failed. Cause: the loop bench's start point
    (benches/start_loop.inc) set the replica's own nodes to their typical values, which at this
    crossing put the replica's self-heating HBTs far from their solution. The mission benches,
    whose start point leaves the replica's transistors alone, converged there. Fix: the replica's
    nodes are left out of the loop bench's start point; a hand copy of the deck without them
    converged by gmin stepping (vb 0.990 V, array 24.6 mA). The loop bench at the three corners, both
    temperatures, then gave the phase margins of the datasheet's earlier run at tt and slow_cold,
    and at fast_hot 79.42 deg at -20 C and 79.21 deg at 85 C (`signoff sim signoff/leybal.toml
    loop`), where the start point with the replica's nodes gave 78.68 deg at -20 C. Hand copies of
    the fast_hot, -20 C deck with and without those nodes found the same vb (0.9648 V) and array
    current (29.07 mA); the nodes that moved carry no DC current (the idle comparators' internals,
    the start-up's off devices and floating nets of the extraction), so the figure moves by
    0.74 deg with where Newton leaves them.

## 14. Cold start and operating points by DC means

The runs below are on the extracted array, with ngspice's transient fallback taken away (the
configurations' init line `optran 1 1 1 0 1u 0`), so that an operating point that Newton, gmin
stepping and source stepping all miss fails its run.

50. **The cold start's ramp folded at the enable latch** (design review D7, nodeset bench). The
    enable latch in replica_bias is bistable while dvdd is low. With the IO rail rising beside
    dvdd, the latch held off until dvdd reached 0.57 to 0.81 V, and the reference, vb, the
    pre-driver's mirror and the cells then came on in one ramp step, which Newton could not take
    at fast_hot. The order that the review proposed, with the IO rail ramped after the others,
    still stopped at fast_hot with 1 % steps, 68 % up the ramp, where vb turned the cells on, and
    dynamic gmin, true gmin and source stepping all failed there. Fix: vcc, dvdd and the logic
    inputs rise over the first half of the sweep and the IO rail over the second, in 0.25 %
    steps. The row was then met at the three corners and the four crossings, 1.4e-5 to 1.3e-4 %
    (`signoff sim signoff/leybal.toml nodeset`, and `signoff sim benches/review.toml nodeset` at
    each crossing). Entries 40, 41 and 44 describe the earlier ramp.
51. **Operating points reached only by ngspice's transient fallback** (design review D8). The CI
    run named ci4 noted it for loop at tt and fast_hot, -20 C, and for rf_6dbm at slow_cold,
    -20 C, 1.26 V. Where Newton and gmin stepping missed, ngspice's source stepping raised every
    rail together and failed, and the transient fallback then found a point. Tried on op-only
    copies of the decks: 500 DC iterations a point (results changed from one condition to the
    next with no pattern); source stepping first (noopiter, gminsteps 0), which failed at 85 C at
    every corner; the loop's start point with all of replica_bias left out, which failed at
    fast_hot, 85 C. Fix: the fallback is taken away in both configurations; the mission and loop
    benches feed their rails from sources scaled by a ramp source held at 1 V, so that source
    stepping raises vcc, dvdd and the logic inputs first and the IO rail last; the loop's start
    point keeps the reference, the latch and the OTA (the replica units stay out, entry 49); the
    start points were regenerated. Every condition that CI runs then converged by Newton, gmin
    or source stepping (`signoff sim` of hotcell, loop, rf_sp and mismatch; op-only copies of
    the other decks and of both circuit faults). A mismatch run at fast_hot, sample 2, which CI
    does not run, still fails every method; a cold-ramp copy of that deck converges in 10 s.
52. **Start points solved on the schematic array.** benches/make_start.py solves the whole
    driver with the schematic of pa_array, while the benches simulate its extraction, so 50 of
    the mission benches' nodesets and 82 of the loop bench's name nodes that the extraction does
    not have, and ngspice ignores them with a warning. Not mended: the other nodesets place every
    bench's Newton start, and the operating points above converge with them.

## 15. The RF benches' cost and accuracy

The runs below are `signoff sim` of rf_p1db and rf_6dbm on the extracted array, one thread each,
with the older bench rerun beside the new one where a figure is compared.

53. **P1dB read 0.06 to 0.13 dB low by the 14-plateau bench.** The old bench's P1dB was 8.595,
    7.065, 9.836 and 9.205 dBm at tt 27 C, slow_cold 85 C, fast_hot -20 C and fast_hot 85 C,
    against 8.659, 7.143, 9.911 and 9.337 dBm from five settled levels 0.25 dB apart (`make
    p1db-settle`'s long copy). Cause: linear interpolation over 1.5 dB steps on a curving gain
    drop (0.04 to 0.10 dB), and linearize losing 0.2 to 0.5 % of the fundamental where time
    points fall off its grid (0.02 to 0.04 dB). Fix: a first pass that only places P1dB, then a
    settled pair 0.4 dB either side of it, and the output power scaled by the known EMF over the
    measured one. The new bench gives 8.647, 7.105, 9.895 and 9.329 dBm there, within 0.04 dB of
    the settled reference, and 0.051 and 0.059 dB above the old bench at tt 27 C and fast_hot,
    -20 C.
54. **First-pass plateaus of 20 periods were one sample short**, so the record showed three
    plateaus at fast_hot and slow_cold, 85 C. Fix: 21 periods.
55. **rf_6dbm's 20-period top plateau was cut short** at tt, -20 C. Fix: 22 periods.
56. **KLU with reltol 1e-3 failed rf_6dbm's operating point** at slow_cold, 85 C, 1.26 V, where
    op-only copies with either change alone converged. Fix: KLU kept (the same figures to four
    decimals in about a third less time), reltol left at 1e-4.
57. **rf_6dbm's upper level had not settled after 64 periods**: 0.0032 dB at fast_hot 85 C,
    0.0061 dB at slow_cold 85 C, and 0.108 % of a cell's base current at slow_cold -20 C, against
    the bench's settling limits. Fix: 100 periods, after which every one of its 12 conditions
    settled.
58. **The RF decks' operating point at -20 C missed with KLU.** A trial of CI on the merged
    benches (`.ci/run` in a fresh clone) lost rf_6dbm at tt, -20 C and at slow_cold, -20 C,
    1.26 V, and rf_p1db at tt, -20 C: from the 27 C start point, Newton and both gmin methods
    failed, and source stepping, which had found these points without KLU, failed in the
    transient's own operating point with KLU (hand copies of the three decks; a plain op with
    KLU still converged by source stepping). Fix: benches/start.inc holds the typical point at
    27, -20 and 85 C, and each mission bench picks the one nearest its own temperature before
    its first analysis. On hand copies of the three decks Newton then converged at once.

## 16. The production test's cost and the margins run

59. **The production test took 23 CPU-minutes** (testmode and testmode_edge at three corners,
    `signoff sim`). The analog clock's four breakpoints a period held the step near 0.1 ns after
    each, and the step was limited to 2 ns. Fix: the sequencer's clock is a digital source, with
    an analog copy kept only to decode the word; the step is limited to 20 ns; the sequence
    starts at 3 us (the cell currents were within 1e-5 of their final value 1.7 us after en at
    slow_cold); done is read at 215 clocks; 0.5 us of mission follows. Decks went from 126 to
    138 s to 46 to 60 s, with the same words, mission_ic_min_ma and comparator inputs at every
    strobe within 8 uV (the shorted cell at fast_hot, 685 mV past its edge; elsewhere 0.14 uV).
60. **A deck with no analog clock stalled** ('timestep too small') when tm fell, at fast_hot (a
    hand copy). Fix: the analog copy of the clock is kept.
61. **Decks under mismatch stalled with 'timestep too small'** where a comparator flips or test
    mode begins, in the margins run (trip decks at tt, samples 3 and 6; the healthy sequence at
    slow_cold, sample 1; 6 of 8 trip decks when tm had 10 ns edges). itl4 = 50 did not help.
    Fix: tm and the enables keep 1 ns edges, and the margins run's decks try a largest step of
    20, 5 and 2 ns in turn, with a note. In the recorded run 21 of 280 decks needed 5 ns and one
    needed 2 ns. The CI decks keep their one step of 20 ns and passed at every corner.
62. **A comparator read mid-rail** 1.0 us after a trip test's step (tt, sample 6). Fix: a read
    between the thresholds counts as not switched, which shortens the margin.

## 17. The sign-off's CPU time

63. **CI took 142 CPU-minutes** in a fresh clone on five cores (`.ci/run` under `/usr/bin/time -v`),
    after the cuts of sections 15 and 16, against the 120 allowed. The transients ran at the
    configuration's reltol of 1e-4, at about three Newton iterations a time point, with 1.7 ms of
    device evaluation each (ngspice's rusage on rf_6dbm: 78.6 of 93.7 s in the load, PSP103 the
    largest part); the wake bench ran all four of its transients for each mismatch sample, whose
    rows read two of them; and the sequencer's Icarus bench stepped the model every 1 ns over 852
    us. Fix, each measured beside the old bench at the same time on the development machine
    (`signoff sim`, one thread a run): reltol 1e-3 in rf_p1db and rf_6dbm (P1dB 0.009 to 0.01 dB
    higher at tt, both temperature ends, and the compression within 0.003 dB at slow_cold, 1.26 V;
    15 and 11 % less CPU), and for a while in the wake decks too (settle times within 0.01 us, 29 %
    less; taken back in entry 67); runs b and c alone for wake's mismatch samples (the wake_order
    bench, the same figures to the last digit); the bench's model in 5 ns steps (the same words and
    window edges; 132 s to 31 s). A fresh clone then ran `.ci/run` green on two cores in 97.1
    CPU-minutes (5777 s user, 49 s system) and 49 min 50 s (ci5, with reltol 1e-3 in the wake decks
    too), its longest simulation 3.5 minutes (rf_p1db at slow_cold, 85 C). Its P1dB at tt, 27 C,
    slow_cold, 85 C, fast_hot, -20 C and fast_hot, 85 C (8.657, 7.112, 9.902 and 9.340 dBm) came
    within 0.002, 0.031, 0.009 and 0.003 dB of the settled reference of entry 53. After entries 66
    and 67 (R_PD, C_OUT, wake back at 1e-4) the fresh-clone run on two cores took 96.5 CPU-minutes
    (5746 s user, 46 s system) and 50 min 16 s (ci7), its longest simulation 2.9 minutes.
64. **Cuts tried and dropped.** KLU in the wake decks (8 % less) and in the testmode decks (2 %);
    a 10 ns largest step in wake (no gain: the truncation error, not the limit, held the step);
    24 steps a period in rf_6dbm (8 % less for a coarser fundamental). Left as they are: the model
    bench's transistor P1dB repeats rf_p1db at the same corner and temperature, since the locked
    row model_p1db compares the two inside one bench; and at fast_hot, whose collector rail is
    1.26 V, signoff runs compression_6dbm and base_current (at vdd = 1.26) as two conditions of
    the same deck.
65. **The mismatch bench's operating point fails at fast_hot, sample 2** (`signoff sim
    signoff/leybal.toml mismatch --corner fast_hot --samples 2`, outside CI, where the mismatch
    rows run at tt): "the temperature limiting function received NaN" in the first Newton step
    from the 85 C start point, then dynamic and true gmin stepping and source stepping failed with
    every node at NaN. Not mended: the start points hold the typical corner alone. A start point
    per corner, or a cold ramp as in the nodeset bench, would be the next attempts.

## 18. Sizes the kit's PCells cannot draw

66. **R_PD at a length the PCell cannot draw** (design review D6): rppd w=4u l=0.3u, under the
    PCell's least length of 0.5 um, where the model gives 49.9 ohm and mu fell to 0.949 near
    0.9 GHz at fast_hot, -20 C. Fix: w=5.4u l=0.5u (37.0 ohm); mu_min 1.066 at 0.66 GHz there
    (`signoff sim signoff/leybal.toml rf_sp --corner fast_hot --at temp=-20,85`), and a project
    row, mu_temps, at both temperature ends of every corner. tools/kit_sizes.py, run by the tests,
    now reads the PCells' limits from the kit's technology file and checks every rsil, rppd, rhigh
    and cap_cmim of cells/: it found no other resistor out of range, and C_OUT at 73 um square,
    8.005 pF against the cap_cmim PCell's largest of 8 pF. Fix: 72.9 um, 7.98 pF.
67. **Wake's run c stopped with 'timestep too small'** at fast_hot, -20 C, 3.4 us into the run
    (dvdd rising last), in the replica's npn13G2 QR0, in the CI run after the change of entry 66,
    with reltol 1e-3 in the wake decks; the ota_inputs_swapped fault could then catch nothing. The
    same deck at the configuration's 1e-4 ran (`signoff sim signoff/leybal.toml wake --corner
    fast_hot --at temp=-20`, the two side by side). Fix: the wake decks and the model bench's wake
    deck keep reltol 1e-4; the RF decks keep 1e-3, which ran at every CI condition in both runs.

## 19. The array redrawn for silicon

68. **Two halves of a cell sharing one emitter node** (design review D5): one npn13G2 of a cell
    10 K hotter took 1.938 mA against its partner's 1.579 mA (tt, 85 C, hotcell deck with one
    dtemp), 23 % apart. Fix: each npn13G2 its own R_E (rsil w 2 um, l 18.72 um, 69.4 ohm) and its
    own C_E (one 6.5 pF cap_cmim), with its share of R_B and of the RF feed, so that a cell is two
    self-contained halves; the halves placed at points mirrored through the array's centre.
69. **The extraction named no inner net of the halves.** With a cell's two halves alike in
    connectivity, the capacitance-only extraction gave nets such as well_198_485_14_44 and
    emitter___, and layout/name_devices.py found no npn13G2 by its nets. Fix: the layout script
    labels each half's emitter, base and feed nets (e0a, bb0a, f0a) and fbxa and fbxb with text
    only, as the schematic names them; the labels are no ports.
70. **A gap of 0.15 um between C_F's stack and R_G's contact** (M1.b at all sixteen halves; LVS
    found R_G open): the script took the via arrays' pitch as 0.48 um both ways, where the kit's
    via_stack PCell puts them at 0.48 um across and 0.41 um up. Fix: the Metal1 link overlaps the
    stack; the script's note gives both pitches.
71. **TopMetal wider than 30 um with no slit** (Slt.c.TM1, Slt.c.TM2): the ground plane over each
    row's C_E and the ground verticals. Slits in TopMetal2 failed Slt.e1 (no slit over MIM) and
    their positions were off the 5 nm grid. Fix: the plane in four bands of 19 to 21.5 um along
    each row, bridged between C_Es (where there is no MIM), at the row ends and over the feedback
    column; each vertical as two strips of 14.5 and 26.5 um bridged every 22 um; TopMetal1's
    verticals 28 um wide.
72. **The emitter's DC path over its 1 ohm** (1.131 ohm in the path table): R_E's ground end
    reached the ground rail only through C_E's bottom plate, 66 um of Metal5 from R_E's end to
    the plate's far edge. Fix: a stack from R_E's ground end straight up to the ground plane
    (161 vias a level, 39 TopVia1, 10 TopVia2); 0.960 ohm in the path table, with the plate's
    path left in parallel and not counted.
73. **mu 0.866 to 0.997 on the first drawing** (capacitance-only extraction, every corner at both
    temperature ends in `signoff run signoff/leybal.toml`; 0.866 at tt, -20 C, at 1.1 to
    1.3 GHz): 71.5 fF from col to drv, mostly the two TopMetal2 buses running 3 um apart along
    each row. With those capacitors taken out of a copy of the extraction, mu at tt, -20 C was
    1.058. Fix: a grounded TopMetal2 shield between the two buses, the drive bus moved 12 um from
    the collector bus, C_F moved 3.5 um away from it: 7.4 fF from col to drv, mu 1.058 at tt,
    -20 C and 1.048 at slow_cold, -20 C (`signoff sim signoff/leybal.toml rf_sp` in a copy with
    the new extraction). Wider b tracks (1 um) were tried and dropped: they doubled the b lines'
    capacitance to col, 15 to 28 fF, for a series resistance (34 to 74 ohm against R_B's 2 kohm)
    that the bias does not notice.
74. **The RF transients' operating point failed at 85 C** (rf_p1db and rf_6dbm at tt, slow_cold
    and fast_hot, 85 C, in the same run; "singular matrix" at the pre-driver's mirror device,
    then gmin and source stepping failed, with no transient fallback in CI). An op-only copy of
    each of the 19 decks of CI: with KLU, 85 C failed at every condition but slow_cold at
    1.26 V, with or without the array's start points and with the mission benches' 1 nS of
    rshunt taken away; with the default solver every one converged. Fix: the RF transients use
    the default solver (reltol 1e-3 kept); KLU stays out of every deck.
75. **The model bench read the array's pitch from the layout script** (`PITCH`), which the redraw
    first named P: the model bench stopped. Fix: the script keeps PITCH, now the half-column
    pitch (70 um), the distance between neighbouring devices that the model's thermal coupling
    takes.
76. **The model bench's wake deck stopped 70 ns after cell 0's enable** ('timestep too small' at
    the pre-driver's mirror device at tt, at the replica's QW at slow_cold; 5.08 us, in
    `signoff run signoff/leybal.toml` on the redrawn array), with the test-mode inputs stepped in
    1 ns through 300 ohm. The same decks run by hand: a largest step of 2 ns and reltol 1e-4 did
    not help; 10 ns edges on tm and the cell enables ran at all three corners. Fix: 10 ns edges
    there (benches/model_wake.sp); en keeps its edge.
77. **R_E's contacts over the kit's 1 mA/um under drive** (the path table with the half's current
    taken from the sign-off run's rf_p1db: 1.99 mA on average over the drive sweep at fast_hot,
    85 C, 1.91 mA quiescent): with R_E 2 um wide its Metal1 ends are 1.96 um, 1.02 mA/um. Fix:
    R_E 2.2 um wide and 20.71 um long, the same 69.4 ohm by the kit's model (its contacts 2.16 um,
    0.93 mA/um), its emitter end 2 um lower in the half-column; the test-mode edge case's extra
    rsil recalibrated to the same resistance at the new width (9.15 um, 33.1 ohm).

## 20. Stability with the rails stiff at the pins

78. **mu under 1 with the rails held stiff at the pins** (design review E4; rf_sp with mission.inc's
    supply resistances set to 1 uohm): 0.972 at 0.74 GHz at fast_hot, -20 C, where the benches'
    0.1 ohm had kept it at 1.066. L_PD's cold end on a stiff vcc is an AC ground, and the
    interstage's Q below the band was left to the coil alone. A local 14.7 pF on L_PD's cold end
    without a resistor did nothing; 2 ohm in L_PD's feed gave 1.072 (its least under 5 GHz 1.085),
    with or without the capacitor. Fix: R_PF, 1 ohm rsil (14 by 2 um) in L_PD's feed and no
    capacitor, least mu under 5 GHz 1.078 at 0.49 GHz, gain 0.10 to 0.22 dB lower at the six
    conditions, P1dB 0.085 dB lower at slow_cold, 85 C.
79. **Unstable with a bond wire in vcc** (`make supply-sweep`): with 1 nH and 0.2 ohm in each rail
    mu is -0.24 to -0.02 at 1.36 to 1.47 GHz at every corner and both temperature ends, |S22|
    reaching 5.5. vcc alone causes it (0.944 at 0.1 nH, 1.072 at 0.05 nH); vddio and dvdd alone
    leave 1.072. The array's return current through the vcc pin moves the cold ends of L_PD and
    R_PD, which drive the array's input. Attempts, each at fast_hot, -20 C with 1 nH and 0.2 ohm on
    vcc alone and R_PF at 2 ohm: (1) R_PD and L_PD's feed moved to a local node decoupled by 29 or
    59 pF behind 2 or 4 ohm: -0.29 to -0.21, the loop moving down to 1.06 to 1.17 GHz; (2) a
    series RC snubber from vcc to ground: 8 ohm with 29 pF 0.05, 5 ohm with 59 pF 0.24, 3 ohm with
    88 pF 0.40, 2 ohm with 118 pF 0.53; (3) as a diagnosis, R_PD and L_PD's feed on an ideal source
    of their own: 1.072 (R_PD alone there -0.13, L_PD's feed alone 0.89). Not mended: the
    pre-driver's load needs a supply that the array's return does not share, such as a pin of its
    own, which changes the IP's pins. The datasheet states that vcc must be stiff at the pin, and
    the row stays unmet in signoff/pending.

## 21. The operating point of a plain deck

The runs below solve the top subcircuit in a plain deck, with the extracted array: ideal rails at
the corner's values, en and en0..en7 pulled to dvdd and tm and strobe to ground through resistors,
50 ohm at both RF ports, no nodeset, the corner's libraries and options as the sign-off writes
them, and ngspice's transient fallback taken away (`optran 1 1 1 0 1u 0`). The first were scratch
decks with 200 ohm pull-ups, the later ones copies of the plain_op bench's deck.

80. **The plain deck's operating point stopped at the enable latch** (design review E5). With
    200 ohm pull-ups it failed at tt at both ends, at slow_cold, 85 C and at fast_hot at both ends.
    Only slow_cold, -20 C converged. At tt, -20 C source stepping stopped with vcc and dvdd at
    0.66 V and the IO rail at 1.82 V, the latch still off (x1 at 1.66 V, x2 at zero), short of
    where it flips as dvdd rises. With the self-heating of every HBT switched off (selft=0, for
    the diagnosis only) tt, -20 C, slow_cold, 85 C and fast_hot, -20 C still failed. Fix: the
    latch became a ratioed shift. A weak hv PMOS (0.35 by 20 um, 1.0 to 2.6 uA while on) pulls
    x1 up against MN1, dis is taken from ena, and MN2, MP2 and MNK went. x1 now follows the
    enable alone and stays high while dvdd is down. Five of the six cases then converged by
    dynamic gmin stepping, and fast_hot, -20 C still failed.
81. **NaN in the HBTs' self-heating under gmin stepping at fast_hot, -20 C.** With the shift in
    place, dynamic and true gmin stepping and source stepping all failed there with every node at
    NaN. Every plain deck's first Newton step gave NaN, even with one self-heating HBT and the
    rest at selft=0, so the plain deck rests on gmin stepping. Switching off the self-heating of
    the pre-driver alone, of the bias block alone or of the array alone each let the case
    converge: it failed close to an edge. Fix: R_IN, an rppd between the feed (ipd) and the
    pre-driver's mirror node, which bounds what the reference's PMOS mirror can push into QD. With
    1 kohm the six cases converged, but the bench's own deck (1 kohm pull-ups) failed again at
    slow_cold, 85 C. Over 90 copies of that deck (the six conditions with pull-ups of 200 ohm to
    10 kohm, and with ten mismatch seeds at 1 kohm) the shift alone failed 5, four of them at
    fast_hot, -20 C, the shift with a 1 kohm R_IN failed 1, and with 1.5 kohm none. R_IN is
    1.5 kohm. It takes 1.5 V from the feed's drains, which cost 0.8 to 1.0 % of Q1's current at
    slow_cold, so the feed's two PMOS are 1 % wider. Q1's current is then 0.13 % lower at
    slow_cold, 85 C and up to 0.45 % higher elsewhere (op runs of the plain deck at slow_cold,
    tt, -20 C and fast_hot, 85 C). The larger swing of ipd slows the wake-up a little: at tt,
    27 C settle_us went from 0.7814 to 0.7881 us and late_settle_us from 0.4770 to 0.4981 us, and
    a copy with the shift alone kept 0.7816 and 0.4767 us (`signoff sim signoff/leybal.toml wake
    --corner tt`). The plain_op bench then met its row at both ends of every corner, 0.38 to
    0.53 % from the mission benches' array current, each plain deck by dynamic gmin stepping
    (`signoff sim signoff/leybal.toml plain_op -j 4`).
82. **Mismatch samples at the corners reached their operating points** (entry 65). After
    entries 80 and 81 and `make start`, every one of the 30 samples converged at each corner
    (`signoff sim signoff/leybal.toml mismatch --samples 30 -j 4`, extracted array): at tt and
    slow_cold by Newton from the start point, at fast_hot by dynamic gmin stepping. The largest
    ic_sigma_pct was 2.553 % at tt, 2.703 % at slow_cold and 2.444 % at fast_hot, and the sigma
    over mean of ic_mean_ma 0.0263, 0.0274 and 0.0256. The circuit and the new start points came
    together, so which of them mended sample 2 was not separated. The rows mismatch_corners and
    bias_mismatch_corners now hold both corners.
83. **The model bench's wake deck stopped again at slow_cold** ('timestep too small' at the
    replica's QW at 5.095 us, 95 ns after cell 0's enable, in the fresh-clone CI run ci10, after
    R_IN and the enable shift of entries 80 and 81). The same deck run by hand: reltol 1e-3 failed
    at 5.005 us; a largest step of 1 ns ran through at slow_cold and fast_hot but failed at tt
    (5.083 us, at the array's XQ0b); 50 ns edges on the test-mode inputs ran through at all
    three. Fix: 50 ns edges (benches/model_wake.sp). The rail's settling is timed from the edge's
    start, so the model's rail_tau_ns grows by up to about 10 ns.

## 22. Space beside wide TopMetal2

84. **TopMetal2 under 5 um beside wide lines** (TM2.bR, SG13G2 Layout Rules, section 5.25: 5 um
    beside a line wider than 5 um over a parallel run of more than 50 um). The floor plan held
    TM2.b's 2 um only: the collector bus 2 um from the shield, the shield 3 um from the drive
    bus, the drive bus 4 um from the ground plane and the plane's bands 3 um apart, over runs of
    60 to 604 um; 64 places (tools/wide_space.py on the drawing of ci11). signoff's drc passed
    that drawing, as the kit's deck reports none of its wide-metal space rules (signoff/pending,
    drc_wide_space). Fix: the shield 2 um wide (from 7), 5 um from the collector bus and from the
    drive bus, which is 12 um wide (from 13) and ends 5 um under the plane; the plane's bands
    5 um apart, 17 to 21.5 um wide. The RF feed's path went from 1.714 to 1.753 ohm and the
    ground bus's from 0.576 to 0.601 ohm (make paths), and the wiring capacitance from 2788 to
    2672 fF (`signoff run signoff/pa_array.toml`). A first try with a 3 um shield and an 11 um
    drive bus, which took a row off the drive bus's TopVia2 arrays, gave 1.874 ohm and was
    dropped. make wide-space now holds the drawing to those rules in CI.
