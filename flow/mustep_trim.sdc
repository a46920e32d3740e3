# Trim register: sclk at 10 MHz, and ld a clock of its own at a fixed phase to it
current_design mustep_trim

set period 100.0
set half [expr {$period / 2}]

# clocks
# ld rises at least half a period after the last rising sclk, and the next rising sclk comes at
# least half a period after ld rises. A second clock at that phase times the shift-to-trim path.
create_clock -name sclk -period $period [get_ports sclk]
create_clock -name ld -period $period -waveform [list $half $period] [get_ports ld]
set_clock_uncertainty 0.25 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# inputs
# sdi may change from 10 ns after a rising sclk to 10 ns before the next.
set_input_delay -clock sclk -max [expr {$period - 10}] [get_ports sdi]
set_input_delay -clock sclk -min 10 [get_ports sdi]

# rst_n stays 10 ns clear of every sclk edge and of rising ld, so each is a launch of its own.
foreach {clock edge} {sclk rise sclk fall ld rise} {
    set options [list -clock $clock -add_delay]
    if {$edge eq "fall"} {
        lappend options -clock_fall
    }
    set_input_delay {*}$options -max [expr {$half - 10}] [get_ports rst_n]
    set_input_delay {*}$options -min 10 [get_ports rst_n]
}

set_input_transition 1.0 [all_inputs]

# outputs
# sdo feeds the next register's sdi on the same sclk, so it keeps the window that sdi needs.
set_output_delay -clock sclk -max 10 [get_ports sdo]
set_output_delay -clock sclk -min -10 [get_ports sdo]

# trim drives the divider's switch gates, which settle in microseconds. It must settle within one
# ld period after ld or reset.
set_output_delay -clock ld -max 0 [get_ports {trim[*]}]
set_output_delay -clock ld -min 0 [get_ports {trim[*]}]

set_load 0.05 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
