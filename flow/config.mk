# sar_logic through the stock ORFS flow on ihp-sg13g2
LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sar_k_pkg.sv $(LOGIC_ROOT)/rtl/sar_logic.sv
export SDC_FILE      = $(LOGIC_ROOT)/flow/constraint.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the hook reads this one.
export LOGIC_SDC = $(LOGIC_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# both Liberty corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock tracks miss the cells' grid, so we give our own pitches.
export MAKE_TRACKS   = $(LOGIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Timing repair after the tree happens in our hook, with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl
