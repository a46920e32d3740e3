# Repair after the tree, against the SDC with propagated clocks
set ::clock_tree_built 1
source $::env(MUSTEP_TRIM_SDC)

repair_timing_helper

if {[catch {detailed_placement} message]} {
    error "detailed placement after repair failed: $message"
}
check_placement -verbose
