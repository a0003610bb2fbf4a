# OpenROAD hook after the clock tree, for timing repair against the SDC as written
if { [info exists ::env(DONT_TOUCH_TCL)] } {
  source $::env(DONT_TOUCH_TCL)
}

set ::clock_tree_built 1
read_sdc $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
