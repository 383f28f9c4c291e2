# ----------------------------------------------------------------------------
# Makefile.inc  SAR control build and test rules
# ----------------------------------------------------------------------------
# Included from the top-level Makefile, so every path is relative to the
# project root.

SAR_RTL        := rtl/cassar_sar.sv
SAR_COSIM_TOP  := rtl/cassar_sar_cosim.sv
SAR_COSIM_DIR  := build/cosim
SAR_COSIM_LIB  := $(SAR_COSIM_DIR)/cassar_sar_cosim.so
SAR_LOGIC_DIR  := build/logic-test
SAR12_COSIM_TOP := rtl/cassar_sar12_cosim.sv
SAR12_COSIM_DIR := build/cosim12
SAR12_COSIM_LIB := $(SAR12_COSIM_DIR)/cassar_sar12_cosim.so

.PHONY: cosim cosim12 cosim-test logic-test

# ============================================================================
# d_cosim library
# ============================================================================

cosim: $(SAR_COSIM_LIB)

# vlnggen names its library after a source ending in .v and falls back to an
# empty name (".so") for SystemVerilog sources, so the result is renamed.
$(SAR_COSIM_LIB): $(SAR_COSIM_TOP) $(SAR_RTL)
	rm -rf $(SAR_COSIM_DIR)
	mkdir -p $(SAR_COSIM_DIR)
	cd $(SAR_COSIM_DIR) && ngspice vlnggen -- \
	    --x-initial unique --top-module cassar_sar_cosim --build-jobs 2 \
	    $(abspath $(SAR_COSIM_TOP)) $(abspath $(SAR_RTL)) > vlnggen.log 2>&1
	test -f $(SAR_COSIM_DIR)/.so || { cat $(SAR_COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(SAR_COSIM_DIR)/.so $@

cosim12: $(SAR12_COSIM_LIB) circuit/sar12.spice

circuit/sar12.spice: circuit/sar12.tcl
	tclsh circuit/sar12.tcl $@

$(SAR12_COSIM_LIB): $(SAR12_COSIM_TOP) $(SAR_RTL)
	rm -rf $(SAR12_COSIM_DIR)
	mkdir -p $(SAR12_COSIM_DIR)
	cd $(SAR12_COSIM_DIR) && ngspice vlnggen -- \
	    --x-initial unique --top-module cassar_sar12_cosim --build-jobs 2 \
	    $(abspath $(SAR12_COSIM_TOP)) $(abspath $(SAR_RTL)) > vlnggen.log 2>&1
	test -f $(SAR12_COSIM_DIR)/.so || { cat $(SAR12_COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(SAR12_COSIM_DIR)/.so $@

# ============================================================================
# Tests
# ============================================================================

cosim-test: $(SAR_COSIM_LIB) $(SAR12_COSIM_LIB)
	tclsh tests/cosim/run.tcl

logic-test:
	mkdir -p $(SAR_LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(SAR_LOGIC_DIR)/sar_tb.vvp \
	    tests/logic/cassar_sar_tb.sv $(SAR_RTL)
	vvp -n $(SAR_LOGIC_DIR)/sar_tb.vvp | tee $(SAR_LOGIC_DIR)/sar_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(SAR_LOGIC_DIR)/sar_tb.log
	iverilog -g2012 -Wall -Wno-timescale -o $(SAR_LOGIC_DIR)/sar12_tb.vvp \
	    tests/logic/cassar_sar12_tb.sv $(SAR_RTL)
	vvp -n $(SAR_LOGIC_DIR)/sar12_tb.vvp | tee $(SAR_LOGIC_DIR)/sar12_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(SAR_LOGIC_DIR)/sar12_tb.log
