# LOGIC BENCH AND RESET TEST

PYTHON ?= python3
RTL_BENCH_DIR := build/rtl

.PHONY: rtl-bench rtl-bench-clean

rtl-bench:
	$(PYTHON) -m giebel.rtl --out $(RTL_BENCH_DIR)

rtl-bench-clean:
	rm -rf $(RTL_BENCH_DIR)
