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

CROSSINGS        := crossings/crossings.toml
CROSSING_BENCHES := driver core outnet stab bias_dc gate_z states

.PHONY: sat bench states crossings test unit signoff nodes check-nodes layout plot resistance clean

# ============================================================================
# Benches
# ============================================================================

MERGED := build/extracted/pa_core_merged.spice

# Both amplifier configurations simulate the merged extraction of the core,
# which a fresh clone builds first.
sat: $(MERGED)
	$(SIGNOFF) sim signoff/pa.toml sat --corner tt

bench: $(MERGED)
	$(SIGNOFF) sim signoff/pa.toml $(BENCH) --corner $(CORNER)

# The loop-break run of the g3 bias loop, about 6 minutes a corner, is kept
# out of CI. Its row counts the driven states at every corner.
states: $(MERGED)
	$(SIGNOFF) sim sweeps/states.toml states --samples 0 -j 5 --out build/states

# ============================================================================
# Crossings of the ranges
# ============================================================================

# Each corner gets its own signoff sim, so that the status of every row at
# every corner is signoff's own. Three corners run at once, each on one core.
crossings: $(MERGED)
	@mkdir -p build/crossings
	@corners=$$($(PYTHON) -m crossings.table corners $(CROSSINGS)) || exit 1; \
	printf '%s\n' $$corners | xargs -P 3 -I{} sh -c \
	    '$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner {} --samples 0 -j 1 --out build/crossings/{} > build/crossings/{}.log 2>&1'; \
	runs=$$?; \
	$(PYTHON) -m crossings.table table $(CROSSINGS) build/crossings > build/crossings.md; \
	table=$$?; \
	cat build/crossings.md; \
	test $$runs -eq 0 && test $$table -eq 0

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
# Layout of the core and its merged extraction
# ============================================================================

# Magic writes one device per gate finger, so the core is simulated on its
# extraction with the fingers merged back into the drawn units, each named
# after its schematic device for the benches' probes, and with each detector
# well's junction to the substrate.
layout: build/layout/pa_core.gds

build/layout/pa_core.gds: layout/pa_core.py cells/pa_core.spice measure/netlist.py
	$(KLAYOUT_PYTHON) layout/pa_core.py $@

build/extracted/pa_core.spice: build/layout/pa_core.gds signoff/pa_core.toml
	$(SIGNOFF) extract -D merged= signoff/pa_core.toml pa_core

$(MERGED): build/extracted/pa_core.spice build/layout/pa_core.gds cells/pa_core.spice measure/merge.py measure/wells.py measure/netlist.py
	$(PYTHON) -m measure.merge $< cells/pa_core.spice build/layout/pa_core.gds $@

plot: doc/pa_core_layout.png

# The resistance record of the drawn core, outside CI (about 5 minutes on two cores): the main nets'
# series resistances that layout/pa_core.py prints, put in series in a generated copy of the schematic
# core, and the sat bench at ss_hot and 2.7 V on that copy and on the plain schematic. It fails if the
# resistances cost more than 0.1 dB of output power.
RESISTANCE := build/resistance

resistance: build/layout/pa_core.gds layout/resistance.py
	$(PYTHON) layout/resistance.py prepare build/layout/pa_core_resistance.json $(RESISTANCE)
	@for copy in plain series; do \
	    ( $(SIGNOFF) sim $(RESISTANCE)/pa_$$copy.toml sat --corner ss_hot --at vbat=2.7 --samples 0 -j 1 \
	        --out $(RESISTANCE)/$$copy > $(RESISTANCE)/$$copy.log 2>&1 ) & \
	done; wait
	$(PYTHON) layout/resistance.py compare $(RESISTANCE)/plain $(RESISTANCE)/series

doc/pa_core_layout.png: build/layout/pa_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# ============================================================================
# Tests
# ============================================================================

test: signoff unit

# The configurations run side by side, because the core's takes a few minutes
# on cores that the whole amplifier's leaves idle near its end. Their logs are
# printed whole, one after the other.
signoff: $(MERGED)
	@mkdir -p build/logs
	@rm -f build/logs/*.status
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; \
	      echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
