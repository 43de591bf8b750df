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
 rfin -|C_IN|-> [predriver] --drv--+--|C_F0|--R_G0-- Q0 (npn13G2, Nx 8) -- R_E0 || C_E0 -- g0 (gnd)
          (L_PD to vcc)  ^ ipd      |          R_B0 -- b0 <-[sw0]- vb
                         |          ... cells 1..7 alike (bk, gk);  R_FB col -> drv
 vcc -[R_S || bypass]- vcc_pa -- L_C -- col (all collectors) -- L_S -+- C_OUT -- rfout (50 ohm)
                                                                     C_SH
 [replica_bias]: PTAT+CTAT reference (+start-up) -> V_REF; replica (4 units) -> bias_ota -> vb (C_VB)
                 ipd (0.7 mA) for the pre-driver; iwin (a replica copy) for the test window
 [test_block]: R_S, bypass, sw0..7, window taps from iwin, comparators latched on strobe
 [seq] (SystemVerilog, 1.2 V, co-simulated): start -> tm, en[7:0]; strobe -> win_hi, win_lo -> word
```

The blocks, their ports and the changes from the plan are in "Leybal architecture, as built"; the
design failures met so far, with their causes and fixes, in "Leybal design failures"; the design
review's findings with their tests in "Leybal design review: the project's table" (all three under
docs/).

## Results

RESULTS_TABLE

## Commands

    make sim     the whole driver at typical: prints gain, P1dB and quiescent power
    make test    the measurements' tests, `signoff run` on every configuration in signoff/,
                 and the open items (signoff/pending)

`make` alone builds what the benches need (the sequencer for ngspice's d_cosim); `make start`
regenerates the benches' start point (benches/start.inc) after a change that moves the mission
operating point. CI (.ci/run) installs what the project uses and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). Its
verdict is the last line of `signoff run signoff/leybal.toml`, and only SIGNOFF PASS is signed
off: SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which
CI prints. The locked limits are copied unchanged to signoff/leybal.limits.toml; the project's
configuration, signoff/leybal.toml, adds the leaf blocks, the benches, the project's own rows and
the planted faults.

## Layout of the project

- cells/: one block a file, hand-written SPICE subcircuits (coil, pa_array, predriver, bias_ota,
  replica_bias, test_block, and the top leybal).
- rtl/: the test sequencer (seq.sv) and its co-simulation wrapper.
- benches/: plain ngspice decks, and the command benches' scripts.
- meas/: the project's own measurements (S-parameters and mu, stepped-drive compression, two-tone
  intercept, cell-current statistics, settle time, pass-word decoding), with tests in tests/.
- tests/cases/: test inputs written here; tests/faults/: deliberate test bugs (patches).
