# ==============================================================================
# config.mk  OpenROAD flow settings for the wake-up sequencer
# ==============================================================================

VICDAC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VICDAC_ROOT := $(abspath $(VICDAC_FLOW)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = vicdac_seq
export DESIGN_NICKNAME = vicdac_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(VICDAC_ROOT)/rtl/vicdac_seq.sv
export SDC_FILE        = $(VICDAC_FLOW)/vicdac_seq.sdc

# sg13g2_lgcp_1 stays on the platform's dont_use list. The RTL instantiates it,
# so Yosys keeps it as it is, and the list only stops the resizer adding more.

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(VICDAC_FLOW)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty's fanout limit of 8 holds for clock nets too. CTS_ARGS replaces
# the stock arguments, so it repeats both limits. Dummy loads are left out
# because the final report hangs on their open outputs while it draws the
# clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS         = -sink_clustering_enable -repair_clock_nets \
                          -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                          -distance_between_buffers $(CTS_BUF_DISTANCE) \
                          -dont_use_dummy_load

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL   = $(VICDAC_FLOW)/fastroute.tcl

# Decap cells are left out because they break rule M1.b of the kit's deck.
export FILL_CELLS      = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export USE_FILL        = 1
