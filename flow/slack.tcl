set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set liberty $::env(FLOW_LIBERTY)
set reports $::env(FLOW_REPORTS)

# DESIGN AT ONE CORNER
read_db $results/6_final.odb
read_liberty $liberty
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(MARCH_C_SDC)

# PATHS
set report $reports/slack_$corner.rpt
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# FIGURES
# An unconstrained design gives an infinite slack, which must not pass as a figure.
foreach {side name} {max setup min hold} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $name path was timed at the $corner corner"
    }
    puts [format "%s_slack_ns = %.3f" $name $slack]
}
puts "antenna_nets = [check_antennas]"
