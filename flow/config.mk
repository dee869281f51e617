# Control logic on asap7 through the stock flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = tisane_logic
export PLATFORM    = asap7

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/tisane_logic.sdc

# corners
# The platform's default corner is the fast one, so synthesis is pointed at the slow one.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export DIE_AREA      = 0 0 20 20
export CORE_AREA     = 1.08 1.08 18.92 18.92
export PLACE_DENSITY = 0.35

# timing repair
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# Repair runs after the tree in a hook, which reads the SDC again so that the port budgets count
# from the built tree. The flow drops SDC_FILE before that stage, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export TISANE_SDC_FILE        = $(FLOW_DIR)/tisane_logic.sdc
