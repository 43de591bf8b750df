# Leybal

Leybal is the 2.45 GHz power-amplifier driver of a radio SoC on IHP SG13G2. A pre-driver feeds
eight npn13G2 cells, each two halves with their own split ballast, biased by a replica loop on the 3.3 V IO rail,
and it delivers at least 6 dBm at 1 dB compression into 50 ohm from a 1.2 V collector rail.

## Datasheet and results

The datasheet, "Leybal 2.45 GHz power-amplifier driver, datasheet", is in doc/. Its section 5
holds every row of the locked limits and the project's own rows at the three corners, generated
from a sign-off run by tools/datasheet_tables.py, with each figure's netlist and run, and its
section 9 lists what is still open (signoff/pending). `python3 tools/results_table.py RUNDIR`
prints the same rows as one compact table.

The circuits as built are described in "Leybal architecture, as built", the design failures met so
far with their causes and fixes in "Leybal design failures", and the design reviews' findings with
their tests in "Leybal design review: the project's table", all under doc/.

## Build and test

CI runs .ci/run, which installs what the project uses and runs `make test`. The same commands work
by hand from the project's root. A fresh clone with an empty HOME ran `.ci/run` green on
2026-12-25 on two cores (`taskset -c 0,1`, under `/usr/bin/time -v`): 125.7 CPU-minutes (7481 s
user and 61 s system) and 65 min 39 s of wall time, SIGNOFF PASS for both configurations, pytest
434 passed. This is the run named ci12 in the datasheet, made on this change before its last edits
to the documents and to tools/wide_space.py. It is over CI's budget of 120 CPU-minutes, which
stays open in signoff/pending (ci_budget_two_cores). The run named ci11, on six cores (`JOBS=6
taskset -c 0-5`) and on the drawing before TopMetal2 was set 5 um apart, took 137.2 CPU-minutes
and 27 min 39 s.

    make          the sequencer for ngspice's d_cosim, and the output array's layout
                  (build/pa_array.gds) with its extraction
    make test     the measurements' tests (pytest), the array's path and current table
                  (make paths), its space beside wide metal (make wide-space), the open items
                  (signoff/pending), and `signoff run` on every configuration in signoff/
    make sim      the whole driver at typical, 27 C, with a table of every row its benches feed
    make layout   the output array's layout alone, and `make layout-plot` its picture
    make paths    each half-cell's path resistances and current densities from the drawn via
                  counts and widths, against their limits (build/pa_array.paths.md)
    make crossings, make review    runs outside CI (benches/review.toml), tables in build/review
    make supply-sweep   mu and gain with the rails stiff, through 0.1 ohm and through a 1 nH
                  bond wire, outside CI (build/review/supply.md)
    make model-params, make model-records    the model's parameters at tt and its long
                  records (a burst, a hot cell's step)
    make hotcell-sweep, make plots, make datasheet    the datasheet's curves and tables from a
                  run folder (RUNDIR, build/signoff/leybal/spec by default)

`make start` regenerates the benches' start points (benches/start.inc, at 27, -20 and 85 C) after
a change that moves the mission operating point. `make testmode-margins` runs the production test
over mismatch samples, outside CI.

The tools needed are make and a C tool chain, Python 3 with numpy and pytest (matplotlib for the
plots), ngspice, Icarus Verilog (iverilog, vvp), KLayout's Python module, Yosys and OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME, `signoff`, and the IHP SG13G2 kit under $PDK_ROOT. .ci/run
installs make, gcc, numpy, pytest and KLayout's Python module for python3 where they are missing,
and fails where any of the others is.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines (`signoff help`). Its
verdict is the last line of `signoff run signoff/leybal.toml`, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which
CI prints. The locked limits are copied unchanged to signoff/leybal.limits.toml, and the project's
configuration, signoff/leybal.toml, adds the leaf blocks, the benches, the project's own rows and
the planted faults. signoff/pa_array.toml signs off the drawn array alone (kind analog), with DRC,
LVS, its extraction, one row on the array and its planted layout fault. The kit's DRC deck reports
none of its rules on the space beside wide metal (signoff/pending, drc_wide_space), so
tools/wide_space.py checks those on the drawn array in `make test`.

## Layout of the project

The folders of the project are given below.

| folder       | content                                                                          |
|--------------|----------------------------------------------------------------------------------|
| cells/       | one block a file, hand-written SPICE subcircuits, leybal the top                 |
| layout/      | the output array's layout script, its picture and the naming of its extraction   |
| rtl/         | the test sequencer (seq.sv) and its co-simulation wrapper                        |
| flow/seq/    | the sequencer's configuration for the stock OpenROAD flow                        |
| model/       | the timed real-number model, its drivers and its generated tt parameters         |
| benches/     | plain ngspice decks and the command benches' scripts                             |
| meas/        | the project's own measurements, with tests in tests/                             |
| tools/       | tables and plots from a run, the review runs' helpers, the wide-metal check      |
| tests/       | the measurements' tests, and the sequencer's bench around the model (seq_tb.sv)  |
| tests/cases/ | test inputs written here; tests/faults/ holds the deliberate test bugs (patches) |
| doc/         | datasheet, architecture, design failures, design review, plots                   |
