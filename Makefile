# =============================================================================
# Makefile  Purif build, benches and sign-off
# =============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/purif.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: setup cells ring test pytest signoff bench psr-paths plots clean

# -----------------------------------------------------------------------------
# Set-up and generated netlists
# -----------------------------------------------------------------------------
build/.setup: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

setup: build/.setup

cells/purif_caps.spice: cells/purif_caps.py
	$(PYTHON) cells/purif_caps.py

cells: cells/purif_caps.spice

# -----------------------------------------------------------------------------
# Main job and tests
# -----------------------------------------------------------------------------
ring: setup cells
	$(SIGNOFF) sim $(CONFIG) fm_ring --corner $(CORNER) --samples 0

test: pytest signoff

pytest: setup cells
	$(PYTHON) -m pytest -q tests

signoff: setup cells
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# One bench at one corner, for example: make bench BENCH=opamp_ac CORNER=ss_cold
bench: setup cells
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# -----------------------------------------------------------------------------
# Longer records, outside CI
# -----------------------------------------------------------------------------
psr-paths: setup cells
	$(PYTHON) tools/psr_paths.py --corner $(CORNER)

# Plots for the README from the last fm_ring and am_ring runs at tt
plots: setup cells
	$(SIGNOFF) sim $(CONFIG) fm_ring --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) am_ring --corner tt --samples 0
	$(PYTHON) tools/plots.py build/signoff/purif.sim.fm_ring/spec/fm_ring/tt/ring.dat \
	    build/signoff/purif.sim.am_ring/spec/am_ring/tt/ring.dat

clean:
	rm -rf build
