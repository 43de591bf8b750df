# Leybal: build, simulate and test.
#   make        builds what the benches need from source (the sequencer for ngspice's d_cosim
#               and the output array's layout and extraction, build/pa_array.*)
#   make layout the output array's layout alone; make layout-plot its picture in docs/plots
#   make sim    the main job: the whole driver at typical; prints gain, P1dB and quiescent current
#   make test   the measurements' tests, signoff run on every configuration in signoff/, and the
#               list of what is still open (signoff/pending)
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff pending start layout layout-plot clean
all: build/seq_cosim.vvp build/pa_array.gds build/pa_array.named.spice

# The test sequencer, compiled for Icarus inside ngspice (d_cosim, simulation="ivlng").
build/seq_cosim.vvp: rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ rtl/seq.sv rtl/seq_cosim.sv

# The output array, drawn from the kit's PCells by KLayout's Python module.
build/pa_array.gds: layout/pa_array.py
	mkdir -p build
	$(PYTHON_EXE) layout/pa_array.py $@

# Its extraction by signoff, each cell's two npn13G2 named as in the schematic for the benches' probes.
build/pa_array.named.spice: build/pa_array.gds layout/name_devices.py
	signoff extract signoff/pa_array.toml
	$(PYTHON) layout/name_devices.py build/extracted/pa_array.spice $@

# layout redraws it whatever its date (a planted fault patches the script in a copy).
layout:
	mkdir -p build
	$(PYTHON_EXE) layout/pa_array.py build/pa_array.gds

layout-plot: build/pa_array.gds
	$(PYTHON_EXE) layout/plot_pa_array.py build/pa_array.gds docs/plots/pa_array.png

sim: all
	signoff sim signoff/leybal.toml rf_sp rf_p1db wake --corner tt | tee build/sim.log
	@echo "---- the whole driver at typical (schematic):"
	@grep -Eo '(gain_db|p1db_dbm|pq_mw|iq_ma)=[^,]*' build/sim.log | sort -u

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "==== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "==== signoff/pending: what is open, with its reason"
	@cat signoff/pending

test: unit pending signoff

# The benches' start point (benches/start.inc), generated from the typical mission solution.
start:
	$(PYTHON) benches/make_start.py

clean:
	rm -rf build
