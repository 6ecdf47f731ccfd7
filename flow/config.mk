# ----------------------------------------------------------------------------
# config.mk : stock-flow configuration of modulator_logic
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = modulator_logic
export DESIGN_NICKNAME = modulator_logic
export PLATFORM        = ihp-sg13g2

# SystemVerilog through the slang frontend, as synth/loop_logic.tcl reads it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/loop_logic.sv \
                            $(PROJECT_ROOT)/rtl/control_logic.sv \
                            $(PROJECT_ROOT)/rtl/modulator_logic.sv

# SDC_FILE is unset by the time POST_CTS_TCL runs: FLOW_SDC carries the path.
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export FLOW_SDC = $(FLOW_DIR)/constraint.sdc

# Both corners repaired in one run, from the kit's Liberty (the views that
# the STA of flow/sta.tcl and signoff load)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan ---
# About 300 cells and 5,800 um2 after synthesis (72 flops make most of it).
# The core is 28 rows of 3.78 um by 217 sites of 0.48 um (104.16 x 105.84
# um, 11,024 um2), on the die's row and site grid; the margins of about
# 18 um hold the platform's supply ring.
export DIE_AREA      = 0 0 139.68 143.64
export CORE_AREA     = 17.76 18.90 121.92 124.74
export PLACE_DENSITY = 0.70

# The platform's tracks miss the cells' grid: 0.48 um in x, 0.42 um in y
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------------- cts ---
# Liberty's fanout limit of 8 binds the tree too. With 72 sinks the H-tree
# has 16 leaves, and buffers every 20 um keep the root from driving all of
# them. CTS_ARGS replaces the stock arguments, so they are restated, and it
# drops the dummy loads, whose outputs have no net for STA to annotate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 20 -dont_use_dummy_load

# Timing repair after the tree runs in POST_CTS_TCL, with the SDC sourced
# again so that the port budgets count from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# -------------------------------------------------------------------- finish ---
# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
