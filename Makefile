SHELL = /bin/bash
SIGNOFF ?= signoff
SYSTEM_PYTHON ?= /usr/bin/python3
VENV = .venv
PYTHON = $(VENV)/bin/python
CONFIG = signoff/channel.toml
TYPICAL = --corner tt --samples 0
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
JOBS ?= 2
COMMIT = $(or $(shell git describe --always --dirty 2>/dev/null),unknown)

# the benches' post scripts call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: help test unit signoff channel table cases layout picture crossings loads array plots touchstone equalizer macro model-params system-plots switching example modes

help:
	@echo "make channel     runs the channel at tt over the 64 codes and prints its results table"
	@echo "make test        runs the unit tests, the layout and the whole sign-off at every corner (long)"
	@echo "make unit        runs the unit tests of the measurement package"
	@echo "make signoff     runs the whole sign-off of signoff/rload.toml and signoff/channel.toml (long)"
	@echo "make layout      draws rload, extracts it and writes its signing netlist, when a source is newer"
	@echo "make table       remakes the code table from the codes bench at tt"
	@echo "make loads       prints the load loss of every code at tt, schematic and extracted rload"
	@echo "make crossings   runs the block benches at the crossings and writes doc/crossings.rst"
	@echo "make picture     redraws doc/rload_layout.png"
	@echo "make equalizer   sweeps the equalizing resistor over 4 to 12 ohm and writes doc/equalizer.rst (long)"
	@echo "make array       writes the model's mismatch spread and the array prediction (ARRAY_CORNER=tt, long)"
	@echo "make plots       runs make channel and draws the datasheet's curves into doc/plots"
	@echo "make system-plots draws S11, noise figure and phase from 55 to 66 GHz at tt into doc/plots"
	@echo "make model-params writes the model's parameters at every corner into models/params (long)"
	@echo "make macro       steers the four-channel macro over every degree at tt and writes doc/macro (long)"
	@echo "make touchstone  writes a four-port file of each code, 55 to 66 GHz (TOUCHSTONE_CORNER=tt)"
	@echo "make switching   times the phase and gain settling after a code step at tt and ss_cold, doc/switching.rst (long)"
	@echo "make example     prints one state of the model and steers four channels (ARGS=\"tt 5 30\")"
	@echo "make modes       runs the lna, sign stage, rtps and buffer alone in both modes at every corner"
	@echo "make cases       regenerates the synthetic S-parameter cases in tests/cases"
	@echo "(long) marks a target that takes more than a few minutes, with its times in the README"

test: unit layout signoff

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	$(SIGNOFF) run signoff/rload.toml
	$(SIGNOFF) run $(CONFIG)

# a corner of signoff/corners.toml, checked before a target runs or empties anything
# each variable has its own check, because an empty one would leave the pattern corner-% no stem
array-corner: $(VENV)/ready
	@$(PYTHON) -m gadwall.corners "$(ARRAY_CORNER)" ARRAY_CORNER
touchstone-corner: $(VENV)/ready
	@$(PYTHON) -m gadwall.corners "$(TOUCHSTONE_CORNER)" TOUCHSTONE_CORNER

# rload drawn in magic, magic's extraction and the netlist it signs off with, remade only when a
# source is newer than the netlist
# -D signing= makes signoff extract give magic's own netlist instead of the signing one
LAYOUT_SOURCES = layout/rload.py layout/tank.py circuit/rload.spice signoff/rload.toml
layout: build/layout/rload.spice

build/layout/rload.spice: $(LAYOUT_SOURCES) | $(VENV)/ready
	@[ -n "$(KLAYOUT_PYTHON)" ] || { echo "layout needs PYTHON_EXE, a python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/rload.py
	$(SIGNOFF) extract signoff/rload.toml rload -D signing= --out build/layout/extract --to build/layout/magic
	$(PYTHON) layout/tank.py build/layout/magic/rload.spice circuit/rload.spice \
	  build/layout/tank_wire.txt build/layout/rload.spice

# the layout picture of the README, committed
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py

MAIN = codes states band noise power
RESULTS = $(foreach bench,$(MAIN),build/signoff/channel.sim.$(bench)/spec/table.md)
STATES_RUN = build/signoff/channel.sim.states/spec/states/tt

# the channel at typical over the 64 codes, with its results table
# signoff sim exits 1 on a missed row too, so a bench that did not run is found as
# "not measured" in its table instead
channel: $(VENV)/ready layout
	@for bench in $(MAIN); do $(SIGNOFF) sim $(CONFIG) $$bench $(TYPICAL); done; true
	@echo
	@head -n 2 $(firstword $(RESULTS))
	@for table in $(RESULTS); do tail -n +3 $$table; done
	@echo
	@$(PYTHON) -m gadwall.nominal $(STATES_RUN)
	@! grep -q "not measured" $(RESULTS)

# code table from the channel at typical
table: $(VENV)/ready layout
	$(SIGNOFF) sim $(CONFIG) codes $(TYPICAL)
	$(PYTHON) -m gadwall.table build/signoff/channel.sim.codes/spec/codes/tt/codes.csv \
	  "the codes bench at tt, with the extracted rload"

# load loss of every code at tt, the schematic rload beside the extracted one
loads: $(VENV)/ready layout
	-$(SIGNOFF) sim $(CONFIG) rload $(TYPICAL) --schematic --out build/loads/schematic
	-$(SIGNOFF) sim $(CONFIG) rload $(TYPICAL) --out build/loads/extracted
	@echo "schematic | extracted"
	@paste -d '|' <(grep '^# code' build/loads/schematic/spec/rload/tt/post.log) \
	  <(grep '^# code' build/loads/extracted/spec/rload/tt/post.log)

# each block bench once at the crossings of the specification's ranges, outside the sign-off
crossings: $(VENV)/ready layout
	-$(SIGNOFF) sim sweeps/crossings.toml bias lna sign buffer rload --samples 0 -j $(JOBS) \
	  --out build/crossings
	$(PYTHON) -m gadwall.crossings sweeps/crossings.toml build/crossings doc/crossings.rst

# the equalizing resistor of the drawn load over 4 to 12 ohm at every corner, from copies of the
# netlist that signs off; the record in doc/equalizer.rst is committed
# signoff sim exits 1 on the missed range row, so a run that gave no figure is found by the writer
EQUALIZER_OHMS = 4 6 8 10 12
equalizer: $(VENV)/ready layout
	rm -rf build/equalizer
	@for ohms in $(EQUALIZER_OHMS); do \
	  $(PYTHON) -m gadwall.equalizer netlists $$ohms build/equalizer/netlists/$${ohms}_ohm || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) rload model -D rload_schematic=build/equalizer/netlists/$${ohms}_ohm/schematic.spice \
	    -D rload_netlist=build/equalizer/netlists/$${ohms}_ohm/extracted.spice --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j $(JOBS) --out build/equalizer/$${ohms}_ohm; \
	done; true
	$(PYTHON) -m gadwall.equalizer write build/equalizer doc/equalizer.rst "make equalizer"

# the model at one corner with its mismatch spread from 20 samples of its block runs, and the
# four-element array built from it; the summaries and plots in doc/array are committed
ARRAY_CORNER ?= tt
ARRAY_SOURCE = model at $(ARRAY_CORNER) from the block runs (extracted rload), make array on commit $(COMMIT)
array: array-corner $(VENV)/ready layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(ARRAY_CORNER) --samples 20 -j $(JOBS) --out build/array/runs
	$(PYTHON) -m gadwall.elements build/array/runs/spec/model $(ARRAY_CORNER) build/array "$(ARRAY_SOURCE)"
	$(PYTHON) -m gadwall.array build/array/responses.npz build/array
	mkdir -p doc/array
	cp build/array/spread.md build/array/array.md build/array/pointing.png build/array/loss.png doc/array/

# the datasheet's curves from the runs of make channel, committed in doc/plots
plots: channel
	$(PYTHON) -m gadwall.plots build/signoff \
	  "the codes, band and states benches at tt, schematic channel with the extracted rload, make plots on commit $(COMMIT)" \
	  doc/plots

# S11, noise figure and phase of the table states from 55 to 66 GHz at tt, from sweeps/plots.toml,
# committed in doc/plots
system-plots: $(VENV)/ready layout
	rm -rf build/system_plots
	$(SIGNOFF) sim sweeps/plots.toml touchstone noise_band --corner tt --samples 0 -j $(JOBS) \
	  --out build/system_plots
	$(PYTHON) -m gadwall.wideband build/system_plots/spec \
	  "the touchstone and noise_band benches at tt, schematic channel with the extracted rload, make system-plots on commit $(COMMIT)" \
	  doc/plots

# the model's parameters at every corner from the model bench's block runs, rounded into
# models/params, which are committed
MODEL_CORNERS = tt,ss_hot,ss_cold,ff_cold
model-params: $(VENV)/ready layout
	rm -rf build/model_params
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/model_params
	$(PYTHON) -m gadwall.params build/model_params/spec/model models/params \
	  "the model bench's block runs with the extracted rload, make model-params on commit $(COMMIT)"

# Touchstone files of the 64 codes at one corner from the touchstone bench, left in
# build/touchstone/CORNER
TOUCHSTONE_CORNER ?= tt
touchstone: touchstone-corner $(VENV)/ready layout
	$(SIGNOFF) sim $(CONFIG) touchstone --corner $(TOUCHSTONE_CORNER) --samples 0
	$(PYTHON) -m gadwall.touchstone build/signoff/channel.sim.touchstone/spec/touchstone/$(TOUCHSTONE_CORNER) \
	  build/touchstone/$(TOUCHSTONE_CORNER) \
	  "the touchstone bench at $(TOUCHSTONE_CORNER), schematic channel with the extracted rload, make touchstone"

# the macro steered from -60 to 60 deg in 1 deg steps at tt on transistors, beside the model's
# prediction; the record in doc/macro is committed
# signoff sim exits 1 on a missed row, so a run that wrote no sweep is found by the writer
MACRO_SOURCE = the macro bench at tt over every degree, schematic channels with the extracted rload, make macro on commit $(COMMIT)
macro: $(VENV)/ready layout
	rm -rf build/macro
	-$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 0 -D macro_angles=sweep -D macro_jobs=$(JOBS) \
	  --out build/macro
	$(PYTHON) -m gadwall.macro build/macro/spec/macro/tt doc/macro "$(MACRO_SOURCE)"

# phase and gain settling after the largest rtps step and the sign step, both ways, at tt and
# ss_cold; the record in doc/switching.rst is committed
# signoff sim exits 1 when a corner's run fails, so a run that gave no record is found by the writer
switching: $(VENV)/ready layout
	rm -rf build/switching
	-$(SIGNOFF) sim sweeps/switching.toml switching --corner tt,ss_cold --samples 0 -j $(JOBS) --out build/switching
	$(PYTHON) -m gadwall.switching build/switching/spec/switching tables/code_table.csv doc/switching.rst \
	  "the switching bench at tt and ss_cold, schematic channel with the extracted rload, make switching on commit $(COMMIT)"

# the lna, the sign stage, the rtps and the buffer alone in the differential and common mode,
# and their cascade against the channel, at every corner; the figures are printed, not kept
modes: $(VENV)/ready layout
	$(SIGNOFF) sim sweeps/modes.toml modes --samples 0 -j $(JOBS) --out build/modes

# one table state of the model at 60 GHz and four such channels steered, from models/params
ARGS ?=
example: $(VENV)/ready
	@$(PYTHON) doc/model_example.py $(ARGS)

cases: $(VENV)/ready
	$(PYTHON) tests/cases/make_cases.py
