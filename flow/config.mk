# ---------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the trim search
# ---------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export TRIM_SDC           = $(SDC_FILE)

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

PLATFORM_LIB = $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree and timing repair
# ---------------------------------------------------------------------------

# The kit's Liberty caps fanout at 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------

export FASTROUTE_TCL                = $(FLOW_DIR)fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 10

# No decap cells. The fillers go in before detailed routing, so that the
# router checks them as well.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl
