# ==============================================================================
# config.mk  ORFS configuration of notch_tuner on ihp-sg13g2
# ==============================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = notch_tuner
export PLATFORM    = ihp-sg13g2

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(PROJECT_DIR)/rtl/notch_tuner.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE             = $(FLOW_DIR)/notch_tuner.sdc
export ABC_AREA             = 1

# Any value here drops the flow's Kogge-Stone adders for Yosys's Brent-Kung
# ones (about 700 cells fewer). -nofsm keeps the sequencer's state register under
# its RTL name, which the power report looks up in the activity run.
export SYNTH_OPERATIONS_ARGS = -nofsm

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# Two free sites beside every cell and a sparse core keep the detailed
# router's first pass near 1,000 violations. At 48% and no padding it left
# 1,800, and each pass took four minutes.
export CORE_UTILIZATION                   = 30
export PLACE_DENSITY                      = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export GPL_TIMING_DRIVEN                  = 0
export GPL_ROUTABILITY_DRIVEN             = 0

export MAKE_TRACKS = $(FLOW_DIR)/flow.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too. buf_8 halves the clock
# power of the buf_16 tree that the tool picks by itself.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_8

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

# Left empty, so that the flow takes ROUTING_LAYER_ADJUSTMENT in place of the
# platform script's 0.05
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.6

# Decap cells carry Metal1 inside the cell, which the router never saw
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
