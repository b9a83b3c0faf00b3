# ==============================================================================
# config.mk    OpenROAD flow settings of the calibration controller
# ==============================================================================

SAHBAL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sahbal_cal
export DESIGN_NICKNAME    = sahbal_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SAHBAL_FLOW)/../rtl/sahbal_cal.sv $(SAHBAL_FLOW)/../rtl/sahbal_clock_gate.sv
# the clock gate is the kit's latch-based cell here, a behavioural model in simulation
export VERILOG_DEFINES    = -D SAHBAL_KIT_CELLS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAHBAL_FLOW)/sahbal_cal.sdc
export SAHBAL_SDC         = $(SAHBAL_FLOW)/sahbal_cal.sdc
export ABC_CLOCK_PERIOD_IN_PS = 40000

# The 40 ns clock leaves ample slack, so synthesis maps for area.
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The cells run from VDDA, 1.08 to 1.32 V, which the slow and fast Liberty
# corners bound.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SAHBAL_FLOW)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAHBAL_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(SAHBAL_FLOW)/fastroute.tcl

# Decap cells placed as fill after detailed routing break its rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
