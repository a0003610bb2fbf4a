# slice_sequencer on sky130hd through the stock flow, run by flow/run.sh --design slice_sequencer
flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
include $(flow_dir)/common.mk

export DESIGN_NAME = slice_sequencer
export VERILOG_FILES = $(flow_dir)/../rtl/slice_sequencer.sv
export SDC_FILE = $(flow_dir)/slice_sequencer.sdc
export PRE_CTS_TCL = $(flow_dir)/pad_ties.tcl

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.5
