export ORX8_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_digital
export DESIGN_NICKNAME = orx8

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ORX8_ROOT)/rtl/*.sv))
export SDC_FILE = $(ORX8_ROOT)/flow/constraint.sdc

# CORNERS
# Synthesis maps at the slow library for the clk2g period, and repair sees both corners.
export CORNER = WC
export ABC_CLOCK_PERIOD_IN_PS = 444
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# The kit's adder cells ripple through every bit, and generic gates let ABC meet clk2g.
export ADDER_MAP_FILE =

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60

# ROUTING
export FASTROUTE_TCL = $(ORX8_ROOT)/flow/fastroute.tcl
