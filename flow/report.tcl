source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/alsrep_report.spef
read_spef $::env(RESULTS_DIR)/alsrep_report.spef

check_setup -verbose
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
}

# worst of both corners
set setup_slack 1e30
set hold_slack 1e30
foreach corner $::env(CORNERS) {
  set setup_slack [expr min($setup_slack, [worst_slack -max -corner $corner])]
  set hold_slack [expr min($hold_slack, [worst_slack -min -corner $corner])]
}

# an endpoint-free design reports no slack at all, which must not pass
if { $setup_slack > 1e3 || $hold_slack > 1e3 } {
  error "no timed path in the routed design"
}

# the detailed router writes an empty report when it leaves no violation
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "missing $drc_report"
}
set violations 0
set stream [open $drc_report r]
while { [gets $stream line] >= 0 } {
  if { [string match "violation type:*" [string trim $line]] } {
    incr violations
  }
}
close $stream

# the report must agree with the router's own count after its last iteration
set route_log $::env(LOG_DIR)/5_2_route.log
set stream [open $route_log r]
set logged [regexp -all -inline {Number of violations = ([0-9]+)} [read $stream]]
close $stream
if { [llength $logged] == 0 || [lindex $logged end] != $violations } {
  error "$drc_report and $route_log disagree on the route violations"
}

puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts "route_violations = $violations"
