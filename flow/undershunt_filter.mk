# undershunt_filter on sky130hd through the stock flow, run by flow/run.sh
flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
include $(flow_dir)/common.mk

export DESIGN_NAME = undershunt_filter
export VERILOG_FILES = $(flow_dir)/../rtl/undershunt_filter.sv
export SDC_FILE = $(flow_dir)/undershunt_filter.sdc

# tripped copies kept apart
export SYNTH_CANONICALIZE_TCL = $(flow_dir)/keep_copies.tcl
export PRE_FLOORPLAN_TCL = $(flow_dir)/dont_touch_copies.tcl
export PRE_CTS_TCL = $(flow_dir)/pre_cts.tcl
export DONT_TOUCH_TCL = $(flow_dir)/dont_touch_copies.tcl

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
