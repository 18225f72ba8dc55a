# ----------------------------------------------------------------------------
# Makefile  benches, generated node list and tests of algstack
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS   := $(wildcard cells/*.spice)
CORNER  ?= tt
BENCH   ?= sat

.PHONY: sat bench test unit signoff nodes check-nodes layout plot clean

# ============================================================================
# Benches
# ============================================================================

sat:
	$(SIGNOFF) sim signoff/pa.toml sat --corner tt

bench:
	$(SIGNOFF) sim signoff/pa.toml $(BENCH) --corner $(CORNER)

# ============================================================================
# Generated node list
# ============================================================================

nodes: benches/pa_nodes.inc

benches/pa_nodes.inc: $(CELLS) measure/netlist.py
	$(PYTHON) -m measure.netlist xpa pa $(CELLS) > $@.tmp && mv $@.tmp $@

# ============================================================================
# Layout of the core and its merged extraction
# ============================================================================

# Magic writes one device per gate finger, so the core is simulated on its
# extraction with identical fingers merged into m copies of one unit.
layout: build/layout/pa_core.gds

build/layout/pa_core.gds: layout/pa_core.py cells/pa_core.spice measure/netlist.py
	$(KLAYOUT_PYTHON) layout/pa_core.py $@

build/extracted/pa_core.spice: build/layout/pa_core.gds signoff/pa_core.toml
	$(SIGNOFF) extract -D merged= signoff/pa_core.toml pa_core

build/extracted/pa_core_merged.spice: build/extracted/pa_core.spice measure/merge.py
	$(PYTHON) -m measure.merge $< $@

plot: doc/pa_core_layout.png

doc/pa_core_layout.png: build/layout/pa_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# ============================================================================
# Tests
# ============================================================================

test: signoff unit

signoff: build/extracted/pa_core_merged.spice
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
