# ONE CORNER, ROUTED DESIGN
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# The SDC's loads come after the first SPEF, and a load set after parasitics is timed wrongly
# until the SPEF is read again.
set ::clock_tree_built 1
source $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# PATHS
set details [open $::env(TIMING_PATHS) w]
puts $details "corner $::env(TIMING_CORNER), [file tail $::env(TIMING_LIBERTY)]"
close $details
set options {-group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3}
report_checks -path_delay max {*}$options >> $::env(TIMING_PATHS)
report_checks -path_delay min {*}$options >> $::env(TIMING_PATHS)
report_clock_skew -digits 3 >> $::env(TIMING_PATHS)

# The fanout count crashes OpenROAD when it comes before the first report_check_types.
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(TIMING_PATHS)
with_output_to_variable unconstrained { check_setup -verbose }

# SUMMARY
set summary [open $::env(TIMING_SUMMARY) w]
puts $summary "corner = $::env(TIMING_CORNER)"
puts $summary [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts $summary [format "hold_slack_ns = %.4f" [worst_slack -min]]
puts $summary "max_slew_violations = [sta::max_slew_violation_count]"
puts $summary "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts $summary "max_fanout_violations = [sta::max_fanout_violation_count]"
puts $summary "check_setup_lines = [llength [regexp -all -inline {[^\n]*\S[^\n]*} $unconstrained]]"
close $summary
if {[string trim $unconstrained] ne ""} {
  puts "check_setup:\n$unconstrained"
}
