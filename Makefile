# ----------------------------------------------------------------------------
# Makefile  benches, generated node list and tests of algstack
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS   := $(wildcard cells/*.spice)
CORNER  ?= tt
BENCH   ?= sat

.PHONY: sat bench test unit signoff nodes check-nodes clean

# ============================================================================
# Benches
# ============================================================================

sat:
	$(SIGNOFF) sim signoff/pa.toml sat --corner tt

bench:
	$(SIGNOFF) sim signoff/pa.toml $(BENCH) --corner $(CORNER)

# ============================================================================
# Generated node and device lists
# ============================================================================

nodes: benches/pa_nodes.inc benches/pa_core_devices.inc benches/pa_wells.inc

benches/pa_nodes.inc: $(CELLS) measure/netlist.py
	$(PYTHON) -m measure.netlist xpa pa $(CELLS) > $@.tmp && mv $@.tmp $@

benches/pa_core_devices.inc: cells/pa_core.spice measure/devices.py measure/netlist.py
	$(PYTHON) -m measure.devices cells/pa_core.spice pa_core xm1 xm2 xm3 > $@.tmp && mv $@.tmp $@

benches/pa_wells.inc: $(CELLS) measure/netlist.py
	$(PYTHON) -m measure.netlist --wells xpa pa $(CELLS) > $@.tmp && mv $@.tmp $@

# ============================================================================
# Tests
# ============================================================================

test: signoff unit

signoff:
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
