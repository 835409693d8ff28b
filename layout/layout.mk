# DAC ARRAY LAYOUT
DAC_GDS := build/layout/sar_cdac.gds

.PHONY: dac dac-layout dac-png

# The drawing alone, which the sign-off configurations read and the layout fault rebuilds. It is written
# beside the old file and renamed, so a simulation that reads the old one meanwhile never sees half a file.
dac-layout: cdac-check
	$(PYTHON) layout/sar_cdac.py $(DAC_GDS:.gds=.new.gds)
	mv $(DAC_GDS:.gds=.new.gds) $(DAC_GDS)

# Drawing, the project's own rule measurement, then signoff's DRC, LVS and extraction.
dac: dac-layout
	$(PYTHON) layout/measure_rules.py $(DAC_GDS) sar_cdac
	$(SIGNOFF) run signoff/sar_cdac.toml --only drc,lvs,pex --out build/dac

dac-png: dac-layout
	$(PYTHON) layout/sar_cdac_png.py $(DAC_GDS) doc/sar_cdac.png

# COMPARATOR LAYOUT
COMPARATOR_CELLS := sar_preamp sar_latch

.PHONY: comparator comparator-layout comparator-png layouts

# every drawn block, as the whole-circuit benches read them
layouts: dac-layout comparator-layout

# written beside the old file and renamed, as the array is
comparator-layout:
	mkdir -p build/layout
	for cell in $(COMPARATOR_CELLS); do \
	    $(PYTHON) layout/$$cell.py build/layout/$$cell.new.gds || exit 1; \
	    mv build/layout/$$cell.new.gds build/layout/$$cell.gds; \
	done

comparator: comparator-layout
	for cell in $(COMPARATOR_CELLS); do \
	    $(SIGNOFF) run signoff/$$cell.toml --only drc,lvs,pex --out build/$$cell || exit 1; \
	done

comparator-png: comparator-layout
	for cell in $(COMPARATOR_CELLS); do $(PYTHON) layout/comparator_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done
