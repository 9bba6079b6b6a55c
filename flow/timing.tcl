# Routed sequencer timing at one corner
read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_RESULTS)/6_final.v
link_design sequencer
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Derate cells and nets by 5% before the port budgets take the clock's mean arrival
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again, because the SDC's set_load came after them
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Report constraint problems, paths, worst slacks and violated limits
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# sta::max_fanout_violation_count crashes OpenSTA 3.1.0, so count the violators' lines instead
puts "begin limit violations"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "end limit violations"
