# Leybal 2.45 GHz power-amplifier driver, datasheet

## 1. Description

Leybal is the 2.45 GHz power-amplifier driver of a radio SoC on IHP SG13G2. It delivers at least
6 dBm at 1 dB compression into 50 ohm from a 1.2 V collector rail, with at least 14 dB of
small-signal gain, in class A. A common-emitter pre-driver with resistive feedback drives an
output array of eight npn13G2 cells in parallel, and a low-pass match takes the collectors' swing
into the load.

Each cell has its own split ballast. The DC ballast is the cell's rsil emitter resistor R_E
(35 ohm), which its own MIM capacitor C_E (13 pF) shorts at 2.45 GHz, and the base takes its bias
through a small rppd resistor R_B (1 kohm) while RF arrives through its own MIM. The cells
therefore share current evenly without the RF degeneration of R_E or the bias shift of a large base
ballast. A replica-bias loop on the 3.3 V IO rail holds each cell near 3.36 mA as beta moves, and a
production test mode checks every cell's current against a window and returns an 8-bit pass word.

The circuit is hand-written SPICE in four blocks. The output array is drawn, and every figure of
sections 4 and 5 comes from its extracted netlist, with the other blocks simulated as schematics
with junction areas and estimated wire loads. Those figures are from the fresh-clone CI run of
2026-12-24 on two cores, named ci7 in this datasheet, unless another run is named.

## 2. Block diagram and pins

### 2.1 Block diagram

The diagram below shows the blocks as built, one cell of the array drawn out.

```
 rfin -|C_IN|-> [predriver] --drv--+--|C_F0|--R_G0--+-- Q0a, Q0b (npn13G2, Nx 4) -- R_E0 || C_E0 -- g0
        L_PD to vcc  ^ ipd         |                +-- R_B0 -- b0 <-[sw0]- vb
                     |             ... cells 1 to 7 alike             R_FB, C_FB from col to drv
 vcc -[R_S || bypass]- vcc_pa -- L_C -- col (all collectors) -- L_S --+-- C_OUT -- rfout (50 ohm)
                                                                      C_SH
 [replica_bias]  PTAT core with start-up, CTAT copy, V_REF, replica of four Nx 1 units,
                 bias_ota driving vb, ipd (1.0 mA) for the pre-driver, iwin for the test window
 [test_block]    R_S and its bypass, cell switches sw0 to sw7, base holds, window taps,
                 two comparators latched on strobe
 [seq]           test sequencer (SystemVerilog, 1.2 V logic), outside the analog top
```

### 2.2 Pins

The pins of the top cell, leybal, are given below in the order of its subcircuit. Logic pins are
1.2 V CMOS on dvdd, and each passes two kit inverters on its way in or out.

| pin          | direction | domain                 | function                                                                   |
|--------------|-----------|------------------------|----------------------------------------------------------------------------|
| rfin         | input     | RF, 50 ohm             | drive input, DC-blocked by C_IN (3.75 pF)                                  |
| rfout        | output    | RF, 50 ohm             | output of the low-pass match, DC-blocked by C_OUT (8 pF)                   |
| vcc          | supply    | collector rail, 1.2 V  | array (through R_S or its bypass and the choke L_C), pre-driver, replica   |
| vddio        | supply    | IO rail, 3.3 V         | reference, bias_ota, bypass and cell switches                              |
| dvdd         | supply    | logic rail, 1.2 V      | logic buffers, enable gate, comparators' level shift and flip-flops        |
| en           | input     | dvdd                   | driver enable, high for on, the bias starting once vcc is good too        |
| tm           | input     | dvdd                   | test mode, high to open the R_S bypass and select cells by en0 to en7      |
| strobe       | input     | dvdd                   | the window comparators are latched on its rising edge                      |
| en0 to en7   | input     | dvdd                   | cell k on vb while enk is high in test mode, ignored while tm is low       |
| win_hi       | output    | dvdd                   | 1 when the sensed current is above the window's high edge                  |
| win_lo       | output    | dvdd                   | 1 when the sensed current is above the window's low edge                   |
| gnd          | ground    |                        | ground, substrate and every cell's emitter return                          |

## 3. Operating conditions

Leybal works from -20 to 85 C with the collector rail vcc at 1.14 to 1.26 V and the IO rail vddio
at 2.97 to 3.63 V, at 2.45 GHz between a 50 ohm source and a 50 ohm load. The benches drive dvdd
at the collector rail's value. The driver is judged at the three corners below, which also carry
the kit's resistor, MIM and HBT corners.

<!-- generated: tools/datasheet_tables.py corners -->
| corner    | MOS | resistors, MIM, HBT       | vcc    | vddio  | temperature |
|-----------|-----|---------------------------|--------|--------|-------------|
| tt        | tt  | typical                   | 1.2 V  | 3.3 V  | 27 C        |
| slow_cold | ss  | res wcs, cap wcs, hbt wcs | 1.14 V | 2.97 V | -20 C       |
| fast_hot  | ff  | res bcs, cap bcs, hbt bcs | 1.26 V | 3.63 V | 85 C        |
<!-- end generated -->

Rows that may be worst at the other end of the temperature range run each corner at -20 C and at
85 C as well. Mismatch is judged at tt over 30 fixed-seed samples. One cell 10 K hotter than the
others is modelled by an instance temperature offset on its two transistors, on top of the kit's
self-heating (Rth 3260 K/W and Cth 1.6 pJ/K for each npn13G2 of Nx 4).

## 4. Stresses

The output match presents about 32 ohm at the collectors, so the collector swings about 0.5 V at
6 dBm and more at P1dB. Its peak stands above the npn13G2's open-base breakdown. The kit documents
the limits below ("SG13G2 Process Specification", Rev. 1.2, section 3.1 "npn13g2", measured on
the minimum device of 0.07 x 0.9 um2 by the conditions of section 4, A.p and A.q), and the header of
its ngspice HBT model library (VBIC, npn13G2) gives the model's range.

| quantity                                   | min  | typ  | max  | unit | source                             |
|--------------------------------------------|------|------|------|------|------------------------------------|
| BVceo, collector to emitter, base open     | 1.4  | 1.6  |      | V    | process specification, section 3.1 |
| BVcbo, collector to base, emitter open     | 3.8  | 4.8  |      | V    | process specification, section 3.1 |
| collector current, each Nx 1 unit          |      |      | 3.5  | mA   | process specification, section 3.1 |
| collector-to-emitter voltage of the model  |      |      | 1.6  | V    | model library header               |
| vce range of the model's fit               | 0.4  |      | 2.0  | V    | model library header               |

BVceo is extrapolated from the output characteristic at 0.3 to 0.75 mA/um2 with the base open, and
BVcbo is taken at a collector-base current of 0.1 uA with the emitter open. The process
specification's typical figure is its target. A cell's base sees a low DC impedance (R_B 1 kohm,
its on switch of 50 to 80 ohm and the bias loop's output on vb), so its sustaining voltage lies
between the two. The sign of the base current shows where it stands. Avalanche current flows out
of the base, and the kit's VBIC model carries weak avalanche (its avc1 and avc2 parameters), so a
positive average base current shows that the avalanche current stays smaller than the cell's
forward base current.

The table below gives the peak collector-to-emitter voltage of the eight cells at P1dB, the highest
over the plateau's last half, beside the least average base current at the drive giving 6 dBm on a
1.26 V rail (the base_current row).

<!-- generated: tools/datasheet_tables.py stress -->
| corner    | temperature | vcc    | P1dB (dBm) | peak vce at P1dB (V) | least base current at 6 dBm, 1.26 V (uA) |
|-----------|-------------|--------|------------|----------------------|------------------------------------------|
| tt        | -20 C       | 1.2 V  | 8.94       | 1.849                | 2.79                                     |
| tt        | 27 C        | 1.2 V  | 8.66       | 1.806                | -                                        |
| tt        | 85 C        | 1.2 V  | 8.25       | 1.749                | 6.39                                     |
| slow_cold | -20 C       | 1.14 V | 8.01       | 1.699                | 4.76                                     |
| slow_cold | 85 C        | 1.14 V | 7.13       | 1.593                | 10.8                                     |
| fast_hot  | -20 C       | 1.26 V | 9.90       | 2.008                | 1.45                                     |
| fast_hot  | 85 C        | 1.26 V | 9.34       | 1.911                | 3.41                                     |

From the extracted array in ci7, with P1dB and the peak from rf_p1db and the base current from the
base_current row.
<!-- end generated -->

In ci7 the peak exceeded BVceo's 1.6 V target everywhere but at slow_cold, 85 C, and stayed far
below BVcbo. Every base current was positive, into the base, with the least margin at fast_hot,
-20 C (1.45 uA). There the peak at P1dB (2.01 V) reaches the upper end of the model's fit, so
figures beyond P1dB at that corner rest on an extrapolated model. The base current is judged at
6 dBm only, not at P1dB, and the rf_p1db runs use each corner's own rail (1.14 V at slow_cold).

Each npn13G2 unit carries 0.42 mA at quiescence, an eighth of a cell's 3.36 mA, well inside the
3.5 mA maximum.

## 5. Electrical characteristics

<!-- generated: tools/datasheet_tables.py run -->
The figures are from the fresh-clone CI run of 2026-12-24 (ci7), a `signoff run signoff/leybal.toml`
whose verdict was SIGNOFF PASS.
<!-- end generated -->
That run is tagged ci7 in the tables. Every bench in it simulated the extracted array
(capacitance only) with the other blocks as schematics, and every operating point came from DC
means (ngspice's transient fallback is taken away). Figures are printed as signoff measured them,
each status is signoff's own verdict, and section 9 gives what stays open.

### 5.1 Summary

The main figures are summarized below over every corner and condition that each row ran.

<!-- generated: tools/datasheet_tables.py summary -->
| parameter                           | condition                                | limit             | min    | typ    | max    | unit |
|-------------------------------------|------------------------------------------|-------------------|--------|--------|--------|------|
| output power at 1 dB compression    | every corner                             | >= 6 dBm          | 8.007  | 8.657  | 9.339  | dBm  |
| small-signal power gain at 2.45 GHz | every corner at -20 and 85 C             | >= 14 dB          | 20.11  | 23.02  | 25.63  | dB   |
| gain compression at 6 dBm output    | every corner at -20 and 85 C             | >= -1 and <= 1 dB | 0.325  | -      | 0.7152 | dB   |
| least mu factor, 10 MHz to 20 GHz   | every corner                             | >= 1              | 1.048  | 1.058  | 1.072  |      |
| collector efficiency at P1dB        | every corner                             | >= 18 %           | 21.67  | 21.94  | 22.11  | %    |
| output third-order intercept        | tt                                       | >= 16 dBm         | 19.11  | 19.11  | 19.11  | dBm  |
| quiescent power, both rails         | tt                                       | <= 72 mW          | 49.4   | 49.4   | 49.4   | mW   |
| current shift of a cell 10 K hotter | every corner at -20 and 85 C             | <= 20 %           | 3.976  | -      | 6.248  | %    |
| cell-current sigma over mean        | tt, 30 mismatch samples                  | <= 5 %            | 0.9555 | -      | 2.559  | %    |
| least base current at 6 dBm output  | every corner at -20 and 85 C, vcc 1.26 V | >= 0 uA           | 1.448  | -      | 10.78  | uA   |
| bias-loop phase margin              | every corner at -20 and 85 C             | >= 50 deg         | 78.68  | -      | 81.88  | deg  |
| quiescent-current settling after en | every corner at -20 and 85 C             | <= 2 us           | 0.5874 | 0.7817 | 1.057  | us   |

min and max are over every corner, temperature and sample that the row ran, and typ is tt at 27 C
where the run has it. From the extracted array, ci7.
<!-- end generated -->

### 5.2 Rows of the specification at the three corners

Every locked row is listed below with its figure at each corner. Where a row runs at two
temperatures, both are given, and a mismatch row gives the range of its samples.

<!-- generated: tools/datasheet_tables.py locked -->
| row                | parameter                                                                                                         | limit             | tt                                           | slow_cold                                    | fast_hot                                     | from                               | status       |
|--------------------|-------------------------------------------------------------------------------------------------------------------|-------------------|----------------------------------------------|----------------------------------------------|----------------------------------------------|------------------------------------|--------------|
| gain               | small-signal transducer power gain at 2.45 GHz, 50 ohm in and out                                                 | >= 14 dB          | 24.36 (-20 C) / 21.42 (85 C)                 | 23.07 (-20 C) / 20.11 (85 C)                 | 25.63 (-20 C) / 22.66 (85 C)                 | extracted array, ci7               | met          |
| compression_6dbm   | small-signal gain less the gain at the drive giving 6 dBm output                                                  | >= -1 and <= 1 dB | 0.4175 (-20 C) / 0.5191 (85 C)               | 0.541 (-20 C) / 0.7152 (85 C)                | 0.325 (-20 C) / 0.3875 (85 C)                | extracted array, ci7               | met          |
| hot_cell           | one cell 10 K hotter (instance offset, with self-heating): its collector current from the median of the others    | <= 20 %           | 5.71 (-20 C) / 4.47 (85 C)                   | 5.107 (-20 C) / 3.976 (85 C)                 | 6.248 (-20 C) / 4.888 (85 C)                 | extracted array, ci7               | met          |
| base_current       | least average base current of the eight cells, positive into the base, at the drive giving 6 dBm on a 1.26 V rail | >= 0 uA           | 2.792 (-20 C, 1.26 V) / 6.388 (85 C, 1.26 V) | 4.759 (-20 C, 1.26 V) / 10.78 (85 C, 1.26 V) | 1.448 (-20 C, 1.26 V) / 3.409 (85 C, 1.26 V) | extracted array, ci7               | met          |
| mismatch           | standard deviation of the eight cell currents over their mean, each fixed-seed sample, no trim                    | <= 5 %            | 0.956 to 2.56 (30 samples)                   | -                                            | -                                            | extracted array, ci7               | met          |
| loop_pm            | replica-bias loop phase margin, with the array's base current as load                                             | >= 50 deg         | 79.63 (-20 C) / 80.49 (85 C)                 | 80.71 (-20 C) / 81.88 (85 C)                 | 78.68 (-20 C) / 79.21 (85 C)                 | extracted array, ci7               | met          |
| wake               | from enable until the quiescent current stays within 2% of its final value                                        | <= 2 us           | 0.8402 (-20 C) / 0.7524 (85 C)               | 1.057 (-20 C) / 0.9675 (85 C)                | 0.6664 (-20 C) / 0.5874 (85 C)               | extracted array, ci7               | met          |
| test_healthy       | 8-bit pass word (bit k is cell k) with every cell healthy, sequencer co-simulated                                 | >= 255 and <= 255 | 255                                          | 255                                          | 255                                          | extracted array, ci7               | met          |
| test_short         | pass word with the emitter resistor of cell 2 shorted: bit 2 alone clear                                          | >= 251 and <= 251 | 251                                          | 251                                          | 251                                          | extracted array, ci7               | met          |
| test_double        | pass word with the emitter resistor of cell 5 doubled: bit 5 alone clear                                          | >= 223 and <= 223 | 223                                          | 223                                          | 223                                          | extracted array, ci7               | met          |
| quiescent_power    | quiescent power from both rails, taken from a transient after settling                                            | <= 72 mW          | 49.4                                         | -                                            | -                                            | extracted array, ci7               | met          |
| oip3               | figure twotone.oip3_dbm                                                                                           | >= 16 dBm         | 19.11                                        | -                                            | -                                            | extracted array, ci7               | stretch, met |
| efficiency         | collector efficiency of the array at P1dB                                                                         | >= 18 %           | 21.94                                        | 22.11                                        | 21.67                                        | extracted array, ci7               | stretch, met |
| main_tt            | output power at 1 dB compression into 50 ohm, whole circuit                                                       | >= 6 dBm          | 8.657                                        | -                                            | -                                            | extracted array, ci7               | met          |
| main               | output power at 1 dB compression into 50 ohm, whole circuit                                                       | >= 6 dBm          | 8.657                                        | 8.007                                        | 9.339                                        | extracted array, ci7               | met          |
| rf_stability       | least Edwards-Sinsky mu factor from 10 MHz to 20 GHz                                                              | >= 1              | 1.058                                        | 1.048                                        | 1.072                                        | extracted array, ci7               | met          |
| nodeset            | largest difference of any cell's current between operating points from cold and hot nodesets                      | <= 1 %            | 0.0001318                                    | 3.348e-05                                    | 2.249e-05                                    | extracted array, ci7               | met          |
| model_p1db         | \|model P1dB - transistor P1dB\|, model parameters from block runs at the same corner                             | <= 0.5 dB         | 0.01963                                      | 0.05844                                      | 0.02216                                      | model against the transistors, ci7 | met          |
| seq_bench_failures | self-checking Icarus bench around the model, with a reset test failing on any unknown output                      | <= 0              | 0                                            | -                                            | -                                            | model (Icarus), ci7                | met          |
| seq_bench_checks   | checks that the bench made                                                                                        | >= 8              | 78                                           | -                                            | -                                            | model (Icarus), ci7                | met          |
| seq_setup          | worst setup slack at the slow and fast corners with a 5% derate, stock OpenROAD flow                              | >= 0 ns           | 77.55                                        | -                                            | -                                            | routed logic, ci7                  | met          |
| seq_hold           | worst hold slack at the slow and fast corners with a 5% derate                                                    | >= 0 ns           | 0.09071                                      | -                                            | -                                            | routed logic, ci7                  | met          |
| seq_route          | violations left after detailed routing                                                                            | <= 0              | 0                                            | -                                            | -                                            | routed logic, ci7                  | met          |
<!-- end generated -->

### 5.3 The project's own rows

The rows below are the project's own, added for the design reviews' cases. They are judged in the
same run.

<!-- generated: tools/datasheet_tables.py project -->
| row                        | parameter                                                                                                                   | limit         | tt                                 | slow_cold                          | fast_hot                          | from                 | status |
|----------------------------|-----------------------------------------------------------------------------------------------------------------------------|---------------|------------------------------------|------------------------------------|-----------------------------------|----------------------|--------|
| wake_peak                  | peak array current over its final value, IO rail first then a fast vcc step, and en before the IO rail                      | <= 1.5        | 1.015 (-20 C) / 1.005 (85 C)       | 1.002 (-20 C) / 1 (85 C)           | 1.038 (-20 C) / 1.018 (85 C)      | extracted array, ci7 | met    |
| wake_final                 | array current after wake-up from discharged supplies, distance from 26.9 mA                                                 | <= 20 %       | 1.785 (-20 C) / 1.831 (85 C)       | 10.2 (-20 C) / 7.035 (85 C)        | 8.082 (-20 C) / 12.27 (85 C)      | extracted array, ci7 | met    |
| mission_after_test         | least cell current after reset and after done, sequencer co-simulated                                                       | >= 2.4 mA     | 3.358                              | 3.02                               | 3.775                             | extracted array, ci7 | met    |
| edge_repeat                | 1 when a cell set at a window edge gives the same word twice with no unknown bit                                            | >= 1 and <= 1 | 1                                  | -                                  | -                                 | extracted array, ci7 | met    |
| wake_order_settle          | from the last supply good until the array current stays within 2 % of its final value, en high before vddio or tied to dvdd | <= 2 us       | 0.5237 (-20 C) / 0.472 (85 C)      | 0.7787 (-20 C) / 0.7007 (85 C)     | 0.3237 (-20 C) / 0.2989 (85 C)    | extracted array, ci7 | met    |
| wake_order_final           | array current at the end of the late-supply runs, distance from 26.9 mA                                                     | <= 20 %       | 1.785 (-20 C) / 1.831 (85 C)       | 10.2 (-20 C) / 7.035 (85 C)        | 8.082 (-20 C) / 12.27 (85 C)      | extracted array, ci7 | met    |
| wake_order_settle_mismatch | as wake_order_settle, every sample of a fixed-seed mismatch run                                                             | <= 2 us       | -                                  | 0.733 to 0.818 (10 samples)        | -                                 | extracted array, ci7 | met    |
| wake_order_final_mismatch  | as wake_order_final, every sample of a fixed-seed mismatch run                                                              | <= 20 %       | -                                  | 7.75 to 14.1 (10 samples)          | -                                 | extracted array, ci7 | met    |
| bias_off                   | largest array current while the bias is meant to be off (en low or vddio under a third), over 26.9 mA, four supply orders   | <= 1 %        | 0.004689 (-20 C) / 0.00241 (85 C)  | 0.004842 (-20 C) / 0.002775 (85 C) | 0.004136 (-20 C) / 0.01892 (85 C) | extracted array, ci7 | met    |
| bias_mismatch              | sigma over mean of the mean cell current, fixed-seed mismatch samples (a ratio)                                             | <= 0.04       | 0.02204 (sigma/mean of 30 samples) | -                                  | -                                 | extracted array, ci7 | met    |
| mu_temps                   | least Edwards-Sinsky mu factor from 10 MHz to 20 GHz, each corner at -20 C and 85 C                                         | >= 1          | 1.058 (-20 C) / 1.058 (85 C)       | 1.048 (-20 C) / 1.048 (85 C)       | 1.066 (-20 C) / 1.072 (85 C)      | extracted array, ci7 | met    |
| p1db_temps_tt              | output power at 1 dB compression into 50 ohm, whole circuit, tt at -20 C and 85 C                                           | >= 6 dBm      | 8.943 (-20 C) / 8.251 (85 C)       | -                                  | -                                 | extracted array, ci7 | met    |
| p1db_temps_slow            | output power at 1 dB compression into 50 ohm, whole circuit, slow_cold at 85 C                                              | >= 6 dBm      | -                                  | 7.129 (85 C)                       | -                                 | extracted array, ci7 | met    |
| p1db_temps_fast            | output power at 1 dB compression into 50 ohm, whole circuit, fast_hot at -20 C                                              | >= 6 dBm      | -                                  | -                                  | 9.896 (-20 C)                     | extracted array, ci7 | met    |
<!-- end generated -->

### 5.4 Efficiency at both temperature ends

Collector efficiency of the array at P1dB is a stretch figure (18 %). It is given below at both
temperature ends of every corner, from each rf_p1db run of the main and p1db_temps rows, and the
last column says where it falls under 18 %. It falls under at slow_cold, 85 C alone (17.67 %),
where the rail is lowest and the junctions hottest; the independent measurement of the design
review gave 17.6 % there too.

<!-- generated: tools/datasheet_tables.py efficiency -->
| corner    | temperature | vcc    | P1dB (dBm) | collector efficiency (%) | against 18 % |
|-----------|-------------|--------|------------|--------------------------|--------------|
| tt        | -20 C       | 1.2 V  | 8.94       | 23.72                    | at or above  |
| tt        | 27 C        | 1.2 V  | 8.66       | 21.94                    | at or above  |
| tt        | 85 C        | 1.2 V  | 8.25       | 19.69                    | at or above  |
| slow_cold | -20 C       | 1.14 V | 8.01       | 22.11                    | at or above  |
| slow_cold | 85 C        | 1.14 V | 7.13       | 17.67                    | UNDER        |
| fast_hot  | -20 C       | 1.26 V | 9.90       | 25.45                    | at or above  |
| fast_hot  | 85 C        | 1.26 V | 9.34       | 21.67                    | at or above  |

From rf_p1db on the extracted array in ci7, every corner and temperature that the main and
p1db_temps rows ran.
<!-- end generated -->

### 5.5 Curves

The curves are drawn by tools/plots.py (section 11). Each title names its bench, corner, netlist
and run.

Transducer gain, input and output match and the mu factor from 10 MHz to 20 GHz at tt, 27 C, from
rf_sp in ci7.

![S-parameters and mu at tt](plots/gain_tt.png)

Output power and gain against available input power at tt, 27 C, from rf_p1db's two passes (the
first pass's 21-period levels and the settled pair around P1dB) in ci7, with the model's own sweep from the model bench of the same run (section 7) on the same axes.
The red line is 1 dB under the small-signal gain.

![output power and gain against input power at tt](plots/compression_tt.png)

Collector current of every cell against temperature at tt, with cell 3 10 K hotter than the
others, from the hotcell bench run at -20, 0, 27, 55 and 85 C on the extracted array
(`signoff sim signoff/leybal.toml hotcell --corner tt --at temp=-20,0,27,55,85 -j 2`, run of
2026-12-24 on the same circuit as ci7). The hot cell carries 5.7 % more than the median of the
others at -20 C, 5.1 % at 27 C and 4.5 % at 85 C. The seven others share one current, since the
bench draws no mismatch.

![cell currents against temperature, one cell hot](plots/hotcell_tt.png)

Start-up from discharged supplies at tt, 27 C, from the wake bench's main run in ci7. The supplies
ramp over 1 us and en rises at 2 us. The array current settles within 2 % by 0.78 us after en.

![wake-up at tt](plots/wake_tt.png)

## 6. Test mode

### 6.1 Modes

The driver has three modes, set by en and tm.

| mode    | en | tm | state                                                                          |
|---------|----|----|--------------------------------------------------------------------------------|
| off     | 0  | x  | reference, bias_ota and vb off, cell bases held low, leakage only              |
| mission | 1  | 0  | R_S bypassed, every cell on vb whatever en0 to en7 hold                        |
| test    | 1  | 1  | bypass open, the cell whose enk is high on vb, the others' bases grounded      |

In test mode the array's current flows through R_S (50 ohm rsil) from vcc to vcc_pa, so one
healthy cell at 3.36 mA drops 168 mV there. The window is set from iwin, a replica unit's current,
through a chain of R_S's own rsil unit, which places its edges at 0.75 and 1.25 times one cell's
drop and makes them follow R_S over process and temperature. win_lo is 1 when the cell's current is
above the low edge, and win_hi is 1 when it is above the high edge. Each comparator has about
2.4 mV of hysteresis and is latched by a kit flip-flop on the rising edge of strobe. No RF is
applied during a test.

### 6.2 Sequence and timing

The sequencer (rtl/seq.sv) runs the test after a rising edge of start, which it synchronizes
through two flip-flops. It sets tm, enables one cell at a time, waits a counted settle time,
strobes the comparators twice and sets bit k when both samples show cell k inside the window
(win_lo = 1 and win_hi = 0). It then returns to mission mode with en = 8'hFF and shifts the word
out. The counts below are the sequencer's defaults, and the clock is 10 MHz in the testmode bench.

| step                               | clocks       | time at 10 MHz |
|------------------------------------|--------------|----------------|
| start synchronization              | 3            | 0.3 us         |
| cell 0 (settle 30, two samples)    | 40           | 4.0 us         |
| cells 1 to 7 (settle 12 each)      | 22 each      | 2.2 us each    |
| frame on sdo                       | 11           | 1.1 us         |
| whole test                         | 208          | 20.8 us        |

Cell 0 waits longer because entering test mode moves the sensed rail too. The rail settled
within 0.25 us of each cell's enable over the mismatch samples of section 6.5, against the 1.2 us
(12 clocks) that the sequencer allows.

### 6.3 Pass word

The word goes out on sdo, one bit a clock, changing on the clock's rising edge, in the frame below.
done rises with the stop bit and holds until the next start or reset.

| idle | start | bit 0 to bit 7                       | parity                  | stop | idle |
|------|-------|--------------------------------------|-------------------------|------|------|
| 0    | 1     | bit k is 1 when cell k passes        | odd over the eight bits | 0    | 0    |

The testmode bench runs the sequencer in ngspice through d_cosim and decodes sdo. It checks the
three words below, with the defective cells made on an edited copy of the netlist.

| case                   | word | hex  | figure                |
|------------------------|------|------|-----------------------|
| every cell healthy     | 255  | 0xFF | testmode.healthy_word |
| R_E of cell 2 shorted  | 251  | 0xFB | testmode.short_word   |
| R_E of cell 5 doubled  | 223  | 0xDF | testmode.double_word  |

A shorted R_E lifts the cell's current above the high edge and a doubled R_E takes it under the
low edge. The words of each run are in section 5.2, and the margins over mismatch in section 6.5.

### 6.4 Sequencer bench and flow

The sequencer has its own self-checking Icarus bench (tests/seq_tb.sv), in which it drives the
model of section 7 at the model's tt parameters, stepped every 5 ns, with a 100 ns clock. The bench checks the word of a
healthy array, of a cell with its R_E shorted and of one with its R_E doubled, cells just inside and
just outside each window edge, cells whose two samples disagree, a start during a running test,
start held high, and reset in every state of the sequencer. Each word is compared with a fixed
value and with the word that the model's comparators imply, and every output must be known (no X
or Z) after each reset. The bench counts its checks and its failures (rows seq_bench_checks and
seq_bench_failures).

The sequencer is also taken through the kit's stock OpenROAD-flow-scripts for ihp-sg13g2 by
meas/seq_flow.py (flow/seq), with the clock test_clk at 100 ns, timed at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, with a hold margin of 0.1 ns asked of
the flow's repair. Its worst setup and hold slacks and the violations left after detailed routing
are the rows seq_setup, seq_hold and seq_route of section 5.2.

### 6.5 Margins over mismatch

The window decision was simulated over fixed-seed mismatch samples of the whole driver with the
extracted array: 20 at tt, 27 C, and 10 each at slow_cold and fast_hot (`make testmode-margins`,
benches/review.toml, run of 2026-12-23, 280 decks, 205 CPU-minutes). Each sample ran the sequence
healthy, with every cell's R_E shorted, and with every cell's R_E doubled, on the same draws. The
test enables one cell at a time, and a single defective cell gave the same comparator inputs as all
eight within 0.06 uV (cell 5, tt, samples 1 and 2). The comparators' rising and falling trip points
were found on the same draws, to within 0.0625 mV: each comparator is set to its far state, its
input is stepped, and its latch's input is read 1.0 us later, as the sequencer strobes 1.3 us after
an enable. Each margin is taken against the trip point that would switch the decision, so offset
and hysteresis both count against it. The least margins are given below.

| corner    | samples | least healthy margin (mV) | least shorted-R_E margin (mV) | least doubled-R_E margin (mV) | healthy parts failed | faulty parts passed |
|-----------|---------|---------------------------|-------------------------------|-------------------------------|----------------------|---------------------|
| tt        | 20      | 17.57                     | 453.0                         | 10.35                         | 0                    | 0                   |
| slow_cold | 10      | 16.56                     | 321.3                         | 8.44                          | 0                    | 0                   |
| fast_hot  | 10      | 25.27                     | 627.2                         | 15.98                         | 0                    | 0                   |

The sequencer's own words agreed in every sample: 255 healthy, 0 with every R_E shorted or
doubled. At the comparators' inputs alone the least margins were 22.51, 19.62 and 28.33 mV healthy
and 15.79, 12.63 and 20.54 mV doubled. The comparators' offsets had standard deviations of 1.5 to
2.3 mV, and read 1.0 us after a step their half-hysteresis was 2.0 to 6.0 mV (about 0.7 mV less
after 3.0 us); the 2.4 mV of section 6.1 is the DC figure. The doubled-R_E margin is the tightest:
at slow_cold it averaged 16.7 mV with a standard deviation of 3.8 mV a cell, so a normal tail puts
an escape at about 4e-5 a part over eight cells (an estimate, not a simulated count). The sensed
rail settled within 0.25 us of each cell's enable over the 40 samples, against the 1.2 us that the
sequencer allows.

## 7. Model and its agreement

The timed real-number model (model/leybal_model.sv) has the driver's own ports (en, tm, strobe,
en_cell[7:0], win_hi and win_lo) and two real ones, the available input power pin_dbm and the
output power pout_dbm, with iq_ma the array's current. A task, set_cell, gives a cell its own R_E
scale and temperature offset. Its parts are the equations below, stepped every nanosecond by
default (the sequencer's bench steps it every 5 ns, which gave the same words and window edges).

| part             | equation                                                                       | parameters                                               |
|------------------|--------------------------------------------------------------------------------|----------------------------------------------------------|
| AM-AM            | v_out = G v / (1 + (G v / V_sat)^(2p))^(1/(2p)), v the source's EMF amplitude  | g0_db, psat_dbm, knee                                    |
| wake-up          | second-order step of the bias after a delay from en                            | wake_delay_ns, wake_fn_mhz, wake_zeta                    |
| cell current     | vb = Vbe(I_C/2, T_j) + I_C (1 + 1/beta) R_E + I_C R_B / beta                   | vb_v, re_ohm, rb_ohm, beta, vbe0_v, nvt_mv, dvbe_dt_mv_k |
| self-heating     | T_j rises by P R_th / 2 with time constant R_th C_th, each of two devices      | rth_k_w, cth_pj_k                                        |
| thermal coupling | each neighbour's power P_n adds R_c P_n with time constant tau_c               | couple_k_w, couple_tau_ns                                |
| test window      | the rail current follows the enabled cell with rail_tau_ns, compared at strobe | win_lo_ma, win_hi_ma, rail_tau_ns                        |

The gain and saturation scale with the bias and with the array's current at rest, so a cold,
hot or defective cell moves the output as well as its own current. The parameters come from block
runs of the model bench at the same corner (meas/model_run.py): the operating points and the kit's
devices give the cells' terms, the wake-up transient and the sensed rail give the loop's and the
window's, and the rf_p1db drive sweep, with the array's input written, gives the gain, the
saturation level and the knee. R_th and C_th are the kit's npn13G2 values, and the coupling is
that of a point source on silicon at the array's 72 um pitch, since the kit models none. P1dB is
never a parameter. The bench finds it on the model's own sweep in Icarus and prints its distance
from the transistors' P1dB at that corner (row model_p1db). model/params_tt.txt is the tt set,
generated by `make model-params`.

The table below gives every figure that the model bench printed at each corner in the run of
section 5.

<!-- generated: tools/datasheet_tables.py model -->
| figure                         | tt       | slow_cold | fast_hot |
|--------------------------------|----------|-----------|----------|
| model.cell_ic_err_pct          | 0.007871 | -0.1626   | 0.3649   |
| model.hot_cell_err_pct         | 0.3883   | 0.4586    | 0.3428   |
| model.p1db_delta_db            | 0.01963  | 0.05844   | 0.02216  |
| model.p1db_model_dbm           | 8.677    | 8.065     | 9.317    |
| model.p1db_transistor_dbm      | 8.657    | 8.007     | 9.339    |
| rf_p1db.p1db_dbm (transistors) | 8.657    | 8.007     | 9.339    |

The model's figures as its bench printed them, and the extracted array's P1dB, ci7.
<!-- end generated -->

Two records are too long for the transistors and come from the model with model/params_tt.txt
(`make model-records`, tools/model_records.py, model results, not transistors). In the first, en
and a burst at the model's input P1dB (-13.47 dBm available) start together. The output reaches
8.536 dBm by 1 us, and over the next 99 us the array's current rises from 27.74 to 27.76 mA and the
output by 0.002 dB as the junctions warm. In the second, cell 3 is given a 10 K offset at t = 0 in
mission with no RF. Its current rises by 5.30 % at once and by 5.45 % within 20 ns, as its own
heating settles, while the transistors' hotcell bench gives 5.07 % at tt, 27 C.

![model: burst from enable](plots/model_burst_tt.png)

![model: cell 3 stepped 10 K hotter](plots/model_hotstep_tt.png)

## 8. Layout

The output array is drawn by layout/pa_array.py from the kit's PCells with KLayout's Python
module. It holds one column a cell at a 72 um pitch, cells 0 to 7 from left to right as
translated copies centred between cells 3 and 4, with a dummy column of two npn13G2 Nx 4 at each end. Each
column holds, from the bottom, the drive line, C_F, R_G and R_B, the cell's two transistors 16 um
apart, the collector bus on TopMetal2, R_E and above it the two capacitors of C_E. R_FB and C_FB
sit at the centre, where col and drv are fed. The drawing is 676 um by 317 um.

The picture below is generated by `make layout-plot` from the drawn GDS.

![the drawn array](plots/pa_array.png)

In ci7 the array's own configuration (`signoff run signoff/pa_array.toml`, kind analog) ended in
SIGNOFF PASS with the results below.

| check        | result                                                                        |
|--------------|-------------------------------------------------------------------------------|
| DRC          | no violation (KLayout, the kit's deck, no density or antenna rules)           |
| LVS          | 66 devices and 19 ports match                                                 |
| extraction   | 1350 fF of wiring capacitance, no resistors (capacitance only)                |
| array_spread | under 1e-10 % at every corner against 1 %, eight cells on one bias line       |
| layout fault | R_E drawn at half its length in every cell, caught by LVS                     |

## 9. What is unmet

The run of section 5 ended in SIGNOFF PASS: every row of the specification and every project row
was met, and every planted fault was caught. signoff/pending holds no row of the specification. It
holds the project's own items of the review of the drawn array (design review D1 to D5), which stay
open until the array is redrawn, as given below. Outside CI, the mismatch bench's operating point
fails at fast_hot, sample 2 (NaN in the self-heating HBTs' first Newton step from the 85 C start
point; Leybal design failures, entry 65); the mismatch rows run at tt alone.

<!-- generated: tools/datasheet_tables.py pending -->
| open item          | reason                                                                                                                                                                                                  |
|--------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| drawn_array_paths  | design review D1, D2 and D4: the array's RF and DC paths of a fraction of an ohm within the kit's current limits, a drawn ground bus, the path table and a recorded rc-extraction run are not built yet |
| drawn_array_ties   | design review D3: the live HBTs' substrate tie rings are not contacted or strapped to a grounded ring yet                                                                                               |
| drawn_array_halves | design review D5: cells as two self-contained halves mirrored about the array's centre, with the one-device hot run and the half-cell test cases, are not built yet                                     |
<!-- end generated -->

## 10. Runs outside CI

These runs are make targets (benches/review.toml, with `signoff sim`), too long for CI. The
figures below are from their runs of 2026-12-23 on the circuit of section 5, with the extracted
array and the other blocks as schematics.

The crossings of the operating ranges (`make crossings`, 106 minutes on three cores) ran each
block's shortest bench at the four crossings below. The mixed crossings keep the MOS at tt. Every
row was met at each crossing except nodeset, whose cold start failed at all four as it then did at
the corners. After the fix of design review D7 (the cold ramp raises the IO rail last), nodeset
alone at the four crossings (`make crossings CROSSING_BENCHES=nodeset JOBS=1`, 2026-12-23) was met
at every one: 2.3e-5, 2.2e-5, 1.4e-5 and 1.6e-4 % in the order of the table, against 1 %. The
P1dB column is from the rf_p1db bench of that day, whose 14 plateaus read 0.06 to 0.13 dB low
(Leybal design failures, entry 53). At the ss crossing the loop bench's operating point failed on its first start point
(Leybal design failures, entry 49); the figure given is from its run after the fix
(`signoff sim benches/review.toml loop --corner cross_ss_cold_high`). The words are those of the
healthy, shorted-R_E and doubled-R_E cases.

| crossing                                | P1dB dBm | gain dB | mu_min | ib at 6 dBm uA | drop at 6 dBm dB | hot cell % | loop PM deg | wake us | pq mW | vce peak V | eff % | words       |
|-----------------------------------------|----------|---------|--------|----------------|------------------|------------|-------------|---------|-------|------------|-------|-------------|
| ff, 85 C, 1.14 V, 2.97 V                | 8.675    | 22.58   | 1.072  | 3.743          | 0.418            | 4.94       | 79.16       | 0.660   | 52.2  | 1.748      | 21.13 | 255/251/223 |
| ss, -20 C, 1.26 V, 3.63 V               | 8.213    | 23.14   | 1.048  | 4.839          | 0.501            | 5.04       | 80.76       | 0.995   | 47.3  | 1.836      | 20.66 | 255/251/223 |
| hbt bcs, res and cap wcs, 85 C, 1.14 V  | 7.400    | 22.29   | 1.048  | 3.149          | 0.655            | 4.82       | 79.83       | 0.842   | 43.4  | 1.604      | 18.81 | 255/251/223 |
| hbt wcs, res and cap bcs, -20 C, 1.26 V | 9.676    | 22.96   | 1.071  | 5.753          | 0.320            | 5.11       | 80.48       | 0.748   | 56.6  | 2.006      | 24.44 | 255/251/223 |

The hbt bcs crossing with slow passives at 85 C gives the least P1dB (7.40 dBm) and efficiency
(18.81 %). At the hbt wcs crossing with fast passives, the collector reaches 2.01 V at P1dB, the
upper end of the model's fitted range, with base current still flowing into every base.

Design review R5 and D10 (`make testmode-margins`) are given in section 6.5. Design review R7 (`make loop-drive`) loaded each bias line as under the 6 dBm drive, and the loop's phase
margin moved by under 0.05 degree at tt (27 C, 1.2 V), slow_cold (-20 C, 1.14 V) and fast_hot
(-20 C, 1.26 V).

## 11. Regenerating the tables and curves

The tables of sections 3, 4, 5, 7 and 9 are generated from a sign-off run's spec folder and spliced
into this file between their markers. The label names the run in the text and the tag in the
tables.

    python3 tools/datasheet_tables.py build/signoff/leybal/spec --label "LABEL" --tag TAG --splice doc/datasheet.md

The curves of section 5.5 come from the same run folder, and the hot-cell curve from its own sweep.
The model's sweep, when it exists, is a text file of two columns (pin_dbm, pout_dbm, with pin the
available input power).

    signoff sim signoff/leybal.toml hotcell --corner tt --at temp=-20,0,27,55,85 -j 2 --out build/hotcell_sweep
    python3 tools/plots.py build/signoff/leybal/spec --tag TAG --hotcell build/hotcell_sweep/spec \
        --hotcell-tag "signoff sim, 5 temperatures" [--model FILE]
