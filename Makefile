# Harvester benches, tests and sign-off

CONFIG := signoff/harvester.toml
VENV := build/venv
BENCH ?= coldstart
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup coldstart sim test check iq-ffhot

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the main job: a cold start at the typical corner
coldstart: setup
	signoff sim $(CONFIG) coldstart --corner tt

# one bench at one corner, e.g. make sim BENCH=pce953 CORNER=ss_cold
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: setup
	python3 -m pytest -q tests

# the whole check that CI runs
check: test
	signoff run $(CONFIG)

# shunt current at ff_hot, recorded in doc/iq_ff_hot.md
iq-ffhot: setup
	signoff sim $(CONFIG) iq --corner ff_hot

# shunt capacitance at rfin against pce953 and the band rows, recorded in doc/notes/rf-efficiency.md
.PHONY: match-sweep
match-sweep: setup
	python3 tools/match_sweep.py
