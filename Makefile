# Harvester benches, tests and sign-off

CONFIG := signoff/harvester.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
BENCH ?= coldstart
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

DRAWN := rectifier shunt ota bias pgood divider storage
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: setup coldstart sim test check iq-ffhot layout rules pictures model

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

# the drawn cores, redrawn every time from their scripts
# klayout exits 0 when a script stops early (no PCell library on KLAYOUT_PATH, for one), so
# each GDS is removed first and must be there afterwards. The kit's PCell library writes and
# removes a file of its own in the temporary folder, so two drawings at once (the faults of two
# configurations in CI, each in its own copy of the tree) broke each other there: each tree
# draws with a temporary folder of its own.
layout:
	@mkdir -p build/tmp
	@for cell in $(DRAWN); do \
		rm -f build/gds/$$cell.gds; \
		TMPDIR="$(CURDIR)/build/tmp" klayout -zz -r layout/$$cell.py || exit 1; \
		[ -s build/gds/$$cell.gds ] || { echo "layout/$$cell.py wrote no build/gds/$$cell.gds" >&2; exit 1; }; \
	done

# the Verilog-A model, compiled for ngspice
model: build/model/harvester.osdi

build/model/harvester.osdi: model/harvester.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model fitted at tt, and the datasheet's charge times from that fit (doc/charge_time.png)
.PHONY: datasheet-model
datasheet-model: setup model
	signoff sim $(CONFIG) model --corner tt
	python3 -m tools.charge_time

# the pictures of the drawn cores in doc/
pictures: setup layout
	@for cell in $(DRAWN); do python3 tools/layout_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# LU.b and the wide-metal spacing on every drawn core
rules: setup layout
	python3 layout/rules.py $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))

# The whole check that CI runs: every configuration, each to its verdict. The configurations run
# side by side, since the drawn cores' own runs would otherwise follow the harvester's long tail;
# each writes only its own build/signoff/NAME, and its log is printed whole when all have ended.
check: test rules model
	@mkdir -p build/check && rm -f build/check/*
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/check/$$name.log; \
		[ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# shunt current at ff_hot, recorded in doc/iq_ff_hot.md
iq-ffhot: setup
	signoff sim $(CONFIG) iq --corner ff_hot

# shunt capacitance at rfin against pce953 and the band rows, recorded in doc/notes/rf-efficiency.md
.PHONY: match-sweep
match-sweep: setup
	python3 tools/match_sweep.py

# runs outside CI, in their own configuration
EXTRA := extra/harvester.toml

# crossings of the specification's ranges, once (make -j4 crossings)
CROSSING_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := pce953 leakage loop iq pgood rfremove

.PHONY: crossings $(addprefix crossing-,$(CROSSING_BENCHES))

crossings: $(addprefix crossing-,$(CROSSING_BENCHES))

$(addprefix crossing-,$(CROSSING_BENCHES)): crossing-%: setup layout
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		signoff sim $(EXTRA) $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1; \
		grep -E "^$* $$corner" build/crossings/$*.$$corner.log || echo "$* $$corner: no figure (build/crossings/$*.$$corner.log)"; \
	done

# limiter design benches: output resistance, block bench, second states (make -j3 limiter-benches),
# on the schematics, since limiter and limstate read the shunt's current by device name
LIMITER_BENCHES := rout limiter limstate

.PHONY: limiter-benches $(addprefix limiter-,$(LIMITER_BENCHES))

limiter-benches: $(addprefix limiter-,$(LIMITER_BENCHES))

$(addprefix limiter-,$(LIMITER_BENCHES)): limiter-%: setup
	@mkdir -p build/extra
	@for corner in tt ss_cold ff_hot; do \
		signoff sim $(EXTRA) $* --corner $$corner --samples 0 --schematic > build/extra/$*.$$corner.log 2>&1; \
		grep -E "^$* $$corner" build/extra/$*.$$corner.log || echo "$* $$corner: no figure (build/extra/$*.$$corner.log)"; \
	done

# Datasheet curves: the 0 dBm cold start at each corner and power-good over 30 mismatch samples
# at tt (doc/notes/datasheet-startup.md). Each run takes two cores, so run them one after the
# other (make datasheet-runs, without -j), then make datasheet-figures.
DATASHEET := build/datasheet
DATASHEET_SAMPLES := 30

.PHONY: datasheet-runs datasheet-startup0 datasheet-pgood datasheet-figures datasheet-long

datasheet-runs: datasheet-startup0 datasheet-pgood

datasheet-startup0: setup
	signoff sim extra/startup.toml startup0 --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(DATASHEET)/startup0

datasheet-pgood: setup
	signoff sim $(CONFIG) pgood --corner tt --samples $(DATASHEET_SAMPLES) -j 2 --out $(DATASHEET)/pgood

# the same cold start to 50 us at tt, for the note only
datasheet-long: setup
	signoff sim extra/startup.toml startup0_long --corner tt --samples 0 -j 1 --out $(DATASHEET)/startup0_long
	SIGNOFF_DIR=$(DATASHEET)/startup0_long/spec/startup0_long/tt python3 -m measure.startup

datasheet-figures: setup
	python3 tools/coldstart_plot.py $(DATASHEET)/startup0/spec/startup0 doc/coldstart_0dbm.png
	@for corner in tt ss_cold ff_hot; do \
		echo "startup0 $$corner:"; \
		SIGNOFF_DIR=$(DATASHEET)/startup0/spec/startup0/$$corner python3 -m measure.startup || exit 1; \
	done
	python3 tools/pgood_plot.py $(DATASHEET)/pgood/spec/pgood tt $(DATASHEET_SAMPLES) doc/pgood_mismatch.png
	python3 -m measure.startup pgood $(DATASHEET)/pgood/spec/pgood tt $(DATASHEET_SAMPLES)

# datasheet sweeps on the extracted cores, recorded in doc/notes/datasheet-sweeps.md, and their plots
SWEEPS := extra/datasheet.toml

.PHONY: datasheet-sweeps datasheet-plots

# One signoff run a bench, its corners one after another (-j 1): a run empties the bench's
# folder first, so a corner run on its own would remove the corners before it.
datasheet-sweeps: setup layout
	@mkdir -p build/datasheet
	@for run in pce_power:tt,ss_cold,ff_hot pce_frequency:tt store_power:tt; do \
		bench=$${run%%:*}; corners=$${run##*:}; \
		signoff sim $(SWEEPS) $$bench --corner $$corners -j 1 > build/datasheet/$$bench.log 2>&1; \
		grep -E "^$$bench " build/datasheet/$$bench.log || echo "$$bench: no figure (build/datasheet/$$bench.log)"; \
	done

datasheet-plots: setup
	python3 tools/datasheet_plots.py
