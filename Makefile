PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all deps tables cosim logic model layout modulator plot replay-record records reset-study results settle-plot crossed test pytest clean

all: deps tables cosim logic model layout modulator

# PYTHON PACKAGES
deps: $(BUILD)/deps.stamp
$(BUILD)/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(BUILD) && touch $@

# GM/ID TABLES
tables: $(BUILD)/tables.stamp
$(BUILD)/tables.stamp: analysis/gmid.py | deps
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

# REAL-NUMBER MODEL
# Verilator: 2^18 cycles in about 0.6 s with codes alone, 0.8 s with v1 and v2. Icarus gives the
# same codes and states bit for bit, about 80 s for 2^18 cycles.
model: $(BUILD)/model/Vshimra_run
$(BUILD)/model/Vshimra_run: model/shimra_model.sv model/shimra_run.sv
	rm -rf $(BUILD)/model && mkdir -p $(BUILD)/model
	verilator --binary --timing -Wall -Wno-BLKSEQ -O3 --top-module shimra_run -Mdir $(BUILD)/model/obj \
	  model/shimra_model.sv model/shimra_run.sv > $(BUILD)/model/verilator.log 2>&1 || (cat $(BUILD)/model/verilator.log; exit 1)
	cp $(BUILD)/model/obj/Vshimra_run $@

# DAC ARRAY LAYOUT
# doc/dac_array.png is written here with the GDS
layout: $(BUILD)/layout/dac_array.gds
$(BUILD)/layout/dac_array.gds: layout/dac_array.py
	mkdir -p $(BUILD)/layout
	$(PYTHON) layout/dac_array.py $@ doc/dac_array.png

# WHOLE MODULATOR AT TT
modulator: cosim layout
	$(SIGNOFF) sim signoff/shimra.toml modulator --corner tt

# PLOT OF THE TT RUN
# doc/modulator_tt.png is written here from the record that `make modulator` leaves
RECORD := $(BUILD)/signoff/shimra.sim.modulator/spec/modulator/tt/modulator.txt
plot:
	$(PYTHON) analysis/plot_modulator.py $(RECORD) doc/modulator_tt.png "modulator, fast mode, -6 dBFS, tt, extracted DAC array"

# SETTLING PLOT AT TT
# doc/settle_tt.png is written here from the waveform that the settle bench leaves; one run at a time
SETTLE_WAVEFORM := $(BUILD)/signoff/shimra.sim.settle/spec/settle/tt/settle.txt
settle-plot: deps layout
	$(SIGNOFF) sim signoff/shimra.toml settle --corner tt -j 1
	$(PYTHON) analysis/plot_settle.py $(SETTLE_WAVEFORM) doc/settle_tt.png "settle, tt, extracted DAC array"

# REPLAY RECORD
# tests/cases/replay_tt.txt and .json for the replay tests: the states of the record that `make
# modulator` leaves, and the model bench's block figures at tt with nominal devices, the record's
# corner and devices
replay-record: deps model layout
	$(SIGNOFF) sim signoff/shimra.toml model --corner tt --samples 0 -j 1
	$(PYTHON) analysis/replay.py $(RECORD) $(FIGURES) tests/cases/replay_tt

# LONG MODEL RECORDS
# Outside CI: the model bench at tt with nominal devices, then spectra, SNDR against level, DWA
# against thermometer selection, 2^20 points, overload, and SFDR and H3 against the unit sigma
# (doc/sfdr_sigma.png) on its block figures. Writes the plots and doc/model_records.rst.
FIGURES := $(BUILD)/signoff/shimra.sim.model/spec/model/tt/figures.json
records: deps model layout
	$(SIGNOFF) sim signoff/shimra.toml model --corner tt --samples 0 -j 1
	$(PYTHON) analysis/model_records.py $(FIGURES) doc > doc/model_records.rst.new
	mv doc/model_records.rst.new doc/model_records.rst

# RESET SHIFT STUDY
# Outside CI: how err_pct spreads in the model when the sine moves by whole clock periods, as rst_n
# released one clock later moves it, on the block figures that make records leaves
reset-study: model
	$(PYTHON) analysis/reset_study.py $(FIGURES) --shifts 128 --seeds 8

# DATASHEET RESULTS TABLE
# doc/results.rst from the values of a whole signoff run (RUN names it in the table)
VALUES ?= $(BUILD)/signoff/shimra/spec/values.csv
RUN ?= ci
results:
	$(PYTHON) analysis/datasheet_table.py $(VALUES) $(RUN) > doc/results.rst.new
	mv doc/results.rst.new doc/results.rst

# CROSSED CORNERS
# Outside CI: the shortest bench of each block at the crossed corners, table in doc/crossed_corners.rst
crossed: deps cosim layout
	$(PYTHON) crossed/run_crossed.py

# WHAT CI RUNS
# Every configuration in signoff/, each whole; a whole-circuit run takes about half an hour, so
# signoff runs one a core.
JOBS ?= $(shell nproc)
CONFIGURATIONS := $(sort $(wildcard signoff/*.toml))
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGURATIONS))
test: deps tables cosim logic model layout pytest
	status=0; for configuration in $(CONFIGURATIONS); do \
	  $(SIGNOFF) run $$configuration -j $(JOBS) || status=1; \
	done; exit $$status

pytest: deps model
	$(PYTHON) -m pytest -q analysis/tests

clean:
	rm -rf $(BUILD)
