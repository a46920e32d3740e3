# Typical timing of the routed trim register for the cosim bench's bridges, at one Liberty corner
foreach name {COSIM_LIBERTY COSIM_ODB COSIM_SPEF COSIM_PERIOD_NS COSIM_INPUT_SLEW_NS COSIM_LOADS_FF COSIM_SDO_WIRE_FF} {
    if {![info exists ::env($name)]} {
        puts stderr "register_timing.tcl: $name is not set"
        exit 1
    }
}

proc fail {message} {
    puts stderr "register_timing.tcl: $message"
    exit 1
}

read_liberty $::env(COSIM_LIBERTY)
read_db $::env(COSIM_ODB)
read_spef -coupling_reduction_factor 1.0 $::env(COSIM_SPEF)
set_cmd_units -time ns -capacitance fF

# clocks
# The SDC is not read. Its input delays on rst_n open paths through the reset arcs to the same
# ports, and its derate and input transition are not the bench's.
set period $::env(COSIM_PERIOD_NS)
set half [expr {$period / 2.0}]
create_clock -name sclk -period $period -waveform [list 0 $half] [get_ports sclk]
create_clock -name ld -period $period -waveform [list 0 $half] [get_ports ld]
set_propagated_clock [all_clocks]
set_input_transition $::env(COSIM_INPUT_SLEW_NS) [all_inputs]

# input pins
set inputs {rst_n sclk sdi ld}
foreach port $inputs {
    set net [get_nets $port]
    if {$net eq "" || [llength [get_pins -of_objects $net]] == 0} {
        fail "no cell on the net of port $port"
    }
    if {[sta::Net_wire_capacitance $net [sta::cmd_scene] max] <= 0} {
        fail "the net of port $port has no parasitics from the SPEF"
    }
    set capacitance($port) [sta::capacitance_sta_ui [sta::Net_pin_capacitance $net [sta::cmd_scene] max]]
}

# output loads
# sdo drives the sdi port of a chained register over its wire.
array set load $::env(COSIM_LOADS_FF)
set load(sdo) [expr {$::env(COSIM_SDO_WIRE_FF) + $capacitance(sdi)}]
set outputs {sdo trim[4] trim[3] trim[2] trim[1] trim[0]}
foreach port $outputs {
    if {![info exists load($port)]} {
        fail "no load for port $port"
    }
    set_load $load($port) [get_ports $port]
    if {[sta::Net_wire_capacitance [get_nets $port] [sta::cmd_scene] max] <= 0} {
        fail "the net of port $port has no parasitics from the SPEF"
    }
}

# clock edge to port
# Each launch edge is at a known time of its clock's waveform, so the arrival less that time is the
# delay from the clock pin's edge.
proc port_edge {port sense clock clock_sense edge_time} {
    set ends [find_timing_paths -unconstrained -path_delay max -${clock_sense}_from [get_clocks $clock] \
                  -${sense}_to [get_ports $port]]
    if {[llength $ends] != 1} {
        fail "[llength $ends] paths from the $clock_sense of $clock to a $sense at $port"
    }
    set end [lindex $ends 0]
    set arrival [get_property [lindex [get_property $end points] end] arrival]
    set delay [expr {$arrival - $edge_time}]
    if {$delay <= 0 || $delay >= $::half / 2} {
        fail "a delay of $delay ns from the $clock_sense of $clock to $port"
    }
    set slew [get_property [get_ports $port] slew_max_$sense]
    puts [format "bridge delay %s %s %.6f ns" $port $sense $delay]
    puts [format "bridge slew %s %s %.6f ns" $port $sense $slew]
}

foreach port $outputs {
    puts [format "bridge load %s %.4f fF" $port $load($port)]
    foreach sense {rise fall} {
        if {$port eq "sdo"} {
            port_edge $port $sense sclk fall $half
        } else {
            port_edge $port $sense ld rise 0
        }
    }
}
foreach port $inputs {
    puts [format "bridge input %s %.4f fF" $port $capacitance($port)]
}
puts "bridge done"
