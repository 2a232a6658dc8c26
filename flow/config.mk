# HUTIN sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = hutin_sequencer
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(HUTIN_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HUTIN_ROOT)/flow/constraint.sdc

# Keep the SDC's path for the step after the clock tree, where the flow has unset SDC_FILE
export HUTIN_SDC = $(HUTIN_ROOT)/flow/constraint.sdc

# Time and repair at the slow and fast libraries
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree with the ports timed against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HUTIN_ROOT)/flow/post_cts.tcl

# Write the worst slack of each corner beside the final report
export POST_FINAL_REPORT_TCL = $(HUTIN_ROOT)/flow/corner_slack.tcl

# Floorplan, about a quarter of the core used
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export NUM_CORES = 1
