FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = rasvel_ctrl

# rasvel_loop is the co-simulation core and is never laid out
export VERILOG_FILES      = $(filter-out %/rasvel_loop.sv,$(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ABC maps for least delay, with no target. The flow would otherwise take the target from the
# first -period in the SDC with sed, which reads a Tcl variable there as an empty period.
export ABC_CLOCK_PERIOD_IN_PS =

# CORNERS
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# REPAIR
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# RUN
export OR_SEED   = 42
export NUM_CORES = 2
