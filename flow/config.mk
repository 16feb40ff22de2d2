# test_seq on sky130hd

export DESIGN_NAME = test_seq
export DESIGN_NICKNAME = test_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/test_seq.sv
export SDC_FILE = $(ROOT)/flow/test_seq.sdc

# Repair and time both Liberty corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The block has about forty cells. Its core is drawn larger than the cells
# need, because the stock grid wants room for two met4 and met5 stripes.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 8 8 62 62
export PLACE_DENSITY = 0.4

export POST_FINAL_REPORT_TCL = $(ROOT)/flow/corner_slack.tcl

export EQUIVALENCE_CHECK = 0
