# ---------------------------------------------------------------------------
# config.mk  ORFS design configuration of the gain controller
# ---------------------------------------------------------------------------
FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_PROJECT    := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME     = gain_controller
export DESIGN_NICKNAME = gain_controller
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------------------
# Sources and constraints
# ---------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_PROJECT)/rtl/gain_controller.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/gain_controller.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The kit's own Liberty, which is newer than the platform's copies.
FLOW_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(FLOW_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# The platform's tracks miss the cells' grid, so the router gets the cell
# pitches of 0.48 um in x and 0.42 um in y and a lighter layer adjustment.
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Finishing
# ---------------------------------------------------------------------------

# filler cells without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
