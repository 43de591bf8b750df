#==============================================================================
# Makefile           Build, simulate and test Leybal
#==============================================================================
#   make        builds what the benches need from source (the sequencer for ngspice's d_cosim
#               and the output array's layout and extraction, build/pa_array.*)
#   make layout the output array's layout alone; make layout-plot its picture in doc/plots;
#               make paths its path and current table, build/pa_array.paths.md
#   make sim    the main job: the whole driver at typical, 27 C; prints a table of every row its
#               benches feed (figure, corner, temperature, value, limit)
#   make test   the measurements' tests, the drawn array's wide-metal spaces, signoff run on every
#               configuration in signoff/, and the list of what is still open (signoff/pending)
#   make crossings, make review    runs outside CI (benches/review.toml), tables in build/review
#   make supply-sweep   mu and gain against the supply at the pins (benches/review.toml)
#   make model-params   the model bench at tt, its parameters copied to model/params_tt.txt
#   make model-records  the model's long burst and hot-cell step, tables and plots in doc/plots
#   make hotcell-sweep, make plots, make datasheet    the datasheet's curves and tables
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit paths wide-space signoff pending start layout layout-plot clean crossings review testmode-margins testmode-halves hotcell-half loop-drive p1db-settle model-params model-records hotcell-sweep supply-sweep plots datasheet
all: build/seq_cosim.vvp build/pa_array.gds build/pa_array.named.spice

# The test sequencer, compiled for Icarus inside ngspice (d_cosim, simulation="ivlng").
build/seq_cosim.vvp: rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ rtl/seq.sv rtl/seq_cosim.sv

# The output array, drawn from the kit's PCells by KLayout's Python module.
build/pa_array.gds: layout/pa_array.py
	mkdir -p build
	$(PYTHON_EXE) layout/pa_array.py $@

# The paths of one half (the script writes their via counts and widths beside the GDS), against
# their limits and the kit's current limits: tools/path_table.py, table in build/pa_array.paths.md.
paths: build/pa_array.gds tools/path_table.py
	$(PYTHON) tools/path_table.py build/pa_array.paths.json build/pa_array.paths.md

# The kit's rules on the space beside wide metal, which its KLayout deck leaves unreported:
# tools/wide_space.py on the drawn array.
wide-space: build/pa_array.gds tools/wide_space.py
	$(PYTHON) tools/wide_space.py build/pa_array.gds

# Its extraction by signoff, each cell's two npn13G2 named as in the schematic for the benches' probes.
build/pa_array.named.spice: build/pa_array.gds layout/name_devices.py
	signoff extract signoff/pa_array.toml
	$(PYTHON) layout/name_devices.py build/extracted/pa_array.spice $@

# layout redraws it whatever its date (a planted fault patches the script in a copy).
layout:
	mkdir -p build
	$(PYTHON_EXE) layout/pa_array.py build/pa_array.gds

layout-plot: build/pa_array.gds
	$(PYTHON_EXE) layout/plot_pa_array.py build/pa_array.gds doc/plots/pa_array.png

sim: all
	signoff sim signoff/leybal.toml rf_sp rf_p1db wake --corner tt --at temp=27 -j $(JOBS) --out build/sim | tee build/sim.log
	@echo "---- the whole driver at typical, 27 C, every row these benches feed:"
	@$(PYTHON) tools/sim_table.py signoff/leybal.toml build/sim | tee build/sim_table.md

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, whatever the one before it gave; the target fails after the last.
signoff: all
	@failed=0; for config in $(CONFIGS); do echo "==== signoff run $$config"; \
	    signoff run $$config || { echo "==== $$config failed"; failed=1; }; done; exit $$failed

pending:
	@echo "==== signoff/pending: what is open, with its reason"
	@cat signoff/pending

test: unit paths wide-space pending signoff

# The benches' start point (benches/start.inc), generated from the typical mission solution.
start: all
	$(PYTHON) benches/make_start.py

# Crossings of the specification's ranges: each block's shortest bench, one corner at a time,
# pinned to the crossing's temperature and collector rail. Table in build/review/crossings.md.
CROSSINGS := cross_ff_hot_low:85:1.14 cross_ss_cold_high:-20:1.26 \
             cross_hbt_fast_passives_slow:85:1.14 cross_hbt_slow_passives_fast:-20:1.26
CROSSING_BENCHES := rf_sp rf_6dbm rf_p1db hotcell nodeset loop wake testmode
crossings: all
	mkdir -p build/review
	failed=0; for crossing in $(CROSSINGS); do IFS=: read name temp vdd <<< "$$crossing"; \
	    signoff sim benches/review.toml $(CROSSING_BENCHES) --corner $$name --at temp=$$temp \
	        --at vdd=$$vdd -j $(JOBS) --out build/review/$$name | tee build/review/$$name.log || failed=1; done; \
	$(PYTHON) tools/sim_table.py benches/review.toml $(foreach c,$(CROSSINGS),build/review/$(firstword $(subst :, ,$(c)))) \
	    | tee build/review/crossings.md; exit $$failed

# Design review R5 and R7 and the plateaus' settling, recorded runs outside CI (benches/review.toml)
review: testmode-margins loop-drive p1db-settle

testmode-margins: all
	mkdir -p build/review
	failed=0; signoff sim benches/review.toml testmode_margins testmode_check -j $(JOBS) --out build/review/r5 | tee build/review/r5.log || failed=1; \
	$(PYTHON) tools/sim_table.py benches/review.toml build/review/r5 | tee build/review/r5.md; \
	$(PYTHON) tools/margins_table.py build/review/r5 | tee build/review/r5_cells.md; exit $$failed

# Design review D5: one half of a cell with its R_E shorted or doubled, and one device 10 K hotter.
testmode-halves: all
	mkdir -p build/review
	failed=0; signoff sim benches/review.toml testmode_halves --corner tt -j $(JOBS) --out build/review/halves | tee build/review/halves.log || failed=1; \
	$(PYTHON) tools/sim_table.py benches/review.toml build/review/halves | tee build/review/halves.md; exit $$failed

hotcell-half: all
	mkdir -p build/review
	failed=0; signoff sim benches/review.toml hotcell_half --corner tt --at temp=85 -j $(JOBS) --out build/review/hotcell_half | tee build/review/hotcell_half.log || failed=1; \
	$(PYTHON) tools/sim_table.py benches/review.toml build/review/hotcell_half | tee build/review/hotcell_half.md; exit $$failed

LOOP_DRIVE_PLACES := fast_hot:-20:1.26 slow_cold:-20:1.14 tt:27:1.2
loop-drive:
	mkdir -p build/review
	for place in $(LOOP_DRIVE_PLACES); do IFS=: read corner temp vdd <<< "$$place"; \
	    $(PYTHON) tools/loop_drive.py $$corner $$temp $$vdd; done | tee build/review/r7_loop.log

P1DB_SETTLE_PLACES := fast_hot:85 slow_cold:85
p1db-settle:
	mkdir -p build/review
	for place in $(P1DB_SETTLE_PLACES); do IFS=: read corner temp <<< "$$place"; \
	    $(PYTHON) tools/p1db_settle.py $$corner $$temp; done | tee build/review/p1db_settle.log

# The model's parameters at tt, from its bench (meas/model_run.py), for benches that drive the model.
model-params: all
	signoff sim signoff/leybal.toml model --corner tt -j $(JOBS) --out build/model_tt | tee build/model_tt.log
	cp build/model_tt/spec/model/tt/params.txt model/params_tt.txt

# Records too long for the transistors, from the model with model/params_tt.txt.
model-records:
	$(PYTHON) tools/model_records.py

# The datasheet's curves and tables, from a sign-off run's folder (make test leaves one in
# build/signoff/leybal/spec) and the hot-cell sweep; the model's curve from that run's model bench.
RUNDIR ?= build/signoff/leybal/spec
RUN_LABEL ?= the sign-off run
RUN_TAG ?= signoff run
HOTCELL_TEMPS := -20,0,27,55,85
MODEL_SWEEP ?= $(wildcard $(RUNDIR)/model/tt/model_sweep.txt)
hotcell-sweep: all
	mkdir -p build
	signoff sim signoff/leybal.toml hotcell --corner tt --at temp=$(HOTCELL_TEMPS) -j $(JOBS) --out build/hotcell_sweep | tee build/hotcell_sweep.log

# Design review E4: mu and gain with the rails stiff, through 0.1 ohm and through 1 nH with 0.2 ohm
supply-sweep: all
	mkdir -p build/review
	failed=0; signoff sim benches/review.toml rf_sp_supply --corner tt,slow_cold,fast_hot --at temp=-20,85 --at supply=0,1,2 -j $(JOBS) --out build/review/supply | tee build/review/supply.log || failed=1; \
	$(PYTHON) tools/sim_table.py benches/review.toml build/review/supply | tee build/review/supply.md; exit $$failed

plots:
	$(PYTHON) tools/plots.py $(RUNDIR) --tag "$(RUN_TAG)" --hotcell build/hotcell_sweep/spec \
	    --hotcell-tag "signoff sim, 5 temperatures" $(if $(MODEL_SWEEP),--model $(MODEL_SWEEP))

datasheet:
	$(PYTHON) tools/datasheet_tables.py $(RUNDIR) --label "$(RUN_LABEL)" --tag "$(RUN_TAG)" --splice doc/datasheet.md

clean:
	rm -rf build
