# Slack of the routed sequencer at the slow and fast corners, with the 5% derate
# Runs under the flow's make run, which sets RESULTS_DIR, SDC_FILE and the Liberty lists.

set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set setup {}
set hold {}
foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
  report_check_types -violators -scenes $corner
  lappend setup [sta::worst_slack -max -corner $corner]
  lappend hold [sta::worst_slack -min -corner $corner]
}

puts "slack ns: setup slow fast $setup, hold slow fast $hold"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
