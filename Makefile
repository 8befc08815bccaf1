# ----------------------------------------------------------------------------
# Makefile  NIPAF build, benches and checks
# ----------------------------------------------------------------------------
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/nipaf.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise thd psrr wake power pd stability startup junction ripple
DRAWN   := nipaf_bq1 nipaf_bq2

.PHONY: all deps tables bench model datasheet check test signoff clean crossings gds layout layout-png

all: check

# Python packages the scripts and tests import
deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# device tables, committed with their generator
tables: deps
	$(PYTHON) scripts/tables.py

# whole-filter benches at one corner, with the results table
bench: deps layout
	@rm -rf build/signoff/nipaf.sim.*
	@for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) || exit 1; \
	done
	@awk 'FNR <= 2 && NR > 2 { next } { print }' build/signoff/nipaf.sim.*/spec/table.md

# state-space model at one corner, against the transistor filter, with its curves
model: deps layout
	@rm -rf build/model/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	$(PYTHON) scripts/model_curves.py build/model/$(CORNER)/spec/model/$(CORNER) build/model/$(CORNER)/model_$(CORNER).png

# characteristics table and curves, from the runs of the last make signoff
# On a fresh clone the sign-off runs first, which takes about 20 minutes.
datasheet: deps build/signoff/nipaf/report.json
	$(PYTHON) scripts/characteristics.py
	$(PYTHON) scripts/plots.py

build/signoff/nipaf/report.json:
	$(MAKE) layout
	signoff run $(CONFIG)

# drawn cells, from one script
# A new drawing makes the netlists of the old one stale, so they are removed.
gds: deps
	$(PYTHON) layout/nipaf_biquad.py $(DRAWN)
	@for cell in $(DRAWN); do \
	  rm -f build/extracted/$$cell.spice build/extracted/$$cell.merged.spice; \
	done

# Every bench simulates a drawn cell from Magic's extraction of the current
# GDS with its parallel fingers merged. Each cell's configuration names that
# netlist in [vars] merged, which is emptied here because signoff extract
# refuses a configuration whose own netlist does not exist yet. signoff
# extract also refuses a layout that does not match its schematic, and then
# no netlist is left.
layout: gds
	@mkdir -p build/extracted
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell -D merged= --out build/extract/$$cell || exit 1; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice \
	    build/extracted/$$cell.merged.spice || exit 1; \
	done

# pictures of the drawn cells
layout-png: gds
	$(PYTHON) scripts/layout_png.py build/gds/nipaf_bq1.gds doc/layout_bq1.png
	$(PYTHON) scripts/layout_png.py build/gds/nipaf_bq2.gds doc/layout_bq2.png

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the open items, whatever the verdicts
signoff: deps layout
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

# block benches at the crossings, once each, recorded in doc/crossings.rst
CROSSINGS_CONFIG  := crossings/nipaf_crossings.toml
CROSSINGS         := ss_hot ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high \
                     tt_cold ff_cold_passives_low
CROSSINGS_BENCHES := unit bias pd_block ac junction stability
CROSSINGS_JOBS    ?= 2

# A missed row makes signoff sim exit 1. The loop goes on regardless, because
# the record lists misses and failures with the rest.
crossings: deps layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@git rev-parse --short HEAD > build/crossings/revision
	@git diff --quiet HEAD || echo "with uncommitted changes" >> build/crossings/revision
	@for c in $(CROSSINGS); do \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$c --samples 0 \
	    -j $(CROSSINGS_JOBS) --out build/crossings/$$c > build/crossings/$$c.log 2>&1; \
	  cat build/crossings/$$c.log; \
	done
	$(PYTHON) scripts/crossings_record.py --config $(CROSSINGS_CONFIG) \
	  --benches $(CROSSINGS_BENCHES) --runs build/crossings $(CROSSINGS) > build/crossings/crossings.rst
	@mkdir -p doc && cp build/crossings/crossings.rst doc/crossings.rst

clean:
	rm -rf build
