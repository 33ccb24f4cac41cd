# Slack of the routed sequencer at one Liberty corner (run by scripts/seqflow.py)

read_db $::env(SEQFLOW_ODB)
foreach lib $::env(SEQFLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQFLOW_SPEF)
report_parasitic_annotation

# Derate of the sign-off, set again in case the SDC changes
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Constraint coverage
# check_setup prints each problem it finds; any printed line fails the run.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# Worst paths, recovery and removal included
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "seqflow_corner = $::env(SEQFLOW_CORNER)"
puts "seqflow_setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "seqflow_hold_slack = [format %.4f [sta::worst_slack -min]]"
