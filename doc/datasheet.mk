# DATASHEET FROM THE SIGN-OFF, MODEL AND BLOCK RUNS
# The datasheet reads the last sign-off runs of the macro and of each drawn block. Where one is missing (a fresh
# clone), it is made first; the macro's run takes about 60 minutes on 8 cores.
DATASHEET_DIR := build/datasheet
DATASHEET_REPORT := build/signoff/giebel_sar/report.json
DATASHEET_ARRAY_REPORT := build/signoff/sar_cdac/report.json
DATASHEET_BLOCK_REPORTS := build/signoff/sar_preamp/report.json build/signoff/sar_latch/report.json

$(DATASHEET_REPORT):
	$(MAKE) cosim logic layouts
	$(SIGNOFF) run $(CONFIG)

$(DATASHEET_ARRAY_REPORT):
	$(MAKE) dac-layout
	$(SIGNOFF) run signoff/sar_cdac.toml

build/signoff/%/report.json:
	$(MAKE) comparator-layout
	$(SIGNOFF) run signoff/$*.toml

datasheet: $(DATASHEET_REPORT) $(DATASHEET_ARRAY_REPORT) $(DATASHEET_BLOCK_REPORTS)
	$(MAKE) model cosim logic
	$(SIGNOFF) sim $(CONFIG) blocks_standby --corner fast --out $(DATASHEET_DIR)/standby_fast
	$(SIGNOFF) sim $(CONFIG) blocks_power --corner typ --out $(DATASHEET_DIR)/power_typ
	$(PYTHON) -m giebel.datasheet
