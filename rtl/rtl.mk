# LOGIC MODEL FOR D_COSIM

VERILATOR ?= verilator
NGSPICE_COSIM_INCLUDE ?= /usr/local/share/ngspice/scripts/src

COSIM_DIR := build/cosim
COSIM_OBJ := $(COSIM_DIR)/obj
COSIM_LIB := $(COSIM_DIR)/sar_ctrl.so
COSIM_TOP := sar_ctrl_cosim
COSIM_RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
COSIM_SHIM := rtl/cosim/shim.cpp
COSIM_CXXFLAGS := -O2 -fPIC -std=gnu++17

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# Verilator without --x-initial-edge sees no edge on a reset that is already
# high at the first evaluation, so the model would leave reset unapplied.
$(COSIM_LIB): $(COSIM_RTL) $(COSIM_SHIM) rtl/rtl.mk
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	$(VERILATOR) --cc --build --x-initial-edge --no-timing -Wall \
	    --top-module $(COSIM_TOP) --Mdir $(COSIM_OBJ) \
	    -CFLAGS "$(COSIM_CXXFLAGS)" $(COSIM_RTL)
	$(CXX) $(COSIM_CXXFLAGS) -shared -o $@ \
	    -I$(COSIM_OBJ) -I$$($(VERILATOR) --getenv VERILATOR_ROOT)/include \
	    -I$(NGSPICE_COSIM_INCLUDE) \
	    $(COSIM_SHIM) $(COSIM_OBJ)/V$(COSIM_TOP)__ALL.a $(COSIM_OBJ)/libverilated.a \
	    -Wl,--exclude-libs,ALL -pthread -latomic

cosim-clean:
	rm -rf $(COSIM_DIR)
