# LOGIC AS KIT CELLS

YOSYS ?= yosys

LOGIC_DIR := build/logic
LOGIC_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(LOGIC_KIT)/spice/sg13g2_stdcell.spice
LOGIC_JSON := $(LOGIC_DIR)/sar_ctrl.json
LOGIC_NETLIST := $(LOGIC_DIR)/sar_ctrl.spice

# ABC gives every flop its own inverter on rst and on the falling-edge clock, so
# opt_merge -share_all folds them into one each, which keeps the load on clkg
# and rst close to what sar_io was sized for. No decap or fill cells are placed.
LOGIC_SCRIPT := \
    read_slang rtl/sar_ctrl.sv --top sar_ctrl; \
    read_liberty -lib $(LOGIC_LIBERTY); \
    synth -top sar_ctrl -flatten; \
    dfflibmap -liberty $(LOGIC_LIBERTY); \
    abc -liberty $(LOGIC_LIBERTY); \
    opt_merge -share_all; \
    opt_clean -purge; \
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
    splitnets -ports; \
    insbuf -buf sg13g2_buf_1 A X; \
    opt_clean -purge; \
    check -assert; \
    stat -liberty $(LOGIC_LIBERTY); \
    write_json $(LOGIC_JSON)

.PHONY: logic logic-clean

logic: $(LOGIC_NETLIST)

$(LOGIC_JSON): rtl/sar_ctrl.sv rtl/logic.mk $(LOGIC_LIBERTY)
	mkdir -p $(LOGIC_DIR)
	$(YOSYS) -q -l $(LOGIC_DIR)/synth.log -p '$(LOGIC_SCRIPT)' >/dev/null

$(LOGIC_NETLIST): $(LOGIC_JSON) giebel/write_logic.py circuits/sar_ctrl_cosim.spice $(LOGIC_CELLS)
	$(PYTHON) -m giebel.write_logic $(LOGIC_JSON) $@ --cells $(LOGIC_CELLS) --ports circuits/sar_ctrl_cosim.spice

logic-clean:
	rm -rf $(LOGIC_DIR)
