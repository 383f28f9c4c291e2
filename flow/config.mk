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

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.6

# Pins stay off the left and right edges, where the via stacks of the
# followpins meet the core ring on Metal2 to Metal5. A clock pin beside one
# held detailed routing at one spacing violation for ten iterations.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# The platform's tracks miss the cells' grid, which slowed detailed routing
export MAKE_TRACKS        = $(CASSAR_FLOW)/make_tracks.tcl

# ============================================================================
# Clock tree
# ============================================================================

# Liberty's fanout limit of 8 binds the tree, its leaves and its root alike
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# READY averages about 1 MHz and CLK 100 kHz, so the smallest buffer serves
# both trees. It took 0.4 uW off the logic's power against sg13g2_buf_4.
export CTS_BUF_LIST       = sg13g2_buf_1

# ============================================================================
# Routing and fill
# ============================================================================

export FASTROUTE_TCL      = $(CASSAR_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
