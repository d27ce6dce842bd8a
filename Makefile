# =============================================================================
# Makefile  Purif build, benches and sign-off
# =============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/purif.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: help setup cells ring test pytest signoff bench psr-paths plots model-records merge-check pins \
        tone tone-long iref level powerup clean

help:
	@echo "make ring          FM ring of the whole filter at CORNER (default tt)"
	@echo "make test          pytest, then signoff run on each configuration in signoff/"
	@echo "make bench         one bench at one corner: make bench BENCH=settle CORNER=ss_hot"
	@echo "make layout        op-amp core GDS into build/gds"
	@echo "make extraction    op-amp extraction with parallel fingers merged, into build/merged"
	@echo "make layout-png    doc/opamp_layout.png from the GDS"
	@echo "make crossings     shortest bench of each block at the range crossings, into runs/"
	@echo "make psr-paths     supply-rejection share of vdda and vddsw at CORNER, into runs/"
	@echo "make plots         ring plots of the README from fm_ring and am_ring at tt"
	@echo "make merge-check   merged against per-finger extraction: open loop, mismatch spread,"
	@echo "                   FM ring time, into runs/"
	@echo "make pins          clock and range thresholds, iref pin voltage, supply current at"
	@echo "                   3.6 V and the section's area estimate, into runs/"
	@echo "make model-records model bench at every corner, then responses, intermodulation,"
	@echo "                   mismatch spread and the cascade budget into runs/"
	@echo "make tone          tone bench at every corner (gain, supply rejection, A2 swing),"
	@echo "                   into runs/"
	@echo "make tone-long     tone bench at ss_hot to 6 us, and the readings of both ss_hot"
	@echo "                   records from later window starts, into runs/ (after make tone)"
	@echo "make iref          FM ring at tt with 18, 20 and 22 uA into iref, into runs/"
	@echo "make level         FM ring and tone at the rated level and 20 dB below, tt and"
	@echo "                   ss_cold, into runs/"
	@echo "make powerup       power-up from the supply ramp to 7 us at every corner, into runs/"
	@echo "make clean         remove build/"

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
ring: setup cells layout extraction
	$(SIGNOFF) sim $(CONFIG) fm_ring --corner $(CORNER) --samples 0

test: pytest signoff

pytest: setup cells
	$(PYTHON) -m pytest -q tests

signoff: setup cells layout extraction
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# One bench at one corner, for example: make bench BENCH=opamp_ac CORNER=ss_cold
bench: setup cells layout extraction
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# -----------------------------------------------------------------------------
# Op-amp core layout
# -----------------------------------------------------------------------------
.PHONY: layout layout-png extraction

KLAYOUT      ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes a preprocessed module under TMPDIR and
# deletes it again, so two builds at once (the sign-off's planted layout
# faults) raced on one file in /tmp. Each tree keeps its own.
KLAYOUT_TMP := $(CURDIR)/build/klayout_tmp

build/gds/purif_opamp.gds: layout/purif_opamp.py
	mkdir -p build/gds $(KLAYOUT_TMP)
	TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd out=$@ -r layout/purif_opamp.py

layout: build/gds/purif_opamp.gds

# Magic's per-finger extraction with its parallel fingers merged, which every
# bench simulates. The bias and replica devices, which set the quiescent
# current, stay one instance a finger and come first, so that a mismatch run
# draws the same values for them in the merged netlist and in the per-finger
# one of the same order.
KEEP_APART := xbias_p,xbias_pn,xbias_n,xrep_n,xrep_p,xzg1,xzs2,xzg2,xzr2

build/merged/purif_opamp.spice: build/gds/purif_opamp.gds layout/merge_fingers.py layout/fingers.toml cells/purif_opamp.spice
	$(SIGNOFF) extract layout/fingers.toml purif_opamp
	$(PYTHON) layout/merge_fingers.py build/extracted/purif_opamp.spice $@ \
	    --schematic cells/purif_opamp.spice --keep $(KEEP_APART)
	$(PYTHON) layout/merge_fingers.py build/extracted/purif_opamp.spice build/merged/purif_opamp_fingers.spice \
	    --schematic cells/purif_opamp.spice --keep $(KEEP_APART) --fingers-only

extraction: build/merged/purif_opamp.spice

doc/opamp_layout.png: build/gds/purif_opamp.gds layout/snapshot.py
	mkdir -p $(KLAYOUT_TMP)
	TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r layout/snapshot.py

layout-png: doc/opamp_layout.png

# -----------------------------------------------------------------------------
# Longer records, outside CI
# -----------------------------------------------------------------------------
psr-paths: setup cells
	$(PYTHON) tools/psr_paths.py --corner $(CORNER)

# Shortest bench of each block at the range crossings, two runs at a time
.PHONY: crossings
crossings: setup cells layout extraction
	$(PYTHON) tools/crossings.py

# Plots for the README from the last fm_ring and am_ring runs at tt
plots: setup cells layout extraction
	$(SIGNOFF) sim $(CONFIG) fm_ring --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) am_ring --corner tt --samples 0
	$(PYTHON) tools/plots.py build/signoff/purif.sim.fm_ring/spec/fm_ring/tt/ring.dat \
	    build/signoff/purif.sim.am_ring/spec/am_ring/tt/ring.dat

# The model bench at the four corners, four runs at a time, then the records
MODEL_CORNERS := tt ss_cold ss_hot ff_cold

model-records: setup cells layout extraction
	@for corner in $(MODEL_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 \
	        --out build/model_$$corner > build/model_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) tools/model_records.py $(addprefix build/model_,$(MODEL_CORNERS))

# Merged against per-finger extraction, four runs at a time
merge-check: setup cells layout extraction
	$(PYTHON) tools/merge_check.py --ring

# Pin levels and currents for the datasheet
pins: setup cells layout extraction
	$(PYTHON) tools/conditions.py pins
	$(PYTHON) tools/area.py

# Tone, reference current, level and power-up, four runs at a time
tone iref level powerup: setup cells layout extraction
	$(PYTHON) tools/conditions.py $@

TONE_RUNS := build/conditions/tone/ss_hot/spec/fm_tone/ss_hot \
             build/conditions/tone_long/ss_hot/spec/fm_tone/ss_hot_tstop_6u

tone-long: setup cells layout extraction
	$(PYTHON) tools/conditions.py tone_long
	$(PYTHON) tools/tone_windows.py $(TONE_RUNS) \
	    --source "the ss_hot runs of make tone and make tone-long, $$(git rev-parse --short HEAD)"

clean:
	rm -rf build
