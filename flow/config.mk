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
# About 180 cells and 3,400 um2 after synthesis (41 flops make 60% of it),
# so a 40 x 40 um core would not hold them. The core is 20 rows of 3.78 um by
# 156 sites of 0.48 um (74.88 x 75.60 um, 5,661 um2, 59% filled by the
# synthesised cells), on the die's row and site grid; the margins of about
# 18 um hold the platform's supply ring.
export DIE_AREA      = 0 0 110.40 113.40
export CORE_AREA     = 17.76 18.90 92.64 94.50
export PLACE_DENSITY = 0.70

# The platform's tracks miss the cells' grid: 0.48 um in x, 0.42 um in y
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------------- cts ---
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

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
