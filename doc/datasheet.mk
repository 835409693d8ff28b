# DATASHEET FROM THE SIGN-OFF, MODEL AND BLOCK RUNS
# The sign-off run takes 30 minutes on 8 cores, so this target reads the last one and never starts it.
DATASHEET_DIR := build/datasheet
DATASHEET_REPORT := build/signoff/giebel_sar/report.json

datasheet:
	@test -f $(DATASHEET_REPORT) || { echo "make datasheet: no $(DATASHEET_REPORT); run make signoff first" >&2; exit 1; }
	$(MAKE) model cosim logic
	$(SIGNOFF) sim $(CONFIG) blocks_standby --corner fast --out $(DATASHEET_DIR)/standby_fast
	$(SIGNOFF) sim $(CONFIG) blocks_power --corner typ --out $(DATASHEET_DIR)/power_typ
	$(PYTHON) -m giebel.datasheet
