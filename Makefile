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

.PHONY: sat bench test unit signoff nodes check-nodes layout clean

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
# Layout of the core
# ============================================================================

layout: build/layout/pa_core.gds

build/layout/pa_core.gds: layout/pa_core.py cells/pa_core.spice measure/netlist.py
	$(KLAYOUT_PYTHON) layout/pa_core.py $@

# ============================================================================
# Tests
# ============================================================================

test: signoff unit

signoff: build/layout/pa_core.gds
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
