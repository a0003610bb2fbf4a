# Timing of the routed block at each corner, with the parasitics that the flow extracted.
# Run through the flow's Makefile (make run), so the corners and paths come from the block's configuration.
set report $::env(TIMING_REPORT)

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]

# one section for each corner and check, read by tools/flow_report.py
# The report is written under a second name and renamed at the end, so a run that stops
# half-way leaves no report behind.
set partial $report.partial
file delete $report $partial
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set out [open $partial a]
    puts $out "== $corner $check"
    close $out
    report_checks -path_delay $check -scenes $corner -format full_clock_expanded -digits 4 >> $partial
  }
}
file rename $partial $report
