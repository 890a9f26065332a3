# ==============================================================================
# config.mk    testctl through the OpenROAD flow on ihp-sg13g2
# ==============================================================================

TESTCTL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME        = testctl
export DESIGN_NICKNAME    = testctl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(TESTCTL_ROOT)/rtl/testctl.sv
export SDC_FILE           = $(TESTCTL_ROOT)/flow/testctl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The core is far larger than the cells need, because the platform's power
# ring and stripes want a core of about 100 um.
export DIE_AREA           = 0 0 160 160
export CORE_AREA          = 20 20 140 140

export MAKE_TRACKS        = $(TESTCTL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(TESTCTL_ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Decap cells break rule M1.b after routing, so only fill cells are placed
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 2
