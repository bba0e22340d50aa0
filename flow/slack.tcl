# ---------------------------------------------------------------------------
# slack.tcl  slacks of the routed controller at one corner
# ---------------------------------------------------------------------------
# Run as `openroad -exit -no_init -threads 1 flow/slack.tcl` with FLOW_RESULTS,
# FLOW_SDC, FLOW_CORNER and FLOW_LIBERTY in the environment.

foreach name {FLOW_RESULTS FLOW_SDC FLOW_CORNER FLOW_LIBERTY} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "slack.tcl: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)

# ---------------------------------------------------------------------------
# Routed design, one corner
# ---------------------------------------------------------------------------

read_db      $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# The constraints carry the derate already. It is set again here so that the
# figures hold it whatever the constraints file says.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

sta::redirect_string_begin
check_setup -verbose
set setup_problems [string trim [sta::redirect_string_end]]

set antenna_nets [check_antennas]

puts "section corner $::env(FLOW_CORNER)"
foreach line [split $setup_problems "\n"] {
    puts "check_setup $line"
}
puts [format "check_setup_lines %d" [llength [split $setup_problems "\n"]]]
puts [format "antenna_nets      %d" $antenna_nets]
puts [format "setup_slack_ns    %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns     %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
puts "section end"

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
