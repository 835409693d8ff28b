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
