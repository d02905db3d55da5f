SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG = signoff/channel.toml
TYPICAL = --corner tt --samples 0

.PHONY: test unit signoff channel table cases

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

MAIN = codes states band noise power
RESULTS = $(foreach bench,$(MAIN),build/signoff/channel.sim.$(bench)/spec/table.md)

# the channel at typical over the 64 codes, with its results table
# signoff sim exits 1 on a missed row too, so a bench that did not run is found as
# "not measured" in its table instead
channel:
	@for bench in $(MAIN); do $(SIGNOFF) sim $(CONFIG) $$bench $(TYPICAL); done; true
	@echo
	@head -n 2 $(firstword $(RESULTS))
	@for table in $(RESULTS); do tail -n +3 $$table; done
	@! grep -q "not measured" $(RESULTS)

# code table from the channel at typical
table:
	$(SIGNOFF) sim $(CONFIG) codes $(TYPICAL)
	$(PYTHON) -m gadwall.table build/signoff/channel.sim.codes/spec/codes/tt/codes.csv \
	  "the codes bench at tt, schematic"

cases:
	$(PYTHON) tests/cases/make_cases.py
