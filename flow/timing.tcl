set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)

# DESIGN
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Recovery and removal of the reset, and the clock gate's own checks, count in the
# worst slacks with setup and hold.
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# REPORTS
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks \
  -no_input_delay -no_output_delay -multiple_clock > $report.check_setup
report_parasitic_annotation -report_unannotated > $report.parasitics
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report.setup
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $report.hold
report_clock_skew > $report.skew

# The tree's dummy loads drive no net, so they have no parasitics either.
set unannotated 0
set file [open $report.parasitics]
foreach line [split [read $file] "\n"] {
  if {[regexp {^ (\S+)$} $line -> name] && [get_nets -quiet -of_objects [get_pins $name]] ni {"" NULL}} {
    incr unannotated
  }
}
close $file

# A register without a clock would drop out of every slack.
set registers [llength [all_registers]]
set clocked [llength [all_registers -clock [all_clocks]]]
set setup [worst_slack -max]
set hold [worst_slack -min]

puts "corner $corner"
puts "registers $registers"
puts "clocked_registers $clocked"
puts "unannotated_drivers $unannotated"
puts "setup_slack $setup"
puts "hold_slack $hold"
