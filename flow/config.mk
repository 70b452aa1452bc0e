# =============================================================================
# config.mk : stock OpenROAD flow settings for tune_sar
# =============================================================================
export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = tune_sar
export DESIGN_NICKNAME = tune_sar
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/tune_sar.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The flow repairs both corners, not only its typical one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.25

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# A fixed die: from utilisation alone so small a block is too narrow for the
# TopMetal1 straps of the stock grid (PDN-0185).
export DIE_AREA      = 0 0 200 200
export CORE_AREA     = 20 20 180 180
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree and fill
# -----------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill: placed late they break the routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
