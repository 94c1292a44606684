# ----------------------------------------------------------------------------
# config.mk          sequencer on sg13g2_stdcell, stock flow
# ----------------------------------------------------------------------------

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

FLOW_DIR               := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR               := $(abspath $(FLOW_DIR)/..)
KIT_LIB                := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES   = $(ROOT_DIR)/rtl/seq.sv
export SDC_FILE        = $(FLOW_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ----------------------------------------------------------------

# The flow repairs every listed corner. The kit's own Liberty is used, not the
# platform's older copy, so that the flow and the timing figures agree.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES   = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES       = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# ---- floorplan and placement ------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# ---- clock tree -------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves and root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- finish -----------------------------------------------------------------

export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL         = 0
