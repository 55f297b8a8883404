export DESIGN_NAME     = edesense_seq
export DESIGN_NICKNAME = edesense_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/edesense_seq.sv
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# TIMING CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
