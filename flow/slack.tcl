# ------------------------------------------------------------------
# slack.tcl
# Worst slack of the routed sequencer at one corner
# ------------------------------------------------------------------

set results $::env(RESULTS_DIR)

read_db      $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
set report [open $::env(SLACK_REPORT) w]
puts $report "corner   $::env(CORNER)"
puts $report "liberty  [file tail $::env(CORNER_LIB)]"
puts $report "setup_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_ns  [format %.4f [sta::worst_slack -min]]"
close $report

report_checks -path_delay min_max -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
