# Mustep divider: units and window over the fine string, the tap selector and trim inverters below

drc off
snap internal
cellname delete mustep_divider
load mustep_divider -silent
box values 0 0 0 0

# MUSTEP_DIVIDER_GDS sends a trial cut elsewhere
set gds_out build/gds/mustep_divider.gds
if {[info exists env(MUSTEP_DIVIDER_GDS)]} {set gds_out $env(MUSTEP_DIVIDER_GDS)}

# Device sizes, as in the schematic
# Resistor: body width class and length. MOSFET: type, W and L. All in um.
set size {
    unit {1p41 155.9}
    window {1p41 30.2}
    segment {1p41 6.93}
    switch {n 1 0.15}
    feedforward 9
    inverter_n {n 0.42 0.15}
    inverter_p {p 0.84 0.15}
}
proc size_of {key i} {global size; lindex [dict get $size $key] $i}
proc body_width {key} {string map {p .} [size_of $key 0]}

# Current density
# We keep the core's rule for DC average current at 105 C: 0.65 mA/um of met1 and met2, 1.5 mA/um
# of met3, 0.07 mA a via1 cut and 0.12 mA a via2 cut. The divider carries 7.3 to 8.9 uA at 1.5 V
# over the corners, and at most 11.6 uA with vsense at the 1.95 V supply. The selector carries
# only the EA gate's leakage, and the inverters only the charge of their trim lines when a code
# is written. Signal wires are 0.32 um wide (0.21 mA on met2) and land on one via cut (0.07 mA on
# via1), six times the divider's largest current. The vss and vin spines are 0.4 um of met3.
set supply_width 0.4

source [file join [file dirname [info script]] geometry.tcl]

# Wire helpers
proc stack {x y} {via12 $x $y; via23 $x $y}

# Straight wire from (x0, y0) to (x1, y1), centred on that line
proc wire {layer x0 y0 x1 y1 {width 0.32}} {
    set h [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    } else {
        rect $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# Ports, labelled on metal and numbered in the schematic's order
set port_order {vsense vfb vss vin trim4 trim3 trim2 trim1 trim0}
proc port_at {name layer x y} {
    global port_order
    box values [format %.3fum [grid [expr {$x - 0.15}]]] [format %.3fum [grid [expr {$y - 0.15}]]] \
        [format %.3fum [grid [expr {$x + 0.15}]]] [format %.3fum [grid [expr {$y + 0.15}]]]
    label $name center $layer
    port make [expr {[lsearch -exact $port_order $name] + 1}]
}

# Resistor geometry measured on the kit's generator (sky130A.tcl)
# Bodies sit w + 0.48 um apart. An end's met1 pad runs from the body's end to 2.02 um past it,
# its li to 2.08 um past, and the ring's li lies 2.645 um past the end.
set lane_inner 0.45
set lane_outer 1.6
proc body_pitch {key} {expr {[body_width $key] + 0.48}}
proc body_offset {key count i} {expr {($i - ($count - 1) / 2.0) * [body_pitch $key]}}
proc half_length {key} {expr {[size_of $key 1] / 2.0 + 2.855}}
proc half_width {key count} {expr {($count - 1) / 2.0 * [body_pitch $key] + [body_width $key] / 2.0 + 0.775}}
proc pad_centre {key} {grid [expr {[size_of $key 1] / 2.0 + 1.0}]}

# One generator call for a set of equal bodies; turned bodies lie along x
proc resistor {name key count x y turned} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_[size_of $key 0] $name l [size_of $key 1] nx $count
    if {$turned} {
        select cell $name
        clockwise 90
    }
    place $name $x $y
}

# A dummy's ends go to the ring on li, so LVS drops it as shorted
proc tie_turned {key x y} {
    set l [size_of $key 1]
    set h [expr {[body_width $key] / 2.0 - 0.2}]
    foreach s {1 -1} {
        rect li [expr {$x + $s * ($l / 2.0 + 1.9)}] [expr {$y - $h}] [expr {$x + $s * ($l / 2.0 + 2.7)}] [expr {$y + $h}]
    }
}

# Fine string: bodies side by side along x, 40 segments between two dummies
# The segments match one another as equal bodies of one generator call in one row.
# XRf k is body k, from f(k-1) to f(k). Bodies k and k+1 meet at tap k, on the top pads for odd k
# and on the bottom pads for even k, so f0 and f40 are both bottom pads.
set fine_count 42
resistor xrf segment $fine_count 0 0 0
set pad_y [pad_centre segment]
set fine_half [half_width segment $fine_count]
set fine_top [half_length segment]
set fine_w [body_width segment]
proc fine_x {i} {global fine_count; body_offset segment $fine_count $i}
proc tap_x {k} {expr {([fine_x $k] + [fine_x [expr {$k + 1}]]) / 2.0}}
proc tap_y {k} {global pad_y; expr {$k % 2 ? $pad_y : -$pad_y}}
for {set k 1} {$k < 40} {incr k} {
    set y [tap_y $k]
    rect m1 [fine_x $k] [expr {$y - 0.3}] [fine_x [expr {$k + 1}]] [expr {$y + 0.3}]
}
foreach i [list 0 [expr {$fine_count - 1}]] {
    set x [fine_x $i]
    set s [expr {$i == 0 ? -1 : 1}]
    foreach y [list $pad_y -$pad_y] {
        rect li [expr {$x + $s * ($fine_w / 2.0 - 0.2)}] [expr {$y - 0.8}] \
            [expr {$x + $s * ($fine_w / 2.0 + 0.6)}] [expr {$y + 0.8}]
    }
}

# Units: D XRu1 XRu5 XRu2 XRu4 XRu3 D, top to bottom, over the fine string's left end
# XRu1 to XRu3 (vsense to f40) sit on rows 1, 3 and 5 and XRu4 and XRu5 (f0 to vss) on rows 2
# and 4, so both groups have their centroid on row 3 and their ratio, which sets code 16, holds
# under a gradient across the rows. Each group runs in series through joins on alternate ends,
# and a join passes over the row between on met2.
set unit_count 7
set band_f0 [expr {$fine_top + 0.6}]
set band_f40 [expr {$band_f0 + 0.8}]
set unit_x [expr {[half_length unit] - $fine_half}]
set unit_y [expr {$band_f40 + 0.6 + [half_width unit $unit_count]}]
resistor xru unit $unit_count $unit_x $unit_y 1
proc unit_y {row} {global unit_count unit_y; expr {$unit_y - [body_offset unit $unit_count $row]}}
proc unit_end {side lane} {
    global unit_x
    set s [expr {$side eq "left" ? -1 : 1}]
    expr {$unit_x + $s * ([size_of unit 1] / 2.0 + $lane)}
}
foreach row {0 6} {
    tie_turned unit $unit_x [unit_y $row]
}
# joins: net, side, lane, rows
foreach {net side lane rows} [list u1 right $lane_outer {1 3} u4 right $lane_inner {2 4} \
        u2 left $lane_inner {3 5}] {
    set x [unit_end $side $lane]
    foreach row $rows {via12 $x [unit_y $row]}
    wire m2 $x [unit_y [lindex $rows 0]] $x [unit_y [lindex $rows 1]]
}

# Window beside the units, level with XRu3, which it continues at f40
# Code 16 does not depend on its value, so it is not matched to the units.
set window_x [expr {$unit_x + [half_length unit] + 1.0 + [half_length window]}]
set window_y [unit_y 5]
resistor xrw window 3 $window_x $window_y 1
foreach i {0 2} {
    tie_turned window $window_x [expr {$window_y - [body_offset window 3 $i]}]
}
proc window_end {side lane} {
    global window_x
    set s [expr {$side eq "left" ? -1 : 1}]
    expr {$window_x + $s * ([size_of window 1] / 2.0 + $lane)}
}

# Left spines on met3, vss outside f0
set spine_vss [expr {-$fine_half - 2.8}]
set spine_f0 [expr {-$fine_half - 1.8}]

# Unit ends on the left: vsense, XRu5 and the top dummy to vss, XRu4's f0
set x [unit_end left $lane_outer]
foreach {row spine} [list 0 $spine_vss 2 $spine_vss 4 $spine_f0] {
    set y [unit_y $row]
    via12 $x $y
    wire m2 $x $y $spine $y
    via23 $spine $y
}
set y [unit_y 1]
via12 $x $y
set vsense_x [expr {$spine_vss - 1.0}]
wire m2 $x $y $vsense_x $y
port_at vsense met2 $vsense_x $y

# f40: XRu3's right end to the window, and over the band to the last segment's bottom pad
set a [unit_end right $lane_outer]
set b [window_end left $lane_outer]
via12 $a $window_y
via12 $b $window_y
wire m2 $a $window_y $b $window_y
set drop [expr {$unit_x + [half_length unit] + 0.5}]
set f40_x [fine_x 40]
via23 $drop $window_y
wire m3 $drop $window_y $drop $band_f40
via23 $drop $band_f40
wire m2 $drop $band_f40 $f40_x $band_f40
via23 $f40_x $band_f40
wire m3 $f40_x $band_f40 $f40_x -$pad_y
stack $f40_x -$pad_y

# f0: the window's right end over the band to the left spine, and down to the first segment
set a [window_end right $lane_outer]
set f0_x [expr {$window_x + [half_length window] + 1.0}]
via12 $a $window_y
wire m2 $a $window_y $f0_x $window_y
via23 $f0_x $window_y
wire m3 $f0_x $window_y $f0_x $band_f0
via23 $f0_x $band_f0
wire m2 $f0_x $band_f0 $spine_f0 $band_f0
via23 $spine_f0 $band_f0
set x [expr {[fine_x 1] - $fine_w / 2.0 + 0.5}]
via12 $x -$pad_y
wire m2 $x -$pad_y $spine_f0 -$pad_y
via23 $spine_f0 -$pad_y
wire m3 $spine_f0 [unit_y 4] $spine_f0 -$pad_y

# Fine string's ring to vss through the left dummy's top pad
set x [fine_x 0]
via12 $x $pad_y
wire m2 $x $pad_y $spine_vss $pad_y
via23 $spine_vss $pad_y

# Tap selector: a binary tree, one row of switch pairs for each trim bit
# Pair k of level n joins its inputs into one node, with the left finger on trim(n) and the right
# one on its complement. Its left input is the node of pair 2k+1 of the level above (for level 0,
# tap 31-2k) and its right input the node of pair 2k (tap 32-2k), so a higher code takes the
# lower tap. Each pair sits midway under its inputs, which reach its outer columns over met2
# jogs in the band above the row; the node leaves the middle column downwards.
# The generator alternates gate contacts on short gates: the left finger's is at the bottom,
# the right finger's at the top, so each finger has a gate net of its own. Its pads lie
# W/2 + 0.275 um off the centre and its ring bars W/2 + 0.785 um.
set switch_w [size_of switch 1]
set bus_y [expr {$switch_w / 2.0 + 0.275}]
set bar_y [expr {$switch_w / 2.0 + 0.785}]
set pair_half [expr {$switch_w / 2.0 + 0.995}]
set row_pitch [expr {2.0 * $pair_half + 1.2}]
set row_top [expr {-$fine_top - 1.1 - $pair_half}]
set tap_pitch [body_pitch segment]
proc row_y {n} {global row_top row_pitch; expr {$row_top - $n * $row_pitch}}
proc jog_y {n} {global pair_half; expr {[row_y $n] + $pair_half + 0.6}}
proc pair_x {n k} {
    global tap_pitch
    expr {(11.5 - ((1 << $n) - 1) - (1 << ($n + 1)) * $k) * $tap_pitch}
}
proc input_x {n k side} {
    global tap_pitch
    if {$n == 0} {
        return [tap_x [expr {$side eq "left" ? 31 - 2 * $k : 32 - 2 * $k}]]
    }
    set offset [expr {$tap_pitch * (1 << ($n - 1))}]
    expr {[pair_x $n $k] + ($side eq "left" ? -$offset : $offset)}
}

proc pair {name x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w [size_of switch 1] l [size_of switch 2] \
        nf 2 guard 1 viagb 100 viagt 100
    place $name $x $y
    via12 [expr {$x - 0.48}] $y
    via12 $x $y
    via12 [expr {$x + 0.48}] $y
}

# the taps come down from their joins to the band above level 0
for {set k 1} {$k <= 32} {incr k} {
    set x [tap_x $k]
    via12 $x [tap_y $k]
    wire m2 $x [tap_y $k] $x [jog_y 0]
}

set bus_end [expr {[pair_x 0 0] + 3.0}]
set inverter_n_x [expr {$bus_end + 1.5}]
set inverter_p_x [expr {$inverter_n_x + 3.0}]
set vss_right [expr {$inverter_n_x + 0.45}]
set vin_spine [expr {$inverter_p_x + 0.45}]
for {set n 0} {$n < 5} {incr n} {
    set y [row_y $n]
    set count [expr {16 >> $n}]
    set first_x [pair_x $n [expr {$count - 1}]]
    set last_x [pair_x $n 0]
    for {set k 0} {$k < $count} {incr k} {
        set x [pair_x $n $k]
        pair xs${n}_$k $x $y
        foreach side {left right} column {-0.48 0.48} {
            set from [input_x $n $k $side]
            set to [expr {$x + $column}]
            wire m2 $from [jog_y $n] $to [jog_y $n]
            wire m2 $to [jog_y $n] $to $y
        }
        # the node runs down to the next band, or to the vfb pin
        if {$n < 4} {
            wire m2 $x $y $x [jog_y [expr {$n + 1}]]
        }
    }
    # gate buses over the pads: trim(n) below, its complement above
    rect m1 [expr {$first_x - 0.6}] [expr {$y - $bus_y - 0.115}] [expr {$bus_end - 0.7}] [expr {$y - $bus_y + 0.115}]
    rect m1 [expr {$first_x - 0.6}] [expr {$y + $bus_y - 0.115}] $bus_end [expr {$y + $bus_y + 0.115}]
    # ring bars joined along the row, the bottom one out to the vss spine
    rect m1 [expr {$first_x - 1.025}] [expr {$y + $bar_y - 0.115}] [expr {$last_x + 1.025}] [expr {$y + $bar_y + 0.115}]
    rect m1 $spine_vss [expr {$y - $bar_y - 0.115}] [expr {$last_x + 1.025}] [expr {$y - $bar_y + 0.115}]
    stack $spine_vss [expr {$y - $bar_y}]
}

# Trim inverters beside the tree, one at the end of each row
# Each device's source is tied to its own ring on li; the rings' top bars take via stacks to
# the vss and vin spines on met3, which pass over the devices. The PMOS share one well.
# Gate pads lie w/2 + 0.275 um (NMOS) and w/2 + 0.32 um (PMOS) off the centre, ring bars
# w/2 + 0.785 um and w/2 + 0.83 um.
set inverter_n_w [size_of inverter_n 1]
set inverter_p_w [size_of inverter_p 1]
set n_pad [expr {$inverter_n_w / 2.0 + 0.275}]
set p_pad [expr {$inverter_p_w / 2.0 + 0.32}]
for {set n 0} {$n < 5} {incr n} {
    set y [row_y $n]
    set nx $inverter_n_x
    set px $inverter_p_x
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xin$n w $inverter_n_w \
        l [size_of inverter_n 2] nf 1 guard 1 viagb 100 viagt 100
    place xin$n $nx $y
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 xip$n w $inverter_p_w \
        l [size_of inverter_p 2] nf 1 guard 1 viagb 100 viagt 100
    place xip$n $px $y
    rect li [expr {$nx - 0.8}] [expr {$y - 0.085}] [expr {$nx - 0.22}] [expr {$y + 0.085}]
    rect li [expr {$px + 0.22}] [expr {$y - 0.085}] [expr {$px + 0.8}] [expr {$y + 0.085}]
    # the top gate pads are unused, and alone they are under met1's least area
    rect m1 [expr {$nx - 0.2}] [expr {$y + $n_pad - 0.115}] [expr {$nx + 0.2}] [expr {$y + $n_pad + 0.115}]
    rect m1 [expr {$px - 0.2}] [expr {$y + $p_pad - 0.115}] [expr {$px + 0.2}] [expr {$y + $p_pad + 0.115}]
    stack $vss_right [expr {$y + $inverter_n_w / 2.0 + 0.785}]
    stack $vin_spine [expr {$y + $inverter_p_w / 2.0 + 0.83}]
    # complement: the top bus to both drains
    via12 $bus_end [expr {$y + $bus_y}]
    via12 [expr {$nx + 0.22}] $y
    via12 [expr {$px - 0.22}] $y
    wire m2 $bus_end [expr {$y + $bus_y}] $bus_end $y
    wire m2 $bus_end $y [expr {$px - 0.22}] $y
    # trim bit: the bottom bus to both gates and the pin; the NMOS via sits 0.04 um out, clear
    # of the diffusion contacts
    set trim_x [expr {$bus_end - 0.7}]
    set trim_y [expr {$y - $p_pad}]
    set gate_y [expr {$y - $n_pad - 0.04}]
    via12 $trim_x [expr {$y - $bus_y}]
    via12 $nx $gate_y
    via12 $px $trim_y
    set pin_x [expr {$px + 2.0}]
    wire m2 $trim_x [expr {$y - $bus_y}] $trim_x $trim_y
    wire m2 $nx $gate_y $nx $trim_y
    wire m2 $trim_x $trim_y $pin_x $trim_y
    port_at trim$n met2 $pin_x $trim_y
}
set well_half [expr {$inverter_p_w / 2.0 + 1.095}]
rect nwell [expr {$inverter_p_x - 1.055}] [expr {[row_y 4] - $well_half}] \
    [expr {$inverter_p_x + 1.055}] [expr {[row_y 0] + $well_half}]

# Bottom: the two vss spines joined under the tree, vin and vfb out at the bottom edge
set bottom_y [expr {[row_y 4] - $pair_half - 0.8}]
set edge_y [expr {$bottom_y - 1.0}]
set window_dummy_y [expr {$window_y - [body_pitch window]}]
wire m3 $spine_vss [unit_y 0] $spine_vss $bottom_y $supply_width
wire m3 $spine_vss $bottom_y $vss_right $bottom_y $supply_width
wire m3 $vss_right $bottom_y $vss_right $window_dummy_y $supply_width
wire m3 $vin_spine [expr {[row_y 0] + 1.25}] $vin_spine $edge_y $supply_width
set x [pair_x 4 0]
wire m2 $x [row_y 4] $x $edge_y
port_at vfb met2 $x $edge_y
port_at vss met3 $spine_vss $bottom_y
port_at vin met3 $vin_spine $edge_y

# Window's ring to the right vss spine through its bottom dummy
set x [window_end right $lane_inner]
via12 $x $window_dummy_y
wire m2 $x $window_dummy_y $vss_right $window_dummy_y
via23 $vss_right $window_dummy_y

# Feed-forward MIM left of the spines, plates leaving at its bottom as in the core
# Bottom plate on met3 to vsense, top plate on met4 under the cell to vfb.
set side [size_of feedforward 0]
set cap_hx [expr {$side / 2.0 + 0.93}]
set cap_hy [expr {$side / 2.0 + 0.2}]
set cap_x [expr {$vsense_x - 1.5 - $cap_hx}]
set cap_y [expr {[row_y 2]}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcff w $side l $side
place xcff $cap_x $cap_y
set cap_low [expr {$cap_y - $cap_hy - 1.6}]
set under_y [expr {$edge_y - 1.5}]

set mx [expr {$cap_x - $side / 2.0 - 0.73}]
set bx [expr {$mx + 0.9}]
set left_x [expr {$mx - 3.0}]
rect m3 [expr {$mx + 0.4}] $cap_low [expr {$mx + $side / 2.0 - 0.5}] [expr {$cap_y - $cap_hy + 0.1}]
wire m3 $bx $cap_low $left_x $cap_low
wire m3 $left_x $cap_low $left_x [unit_y 1]
via23 $left_x [unit_y 1]
wire m2 $vsense_x [unit_y 1] $left_x [unit_y 1]

set tx0 [expr {$cap_x + 0.5}]
set tx1 [expr {$cap_x + $side / 2.0 - 1.5}]
set tx [expr {($tx0 + $tx1) / 2.0}]
rect m4 $tx0 [expr {$cap_low - 0.2}] $tx1 [expr {$cap_y - $side / 2.0 + 0.5}]
wire m4 $tx $cap_low $tx $under_y
set x [pair_x 4 0]
wire m4 $tx $under_y $x $under_y
via34 $x $under_y
via23 $x $under_y
square m3 $x $under_y 0.6
wire m2 $x $edge_y $x $under_y

select top cell
lassign [box values] x0 y0 x1 y1
file mkdir [file dirname $gds_out]
gds write $gds_out
puts [format "mustep_divider: %.2f x %.2f um, GDS in %s" [expr {($x1 - $x0) / 200.0}] \
    [expr {($y1 - $y0) / 200.0}] $gds_out]
quit -noprompt
