# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the SAR control
# ----------------------------------------------------------------------------
CASSAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME        = cassar_sar
export DESIGN_NICKNAME    = cassar_sar
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CASSAR_FLOW)/../rtl/cassar_sar.sv
export SDC_FILE           = $(CASSAR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export NUM_CORES          = 1

# ============================================================================
# Corners
# ============================================================================

# SLOW_LIB_FILES and FAST_LIB_FILES are the platform's own
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ============================================================================
# Floorplan and placement
# ============================================================================

# The core is the smallest square that takes the platform's TopMetal1 and
# TopMetal2 power straps (40 um of strap and a 13.6 um offset), inside the
# 17.5 um margin of its core ring
export DIE_AREA           = 0 0 96 96
export CORE_AREA          = 17.5 17.5 78.5 78.5
export PLACE_DENSITY      = 0.75

# Pins stay off the left and right edges, where the via stacks of the
# followpins meet the core ring on Metal2 to Metal5. A clock pin beside one
# held detailed routing at one spacing violation for ten iterations.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# Every output drives one kit inverter beside the block and every input
# comes from one, so the ports need no buffers of their own
export DONT_BUFFER_PORTS  = 1

# The platform's tracks miss the cells' grid, which slowed detailed routing
export MAKE_TRACKS        = $(CASSAR_FLOW)/make_tracks.tcl

# ============================================================================
# Clock tree
# ============================================================================

# No tree: the clock tree step runs without clocks, since READY and CLK
# each drive a handful of pins next to one another
export PRE_CTS_TCL        = $(CASSAR_FLOW)/cts_off.tcl
export POST_CTS_TCL       = $(CASSAR_FLOW)/cts_on.tcl

# ============================================================================
# Routing and fill
# ============================================================================

export FASTROUTE_TCL      = $(CASSAR_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
