# Leybal

Leybal is the 2.45 GHz power-amplifier driver of a radio SoC on IHP SG13G2: a pre-driver and an
array of eight npn13G2 cells, each with its own split ballast (an rsil emitter resistor bypassed by
its own MIM capacitance, and an rppd base resistor fed through its own MIM), biased by a replica
loop on the 3.3 V IO rail, with a production test mode that checks every cell. It delivers at
least 6 dBm at 1 dB compression into 50 ohm from a 1.2 V collector rail.

The split ballast is what sets Leybal apart: the DC ballast sits in each cell's emitter resistor,
which its own MIM capacitor shorts at 2.45 GHz, so the cells share current evenly without the RF
degeneration and base-bias shift of a large base ballast.

## Block diagram

```
 rfin -|C_IN|-> [predriver] --drv--+--|C_F0|--R_G0-- Q0a, Q0b (npn13G2 Nx 4 each) -- R_E0 || C_E0 -- g0 (gnd)
          (L_PD to vcc)  ^ ipd      |          R_B0 -- b0 <-[sw0]- vb   (b0 held low while vddio is down)
                         |          ... cells 1..7 alike (bk, gk);  R_FB col -> drv
 vcc -[R_S || bypass]- vcc_pa -- L_C -- col (all collectors) -- L_S -+- C_OUT -- rfout (50 ohm)
                                                                     C_SH
 [replica_bias]: PTAT core (+start-up), CTAT copy -> V_REF; replica (4 units) -> bias_ota -> vb (C_VB)
                 ipd (1.0 mA) for the pre-driver; iwin (a replica copy) for the test window
 [test_block]: R_S, bypass, sw0..7, base holds, window taps from iwin, comparators latched on strobe
 [seq] (SystemVerilog, 1.2 V, co-simulated): start -> tm, en[7:0]; strobe -> win_hi, win_lo -> word
```

The blocks, their ports and the changes from the plan are in "Leybal architecture, as built"; the
design failures met so far, with their causes and fixes, in "Leybal design failures"; the design
review's findings with their tests in "Leybal design review: the project's table" (all three under
docs/).

## Results

Every row of the locked limits and the project's own rows, from one run: `signoff run
signoff/leybal.toml`, made by `make test` under .ci/run in a fresh clone with an empty HOME on
2026-12-23, before the three mends named under the table (not signed off).
Every figure is from the extracted array (the drawn pa_array, capacitance extracted by signoff)
with the other blocks as SPICE netlists with junction areas and estimated wire loads. Figures at
two temperatures are at -20 C and 85 C, as the rows ask; "pending" rows stand in signoff/pending
with their reasons. The table is generated from that run's values by tools/results_table.py.

| row | figure | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| gain | rf_sp.gain_db | >= 14 dB | 24.37 (-20 C) / 21.39 (85 C) | 23.06 (-20 C) / 20.06 (85 C) | 25.67 (-20 C) / 22.67 (85 C) | met |
| compression_6dbm | rf_6dbm.gain_drop_db | >= -1 and <= 1 dB | 0.4146 (-20 C) / 0.5187 (85 C) | 0.5448 (-20 C) / 0.7215 (85 C) | 0.3147 (-20 C) / 0.378 (85 C) | met |
| hot_cell | hotcell.ic_dev_pct | <= 20 % | 5.71 (-20 C) / 4.47 (85 C) | 5.107 (-20 C) / 3.976 (85 C) | 6.248 (-20 C) / 4.888 (85 C) | met |
| base_current | rf_6dbm.ib_min_ua | >= 0 uA | 2.795 (-20 C, 1.26 V) / 6.395 (85 C, 1.26 V) | 4.759 (-20 C, 1.26 V) / 10.78 (85 C, 1.26 V) | 1.452 (-20 C, 1.26 V) / 3.42 (85 C, 1.26 V) | met |
| mismatch | mismatch.ic_sigma_pct | <= 5 % | 0.956 to 2.56 (30 samples) | - | - | met |
| loop_pm | loop.pm_deg | >= 50 deg | 79.69 (-20 C) / 80.49 (85 C) | 80.71 (-20 C) / 81.88 (85 C) | 78.68 (-20 C) / 79.21 (85 C) | met |
| wake | wake.settle_us | <= 2 us | 0.8402 (-20 C) / 0.7524 (85 C) | 1.057 (-20 C) / 0.9675 (85 C) | 0.6665 (-20 C) / 0.5874 (85 C) | met |
| test_healthy | testmode.healthy_word | >= 255 and <= 255 | - | - | - | FAILED, not measured |
| test_short | testmode.short_word | >= 251 and <= 251 | - | - | - | FAILED, not measured |
| test_double | testmode.double_word | >= 223 and <= 223 | - | - | - | FAILED, not measured |
| quiescent_power | wake.pq_mw | <= 72 mW | 49.4 | - | - | met |
| oip3 | twotone.oip3_dbm | >= 16 dBm | 19.29 | - | - | stretch, met |
| efficiency | rf_p1db.eff_pct | >= 18 % | 21.72 | 21.85 | 21.16 | stretch, met |
| main_tt | rf_p1db.p1db_dbm | >= 6 dBm | 8.595 | - | - | met |
| main | rf_p1db.p1db_dbm | >= 6 dBm | 8.595 | 7.94 | 9.205 | met |
| rf_stability | rf_sp.mu_min | >= 1 | 1.058 | 1.048 | 1.072 | met |
| nodeset | nodeset.iq_delta_pct | <= 1 % | - | - | - | pending: not built |
| model_p1db | model.p1db_delta_db | <= 0.5 dB | - | - | - | pending: not built |
| seq_bench_failures | seq_bench.failures | <= 0 | - | - | - | pending: not built |
| seq_bench_checks | seq_bench.checks | >= 8 | - | - | - | pending: not built |
| seq_setup | seq_flow.setup_slack_ns | >= 0 ns | - | - | - | pending: not built |
| seq_hold | seq_flow.hold_slack_ns | >= 0 ns | - | - | - | pending: not built |
| seq_route | seq_flow.route_violations | <= 0 | - | - | - | pending: not built |
| wake_peak | wake.peak_ratio | <= 1.5 | 1.015 (-20 C) / 1.005 (85 C) | 1.002 (-20 C) / 1 (85 C) | 1.038 (-20 C) / 1.018 (85 C) | met |
| wake_final | wake.iq_err_pct | <= 20 % | 1.785 (-20 C) / 1.831 (85 C) | 10.2 (-20 C) / 7.035 (85 C) | 8.082 (-20 C) / 12.27 (85 C) | met |
| mission_after_test | testmode.mission_ic_min_ma | >= 2.4 mA | - | - | - | FAILED, not measured |
| edge_repeat | testmode_edge.edge_repeat | >= 1 and <= 1 | 1 | - | - | met |
| wake_order_settle | wake.late_settle_us | <= 2 us | 0.5235 (-20 C) / 0.4769 (85 C) | 0.779 (-20 C) / 0.7007 (85 C) | 0.3237 (-20 C) / 0.2989 (85 C) | met |
| wake_order_final | wake.late_err_pct | <= 20 % | 1.785 (-20 C) / 1.831 (85 C) | 10.2 (-20 C) / 7.035 (85 C) | 8.082 (-20 C) / 12.27 (85 C) | met |
| wake_order_settle_mismatch | wake.late_settle_us | <= 2 us | - | 0.733 to 0.815 (10 samples) | - | met |
| wake_order_final_mismatch | wake.late_err_pct | <= 20 % | - | 7.75 to 14.1 (10 samples) | - | met |
| bias_off | wake.off_pct | <= 1 % | 0.004697 (-20 C) / 0.00241 (85 C) | 0.004845 (-20 C) / 0.002783 (85 C) | 0.004135 (-20 C) / 0.01891 (85 C) | met |
| bias_mismatch | mismatch.ic_mean_ma | <= 0.04 | - | - | - | met |
| p1db_temps | rf_p1db.p1db_dbm | >= 6 dBm | 8.91 (-20 C) / 8.157 (85 C) | 7.94 (-20 C) / 7.065 (85 C) | 9.842 (-20 C) / 9.205 (85 C) | met |

The run above ended in SIGNOFF FAIL, for three causes mended after it: the testmode bench at
fast_hot passed its 20-minute limit while every bench shared the cores (its three words at tt and
slow_cold were 255, 251 and 223 in the run's log; it now has 45 minutes a run); the planted OTA
fault's patch no longer applied to the restyled bias block (rebased); and the nodeset row's truly
cold ramp (design review C5) converged at tt only, which is now open in signoff/pending. In a fresh CI
run of the mended tree, one of testmode's three decks at fast_hot was still running after 33
minutes, so the testmode rows stand in signoff/pending; that run's verdict is not recorded here. The run's mismatch samples give 0.96 to 2.56 % against 5 %, and the thinnest
margins are compression at slow_cold, 85 C (0.72 dB against 1 dB), mu_min at slow_cold (1.048,
at 20 GHz) and P1dB at slow_cold, 85 C (7.07 dBm against 6 dBm). The drawn array's own
configuration (signoff/pa_array.toml) passed DRC, LVS, its row and its layout fault in the array
helper's run (`signoff run signoff/pa_array.toml`, SIGNOFF PASS); CI runs it after leybal.

Plots (generated by tools/plots.py from the same run; extracted array):

![S-parameters and mu at tt](docs/plots/gain_tt.png)
![gain against output power at tt](docs/plots/amam_tt.png)

## Review runs outside CI

These runs are make targets (benches/review.toml, with `signoff sim`), too long for CI. The
figures below are from their first runs, on the first cut's circuit (one npn13G2 Nx 8 a cell and
the first bias block, schematic, 40-period drive plateaus); they have not been repeated on the
repaired circuit and the drawn array yet, which signoff/pending lists.

The crossings of the specification's ranges (`make crossings`) met every row at each crossing.
The mixed crossings keep the MOS at tt.

| crossing                               | P1dB dBm | gain dB | mu_min | ib at 6 dBm uA | drop at 6 dBm dB | hot cell % | loop PM deg | wake us | pq mW | vce peak V |
|----------------------------------------|----------|---------|--------|----------------|------------------|------------|-------------|---------|-------|------------|
| ff, 85 C, 1.14 V, 2.97 V               | 8.609    | 22.38   | 1.072  | 3.615          | 0.439            | 5.10       | 74.13       | 0.779   | 50.5  | -          |
| ss, -20 C, 1.26 V, 3.63 V              | 8.335    | 23.10   | 1.048  | 4.877          | 0.486            | 5.01       | 75.30       | 0.645   | 47.9  | 1.846      |
| hbt bcs, res and cap wcs, 85 C, 1.14 V | 7.310    | 22.06   | 1.048  | 3.063          | 0.678            | 4.96       | 73.44       | 0.699   | 42.2  | 1.600      |
| hbt wcs, res and cap bcs, -20 C, 1.26 V| 9.791    | 22.95   | 1.071  | 5.808          | 0.312            | 5.08       | 75.89       | 0.538   | 57.3  | 2.019      |

At the first crossing the test words were 255, 251 and 223. The collector-emitter voltage reaches
2.02 V at P1dB at the fourth crossing, at the edge of the npn13G2 model's 2.0 V range, with the
base current still flowing into every base.

Design review R5 (`make testmode-margins`, five mismatch samples at tt): the least healthy window
margin was 19.9 mV and a doubled-R_E cell stood 18.1 mV under the low edge. The netlist edit for
the doubled cell adds a device, which moves ngspice's mismatch draws, so that run is a different
draw for the other cells. The rail settled 0.15 us after each cell enable, against the
sequencer's 1.2 us (12 clocks at 10 MHz). Design review R7 (`make loop-drive`): with each bias
line loaded as under the 6 dBm drive, the loop's phase margin moved by under 0.1 degree at tt,
slow_cold (-20 C, 1.14 V) and fast_hot (-20 C, 1.26 V).

## Commands

    make          builds what the benches need: the sequencer for ngspice's d_cosim, and the
                  output array's layout (build/pa_array.gds) and its extraction
    make sim      the whole driver at typical, 27 C: a table of every row its benches feed
    make test     the measurements' tests, `signoff run` on every configuration in signoff/,
                  and the open items (signoff/pending)
    make layout   the output array's layout alone; `make layout-plot` redraws its picture
    make crossings, make review   runs outside CI (benches/review.toml), tables in build/review

`make start` regenerates the benches' start point (benches/start.inc) after a change that moves
the mission operating point. CI (.ci/run) installs what the project uses and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). Its
verdict is the last line of `signoff run signoff/leybal.toml`, and only SIGNOFF PASS is signed
off: SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which
CI prints. The locked limits are copied unchanged to signoff/leybal.limits.toml; the project's
configuration, signoff/leybal.toml, adds the leaf blocks, the benches, the project's own rows and
the planted faults. signoff/pa_array.toml signs off the drawn array alone (kind analog): DRC,
LVS, its extraction and one row on the array, with its planted layout fault.

## Layout of the project

- cells/: one block a file, hand-written SPICE subcircuits (coil, pa_array, predriver, bias_ota,
  replica_bias, test_block, and the top leybal).
- layout/: the output array's layout script (klayout.db and the kit's PCells), its picture, and
  the naming of each cell's two devices in the extraction.
- rtl/: the test sequencer (seq.sv) and its co-simulation wrapper.
- benches/: plain ngspice decks, and the command benches' scripts.
- meas/: the project's own measurements (S-parameters and mu, stepped-drive compression, two-tone
  intercept, cell-current statistics, settle time, pass-word decoding), with tests in tests/.
- tests/cases/: test inputs written here; tests/faults/: deliberate test bugs (patches).
