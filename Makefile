PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all tables cosim logic modulator plot crossed test pytest clean

all: tables cosim logic modulator

# GM/ID TABLES
tables: $(BUILD)/tables.stamp
$(BUILD)/tables.stamp: analysis/gmid.py
	$(PYTHON) analysis/gmid.py tables/gmid
	mkdir -p $(BUILD) && touch $@

# DWA LOGIC
cosim: $(BUILD)/cosim/dwa_cosim.so
# vlnggen names its library after the first .v argument, so it leaves ".so" here and we rename it
$(BUILD)/cosim/dwa_cosim.so: rtl/dwa.sv rtl/dwa_cosim.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/dwa_cosim.sv rtl/dwa.sv $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen dwa_cosim.sv dwa.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(BUILD)/cosim/.so || (cat $(BUILD)/cosim/vlnggen.log; exit 1)
	mv $(BUILD)/cosim/.so $@

logic: $(BUILD)/tb/dwa_tb
$(BUILD)/tb/dwa_tb: rtl/dwa.sv tb/dwa_tb.sv
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -o $@ rtl/dwa.sv tb/dwa_tb.sv

# WHOLE MODULATOR AT TT
modulator: cosim
	$(SIGNOFF) sim signoff/shimra.toml modulator --corner tt

# PLOT OF THE TT RUN
# doc/modulator_tt.png is written here from the record that `make modulator` leaves
RECORD := $(BUILD)/signoff/shimra.sim.modulator/spec/modulator/tt/modulator.txt
plot:
	$(PYTHON) analysis/plot_modulator.py $(RECORD) doc/modulator_tt.png "modulator, fast mode, -6 dBFS, tt, schematic (whole-tt)"

# CROSSED CORNERS
# Outside CI: the shortest bench of each block at the crossed corners, table in doc/crossed_corners.rst
crossed:
	$(PYTHON) crossed/run_crossed.py

# WHAT CI RUNS
# Whole runs take about an hour each, so signoff runs one a core.
JOBS ?= $(shell nproc)
test: tables cosim logic pytest
	$(SIGNOFF) run signoff/shimra.toml -j $(JOBS)

pytest:
	$(PYTHON) -m pytest -q analysis/tests

clean:
	rm -rf $(BUILD)
