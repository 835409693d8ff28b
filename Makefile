SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/giebel_sar.toml
CORNERS := typ slow fast

include rtl/rtl.mk
include rtl/logic.mk
include rtl/bench.mk
include layout/layout.mk
include flow/flow.mk

.PHONY: all setup typ corners wake crossings model linearity datasheet test pytest signoff pending cdac cdac-check clean

all: cosim

setup:
	bash .ci/setup

# CONVERTER ON TRANSISTORS
typ: cosim layouts
	$(SIGNOFF) sim $(CONFIG) codes --corner typ --samples 0

corners: cosim layouts
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) codes --corner $$corner --samples 0 || exit 1; done
	$(SIGNOFF) sim $(CONFIG) codes --corner typ --samples 8

wake: cosim layouts
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) wake --corner $$corner --samples 0 || exit 1; done

# CROSSINGS OUTSIDE THE LOCKED CORNERS
# Each block's shortest bench at every crossing, the whole converter where
# top-plate leakage is highest and headroom least, and the wake-up at tt, 1.08 V
# and -40 C. Recorded, never run by CI.
CROSSINGS := fast_low slow_bcs fast_wcs
CROSSINGS_DIR := build/crossings
JOBS ?= 8

crossings: cosim layouts
	mkdir -p $(CROSSINGS_DIR)
	for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim crossings/giebel_sar.toml sample_ron step comparator io_wake --corner $$corner -j $(JOBS) \
	        --out $(CROSSINGS_DIR)/blocks_$$corner 2>&1 | tee $(CROSSINGS_DIR)/blocks_$$corner.log; \
	    $(SIGNOFF) sim crossings/sar_cdac.toml dac --corner $$corner --samples 0 -j $(JOBS) \
	        --out $(CROSSINGS_DIR)/dac_$$corner 2>&1 | tee $(CROSSINGS_DIR)/dac_$$corner.log; \
	done
	$(SIGNOFF) sim crossings/giebel_sar.toml codes wake --corner fast_low -j $(JOBS) \
	    --out $(CROSSINGS_DIR)/whole_fast_low 2>&1 | tee $(CROSSINGS_DIR)/whole_fast_low.log
	$(SIGNOFF) sim crossings/giebel_sar.toml wake --corner typ_low_cold -j $(JOBS) \
	    --out $(CROSSINGS_DIR)/wake_typ_low_cold 2>&1 | tee $(CROSSINGS_DIR)/wake_typ_low_cold.log

# MODEL, FITTED FROM THE BLOCK BENCHES AT EACH CORNER
MODEL_DIR := build/model
MODEL_PARAMETERS := $(foreach corner,$(CORNERS),$(corner)=$(MODEL_DIR)/$(corner)/spec/model/$(corner)/parameters.json)
LINEARITY_DRAWS ?= 500

model: layouts
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(MODEL_DIR)/$$corner || exit 1; \
	done

# Long sweep of the fitted model, written to a committed table with every draw, failures included.
linearity: model
	$(PYTHON) -m model.linearity $(MODEL_PARAMETERS) --draws $(LINEARITY_DRAWS) --table doc/linearity.csv

# COMPARATOR OFFSET FROM MISMATCH
# The table is written even when samples fail, so that each failure is named in it, and the target then fails.
OFFSET_DIR := build/offset
OFFSET_SAMPLES ?= 40

.PHONY: offset
offset:
	status=0; \
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) comparator --corner $$corner --samples $(OFFSET_SAMPLES) --schematic -j $(JOBS) \
	        --out $(OFFSET_DIR)/$$corner || status=1; \
	done; \
	$(PYTHON) -m giebel.offset $(OFFSET_DIR) --corners $(CORNERS) --samples $(OFFSET_SAMPLES) \
	    --table doc/comparator_offset.csv || status=1; \
	exit $$status

include doc/datasheet.mk

# DAC NETLIST FROM THE PLACEMENT MAP
cdac:
	$(PYTHON) -m giebel.write_cdac

cdac-check:
	mkdir -p build
	$(PYTHON) -m giebel.write_cdac build/sar_cdac.check.spice
	cmp build/sar_cdac.check.spice circuits/sar_cdac.spice

# PROJECT TESTS AND SIGN-OFF
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim logic layouts
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

test: pytest pending signoff

clean: cosim-clean
	rm -rf build
