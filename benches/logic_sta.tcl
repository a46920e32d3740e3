# Sign-off timing of the routed trim register at one corner
# The derate is set here as well as in the SDC, so that sign-off does not rest on the SDC for it.
foreach name {TRIM_CORNER TRIM_LIBERTY TRIM_ODB TRIM_SPEF TRIM_SDC} {
    if {![info exists ::env($name)]} {
        puts stderr "logic_sta.tcl: $name is not set"
        exit 1
    }
}
set corner $::env(TRIM_CORNER)

read_liberty $::env(TRIM_LIBERTY)
read_db $::env(TRIM_ODB)
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
read_spef $::env(TRIM_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set sta_recovery_removal_checks_enabled 1

# reports for the log
report_parasitic_annotation
report_clock_properties
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup done"
report_checks -path_delay min_max -group_path_count 5 -format end
report_checks -path_delay min_max -fields {slew cap} -digits 3

# figures
# A slack of INF, or none at all, means that no path of that kind was timed.
foreach {figure check} {setup max hold min} {
    set slack [sta::worst_slack_cmd $check]
    if {![string is double -strict $slack] || abs($slack) > 1.0} {
        puts stderr "logic_sta.tcl: no $figure check was timed at $corner ($slack)"
        exit 1
    }
    puts [format "%s_slack_%s_ns = %.4f" $figure $corner [expr {$slack * 1e9}]]
}

if {[info exists ::env(TRIM_ANTENNAS)]} {
    check_antennas
    puts "check_antennas done"
}
