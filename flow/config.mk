# Sequencer flow on sky130hd

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die
# The core is the smallest that holds one pair of the platform's met4 and met5 straps.
export DIE_AREA = 0 0 41 41
export CORE_AREA = 5.52 5.44 35.42 35.36

# Leave ports and clock unbuffered and keep one tie cell
# Every cell that the flow adds leaks in power-down. ORFS has no switch for the clock tree,
# so a hook replaces the tree builder.
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export PRE_CTS_TCL = $(DESIGN_DIR)/no_clock_tree.tcl

# Report each corner
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

# Run on two cores unless the environment sets NUM_CORES
export NUM_CORES ?= 2
