# ----------------------------------------------------------------------------
# report.tcl  worst setup and hold slack of the routed sequencer, one corner
# ----------------------------------------------------------------------------

# Run by benches/flow.sh once for each corner, so one Liberty corner is loaded
# at a time and no figure mixes two. From the environment:
#   SEQ_CORNER     slow or fast, for the printed names
#   SEQ_LIB_FILES  that corner's Liberty files
#   SEQ_RESULTS    the flow's results folder (6_final.odb, 6_final.spef)
#   SEQ_SDC_FILE   the project's SDC
# Parasitics: the flow's own 6_final.spef, extracted by OpenRCX with the
# platform's rules after detailed routing (one RC set for both corners).
# Prints "name = number" lines; slacks in ns.

set corner  $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)

foreach lib $::env(SEQ_LIB_FILES) {
    read_liberty $lib
}
read_db $results/6_final.odb

# the SDC as after the clock tree: clocks propagated
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]

# 5% derate on cell and net delays, set here as well as in the SDC
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

read_spef $results/6_final.spef

# recovery and removal at the asynchronous clears count with setup and hold
sta::set_recovery_removal_checks_enabled 1

# the paths behind the figures, for the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# worst_slack_cmd gives seconds; time_sta_ui turns them into the SDC's ns
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]

# timed endpoints, so a report over no paths shows
set endpoints [llength [sta::endpoints]]

puts "setup_slack_${corner}_ns = [format %.4f $setup]"
puts "hold_slack_${corner}_ns = [format %.4f $hold]"
puts "slew_violations_${corner} = [sta::max_slew_violation_count]"
puts "cap_violations_${corner} = [sta::max_capacitance_violation_count]"
puts "fanout_violations_${corner} = [sta::max_fanout_violation_count]"
puts "endpoints_${corner} = $endpoints"
