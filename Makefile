# ----------------------------------------------------------------------------
# Makefile  NIPAF build, benches and checks
# ----------------------------------------------------------------------------
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/nipaf.toml
BENCHES := ac noise thd psrr wake power pd stability startup junction ripple

.PHONY: all deps tables bench datasheet check test signoff clean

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
bench: deps
	@rm -rf build/signoff/nipaf.sim.*
	@for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) || exit 1; \
	done
	@awk 'FNR <= 2 && NR > 2 { next } { print }' build/signoff/nipaf.sim.*/spec/table.md

# datasheet curves, from the runs of the last make signoff
datasheet: deps
	$(PYTHON) scripts/plots.py

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
