# Leybal 2.45 GHz power-amplifier driver, datasheet

## 1. Description

Leybal is the 2.45 GHz power-amplifier driver of a radio SoC on IHP SG13G2. It delivers at least
6 dBm at 1 dB compression into 50 ohm from a 1.2 V collector rail, with at least 14 dB of
small-signal gain, in class A. A common-emitter pre-driver with resistive feedback drives an
output array of eight npn13G2 cells in parallel, and a low-pass match takes the collectors' swing
into the load.

Each cell is two self-contained halves, and each half has its own split ballast. The DC ballast
is the half's rsil emitter resistor R_E (69.4 ohm; 34.7 ohm a cell), which its own MIM capacitor
C_E (6.5 pF) shorts at 2.45 GHz, and the base takes its bias through a small rppd resistor R_B
(2 kohm; 1 kohm a cell) while RF arrives through its own MIM. The cells and the halves therefore
share current evenly without the RF degeneration of R_E or the bias shift of a large base
ballast. A replica-bias loop on the 3.3 V IO rail holds each cell near 3.36 mA as beta moves, and a
production test mode checks every cell's current against a window and returns an 8-bit pass word.

The circuit is hand-written SPICE in four blocks. The output array is drawn, and every figure of
sections 4 and 5 comes from its extracted netlist, with the other blocks simulated as schematics
with junction areas and estimated wire loads. Those figures are from the fresh-clone CI run of
2026-12-25 on two cores, named ci12 in this datasheet, unless another run is named.

## 2. Block diagram and pins

### 2.1 Block diagram

The diagram below shows the blocks as built, one half of one cell of the array drawn out.

```
 rfin -|C_IN|-> [predriver] --drv--+--|C_F0a|--R_G0a--+-- Q0a (npn13G2, Nx 4) -- R_E0a || C_E0a -- gnd
   L_PD, R_PF to vcc ^ ipd         |                 +-- R_B0a -- b0 <-[sw0]- vb
                     |             +-- half b of cell 0 alike, on b0 too
                     |             ... cells 1 to 7 alike            R_FB, C_FB from col to drv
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

| pin        | direction | domain                | function                                                                               |
|------------|-----------|-----------------------|----------------------------------------------------------------------------------------|
| rfin       | input     | RF, 50 ohm            | drive input, DC-blocked by C_IN (3.75 pF)                                              |
| rfout      | output    | RF, 50 ohm            | output of the low-pass match, DC-blocked by C_OUT (8 pF)                               |
| vcc        | supply    | collector rail, 1.2 V | array (through R_S or its bypass and the choke L_C), pre-driver, replica               |
| vddio      | supply    | IO rail, 3.3 V        | reference, bias_ota, bypass and cell switches                                          |
| dvdd       | supply    | logic rail, 1.2 V     | logic buffers, enable gate, comparators' level shift and flip-flops                    |
| en         | input     | dvdd                  | driver enable, high for on, the bias starting once vcc is good too                     |
| tm         | input     | dvdd                  | test mode, high to open the R_S bypass and select cells by en0 to en7                  |
| strobe     | input     | dvdd                  | the window comparators are latched on its rising edge                                  |
| en0 to en7 | input     | dvdd                  | cell k on vb while enk is high in test mode, ignored while tm is low                   |
| win_hi     | output    | dvdd                  | 1 when the sensed current is above the window's high edge                              |
| win_lo     | output    | dvdd                  | 1 when the sensed current is above the window's low edge                               |
| gnd        | ground    |                       | ground, substrate and every half-cell's emitter return, stiff at the pin (section 3.1) |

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
85 C as well. Mismatch is judged over 30 fixed-seed samples at each corner, at tt by the
specification's rows and at slow_cold and fast_hot by the project's own. One cell 10 K hotter than
the others is modelled by an instance temperature offset on its two transistors, on top of the
kit's self-heating (Rth 3260 K/W and Cth 1.6 pJ/K for each npn13G2 of Nx 4).

### 3.1 Supply at the pins

The driver carries its own decoupling, and every figure of this datasheet assumes rails that are
stiff at its pins. rf_sp holds vcc, vddio and dvdd on ideal sources at the pins, and the other
benches feed them through 0.1, 0.5 and 1 ohm. The driver stays stable with a resistance of up to
0.1 ohm in each rail but not with an inductance in series with vcc. With 0.2 ohm and 0.05 nH on
vcc alone mu was 1.072 at fast_hot, -20 C, and with 0.1 nH 0.944 at 2.82 GHz (runs of 2026-12-24
on the drawing of ci11, whose TopMetal2 stood 2 to 4 um apart, not repeated). The array's return
current through the vcc pin then moves the cold ends of the pre-driver's load (L_PD through R_PF,
and R_PD), which closes a loop near 1.4 GHz, where the driver's gain peaks. An inductance on vddio
or dvdd alone (1 nH with 0.2 ohm) left mu at 1.072 in those runs. The integrator must therefore
hold vcc stiff at the pin, within 0.05 nH of series inductance. gnd must be as stiff. Every figure
assumes gnd, the rails' returns and both RF ports on one ground, and with an inductance in common
in the ground return mu falls under 1 and the driver can oscillate.

The table below gives mu and the gain over the supply sweep of design review E4, each rail fed the
same way (`make supply-sweep`, 2026-12-25, extracted array, other blocks as schematics). mu's least
value is 1.048 with the rails stiff or through 0.1 ohm, and -0.233 at 1.47 GHz with the bond wire,
which is unmet (section 9).

| corner    | temperature | mu, stiff | mu, 0.1 ohm | mu, 1 nH and 0.2 ohm | gain, stiff (dB) | gain, 0.1 ohm (dB) | gain, 1 nH and 0.2 ohm (dB) |
|-----------|-------------|-----------|-------------|----------------------|------------------|--------------------|-----------------------------|
| tt        | -20 C       | 1.058     | 1.058       | -0.191 at 1.42 GHz   | 23.86            | 23.91              | 24.69                       |
| tt        | 85 C        | 1.059     | 1.059       | -0.065 at 1.42 GHz   | 20.87            | 20.93              | 21.63                       |
| slow_cold | -20 C       | 1.048     | 1.048       | -0.147 at 1.37 GHz   | 22.52            | 22.58              | 23.09                       |
| slow_cold | 85 C        | 1.049     | 1.049       | -0.019 at 1.36 GHz   | 19.51            | 19.56              | 20.01                       |
| fast_hot  | -20 C       | 1.072     | 1.072       | -0.233 at 1.47 GHz   | 25.18            | 25.23              | 26.35                       |
| fast_hot  | 85 C        | 1.072     | 1.072       | -0.103 at 1.48 GHz   | 22.18            | 22.23              | 23.26                       |

With vcc stiff, L_PD's cold end was an AC ground and mu fell to 0.972 at 0.74 GHz at fast_hot,
-20 C, where the benches' 0.1 ohm had given 1.066 in ci9. R_PF (1 ohm in L_PD's feed) brings it to 1.072
there, its least value under 5 GHz now 1.078 at 0.49 GHz. It costs 0.10 to 0.22 dB of gain at
the six conditions (rf_sp with stiff rails with and without R_PF, 2026-12-24). It costs 0.04 to
0.06 dB of P1dB at tt (8.796 dBm at 27 C against ci9's 8.842) and 0.085 dB at slow_cold, 85 C
(7.141 against 7.226 dBm), from `signoff sim signoff/leybal.toml rf_p1db` at those conditions.

### 3.2 Operating point in an integrator's deck

The driver needs no start point. The top subcircuit reaches its operating point by Newton, gmin
stepping or source stepping in a plain deck with ideal rails at their values, en and en0 to en7
pulled to dvdd and tm and strobe to ground through 1 kohm, 50 ohm at both RF ports, no nodeset
and ngspice's transient fallback taken away. The plain_op bench solves that deck at both
temperature ends of every corner and compares the array's current with the mission benches' at
the same condition (section 5.3, row plain_op). The benches' own start points (benches/start.inc)
only save Newton iterations.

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
specification's typical figure is its target. A half's base sees a low DC impedance (its R_B of 2 kohm,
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
| tt        | -20 C       | 1.2 V  | 9.08       | 1.855                | 2.79                                     |
| tt        | 27 C        | 1.2 V  | 8.77       | 1.810                | -                                        |
| tt        | 85 C        | 1.2 V  | 8.33       | 1.753                | 6.38                                     |
| slow_cold | -20 C       | 1.14 V | 8.08       | 1.701                | 4.72                                     |
| slow_cold | 85 C        | 1.14 V | 7.12       | 1.590                | 10.7                                     |
| fast_hot  | -20 C       | 1.26 V | 10.08      | 2.023                | 1.46                                     |
| fast_hot  | 85 C        | 1.26 V | 9.48       | 1.922                | 3.43                                     |

From the extracted array in ci12, with P1dB and the peak from rf_p1db and the base current from the
base_current row.
<!-- end generated -->

In ci12 the peak exceeded BVceo's 1.6 V target everywhere but at slow_cold, 85 C (1.590 V), and
stayed far below BVcbo. Every base current was positive, into the base, with the least margin at
fast_hot, -20 C (1.46 uA). There the peak at P1dB (2.023 V) reaches the upper end of the model's fit, so
figures beyond P1dB at that corner rest on an extrapolated model. The base current is judged at
6 dBm only, not at P1dB, and the rf_p1db runs use each corner's own rail (1.14 V at slow_cold).

Each npn13G2 unit carries 0.42 mA at quiescence, an eighth of a cell's 3.36 mA, well inside the
3.5 mA maximum.

## 5. Electrical characteristics

<!-- generated: tools/datasheet_tables.py run -->
The figures are from the fresh-clone CI run of 2026-12-25 (ci12), a `signoff run
signoff/leybal.toml` whose verdict was SIGNOFF PASS.
<!-- end generated -->
That run is tagged ci12 in the tables. Every bench in it simulated the extracted array
(capacitance only) with the other blocks as schematics, and every operating point came from DC
means (ngspice's transient fallback is taken away). Figures are printed as signoff measured them,
each status is signoff's own verdict, and section 9 gives what stays open.

### 5.1 Summary

The main figures are summarized below over every corner and condition that each row ran.

<!-- generated: tools/datasheet_tables.py summary -->
| parameter                           | condition                                | limit             | min    | typ    | max    | unit |
|-------------------------------------|------------------------------------------|-------------------|--------|--------|--------|------|
| output power at 1 dB compression    | every corner                             | >= 6 dBm          | 8.078  | 8.775  | 9.48   | dBm  |
| small-signal power gain at 2.45 GHz | every corner at -20 and 85 C             | >= 14 dB          | 19.51  | 22.5   | 25.18  | dB   |
| gain compression at 6 dBm output    | every corner at -20 and 85 C             | >= -1 and <= 1 dB | 0.3049 | -      | 0.7169 | dB   |
| least mu factor, 10 MHz to 20 GHz   | every corner                             | >= 1              | 1.048  | 1.058  | 1.072  |      |
| collector efficiency at P1dB        | every corner                             | >= 18 %           | 22.2   | 22.54  | 22.61  | %    |
| output third-order intercept        | tt                                       | >= 16 dBm         | 18.98  | 18.98  | 18.98  | dBm  |
| quiescent power, both rails         | tt                                       | <= 72 mW          | 49.44  | 49.44  | 49.44  | mW   |
| current shift of a cell 10 K hotter | every corner at -20 and 85 C             | <= 20 %           | 3.976  | -      | 6.251  | %    |
| cell-current sigma over mean        | tt, 30 mismatch samples                  | <= 5 %            | 0.821  | -      | 2.666  | %    |
| least base current at 6 dBm output  | every corner at -20 and 85 C, vcc 1.26 V | >= 0 uA           | 1.458  | -      | 10.7   | uA   |
| bias-loop phase margin              | every corner at -20 and 85 C             | >= 50 deg         | 78.61  | -      | 81.81  | deg  |
| quiescent-current settling after en | every corner at -20 and 85 C             | <= 2 us           | 0.5944 | 0.7881 | 1.064  | us   |

min and max are over every corner, temperature and sample that the row ran, and typ is tt at 27 C
where the run has it. From the extracted array, ci12.
<!-- end generated -->

### 5.2 Rows of the specification at the three corners

Every locked row is listed below with its figure at each corner. Where a row runs at two
temperatures, both are given, and a mismatch row gives the range of its samples.

<!-- generated: tools/datasheet_tables.py locked -->
| row                | parameter                                                                                                         | limit             | tt                                           | slow_cold                                   | fast_hot                                     | from                                | status       |
|--------------------|-------------------------------------------------------------------------------------------------------------------|-------------------|----------------------------------------------|---------------------------------------------|----------------------------------------------|-------------------------------------|--------------|
| gain               | small-signal transducer power gain at 2.45 GHz, 50 ohm in and out                                                 | >= 14 dB          | 23.86 (-20 C) / 20.87 (85 C)                 | 22.52 (-20 C) / 19.51 (85 C)                | 25.18 (-20 C) / 22.18 (85 C)                 | extracted array, ci12               | met          |
| compression_6dbm   | small-signal gain less the gain at the drive giving 6 dBm output                                                  | >= -1 and <= 1 dB | 0.4002 (-20 C) / 0.5054 (85 C)               | 0.5295 (-20 C) / 0.7169 (85 C)              | 0.3049 (-20 C) / 0.3678 (85 C)               | extracted array, ci12               | met          |
| hot_cell           | one cell 10 K hotter (instance offset, with self-heating): its collector current from the median of the others    | <= 20 %           | 5.71 (-20 C) / 4.47 (85 C)                   | 5.109 (-20 C) / 3.976 (85 C)                | 6.251 (-20 C) / 4.889 (85 C)                 | extracted array, ci12               | met          |
| base_current       | least average base current of the eight cells, positive into the base, at the drive giving 6 dBm on a 1.26 V rail | >= 0 uA           | 2.788 (-20 C, 1.26 V) / 6.379 (85 C, 1.26 V) | 4.723 (-20 C, 1.26 V) / 10.7 (85 C, 1.26 V) | 1.458 (-20 C, 1.26 V) / 3.434 (85 C, 1.26 V) | extracted array, ci12               | met          |
| mismatch           | standard deviation of the eight cell currents over their mean, each fixed-seed sample, no trim                    | <= 5 %            | 0.821 to 2.67 (30 samples)                   | -                                           | -                                            | extracted array, ci12               | met          |
| loop_pm            | replica-bias loop phase margin, with the array's base current as load                                             | >= 50 deg         | 79.56 (-20 C) / 80.43 (85 C)                 | 80.65 (-20 C) / 81.81 (85 C)                | 78.61 (-20 C) / 79.15 (85 C)                 | extracted array, ci12               | met          |
| wake               | from enable until the quiescent current stays within 2% of its final value                                        | <= 2 us           | 0.8457 (-20 C) / 0.7601 (85 C)               | 1.064 (-20 C) / 0.9761 (85 C)               | 0.6708 (-20 C) / 0.5944 (85 C)               | extracted array, ci12               | met          |
| test_healthy       | 8-bit pass word (bit k is cell k) with every cell healthy, sequencer co-simulated                                 | >= 255 and <= 255 | 255                                          | 255                                         | 255                                          | extracted array, ci12               | met          |
| test_short         | pass word with the emitter resistor of cell 2 shorted: bit 2 alone clear                                          | >= 251 and <= 251 | 251                                          | 251                                         | 251                                          | extracted array, ci12               | met          |
| test_double        | pass word with the emitter resistor of cell 5 doubled: bit 5 alone clear                                          | >= 223 and <= 223 | 223                                          | 223                                         | 223                                          | extracted array, ci12               | met          |
| quiescent_power    | quiescent power from both rails, taken from a transient after settling                                            | <= 72 mW          | 49.44                                        | -                                           | -                                            | extracted array, ci12               | met          |
| oip3               | figure twotone.oip3_dbm                                                                                           | >= 16 dBm         | 18.98                                        | -                                           | -                                            | extracted array, ci12               | stretch, met |
| efficiency         | collector efficiency of the array at P1dB                                                                         | >= 18 %           | 22.54                                        | 22.61                                       | 22.2                                         | extracted array, ci12               | stretch, met |
| main_tt            | output power at 1 dB compression into 50 ohm, whole circuit                                                       | >= 6 dBm          | 8.775                                        | -                                           | -                                            | extracted array, ci12               | met          |
| main               | output power at 1 dB compression into 50 ohm, whole circuit                                                       | >= 6 dBm          | 8.775                                        | 8.078                                       | 9.48                                         | extracted array, ci12               | met          |
| rf_stability       | least Edwards-Sinsky mu factor from 10 MHz to 20 GHz                                                              | >= 1              | 1.058                                        | 1.048                                       | 1.072                                        | extracted array, ci12               | met          |
| nodeset            | largest difference of any cell's current between operating points from cold and hot nodesets                      | <= 1 %            | 3.71e-05                                     | 2.301e-05                                   | 2.607e-05                                    | extracted array, ci12               | met          |
| model_p1db         | \|model P1dB - transistor P1dB\|, model parameters from block runs at the same corner                             | <= 0.5 dB         | 0.002991                                     | 0.03792                                     | 0.02285                                      | model against the transistors, ci12 | met          |
| seq_bench_failures | self-checking Icarus bench around the model, with a reset test failing on any unknown output                      | <= 0              | 0                                            | -                                           | -                                            | model (Icarus), ci12                | met          |
| seq_bench_checks   | checks that the bench made                                                                                        | >= 8              | 78                                           | -                                           | -                                            | model (Icarus), ci12                | met          |
| seq_setup          | worst setup slack at the slow and fast corners with a 5% derate, stock OpenROAD flow                              | >= 0 ns           | 77.55                                        | -                                           | -                                            | routed logic, ci12                  | met          |
| seq_hold           | worst hold slack at the slow and fast corners with a 5% derate                                                    | >= 0 ns           | 0.09071                                      | -                                           | -                                            | routed logic, ci12                  | met          |
| seq_route          | violations left after detailed routing                                                                            | <= 0              | 0                                            | -                                           | -                                            | routed logic, ci12                  | met          |
<!-- end generated -->

### 5.3 The project's own rows

The rows below are the project's own, added for the design reviews' cases. They are judged in the
same run.

<!-- generated: tools/datasheet_tables.py project -->
| row                        | parameter                                                                                                                           | limit         | tt                                 | slow_cold                          | fast_hot                           | from                  | status |
|----------------------------|-------------------------------------------------------------------------------------------------------------------------------------|---------------|------------------------------------|------------------------------------|------------------------------------|-----------------------|--------|
| wake_peak                  | peak array current over its final value, IO rail first then a fast vcc step, and en before the IO rail                              | <= 1.5        | 1.017 (-20 C) / 1.004 (85 C)       | 1.003 (-20 C) / 1 (85 C)           | 1.04 (-20 C) / 1.017 (85 C)        | extracted array, ci12 | met    |
| wake_final                 | array current after wake-up from discharged supplies, distance from 26.9 mA                                                         | <= 20 %       | 1.808 (-20 C) / 1.796 (85 C)       | 10.78 (-20 C) / 7.661 (85 C)       | 8.977 (-20 C) / 13.2 (85 C)        | extracted array, ci12 | met    |
| mission_after_test         | least cell current after reset and after done, sequencer co-simulated                                                               | >= 2.4 mA     | 3.357                              | 3                                  | 3.806                              | extracted array, ci12 | met    |
| edge_repeat                | 1 when a cell set at a window edge gives the same word twice with no unknown bit                                                    | >= 1 and <= 1 | 1                                  | -                                  | -                                  | extracted array, ci12 | met    |
| wake_order_settle          | from the last supply good until the array current stays within 2 % of its final value, en high before vddio or tied to dvdd         | <= 2 us       | 0.5411 (-20 C) / 0.4955 (85 C)     | 0.7928 (-20 C) / 0.7232 (85 C)     | 0.3402 (-20 C) / 0.3221 (85 C)     | extracted array, ci12 | met    |
| wake_order_final           | array current at the end of the late-supply runs, distance from 26.9 mA                                                             | <= 20 %       | 1.808 (-20 C) / 1.796 (85 C)       | 10.78 (-20 C) / 7.661 (85 C)       | 8.977 (-20 C) / 13.2 (85 C)        | extracted array, ci12 | met    |
| wake_order_settle_mismatch | as wake_order_settle, every sample of a fixed-seed mismatch run                                                                     | <= 2 us       | -                                  | 0.777 to 0.856 (10 samples)        | -                                  | extracted array, ci12 | met    |
| wake_order_final_mismatch  | as wake_order_final, every sample of a fixed-seed mismatch run                                                                      | <= 20 %       | -                                  | 8.63 to 13.1 (10 samples)          | -                                  | extracted array, ci12 | met    |
| bias_off                   | largest array current while the bias is meant to be off (en low or vddio under a third), over 26.9 mA, four supply orders           | <= 1 %        | 0.004694 (-20 C) / 0.002394 (85 C) | 0.004853 (-20 C) / 0.002777 (85 C) | 0.004143 (-20 C) / 0.01898 (85 C)  | extracted array, ci12 | met    |
| bias_mismatch              | sigma over mean of the mean cell current, fixed-seed mismatch samples (a ratio)                                                     | <= 0.04       | 0.02033 (sigma/mean of 30 samples) | -                                  | -                                  | extracted array, ci12 | met    |
| plain_op                   | array quiescent current of a plain deck (ideal rails, 50 ohm ports, no nodeset), distance from the mission benches' operating point | <= 2 %        | 0.5032 (-20 C) / 0.4102 (85 C)     | 0.5312 (-20 C) / 0.4308 (85 C)     | 0.4714 (-20 C) / 0.3846 (85 C)     | extracted array, ci12 | met    |
| mismatch_corners           | as mismatch, every fixed-seed sample at slow_cold and fast_hot                                                                      | <= 5 %        | -                                  | 0.872 to 2.86 (30 samples)         | 0.785 to 2.52 (30 samples)         | extracted array, ci12 | met    |
| bias_mismatch_corners      | as bias_mismatch, fixed-seed samples at slow_cold and fast_hot (a ratio)                                                            | <= 0.04       | -                                  | 0.02087 (sigma/mean of 30 samples) | 0.02033 (sigma/mean of 30 samples) | extracted array, ci12 | met    |
| mu_temps                   | least Edwards-Sinsky mu factor from 10 MHz to 20 GHz, rails stiff at the pins, each corner at -20 C and 85 C                        | >= 1          | 1.058 (-20 C) / 1.059 (85 C)       | 1.048 (-20 C) / 1.049 (85 C)       | 1.072 (-20 C) / 1.072 (85 C)       | extracted array, ci12 | met    |
| p1db_temps_tt              | output power at 1 dB compression into 50 ohm, whole circuit, tt at -20 C and 85 C                                                   | >= 6 dBm      | 9.084 (-20 C) / 8.333 (85 C)       | -                                  | -                                  | extracted array, ci12 | met    |
| p1db_temps_slow            | output power at 1 dB compression into 50 ohm, whole circuit, slow_cold at 85 C                                                      | >= 6 dBm      | -                                  | 7.12 (85 C)                        | -                                  | extracted array, ci12 | met    |
| p1db_temps_fast            | output power at 1 dB compression into 50 ohm, whole circuit, fast_hot at -20 C                                                      | >= 6 dBm      | -                                  | -                                  | 10.08 (-20 C)                      | extracted array, ci12 | met    |
<!-- end generated -->

### 5.4 Efficiency at both temperature ends

Collector efficiency of the array at P1dB is a stretch figure (18 %). It is given below at both
temperature ends of every corner, from each rf_p1db run of the main and p1db_temps rows, and the
last column says where it falls under 18 %. In ci12 it falls under at slow_cold, 85 C alone
(17.75 %), where the rail is lowest and the junctions hottest. The redrawn array had given 18.18 %
there in ci9, and R_PF's damping (section 3.1) took P1dB there down by 0.085 dB and the efficiency
with it. On the first drawing (ci7) it was 17.67 %, and the independent measurement of the design
review gave 17.6 % on that drawing.

<!-- generated: tools/datasheet_tables.py efficiency -->
| corner    | temperature | vcc    | P1dB (dBm) | collector efficiency (%) | against 18 % |
|-----------|-------------|--------|------------|--------------------------|--------------|
| tt        | -20 C       | 1.2 V  | 9.08       | 24.49                    | at or above  |
| tt        | 27 C        | 1.2 V  | 8.77       | 22.54                    | at or above  |
| tt        | 85 C        | 1.2 V  | 8.33       | 20.07                    | at or above  |
| slow_cold | -20 C       | 1.14 V | 8.08       | 22.61                    | at or above  |
| slow_cold | 85 C        | 1.14 V | 7.12       | 17.75                    | UNDER        |
| fast_hot  | -20 C       | 1.26 V | 10.08      | 26.34                    | at or above  |
| fast_hot  | 85 C        | 1.26 V | 9.48       | 22.20                    | at or above  |

From rf_p1db on the extracted array in ci12, every corner and temperature that the main and
p1db_temps rows ran.
<!-- end generated -->

### 5.5 Curves

The curves are drawn by tools/plots.py (section 11). Each title names its bench, corner, netlist
and run.

Transducer gain, input and output match and the mu factor from 10 MHz to 20 GHz at tt, 27 C, from
rf_sp in ci12, with the rails stiff.

![S-parameters and mu at tt](plots/gain_tt.png)

Output power and gain against available input power at tt, 27 C, from rf_p1db's two passes (the
first pass's 21-period levels and the settled pair around P1dB) in ci12, with the model's own sweep from the model bench of the same run (section 7) on the same axes.
The red line is 1 dB under the small-signal gain.

![output power and gain against input power at tt](plots/compression_tt.png)

Collector current of every cell against temperature at tt, with cell 3 10 K hotter than the
others, from the hotcell bench run at -20, 0, 27, 55 and 85 C on the extracted array
(`signoff sim signoff/leybal.toml hotcell --corner tt --at temp=-20,0,27,55,85 -j 5`, run of
2026-12-25 on the circuit of ci12). The hot cell carries 5.7 % more than the median of the
others at -20 C, 5.1 % at 27 C and 4.5 % at 85 C. The seven others share one current, since the
bench draws no mismatch.

![cell currents against temperature, one cell hot](plots/hotcell_tt.png)

Start-up from discharged supplies at tt, 27 C, from the wake bench's main run in ci12. The supplies
ramp over 1 us and en rises at 2 us. The array current settles within 2 % by 0.79 us after en.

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

| case                                | word | hex  | figure                |
|-------------------------------------|------|------|-----------------------|
| every cell healthy                  | 255  | 0xFF | testmode.healthy_word |
| R_E of cell 2 shorted (both halves) | 251  | 0xFB | testmode.short_word   |
| R_E of cell 5 doubled (both halves) | 223  | 0xDF | testmode.double_word  |

A shorted R_E lifts the cell's current above the high edge and a doubled R_E takes it under the
low edge. One half's R_E shorted or doubled is listed in section 8.5: the shorted half is caught,
the doubled half is not. The words of each run are in section 5.2, and the margins over mismatch in section 6.5.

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
redrawn array extracted: 20 at tt, 27 C, and 10 each at slow_cold and fast_hot (`make
testmode-margins`, benches/review.toml, run of 2026-12-24, about 47 minutes on five jobs). Each
sample ran the sequence healthy, with every cell's R_E shorted (both halves), and with every
cell's R_E doubled, on the same draws. The comparators' rising and falling trip points were found
on the same draws, to within 0.0625 mV: each comparator is set to its far state, its input is
stepped, and its latch's input is read 1.0 us later, as the sequencer strobes 1.3 us after an
enable. Each margin is taken against the trip point that would switch the decision, so offset and
hysteresis both count against it. The least margins are given below.

| corner    | samples | least healthy margin (mV) | least shorted-R_E margin (mV) | least doubled-R_E margin (mV) | healthy parts failed | faulty parts passed |
|-----------|---------|---------------------------|-------------------------------|-------------------------------|----------------------|---------------------|
| tt        | 20      | 18.72                     | 449.0                         | 14.95                         | 0                    | 0                   |
| slow_cold | 10      | 22.40                     | 342.9                         | 12.16                         | 0                    | 0                   |
| fast_hot  | 10      | 30.10                     | 631.0                         | 18.22                         | 0                    | 0                   |

The least margins moved from those of the first drawing (17.57, 16.56 and 25.27 mV healthy,
10.35, 8.44 and 15.98 mV doubled), all of them up. The sequencer's own words agreed in every
sample: 255 healthy, 0 with every R_E shorted or doubled. At the comparators' inputs alone the
least margins were 22.40, 26.62 and 33.70 mV healthy and 16.01, 16.60 and 23.39 mV doubled, at
tt, slow_cold and fast_hot. The comparators' offsets had standard deviations of 1.1 to 1.9 mV, and
the hysteresis that the bench prints, read 1.0 us after a step, was 1.6 to 5.0 mV. The
doubled-R_E margin is the tightest: at slow_cold it averaged 18.6 mV with a standard deviation of
3.9 mV a cell, so a normal tail puts an escape at about 6e-6 a part over eight cells (an estimate,
not a simulated count). The sensed rail settled within 0.27 us of each cell's enable over the 40
samples, against the 1.2 us that the sequencer allows. The same run's check of the method
(testmode_check, cell 5 defective alone against all eight, tt, samples 1 and 2) printed 0.05 uV
shorted and 0 uV doubled, both samples alike, which signoff then leaves unmeasured (signoff/pending,
review_r5_check).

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
that of a point source on silicon at the array's 70 um half-column pitch, since the kit models none. P1dB is
never a parameter. The bench finds it on the model's own sweep in Icarus and prints its distance
from the transistors' P1dB at that corner (row model_p1db). model/params_tt.txt is the tt set,
generated by `make model-params`; the committed set is still that of the first drawing (g0 23.01 dB
against 22.64 dB on the redrawn array, `make model-params` of 2026-12-24, not committed), which
the logic bench and the records below use. Design review E1 replaces these fits by block runs.

The table below gives every figure that the model bench printed at each corner in the run of
section 5.

<!-- generated: tools/datasheet_tables.py model -->
| figure                         | tt       | slow_cold | fast_hot |
|--------------------------------|----------|-----------|----------|
| model.cell_ic_err_pct          | 0.008646 | -0.168    | 0.3971   |
| model.hot_cell_err_pct         | 0.3875   | 0.4468    | 0.3515   |
| model.p1db_delta_db            | 0.002991 | 0.03792   | 0.02285  |
| model.p1db_model_dbm           | 8.778    | 8.116     | 9.457    |
| model.p1db_transistor_dbm      | 8.775    | 8.078     | 9.48     |
| rf_p1db.p1db_dbm (transistors) | 8.775    | 8.078     | 9.48     |

The model's figures as its bench printed them, and the extracted array's P1dB, ci12.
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

### 8.1 Floor plan

The output array is drawn by layout/pa_array.py from the kit's PCells with KLayout's Python
module; the architecture, section 4.2, gives its floor plan. The sixteen halves stand in two rows
of eight half-columns at a 70 um pitch about the collector bus, row B being row A turned by 180
degrees about the centre, so that the two halves of every cell sit at points mirrored through the
centre and every cell's centroid is the array's. The feedback halves stand at the middle of each
row, a dummy npn13G2 at each end of each row, and col, drv, the b tracks and gnd are labelled at
the middle.

| figure                  | value                                  |
|-------------------------|----------------------------------------|
| size                    | 740.0 by 252.0 um                      |
| area                    | 0.186 mm2 (0.214 mm2 before, 676 by 317 um) |
| aspect ratio            | 2.94                                   |
| devices                 | 16 npn13G2 Nx 4, 16 rsil, 34 rppd, 34 cap_cmim; 4 dummy npn13G2 |
| tie contacts            | 36 on each live npn13G2's ring, strapped to the rows' substrate rails |
| TopMetal2 spacing       | 5 um between the collector bus, the shield, the drive bus and the ground plane's bands (TM2.bR) |

The size is the one the script prints. The picture below is generated by `make layout-plot` from
the drawn GDS: row A above the collector bus, row B below it.

![the drawn array](plots/pa_array.png)

### 8.2 Sign-off of the array

In ci12 the array's own configuration (`signoff run signoff/pa_array.toml`, kind analog) ended in
SIGNOFF PASS with the results below, and make wide-space, in the same run, found no place under the
kit's rules on the space beside wide metal.

| check        | result                                                                                                                    |
|--------------|---------------------------------------------------------------------------------------------------------------------------|
| DRC          | no violation (KLayout, the kit's deck, no density or antenna rules)                                                       |
| wide metal   | no place under M1.e, M1.f, M2.e to M5.f or TM2.bR (tools/wide_space.py), which the kit's deck does not report (section 9) |
| LVS          | 100 devices and 11 ports match, every tie ring and dummy on gnd                                                           |
| extraction   | 2672 fF of wiring capacitance, no resistors (capacitance only)                                                            |
| array_spread | 2.3e-9 % at most over the three corners against 1 %, eight cells on one bias line                                         |
| layout fault | R_E drawn at half its length in every half-cell, caught by LVS                                                            |

### 8.3 Paths and current densities

The tables below come from `make paths` (tools/path_table.py), which reads the via counts and wire
widths that layout/pa_array.py wrote beside the GDS; they were copied here from that run and are
regenerated with it. The figures are the kit's typical sheet and via resistances and its maximum DC
currents, SG13G2 Process Specification Rev. 1.2, sections 2.13 to 2.15. The currents are a half's:
2.0 mA at DC, the largest average of a half over rf_p1db's drive sweep in the sign-off run
(1.99 mA at fast_hot, 85 C; 1.91 mA quiescent there), and 4.4 mA at the RF peak (4.33 mA at
fast_hot, -20 C); C_E and C_F carry no DC, C_F's RF current is bounded by 1.2 V across R_G alone
(8.2 mA), and R_E's RF share (2.4 mA at its peak) is a hand estimate from C_E's 10 ohm. The ground
plane's row is that of the half of row B next to the centre, whose current goes round an end to
the gnd port, with every half's current on the segments it shares.

Each half's C_E branch (0.666 ohm), emitter DC path (0.964 ohm) and RF feed (1.753 ohm) is within
its limit (1, 1 and 2 ohm), and every wire and via is within the kit's DC limits. The shared
ground plane adds 0.601 ohm for that farthest half, counted as every half's current flowing
through it; with it, that half's C_E branch to the gnd port is 1.267 ohm. The PCell's own 32 Via1
from the emitter fingers to its strap are the largest share of both emitter paths. At the RF
peak R_E's contacts (1.11 mA/um) and R_G's Metal1 link (6.2 mA/um) are over the DC figures,
which the kit gives for average current only.

<!-- generated: tools/path_table.py build/pa_array.paths.json (make paths) -->
The tables below were generated by tools/path_table.py from the via counts and wire widths that layout/pa_array.py drew, with the typical figures of the SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.14 (resistance) and 2.15 (maximum current for 11 years at 105 C). The paths are those of one half, whose segments are in series. A segment that n halves share drops n times their current, so it counts n times its resistance.

| path | resistance ohm | limit ohm | result | worst segment (share) |
|---|---|---|---|---|
| C_E branch | 0.666 | 1 | met | emitter fingers to strap, in the PCell (42 %) |
| emitter DC path | 0.964 | 1 | met | emitter fingers to strap, in the PCell (29 %) |
| RF feed | 1.753 | 2 | met | drive trunk to row B (21 %) |
| collector riser | 0.746 | none | no limit | collector stack, TopVia2 (25 %) |
| ground bus, the farthest half to the gnd port | 0.601 | none | no limit | ground vertical, row B to row A (27 %) |

Every segment carries the current of the halves it serves, 2 mA each at DC and 4.4 mA at the RF peak. Because the kit's limits are electromigration figures, which the average current sets, only DC is a failure and an RF peak over the limit is marked.
The C_E branch carries its own currents, 0 mA at DC and 4.4 mA at the RF peak.
The emitter DC path carries its own currents, 2 mA at DC and 2.4 mA at the RF peak.
The RF feed carries its own currents, 0 mA at DC and 8.16327 mA at the RF peak.

| path | part | layer | halves | count or width | resistance ohm | per half ohm | DC | RF peak | kit limit | worst ratio | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| C_E branch | emitter fingers to strap, in the PCell | Via1 | 1 | 32 vias | 0.281 | 0.281 | 0.000 mA/via | 0.138 mA/via | 0.4 mA/via | 0.34 (RF peak) | met |
| C_E branch | emitter strap to its stack | Metal2 | 1 | 7.4 um (4 um long) | 0.048 | 0.048 | 0.000 mA/um | 0.595 mA/um | 2 mA/um | 0.30 (RF peak) | met |
| C_E branch | emitter stack, Via2 | Via2 | 1 | 196 vias | 0.046 | 0.046 | 0.000 mA/via | 0.022 mA/via | 0.4 mA/via | 0.06 (RF peak) | met |
| C_E branch | emitter stack, Via3 | Via3 | 1 | 196 vias | 0.046 | 0.046 | 0.000 mA/via | 0.022 mA/via | 0.4 mA/via | 0.06 (RF peak) | met |
| C_E branch | emitter stack, Via4 | Via4 | 1 | 196 vias | 0.046 | 0.046 | 0.000 mA/via | 0.022 mA/via | 0.4 mA/via | 0.06 (RF peak) | met |
| C_E branch | emitter stack, TopVia1 | TopVia1 | 1 | 49 vias | 0.045 | 0.045 | 0.000 mA/via | 0.090 mA/via | 1.4 mA/via | 0.06 (RF peak) | met |
| C_E branch | emitter strap up to C_E | TopMetal1 | 1 | 9 um (23.5 um long) | 0.047 | 0.047 | 0.000 mA/um | 0.489 mA/um | 15 mA/um | 0.03 (RF peak) | met |
| C_E branch | C_E bottom plate | Metal5 | 1 | 65.8 um (65.8 um long) | 0.088 | 0.088 | 0.000 mA/um | 0.067 mA/um | 2 mA/um | 0.03 (RF peak) | met |
| C_E branch | bottom plate to the ground rail | TopVia1 | 1 | 308 vias | 0.007 | 0.007 | 0.000 mA/via | 0.014 mA/via | 1.4 mA/via | 0.01 (RF peak) | met |
| C_E branch | ground rail | TopMetal1 | 1 | 64.26 um (4.8 um long) | 0.001 | 0.001 | 0.000 mA/um | 0.068 mA/um | 15 mA/um | 0.00 (RF peak) | met |
| C_E branch | ground rail to the ground plane | TopVia2 | 1 | 96 vias | 0.011 | 0.011 | 0.000 mA/via | 0.046 mA/via | 10 mA/via | 0.00 (RF peak) | met |
| emitter DC path | emitter fingers to strap, in the PCell | Via1 | 1 | 32 vias | 0.281 | 0.281 | 0.062 mA/via | 0.075 mA/via | 0.4 mA/via | 0.19 (RF peak) | met |
| emitter DC path | emitter strap to R_E | Metal2 | 1 | 6 um (6.83 um long) | 0.100 | 0.100 | 0.333 mA/um | 0.400 mA/um | 2 mA/um | 0.20 (RF peak) | met |
| emitter DC path | R_E emitter end | Via1 | 1 | 99 vias | 0.091 | 0.091 | 0.020 mA/via | 0.024 mA/via | 0.4 mA/via | 0.06 (RF peak) | met |
| emitter DC path | R_E emitter-end contact, in the PCell | Metal1 | 1 | 2.16 um (0.26 um long) | 0.013 | 0.013 | 0.926 mA/um | 1.111 mA/um | 1 mA/um | 1.11 (RF peak) | met, RF peak over |
| emitter DC path | R_E ground-end contact, in the PCell | Metal1 | 1 | 2.16 um (0.26 um long) | 0.013 | 0.013 | 0.926 mA/um | 1.111 mA/um | 1 mA/um | 1.11 (RF peak) | met, RF peak over |
| emitter DC path | R_E ground-end pad to its stack | Metal1 | 1 | 4.22 um (2.9 um long) | 0.076 | 0.076 | 0.474 mA/um | 0.569 mA/um | 1 mA/um | 0.57 (RF peak) | met |
| emitter DC path | R_E ground end, Via1 | Via1 | 1 | 161 vias | 0.056 | 0.056 | 0.012 mA/via | 0.015 mA/via | 0.4 mA/via | 0.04 (RF peak) | met |
| emitter DC path | R_E ground end, Via2 | Via2 | 1 | 161 vias | 0.056 | 0.056 | 0.012 mA/via | 0.015 mA/via | 0.4 mA/via | 0.04 (RF peak) | met |
| emitter DC path | R_E ground end, Via3 | Via3 | 1 | 161 vias | 0.056 | 0.056 | 0.012 mA/via | 0.015 mA/via | 0.4 mA/via | 0.04 (RF peak) | met |
| emitter DC path | R_E ground end, Via4 | Via4 | 1 | 161 vias | 0.056 | 0.056 | 0.012 mA/via | 0.015 mA/via | 0.4 mA/via | 0.04 (RF peak) | met |
| emitter DC path | R_E ground end, TopVia1 | TopVia1 | 1 | 39 vias | 0.056 | 0.056 | 0.051 mA/via | 0.062 mA/via | 1.4 mA/via | 0.04 (RF peak) | met |
| emitter DC path | R_E ground end, TopVia2 | TopVia2 | 1 | 10 vias | 0.110 | 0.110 | 0.200 mA/via | 0.240 mA/via | 10 mA/via | 0.02 (RF peak) | met |
| RF feed | drive bus to row A's island | TopVia2 | 8 | 66 vias | 0.017 | 0.133 | 0.000 mA/via | 0.989 mA/via | 10 mA/via | 0.10 (RF peak) | met |
| RF feed | drive trunk to row B | TopMetal1 | 8 | 16.6 um (43 um long) | 0.047 | 0.373 | 0.000 mA/um | 3.934 mA/um | 15 mA/um | 0.26 (RF peak) | met |
| RF feed | row B's island to its drive bus | TopVia2 | 8 | 66 vias | 0.017 | 0.133 | 0.000 mA/via | 0.989 mA/via | 10 mA/via | 0.10 (RF peak) | met |
| RF feed | drive bus to the first half | TopMetal2 | 4 | 12 um (35.55 um long) | 0.033 | 0.130 | 0.000 mA/um | 2.721 mA/um | 16 mA/um | 0.17 (RF peak) | met |
| RF feed | drive bus, half 2 from the centre | TopMetal2 | 3 | 12 um (70 um long) | 0.064 | 0.193 | 0.000 mA/um | 2.041 mA/um | 16 mA/um | 0.13 (RF peak) | met |
| RF feed | drive bus, half 3 from the centre | TopMetal2 | 2 | 12 um (70 um long) | 0.064 | 0.128 | 0.000 mA/um | 1.361 mA/um | 16 mA/um | 0.09 (RF peak) | met |
| RF feed | drive bus, half 4 from the centre | TopMetal2 | 1 | 12 um (70 um long) | 0.064 | 0.064 | 0.000 mA/um | 0.680 mA/um | 16 mA/um | 0.04 (RF peak) | met |
| RF feed | drive bus to C_F's top plate | TopVia2 | 1 | 66 vias | 0.017 | 0.017 | 0.000 mA/via | 0.124 mA/via | 10 mA/via | 0.01 (RF peak) | met |
| RF feed | C_F bottom plate | Metal5 | 1 | 25.5 um (12.75 um long) | 0.044 | 0.044 | 0.000 mA/um | 0.320 mA/um | 2 mA/um | 0.16 (RF peak) | met |
| RF feed | C_F bottom plate to its stack | Metal5 | 1 | 4.8 um (5.1 um long) | 0.093 | 0.093 | 0.000 mA/um | 1.701 mA/um | 2 mA/um | 0.85 (RF peak) | met |
| RF feed | C_F stack, Via4 | Via4 | 1 | 100 vias | 0.090 | 0.090 | 0.000 mA/via | 0.082 mA/via | 0.4 mA/via | 0.20 (RF peak) | met |
| RF feed | C_F stack, Via3 | Via3 | 1 | 100 vias | 0.090 | 0.090 | 0.000 mA/via | 0.082 mA/via | 0.4 mA/via | 0.20 (RF peak) | met |
| RF feed | C_F stack, Via2 | Via2 | 1 | 100 vias | 0.090 | 0.090 | 0.000 mA/via | 0.082 mA/via | 0.4 mA/via | 0.20 (RF peak) | met |
| RF feed | C_F stack, Via1 | Via1 | 1 | 100 vias | 0.090 | 0.090 | 0.000 mA/via | 0.082 mA/via | 0.4 mA/via | 0.20 (RF peak) | met |
| RF feed | stack to R_G | Metal1 | 1 | 1.31 um (1 um long) | 0.084 | 0.084 | 0.000 mA/um | 6.232 mA/um | 1 mA/um | 6.23 (RF peak) | met, RF peak over |
| collector riser | collector bar to its stack | Metal1 | 1 | 7.4 um (4.78 um long) | 0.071 | 0.071 | 0.270 mA/um | 0.595 mA/um | 1 mA/um | 0.59 (RF peak) | met |
| collector riser | collector stack, Via1 | Via1 | 1 | 90 vias | 0.100 | 0.100 | 0.022 mA/via | 0.049 mA/via | 0.4 mA/via | 0.12 (RF peak) | met |
| collector riser | collector stack, Via2 | Via2 | 1 | 90 vias | 0.100 | 0.100 | 0.022 mA/via | 0.049 mA/via | 0.4 mA/via | 0.12 (RF peak) | met |
| collector riser | collector stack, Via3 | Via3 | 1 | 90 vias | 0.100 | 0.100 | 0.022 mA/via | 0.049 mA/via | 0.4 mA/via | 0.12 (RF peak) | met |
| collector riser | collector stack, Via4 | Via4 | 1 | 90 vias | 0.100 | 0.100 | 0.022 mA/via | 0.049 mA/via | 0.4 mA/via | 0.12 (RF peak) | met |
| collector riser | collector stack, TopVia1 | TopVia1 | 1 | 24 vias | 0.092 | 0.092 | 0.083 mA/via | 0.183 mA/via | 1.4 mA/via | 0.13 (RF peak) | met |
| collector riser | collector stack, TopVia2 | TopVia2 | 1 | 6 vias | 0.183 | 0.183 | 0.333 mA/via | 0.733 mA/via | 10 mA/via | 0.07 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row B's ground plane, half 1 to 2 from the centre | TopMetal2 | 1 | 73 um (70 um long) | 0.011 | 0.011 | 0.027 mA/um | 0.060 mA/um | 16 mA/um | 0.00 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row B's ground plane, half 2 to 3 from the centre | TopMetal2 | 2 | 73 um (70 um long) | 0.011 | 0.021 | 0.055 mA/um | 0.121 mA/um | 16 mA/um | 0.01 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row B's ground plane, half 3 to 4 from the centre | TopMetal2 | 3 | 73 um (70 um long) | 0.011 | 0.032 | 0.082 mA/um | 0.181 mA/um | 16 mA/um | 0.01 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row B's ground plane to the end | TopMetal2 | 4 | 73 um (79.5 um long) | 0.012 | 0.048 | 0.110 mA/um | 0.241 mA/um | 16 mA/um | 0.02 (RF peak) | met |
| ground bus, the farthest half to the gnd port | ground vertical, row B to row A | TopMetal2 | 4 | 41 um (149 um long) | 0.040 | 0.160 | 0.195 mA/um | 0.429 mA/um | 16 mA/um | 0.03 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row A's ground plane, the end to its last half | TopMetal2 | 4 | 73 um (79.5 um long) | 0.012 | 0.048 | 0.110 mA/um | 0.241 mA/um | 16 mA/um | 0.02 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row A's ground plane, half 4 to 3 from the centre | TopMetal2 | 5 | 73 um (70 um long) | 0.011 | 0.053 | 0.137 mA/um | 0.301 mA/um | 16 mA/um | 0.02 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row A's ground plane, half 3 to 2 from the centre | TopMetal2 | 6 | 73 um (70 um long) | 0.011 | 0.063 | 0.164 mA/um | 0.362 mA/um | 16 mA/um | 0.02 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row A's ground plane, half 2 to 1 from the centre | TopMetal2 | 7 | 73 um (70 um long) | 0.011 | 0.074 | 0.192 mA/um | 0.422 mA/um | 16 mA/um | 0.03 (RF peak) | met |
| ground bus, the farthest half to the gnd port | row A's ground plane to the feedback column | TopMetal2 | 8 | 73 um (35 um long) | 0.005 | 0.042 | 0.219 mA/um | 0.482 mA/um | 16 mA/um | 0.03 (RF peak) | met |
| ground bus, the farthest half to the gnd port | ground plane over the feedback column to the port | TopMetal2 | 8 | 38.5 um (22 um long) | 0.006 | 0.050 | 0.416 mA/um | 0.914 mA/um | 16 mA/um | 0.06 (RF peak) | met |
<!-- end of tools/path_table.py -->

### 8.4 The rc extraction, read

signoff's rc extraction of the drawing that ci9 and ci11 signed off (a copy of
signoff/pa_array.toml with parasitics = "rc", then `make` and the benches below, outside CI) gave
the figures below beside those of the capacitance-only extraction in ci9. That drawing had
TopMetal2 2 to 4 um apart where section 8.1 now gives 5 um, and the run was not repeated on the
present one.

| figure                         | capacitance only | rc       | difference |
|--------------------------------|------------------|----------|------------|
| rf_sp gain, tt, 27 C            | 22.653 dB        | 22.476 dB | -0.177 dB  |
| rf_sp gain, slow_cold, 85 C     | 19.738 dB        | 19.602 dB | -0.136 dB  |
| P1dB, slow_cold, 85 C           | 7.226 dBm        | 7.174 dBm | -0.052 dB  |
| least mu, tt, 27 C              | 1.0586           | 1.0586    | 0          |
| least mu, slow_cold, 85 C       | 1.0488           | 1.0488    | 0          |

Its network was read with tools/rc_network.py, which gives each net's resistance from its root
node to every device pin, other pins open. signoff ties each npn13G2's pins to its nets' roots
(its wires get no resistance, as `signoff help drawn` says), so the figures run from the device.
Each half's emitter reaches its C_E's top plate through 0.33 ohm, and C_E's bottom plate reaches
the gnd port through 0.07 to 0.12 ohm: about 0.45 ohm a branch, against the path table's 0.67
ohm, which adds the PCell's 32 Via1 (0.28 ohm) that the extraction does not see. drv reaches the
C_F top plates through 0.05 to 0.39 ohm, the far ones being row B's, through the trunk. The ends
of every rsil and rppd carry their poly contacts: 2.6 to 2.9 ohm at the R_E ends, 3.8 to 10.3 ohm
at the rppd ends, which the kit's models leave out when the extraction gives them (postsim = 1).
The b tracks add 34 to 74 ohm from their labels to each R_B, against R_B's 2 kohm. The resistors'
substrate pins reach gnd through 13 to 119 ohm of substrate (749 ohm under one half of R_FB), and
carry no current. No resistance like the 387 ohm that the first drawing's rc network put inside col
appears: col's only resistors are R_FB's contacts, since the npn13G2's collectors sit on col's
root, so the rc network does not check the collector bus, which the path table gives instead.
CI stays on the capacitance-only extraction.

### 8.5 One device hotter, and half-cell defects

`make hotcell-half` (tt, 85 C, outside CI, 2026-12-25) gave one device of cell 3, XQ3a, a 10 K
instance offset on top of its self-heating: it took 1.796 mA against its partner's 1.718 mA,
4.49 % apart, where the first drawing's shared emitter gave 23 %; the other fourteen devices took
1.719 mA on average. `make testmode-halves` (tt, 27 C, outside CI, 2026-12-25) ran the production
test with one half's R_E edited in a copy of the netlist. The specification's cases are a cell's
whole R_E shorted and doubled, both halves, which the test catches (section 5.2). The half-cell
cases are listed below with the words they gave; the doubled half is a listed miss, in
signoff/pending.

| case                   | word  | the cell's comparator input from the window's edge | result                        |
|------------------------|-------|----------------------------------------------------|-------------------------------|
| R_E of half 2a shorted | 251   | 268.2 mV outside the window                        | caught, no other cell failing |
| R_E of half 5a doubled | 255   | 7.9   mV inside the window                         | missed, no other cell failing |

## 9. What is unmet

The run of section 5 ended in SIGNOFF PASS: every row of the specification and every project row
was met, and every planted fault was caught. signoff/pending holds no row of the specification. It
holds the project's own items, given below: one half's R_E doubled, which the production test lets
pass (section 8.5, a listed miss; the specification's cases are the whole cell's), the supply
sweep's bond wire, under which the driver is not stable (section 3.1, a recorded run outside CI),
design review E1 to E3, not built yet, CI's CPU time on two cores, over its 120 CPU-minutes
(125.7 in ci12), and the kit's rules on the space beside wide metal, which signoff's DRC does not
report and tools/wide_space.py checks instead (section 8.2). Collector efficiency at P1dB, a
stretch figure, falls under its 18 % at slow_cold, 85 C (section 5.4), a condition that its row
does not run. The farthest half's C_E branch to the gnd port, with the shared ground plane counted
at every half's current, is 1.267 ohm (section 8.3); the path table's limit of 1 ohm is the half's
own branch, 0.666 ohm.

<!-- generated: tools/datasheet_tables.py pending -->
| open item              | reason                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                          |
|------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| review_d5_half_double  | design review D5: one half's R_E doubled passes the production test (word 255, its cell 7.9 mV inside the window at tt, 27 C, make testmode-halves); the test's cases are the whole cell's R_E shorted and doubled, which it catches; one half's R_E shorted is caught (word 251)                                                                                                                                                                                                                                                                                                                                               |
| review_r5_check        | tool: `signoff sim benches/review.toml testmode_check` (in make testmode-margins, on the redrawn array) left r5_check_short and r5_check_double unmeasured because both samples printed the same figure, 0.05 uV shorted and 0 uV doubled, though the bench lists them as_printed; meas.testmode_run's printed figures stand in, both under the rows' 100 uV                                                                                                                                                                                                                                                                    |
| drc_wide_space         | tool: signoff's drc runs the kit's KLayout deck, which checks the space beside wide metal (M1.e, M1.f, M2.e to M5.f, TM2.bR) as a two-layer check of each metal against its own wide part with KLayout's shielding on, so the wide part's edges, which lie on the metal's own, shield every pair: run by hand (the kit's run_drc.py, every rule but density) it reported no TM2.bR on two 10 um TopMetal2 lines 3 um apart over 100 um and no M2.f on two 12 um Metal2 lines 0.4 um apart over 20 um; tools/wide_space.py, the same check with shielding off (make wide-space, in CI), stands in and finds no place on pa_array |
| review_e1_model_blocks | design review E1: the model's parameters are still fitted to the whole driver's rf_p1db sweep, not taken from block runs of the pre-driver and the array at each corner, and the block-change run (every R_E 30 % longer) is not made yet                                                                                                                                                                                                                                                                                                                                                                                       |
| review_e2_summary      | design review E2: the datasheet's summary row for efficiency and tools/sim_table.py's rows by condition are not reworked yet                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                    |
| review_e3_front_page   | design review E3: the README does not yet open with the IP's paragraph, block diagram and generated table of main results                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                       |
| review_e4_bond_wire    | design review E4, unmet: with a 1 nH bond wire and 0.2 ohm in each rail mu is -0.233 at 1.47 GHz at fast_hot, -20 C and under 1 at every corner (make supply-sweep, row e4_mu_supply; stiff and 0.1 ohm give 1.048 or more); vcc alone causes it (0.944 at 0.1 nH, 1.072 at 0.05 nH, runs on the drawing of ci11), through the pre-driver's load returned to vcc; three attempts recorded in Leybal design failures, entry 79, best 0.53 (a 2 ohm, 118 pF snubber on vcc); the datasheet states that vcc must be stiff at the pin                                                                                               |
| ci_budget_two_cores    | over budget: the fresh-clone CI run of this tree on two cores (ci12, taskset -c 0,1, empty HOME) ran green in 125.7 CPU-minutes (7481 s user, 61 s system) and 65 min 39 s of wall time, against CI's 120 CPU-minutes; its signoff run of leybal took 3429 s for the specification's rows and 430 s for the faults                                                                                                                                                                                                                                                                                                              |
<!-- end generated -->

## 10. Runs outside CI

These runs are make targets (benches/review.toml, with `signoff sim`), too long for CI. The
crossings below are from their runs of 2026-12-23, with the first drawing of the array extracted
(each cell's two devices on one emitter node) and the other blocks as schematics; they were not
repeated on the redrawn array. The runs made on the redrawn array are `make testmode-margins`
(section 6.5), `make hotcell-sweep` (section 5.5), `make hotcell-half` and `make testmode-halves` (section 8.5) and the rc extraction
(section 8.4).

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

Design review R5 and D10 (`make testmode-margins`) are given in section 6.5. Design review R7
(`make loop-drive`, on the first drawing) loaded each bias line as under the 6 dBm drive, and the
loop's phase margin moved by under 0.05 degree at tt (27 C, 1.2 V), slow_cold (-20 C, 1.14 V) and
fast_hot (-20 C, 1.26 V).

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
