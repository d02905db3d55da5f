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

# the channel at typical over the 64 codes, with its results table
channel:
	@for bench in codes states band noise power; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench $(TYPICAL) || exit 1; \
	done

# code table from the channel at typical
table:
	$(SIGNOFF) sim $(CONFIG) codes $(TYPICAL)
	$(PYTHON) -m gadwall.table build/signoff/channel.sim.codes/spec/codes/tt/codes.csv \
	  "the codes bench at tt, schematic"

cases:
	$(PYTHON) tests/cases/make_cases.py
