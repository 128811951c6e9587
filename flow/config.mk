# Calibration logic in the stock flow

# Locate the project from this file
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = sar_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep the floorplan small
# The platform's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Hold the clock tree to the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
# Leave the decap cells out, because they break rule M1.b of the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
