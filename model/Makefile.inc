# ----------------------------------------------------------------------------
# Makefile.inc  real-number model build rules
# ----------------------------------------------------------------------------
# Included from the top-level Makefile, so every path is relative to the
# project root.

MODEL_SOURCES := model/cassar_model.sv model/cassar_model_tb.sv rtl/cassar_sar.sv
MODEL_DIR     := build/model
MODEL_VVP     := $(MODEL_DIR)/cassar_model.vvp

.PHONY: model

model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SOURCES)
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(MODEL_SOURCES)
