SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/giebel_sar.toml
CORNERS := typ slow fast

include rtl/rtl.mk
include rtl/logic.mk
include layout/layout.mk

.PHONY: all setup typ corners dac wake model linearity datasheet test pytest signoff pending cdac cdac-check clean

all: cosim

setup:
	bash .ci/setup

# CONVERTER ON TRANSISTORS
typ: cosim cdac-check
	$(SIGNOFF) sim $(CONFIG) codes --corner typ --samples 0

corners: cosim cdac-check
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) codes --corner $$corner --samples 0 || exit 1; done
	$(SIGNOFF) sim $(CONFIG) codes --corner typ --samples 8

wake: cosim cdac-check
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) wake --corner $$corner --samples 0 || exit 1; done

# NOT BUILT YET
model:
	@echo "make model: the converter model is not built yet" >&2; exit 1

linearity:
	@echo "make linearity: the model sweep is not built yet" >&2; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet" >&2; exit 1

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

signoff: cosim cdac-check
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest pending signoff

clean: cosim-clean
	rm -rf build
