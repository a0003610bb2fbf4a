# Settings shared by the blocks that flow/run.sh takes through the stock flow on sky130hd
PDK_ROOT ?= /opt/pdk
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export SYNTH_REPEATABLE_BUILD = 1

# The flow unsets SDC_FILE after synthesis, so the hooks and the timing report read the SDC
# under this name.
export BLOCK_SDC = $(SDC_FILE)

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# tie cells padded before every other legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/pad_ties.tcl
