# Auctra controller final timing and violations
# Run through the flow's own make run, which sets the flow's variables, and name the figure file in FIGURE_FILE.

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# Read the slow and the fast views
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib_file $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib_file
  }
}

# Load the routed design with the committed constraints
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Annotate the routed parasitics
# The flow extracts once with the kit's rules, and the same SPEF serves both corners.
read_spef $results/6_final.spef

# Take the worst slack over both corners
# An unconstrained design has an infinite slack, which must not pass as a figure.
foreach corner $::env(CORNERS) {
  puts "report: $corner corner, setup slack [format %.3f [worst_slack -max -corner $corner]] ns,\
    hold slack [format %.3f [worst_slack -min -corner $corner]] ns"
}
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
if { abs($setup_slack) > 1e6 || abs($hold_slack) > 1e6 } {
  error "no constrained path in the routed design"
}
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end

# Count the routing violations left by the detailed router
set route_report $reports/5_route_drc.rpt
if { ![file exists $route_report] } {
  error "no routing report $route_report"
}
set route_file [open $route_report r]
set routing_violations [regexp -all -line {^\s*violation type:} [read $route_file]]
close $route_file

# Count the antenna violations on the final wires
check_antennas
set antenna_violations [ant::antenna_violation_count]

# Count the slew and capacitance violations
# The kit's Liberty sets no fanout limit, and counting fanout with no limit crashes this OpenROAD.
set electrical_violations [expr {
  [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
}]

# Count the kit deck's violations in the GDS
# Each violation is one item of KLayout's report database, which must be complete.
set layout_report $reports/6_drc.lyrdb
if { ![file exists $layout_report] } {
  error "no layout DRC report $layout_report"
}
set layout_file [open $layout_report r]
set layout_text [read $layout_file]
close $layout_file
if { ![regexp {<generator>drc: } $layout_text] || ![regexp {</report-database>\s*$} $layout_text] } {
  error "incomplete layout DRC report $layout_report"
}
set layout_violations [regexp -all {<item>} $layout_text]

puts "report: routing $routing_violations, antenna $antenna_violations,\
  electrical $electrical_violations, layout DRC $layout_violations"
set violations [expr {
  $routing_violations + $antenna_violations + $electrical_violations + $layout_violations
}]

# Report the size of the controller
report_cell_usage
report_design_area

# Write the figures
# Round the slacks down to the picosecond, so a slack just below zero never prints as zero.
set figure_file [open $::env(FIGURE_FILE) w]
puts $figure_file "setup_slack_ns = [format %.3f [expr {floor($setup_slack * 1000) / 1000}]]"
puts $figure_file "hold_slack_ns = [format %.3f [expr {floor($hold_slack * 1000) / 1000}]]"
puts $figure_file "violations = $violations"
close $figure_file
