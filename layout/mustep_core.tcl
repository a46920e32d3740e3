# Mustep core: kit devices in rows, every net on a met2 track in the channel between them

drc off
snap internal
cellname delete mustep_core
load mustep_core -silent
box values 0 0 0 0

# MUSTEP_CORE_GDS sends a trial cut elsewhere, since other runs read the shared GDS
set gds_out build/gds/mustep_core.gds
if {[info exists env(MUSTEP_CORE_GDS)]} {set gds_out $env(MUSTEP_CORE_GDS)}

source [file join [file dirname [info script]] geometry.tcl]

# MOSFET geometry measured on the kit's generator (sky130A.tcl)
proc pitch_of {l} {expr {$l < 0.185 ? 0.48 : $l + 0.29}}

# Device sizes, as in the schematics under ip/
# MOSFET: type, total W, L and fingers. Resistor: body width class and length. MIM: side.
# All in um. Every call below takes its size from here.
set size {
    mp1/XMp1 {p 200 0.35 50}
    mp1/XMs {p 4 0.35 1}
    mp1/XMsc {p 20 0.25 4}
    dyn/XMr {p 4 0.35 1}
    dyn/XMrc {p 20 0.25 4}
    dyn/XMrn {n 25 4 25}
    dyn/XMrl {n 40 4 10}
    dyn/XCf1 {n 20 15 1}
    dyn/XCf2 {n 20 15 1}
    dyn/XCf3 {n 20 15 1}
    dyn/XCf4 {n 20 15 1}
    dyn/XMdn {n 1 4 1}
    dyn/XMdl {n 1.6 4 1}
    ea/XMenp1 {p 0.42 1 1}
    ea/XMenn1 {n 1 0.15 1}
    ea/XMenp2 {p 0.84 0.15 1}
    ea/XMenn2 {n 0.42 0.15 1}
    ea/XMb {n 2 4 1}
    ea/XMboff {n 0.42 0.15 1}
    ea/XMbn1 {n 0.7 4 1}
    ea/XMbp {p 2.5 1 1}
    ea/XMbd {p 2.5 1 1}
    ea/XMbn {n 2 4 1}
    ea/XMinj1 {n 0.42 8 1}
    ea/XMinj2 {n 0.42 8 1}
    ea/XMinj3 {n 0.42 8 1}
    ea/XMinj4 {n 0.42 8 1}
    ea/XMtail {p 5 1 2}
    ea/XM1 {p 220 0.25 20}
    ea/XM2 {p 220 0.25 20}
    ea/XM3 {n 23 8 4}
    ea/XM4 {n 23 8 4}
    ea/XM5 {n 10 0.5 2}
    ea/XM6 {n 10 0.5 2}
    ea/XM7 {p 19.5 6 3}
    ea/XM8 {p 19.5 6 3}
    ea/XM9 {p 20 0.5 4}
    ea/XM10 {p 20 0.5 4}
    ea/XMcp {p 1.25 1 1}
    ea/XMcn {n 0.42 5 1}
    ea/XMpn {n 1 4 1}
    ea/XMpp {p 0.42 8 1}
    ea/XMthr {n 1 4 1}
    ea/XMvc {p 0.5 0.25 1}
    ea/XMvn {n 1 4 1}
    ea/XMoff {p 1 0.15 1}
    ea/XMrdn {n 0.42 5 1}
    ea/XMrdp {p 0.42 3 1}
    ea/XMrdr {p 0.42 0.15 1}
    ea/XMrin {n 0.42 0.15 1}
    ea/XMrip {p 0.42 0.15 1}
    ea/XMhold {p 1 0.15 1}
    sense/XMn1 {n 4 1 2}
    sense/XMn2 {n 8 1 4}
    sense/XMtd {p 1 1 1}
    sense/XMt {p 72 1 72}
    sense/XMd {p 0.5 0.15 1}
    sense/XMoff {p 1 0.15 1}
    ea/XRb {0p35 99.5}
    ea/XRbn1 {0p35 284}
    ea/XRbn {0p35 99.5}
    ea/XR3 {1p41 56.6}
    ea/XR4 {1p41 56.6}
    ea/XRcn {0p35 199}
    ea/XRpn {0p35 199}
    ea/XRthr {0p35 229}
    ea/XRvn {0p35 199}
    ea/XRrdn {0p35 199}
    dyn/XRrl {1p41 20}
    dyn/XRf1 {0p35 249}
    dyn/XRf2 {0p35 249}
    dyn/XRf3 {0p35 249}
    dyn/XRf4 {0p35 249}
    dyn/XRdl {0p35 124}
    ea/XCb 23.1
    ea/XCnc 22
    sense/XCff 20
    sense/XCm1 25.5
    sense/XCm2 25.5
    sense/XCm3 25.5
    sense/XCm4 25.5
}
proc kind {key} {global size; lindex [dict get $size $key] 0}
proc nf {key} {global size; lindex [dict get $size $key] 3}
proc gl {key} {global size; lindex [dict get $size $key] 2}
# width of one finger
proc fw {key} {global size; lassign [dict get $size $key] - w - n; expr {$w / double($n)}}
proc rw {key} {global size; lindex [dict get $size $key] 0}
proc rl {key} {global size; lindex [dict get $size $key] 1}

set dev [dict create]
# lowest and highest device edge so far, for the next row's base
set ymin 0.0
set ymax 0.0

proc mos {name type w l nf x y} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf \
        guard 1 viagb 100 viagt 100
    place $name $x $y
    set pitch [pitch_of $l]
    set half [expr {$nf * $pitch / 2.0}]
    if {$type eq "p"} {
        set pad 0.32; set bar 0.83; set hx [expr {$half + 0.835}]; set hy [expr {$w / 2.0 + 1.095}]
    } else {
        set pad 0.275; set bar 0.785; set hx [expr {$half + 0.78}]; set hy [expr {$w / 2.0 + 0.995}]
    }
    dict set dev $name [dict create type $type w $w l $l nf $nf x $x y $y pitch $pitch \
        half $half pad $pad bar $bar hx $hx hy $hy]
    global ymin ymax
    set ymin [expr {min($ymin, $y - $hy)}]
    set ymax [expr {max($ymax, $y + $hy)}]
}

proc d {name key} {global dev; dict get $dev $name $key}
proc col_x {name i} {expr {[d $name x] + ($i - [d $name nf] / 2.0) * [d $name pitch]}}
proc fin_x {name j} {expr {[d $name x] + ($j + 0.5 - [d $name nf] / 2.0) * [d $name pitch]}}

# Size of a device before it is placed
proc extent {type w l nf} {
    set half [expr {$nf * [pitch_of $l] / 2.0}]
    if {$type eq "p"} {
        return [list [expr {$half + 0.835}] [expr {$w / 2.0 + 1.095}]]
    }
    return [list [expr {$half + 0.78}] [expr {$w / 2.0 + 0.995}]]
}

# Pins: a place on a device where a met3 vertical can land
# kind m2 (strip), m1 (strap or bar), m3 or m4 (capacitor plates). Width and height give
# the vertical's width and its via's height there.
set pins {}
proc pin {group net kind x0 x1 y side {width 0.4} {height 0.4}} {
    global pins
    lappend pins [list $group $net $kind $x0 $x1 $y $side $width $height]
}

# Mp1's supply path, sized for 2.5 mA at 105 C: met2 strips on the device, met3 verticals
# and met2 tracks
set supply_vertical 1.2
set supply_track 4.5

# Wiring of one transistor strip
# cols: net of each diffusion column, "." for a series node left on the diffusion alone;
# gates: net of each finger, "-" for a dummy, whose gate goes to the end column beside it. The row side is where the channel lies.
# wide: net -> {verticals near far}, a supply strip from near to far off the centre line
# (positive away from the channel) with that many verticals of the supply width
proc wire_mos {name cols gates side bulk {wide {}}} {
    global supply_vertical
    set nf [d $name nf]
    set w [d $name w]
    set l [d $name l]
    set y [d $name y]
    set pitch [d $name pitch]
    set hw [expr {$w / 2.0}]
    set sgn [expr {$side eq "below" ? -1 : 1}]

    # nets on the end columns alone leave sideways on met2; the rest get strips
    set stacked {}
    set ends {}
    set nets {}
    foreach n $cols {if {$n ni $nets && $n ne "."} {lappend nets $n}}
    foreach n $nets {
        set idx [lsearch -all -exact $cols $n]
        if {$idx eq "0" || $idx eq $nf || ($nf == 1)} {
            lappend ends $n
        } else {
            lappend stacked $n
        }
    }
    # strips run over every column between the end stubs
    set first [expr {[lindex $cols 0] in $ends ? 1 : 0}]
    set last [expr {[lindex $cols end] in $ends ? $nf - 1 : $nf}]
    set x0 [expr {[col_x $name $first] - 0.16}]
    set x1 [expr {[col_x $name $last] + 0.16}]
    foreach n [dict keys $wide] {
        lassign [dict get $wide $n] copy near far
        set lo [expr {min($y + $sgn * $near, $y + $sgn * $far)}]
        set hi [expr {max($y + $sgn * $near, $y + $sgn * $far)}]
        # via1 down the column's met1, which stops at the diffusion edge
        set va [expr {max($lo + 0.05, $y - $hw + 0.05)}]
        set vb [expr {min($hi - 0.05, $y + $hw - 0.05)}]
        foreach i [lsearch -all -exact $cols $n] {
            set cx [col_x $name $i]
            rect via1 [expr {$cx - 0.16}] $va [expr {$cx + 0.16}] $vb
        }
        rect m2 $x0 $lo $x1 $hi
        set span [expr {($x1 - $x0) / $copy}]
        set half [expr {$supply_vertical / 2.0}]
        for {set c 0} {$c < $copy} {incr c} {
            set a [expr {$x0 + $c * $span + $half}]
            set b [expr {$x0 + ($c + 1) * $span - $half}]
            pin "$name/$n/$c" $n m2 $a $b [expr {($lo + $hi) / 2.0}] $side $supply_vertical [expr {$hi - $lo}]
        }
    }
    set narrow {}
    foreach n $stacked {if {![dict exists $wide $n]} {lappend narrow $n}}
    set stacked $narrow
    set count [llength $stacked]
    set room [expr {$hw - 0.25}]
    if {$count > 1} {
        set step [expr {2.0 * $room / ($count - 1)}]
        if {$step < 0.5} {error "$name: no room for $count strips"}
        if {$step > 1.2} {set step 1.2}
    } else {
        set step 0
    }
    set k 0
    foreach n $stacked {
        # the strip nearest the channel comes first
        set sy [expr {$y - $sgn * (($count - 1) / 2.0 - $k) * $step}]
        foreach i [lsearch -all -exact $cols $n] {
            via12 [col_x $name $i] $sy
        }
        rect m2 $x0 [expr {$sy - 0.16}] $x1 [expr {$sy + 0.16}]
        set a [expr {$x0 + 0.2}]
        set b [expr {$x1 - 0.2}]
        if {$b < $a} {set a [expr {($x0 + $x1) / 2.0}]; set b $a}
        pin "$name/$n/0" $n m2 $a $b $sy $side
        incr k
    }
    foreach n $ends {
        set i [lsearch -exact $cols $n]
        if {$nf == 1 && $n eq [lindex $cols 1] && $n ne [lindex $cols 0]} {set i 1}
        set cx [col_x $name $i]
        via12 $cx $y
        set edge [expr {$i == 0 ? [d $name x] - [d $name hx] : [d $name x] + [d $name hx]}]
        set out [expr {$i == 0 ? -1 : 1}]
        set a [expr {$edge - $out * 0.1}]
        set b [expr {$edge + $out * 0.8}]
        rect m2 $cx [expr {$y - 0.16}] [expr {$b + $out * 0.2}] [expr {$y + 0.16}]
        pin "$name/$n/0" $n m2 [expr {min($a, $b)}] [expr {max($a, $b)}] $y $side
        if {$n eq $bulk} {
            # the bulk bar runs out under the stub, so one vertical takes both
            set by [expr {$y - $sgn * ($hw + [d $name bar])}]
            set bx [expr {[d $name x] + $out * ([d $name half] + 0.4)}]
            rect m1 $bx [expr {$by - 0.115}] [expr {$b + $out * 0.2}] [expr {$by + 0.115}]
            pin "$name/$n/0" $n m1 [expr {min($a, $b)}] [expr {max($a, $b)}] $by $side
            set bulk ""
        }
    }

    # gate pads: one per finger on each side, or alternating for short gates
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set padw [expr {$l - 0.04 < 0.29 ? 0.29 : $l - 0.04}]
    set gate {}
    foreach g $gates {if {$g ne "-" && $g ni $gate} {lappend gate $g}}
    if {[llength $gate] != 1} {error "$name: one gate net expected"}
    set gate [lindex $gate 0]
    foreach s {1 -1} {
        set py [expr {$y + $s * ($hw + [d $name pad])}]
        set real {}
        for {set j 0} {$j < $nf} {incr j} {
            if {$alternate && (($j % 2 == 0) != ($s == -1))} continue
            set fx [fin_x $name $j]
            if {[lindex $gates $j] eq "-"} {
                # dummy: pad to the end column on the far side (its only side if alternating)
                set far [expr {$s == $sgn || $alternate}]
                if {$far} {
                    set i [expr {$j == 0 ? 0 : $nf}]
                    set cx [col_x $name $i]
                    rect m1 [expr {$cx - 0.115}] [expr {$y + $s * $hw}] [expr {$cx + 0.115}] [expr {$py + $s * 0.115}]
                    rect m1 $cx [expr {$py - 0.115}] $fx [expr {$py + 0.115}]
                } else {
                    rect m1 [expr {$fx - $padw / 2.0}] [expr {$py - $s * 0.115}] [expr {$fx + $padw / 2.0}] [expr {$py + $s * 0.185}]
                }
            } else {
                lappend real $fx
            }
        }
        if {[llength $real] == 0} continue
        set x0 [expr {[tcl::mathfunc::min {*}$real] - $padw / 2.0}]
        set x1 [expr {[tcl::mathfunc::max {*}$real] + $padw / 2.0}]
        if {"-" ni $gates} {
            # the strap runs over the end columns, which stop short of the pads
            set x0 [expr {min($x0, [d $name x] - [d $name half] - 0.3)}]
            set x1 [expr {max($x1, [d $name x] + [d $name half] + 0.3)}]
        }
        if {$x1 - $x0 < 0.4} {
            # a lone pad is under met1's least area until its via lands
            rect m1 $x0 [expr {$py - $s * 0.115}] $x1 [expr {$py + $s * 0.185}]
        } else {
            rect m1 $x0 [expr {$py - 0.115}] $x1 [expr {$py + 0.115}]
        }
        if {$alternate || $s == -$sgn} {
            set a [expr {$x0 + 0.16}]
            set b [expr {$x1 - 0.16}]
            if {$b < $a} {set a [expr {($x0 + $x1) / 2.0}]; set b $a}
            # on an NMOS the via sits a little out, clear of the diffusion contacts
            set vy [expr {[d $name type] eq "n" ? $py + $s * 0.04 : $py}]
            pin "$name/$gate/g" $gate m1 $a $b $vy $side
        }
    }

    # bulk on the guard ring's bar nearest the channel
    if {$bulk ne ""} {
        set by [expr {$y - $sgn * ($hw + [d $name bar])}]
        set hb [expr {[d $name half] + 0.545 + 1.0}]
        rect m1 [expr {[d $name x] - $hb - 0.2}] [expr {$by - 0.115}] [expr {[d $name x] + $hb + 0.2}] [expr {$by + 0.115}]
        pin "$name/$bulk/0" $bulk m1 [expr {[d $name x] - $hb}] [expr {[d $name x] + $hb}] $by $side
    }
}

# Guard rings of abutted strips share an edge; their met1 bars meet here
proc join_bars {left right} {
    foreach s {1 -1} {
        set by [expr {[d $left y] + $s * ([d $left w] / 2.0 + [d $left bar])}]
        set x0 [expr {[d $left x] + [d $left half] + 0.3}]
        set x1 [expr {[d $right x] - [d $right half] - 0.3}]
        rect m1 $x0 [expr {$by - 0.115}] $x1 [expr {$by + 0.115}]
    }
}

# Centre of the next strip that shares its guard ring edge with the last one
proc abut {last type w l nf} {
    set half [expr {$nf * [pitch_of $l] / 2.0}]
    return [expr {[d $last x] + [d $last half] + 1.14 + $half}]
}

# Rows are filled from the left; each device sits on its row's edge nearest the channel
set gap 2.4
proc row_start {x} {global cursor; set cursor $x}
proc next_x {type w l nf} {
    global cursor gap
    lassign [extent $type $w $l $nf] hx hy
    set x [expr {$cursor + $hx}]
    set cursor [expr {$x + $hx + $gap}]
    return $x
}
proc row_y {type w l nf base side} {
    lassign [extent $type $w $l $nf] hx hy
    if {$side eq "above"} {return [expr {$base + $hy}]}
    return [expr {$base - $hy}]
}
proc put {name type w l nf base side} {
    global cursor gap
    lassign [extent $type $w $l $nf] hx hy
    set x [expr {$cursor + $hx}]
    set cursor [expr {$x + $hx + $gap}]
    mos $name $type $w $l $nf $x [row_y $type $w $l $nf $base $side]
    return $name
}

# Simple device: source left, drain right
proc single {name key base side s g dn b} {
    put $name [kind $key] [fw $key] [gl $key] 1 $base $side
    wire_mos $name [list $s $dn] [list $g] $side $b
}

# Channel tracks, one per net
set tracks {vss s3 s4 sb sbn sbn1 spn sthr svn scn srdn srn srl sdn sdl ibias nbias en enb enh ncas notready
    ready isense fa fb da ithr pcas pbias vcas nrep nslow g1 g2 tail vfb vrefs pa pb sense rs vsense vin vout}
set track_width [dict create vin $supply_track vout $supply_track]
set track_pos [dict create]
set top 0.0
foreach net $tracks {
    set width [expr {[dict exists $track_width $net] ? [dict get $track_width $net] : 0.4}]
    dict set track_width $net $width
    dict set track_pos $net [expr {$top + 0.3 + $width / 2.0}]
    set top [expr {$top + 0.3 + $width}]
}
set channel_top [expr {$top + 0.5}]
proc track_y {net} {
    global track_pos
    if {![dict exists $track_pos $net]} {error "no track for $net"}
    return [dict get $track_pos $net]
}

set base_b [expr {$channel_top + 2.0}]
set base_c -2.0

# Row B, PMOS beside the channel: Mp1 with Ms and XMr, sense cascodes, input pair, threshold source
# Ms and the replica XMr sit side by side at the centre of Mp1, each on its own diffusion with a
# dummy on the inner side, so the pair is mirror symmetric. Their drains leave sideways through
# the gap between Mp1's vin and vout strips, Ms's to the left and XMr's to the right.
# Without the dummies the two source stubs reached over each other's drain column, and the
# guard ring contacts of two single-finger rings came 0.17 um apart where the rings meet.
set gap 7.0
set mp1_w [fw mp1/XMp1]
set mp1_l [gl mp1/XMp1]
set mp1_half [expr {[nf mp1/XMp1] / 2}]
row_start 0
set x [next_x p $mp1_w $mp1_l [expr {$mp1_half + 1}]]
mos mp1l p $mp1_w $mp1_l [expr {$mp1_half + 1}] $x [row_y p $mp1_w $mp1_l [expr {$mp1_half + 1}] $base_b above]
set x [abut mp1l p [fw mp1/XMs] [gl mp1/XMs] 2]
mos ms p [fw mp1/XMs] [gl mp1/XMs] 2 $x [d mp1l y]
set x [abut ms p [fw dyn/XMr] [gl dyn/XMr] 2]
mos xmr p [fw dyn/XMr] [gl dyn/XMr] 2 $x [d mp1l y]
set x [abut xmr p $mp1_w $mp1_l [expr {$mp1_half + 1}]]
mos mp1r p $mp1_w $mp1_l [expr {$mp1_half + 1}] $x [d mp1l y]
join_bars mp1l ms
join_bars ms xmr
join_bars xmr mp1r
# vout on the channel side and vin beyond it, with a gap between them for the stubs of Ms and XMr.
# The vout strip stops at -1.95, which keeps it 0.17 um clear of the g1 via pads.
set mp1_strips {vin {2 0.35 2.9} vout {2 -1.95 -0.35}}
set cols {vin}
for {set i 1} {$i <= $mp1_half + 1} {incr i} {lappend cols [expr {$i % 2 ? "vin" : "vout"}]}
wire_mos mp1l $cols [concat - [lrepeat $mp1_half g1]] above vin $mp1_strips
wire_mos ms {sense vin vin} {g1 -} above ""
wire_mos xmr {vin vin rs} {- g1} above ""
set cols {}
for {set i 0} {$i <= $mp1_half} {incr i} {lappend cols [expr {$i % 2 ? "vin" : "vout"}]}
lappend cols vin
wire_mos mp1r $cols [concat [lrepeat $mp1_half g1] -] above vin $mp1_strips
set cursor [expr {[d mp1r x] + [d mp1r hx] + $gap}]

# sense cascode and the replica's cascode, side by side
set gap 2.4
put xmsc p [fw mp1/XMsc] [gl mp1/XMsc] [nf mp1/XMsc] $base_b above
wire_mos xmsc {sense isense sense isense sense} [lrepeat 4 vcas] above vin
set gap 7.0
put xmrc p [fw dyn/XMrc] [gl dyn/XMrc] [nf dyn/XMrc] $base_b above
wire_mos xmrc {rs nrep rs nrep rs} [lrepeat 4 vcas] above vin

# input pair, ABBA, its own well at tail
set pair_w [fw ea/XM1]
set pair_l [gl ea/XM1]
set cols {tail}
for {set i 1} {$i <= 11} {incr i} {lappend cols [expr {$i % 2 ? "tail" : "fa"}]}
set x [next_x p $pair_w $pair_l 11]
mos xa1 p $pair_w $pair_l 11 $x [row_y p $pair_w $pair_l 11 $base_b above]
wire_mos xa1 $cols [concat - [lrepeat 10 vfb]] above tail
set x [abut xa1 p $pair_w $pair_l 10]
mos xb1 p $pair_w $pair_l 10 $x [d xa1 y]
set colsb {}
for {set i 0} {$i <= 10} {incr i} {lappend colsb [expr {$i % 2 ? "fb" : "tail"}]}
wire_mos xb1 $colsb [lrepeat 10 vrefs] above ""
set x [abut xb1 p $pair_w $pair_l 10]
mos xb2 p $pair_w $pair_l 10 $x [d xa1 y]
wire_mos xb2 $colsb [lrepeat 10 vrefs] above ""
set x [abut xb2 p $pair_w $pair_l 11]
mos xa2 p $pair_w $pair_l 11 $x [d xa1 y]
set cols {}
for {set i 0} {$i <= 10} {incr i} {lappend cols [expr {$i % 2 ? "fa" : "tail"}]}
lappend cols tail
wire_mos xa2 $cols [concat [lrepeat 10 vfb] -] above ""
join_bars xa1 xb1
join_bars xb1 xb2
join_bars xb2 xa2
set cursor [expr {[d xa2 x] + [d xa2 hx] + $gap}]

# threshold source: the fingers of XMt, then its diode XMtd
set t_count [nf sense/XMt]
set cols {}
for {set i 0} {$i <= $t_count} {incr i} {lappend cols [expr {$i % 2 ? "g2" : "vin"}]}
lappend cols ithr
put xmt p [fw sense/XMt] [gl sense/XMt] [expr {$t_count + 1}] $base_b above
wire_mos xmt $cols [lrepeat [expr {$t_count + 1}] ithr] above vin
single xmd sense/XMd $base_b above vin g2 g2 vin
single xmoffs sense/XMoff $base_b above vin enh g2 vin
set row_b_top $ymax

# Row A, PMOS: mirror load, cascodes, bias and wake-up devices
set base_a [expr {$row_b_top + 3.0}]
# small devices over Mp1, the mirror load over the input pair, the rest over the threshold source
# 5.6 um apart: their verticals pass down over Mp1, and each gap leaves a supply vertical room
set gap 5.6
row_start 0
single xmoffe ea/XMoff $base_a above vin enh g1 vin
single xmhold ea/XMhold $base_a above vin ready g1 vin
single xmrip ea/XMrip $base_a above vin notready ready vin
single xmrdr ea/XMrdr $base_a above vin enh notready vin
single xmvc ea/XMvc $base_a above vsense vcas vcas vin
# mirror load, ABBAAB
set load_w [fw ea/XM7]
set load_l [gl ea/XM7]
set pair_mid [expr {([d xa1 x] - [d xa1 hx] + [d xa2 x] + [d xa2 hx]) / 2.0}]
set cursor [expr {$pair_mid - [lindex [extent p $load_w $load_l 6] 0]}]
put xm78 p $load_w $load_l 6 $base_a above
wire_mos xm78 {pa vin pb vin pa vin pb} [lrepeat 6 da] above vin
set gap 2.2
single xmrdp ea/XMrdp $base_a above vin pbias notready vin
single xmbp ea/XMbp $base_a above vin pbias pbias vin
single xmbd ea/XMbd $base_a above vin pbias nbias vin
put xmtail p [fw ea/XMtail] [gl ea/XMtail] 2 $base_a above
wire_mos xmtail {vin tail vin} {pbias pbias} above vin
single xmcp ea/XMcp $base_a above vin pbias ncas vin
single xmpp ea/XMpp $base_a above vin pcas pcas vin
put xm9 p [fw ea/XM9] [gl ea/XM9] 4 $base_a above
wire_mos xm9 {pa da pa da pa} [lrepeat 4 pcas] above vin
put xm10 p [fw ea/XM10] [gl ea/XM10] 4 $base_a above
wire_mos xm10 {pb g1 pb g1 pb} [lrepeat 4 pcas] above vin
# the enable buffer sits past the end, since Mp1's supply verticals leave little room over it
single xmenp1 ea/XMenp1 $base_a above vin en enb vin
single xmenp2 ea/XMenp2 $base_a above vin enb enh vin
set row_a_top $ymax

# Row C, NMOS beside the channel: folding sinks, cascodes, sense mirror, replica diode
set gap 8.0
set sink_w [fw ea/XM3]
set sink_l [gl ea/XM3]
row_start 0
# folding sinks, ABBA over three strips, since each sink has its own source
set x [next_x n $sink_w $sink_l 3]
mos xm3l n $sink_w $sink_l 3 $x [row_y n $sink_w $sink_l 3 $base_c below]
wire_mos xm3l {s3 s3 fa s3} [concat - [lrepeat 2 nbias]] below vss
set x [abut xm3l n $sink_w $sink_l 4]
mos xm4 n $sink_w $sink_l 4 $x [d xm3l y]
wire_mos xm4 {s4 fb s4 fb s4} [lrepeat 4 nbias] below ""
set x [abut xm4 n $sink_w $sink_l 3]
mos xm3r n $sink_w $sink_l 3 $x [d xm3l y]
wire_mos xm3r {s3 fa s3 s3} [concat [lrepeat 2 nbias] -] below ""
join_bars xm3l xm4
join_bars xm4 xm3r
set cursor [expr {[d xm3r x] + [d xm3r hx] + $gap}]
put xm5 n [fw ea/XM5] [gl ea/XM5] 2 $base_c below
wire_mos xm5 {fa da fa} {ncas ncas} below ""
put xm6 n [fw ea/XM6] [gl ea/XM6] 2 $base_c below
wire_mos xm6 {fb g1 fb} {ncas ncas} below ""
# sense mirror, BBAABB between two dummies: XMn1 (A) in the middle, XMn2 (B) on both sides
put xmn12 n [fw sense/XMn1] [gl sense/XMn1] 8 $base_c below
wire_mos xmn12 {vss vss g2 vss isense vss g2 vss vss} [concat - [lrepeat 6 isense] -] below vss
# replica diode and the dynamic bias output, side by side at one width and length
set rn_count [nf dyn/XMrn]
set cols {}
for {set i 0} {$i <= $rn_count} {incr i} {lappend cols [expr {$i % 2 ? "nrep" : "srn"}]}
set gap 3.0
put xmrn n [fw dyn/XMrn] [gl dyn/XMrn] $rn_count $base_c below
wire_mos xmrn $cols [lrepeat $rn_count nrep] below vss
single xmdn dyn/XMdn $base_c below sdn nslow pbias vss
set row_c_bottom $ymin

# Degeneration resistors, bodies along the row
# One generator call holds a matched set. Each body's far end goes to the guard ring on li,
# and a dummy ("-") has both ends there. The end pads are short, so a met2 strip along the
# body gives the vertical room to find a free line.
# With series set, the bodies between the dummies form one chain from the first net to the
# last, joined on li at alternate ends.
proc res {name key nets {series 0}} {
    global cursor gap base_e
    set size [rw $key]
    set l [rl $key]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$size $name l $l nx [llength $nets]
    select cell $name
    clockwise 90
    lassign [box values] x0 y0 x1 y1
    set length [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    set x [expr {$cursor + $length / 2.0}]
    set y [expr {$base_e - $height / 2.0}]
    set cursor [expr {$cursor + $length + $gap}]
    place $name $x $y
    set w [dict get {0p35 0.35 1p41 1.41} $size]
    set pitch [expr {$w + 0.48}]
    set left [expr {$x - $length / 2.0}]
    set right [expr {$x + $length / 2.0}]
    set count [llength $nets]
    set span [expr {min(12.0, $length / 2.0 - 4.0)}]
    set k 0
    set chain 0
    foreach net $nets {
        set by [expr {$y + (($count - 1) / 2.0 - $k) * $pitch}]
        if {$series && $net ne "-"} {
            # chain: the first and last bodies take their pins on the left, the joins alternate
            set next [expr {$by - $pitch}]
            if {$k + 1 < $count && [lindex $nets [expr {$k + 1}]] ne "-"} {
                set ex [expr {$chain % 2 ? $left + 2.5 : $right - 2.1}]
                rect li [expr {$ex - 0.3}] $next [expr {$ex + 0.3}] $by
            }
            incr chain
            if {$net ne "."} {
                via12 [expr {$left + 1.9}] $by
                rect m2 [expr {$left + 1.74}] [expr {$by - 0.16}] [expr {$left + 1.9 + $span}] [expr {$by + 0.16}]
                pin "$name/$net/0" $net m2 [expr {$left + 2.1}] [expr {$left + 1.7 + $span}] $by below
            }
            incr k
            continue
        }
        rect li [expr {$right - 0.9}] [expr {$by - $w / 2.0}] [expr {$right - 0.2}] [expr {$by + $w / 2.0}]
        if {$net eq "-"} {
            rect li [expr {$left + 0.2}] [expr {$by - $w / 2.0}] [expr {$left + 0.9}] [expr {$by + $w / 2.0}]
        } else {
            via12 [expr {$left + 1.9}] $by
            rect m2 [expr {$left + 1.74}] [expr {$by - 0.16}] [expr {$left + 1.9 + $span}] [expr {$by + 0.16}]
            pin "$name/$net/0" $net m2 [expr {$left + 2.1}] [expr {$left + 1.7 + $span}] $by below
        }
        incr k
    }
    set top [expr {$y + ($count - 1) / 2.0 * $pitch}]
    via12 [expr {$right - 1.9}] $top
    rect m2 [expr {$right - 1.9 - $span}] [expr {$top - 0.16}] [expr {$right - 1.74}] [expr {$top + 0.16}]
    pin "$name/vss/0" vss m2 [expr {$right - 1.7 - $span}] [expr {$right - 2.1}] $top below
    return $height
}

# Row D, NMOS: bias references, logic, the replica's clamp and the filter capacitors
set base_d [expr {$row_c_bottom - 3.0}]
set gap 3.0
row_start 0
single xmb ea/XMb $base_d below sb ibias ibias vss
single xmbn ea/XMbn $base_d below sbn nbias nbias vss
single xmbn1 ea/XMbn1 $base_d below sbn1 ibias pbias vss
single xmpn ea/XMpn $base_d below spn nbias pcas vss
single xmthr ea/XMthr $base_d below sthr ibias ithr vss
single xmvn ea/XMvn $base_d below svn ibias vcas vss
single xmcn ea/XMcn $base_d below scn ncas ncas vss
single xmrdn ea/XMrdn $base_d below srdn ncas notready vss
single xmboff ea/XMboff $base_d below vss enb ibias vss
single xmenn1 ea/XMenn1 $base_d below vss en enb vss
single xmenn2 ea/XMenn2 $base_d below vss enb enh vss
single xmrin ea/XMrin $base_d below vss notready ready vss
# bias-loop offset, four fingers in series on one diffusion from g1 down to XMb's source
put xminj n [fw ea/XMinj1] [gl ea/XMinj1] 4 $base_d below
wire_mos xminj {g1 . . . sb} [lrepeat 4 ibias] below vss
# clamps of the replica and of the output, side by side
set rl_count [nf dyn/XMrl]
set cols {}
for {set i 0} {$i <= $rl_count} {incr i} {lappend cols [expr {$i % 2 ? "srn" : "srl"}]}
put xmrl n [fw dyn/XMrl] [gl dyn/XMrl] $rl_count $base_d below
wire_mos xmrl $cols [lrepeat $rl_count ibias] below vss
single xmdl dyn/XMdl $base_d below sdl ibias sdn vss
# filter capacitors
# A single finger with vss on both columns brings only its left column out, so a met2 bar
# over the gate joins the right column to it.
foreach {name key} {xcf1 dyn/XCf1 xcf2 dyn/XCf2 xcf3 dyn/XCf3 xcf4 dyn/XCf4} {
    single $name $key $base_d below vss nslow vss vss
    set cy [d $name y]
    set c0 [col_x $name 0]
    set c1 [col_x $name 1]
    via12 $c1 $cy
    rect m2 $c0 [expr {$cy - 0.16}] [expr {$c1 + 0.16}] [expr {$cy + 0.16}]
}
set row_d_bottom $ymin

# Row E, the resistors under row D
set base_e [expr {$row_d_bottom - 3.0}]
set gap 2.4
row_start 0
set height [res xr34 ea/XR3 {- s3 s4 -}]
res xrb ea/XRb {sb sbn}
res xrdl dyn/XRdl {sdl}
set base_e [expr {$base_e - $height - 2.4}]
row_start 0
set height [res xrpn ea/XRpn {spn svn scn srdn}]
set base_e [expr {$base_e - $height - 2.4}]
row_start 0
set height [res xrthr ea/XRthr {sthr}]
res xrrl dyn/XRrl {srl}
set base_e [expr {$base_e - $height - 2.4}]
row_start 0
set height [res xrbn1 ea/XRbn1 {sbn1}]
set base_e [expr {$base_e - $height - 2.4}]
row_start 0
# filter, XRf1 to XRf4 in series from nrep to nslow between two dummies
res xrf dyn/XRf1 {- nrep . . nslow -} 1

# MIM capacitors above row A: Cb, the four Cm units, the feed-forward and ncas filter caps
set base_m [expr {$row_a_top + 3.0}]
set cursor 0
proc mim {name size top bottom} {
    global cursor base_m
    set hx [expr {$size / 2.0 + 0.93}]
    set hy [expr {$size / 2.0 + 0.2}]
    set x [expr {$cursor + $hx}]
    set y [expr {$base_m + $hy + 1.5}]
    set cursor [expr {$x + $hx + 2.0}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    place $name $x $y
    # bottom plate: met3 straight down from its edge
    set mx [expr {$x - $size / 2.0 - 0.73}]
    pin "$name/$bottom/0" $bottom m3 [expr {$mx + 0.4}] [expr {$mx + $size / 2.0 - 0.5}] [expr {$y - $hy + 0.1}] above
    # top plate: met4 out past the bottom plate, then down
    set tx0 [expr {$x + 0.5}]
    set tx1 [expr {$x + $size / 2.0 - 1.5}]
    set ty [expr {$y - $hy - 1.6}]
    rect m4 $tx0 [expr {$ty - 0.2}] $tx1 [expr {$y - $size / 2.0 + 0.5}]
    pin "$name/$top/0" $top m4 [expr {$tx0 + 0.2}] [expr {$tx1 - 0.2}] $ty above
}
mim xcb [dict get $size ea/XCb] fb vsense
mim xcm1 [dict get $size sense/XCm1] g2 vsense
mim xcm2 [dict get $size sense/XCm2] g2 vsense
mim xcm3 [dict get $size sense/XCm3] g2 vsense
mim xcm4 [dict get $size sense/XCm4] g2 vsense
mim xcff [dict get $size sense/XCff] ithr vss
mim xcnc [dict get $size ea/XCnc] ncas vss

# Routing: each pin group gets a met3 vertical to its track
set verticals {}
# verticals that a new one at x would come too close to
proc blockers {x width y0 y1 net} {
    global verticals
    set hit {}
    set i 0
    foreach v $verticals {
        lassign $v vx vwidth vy0 vy1 - vnet
        set xgap [expr {abs($vx - $x) - ($width + $vwidth) / 2.0}]
        set ygap [expr {max($y0 - $vy1, $vy0 - $y1)}]
        # one net's verticals may only lie on one line
        if {!($vnet eq $net && abs($vx - $x) < 0.001) && $xgap < 0.3 && $ygap < 0.3} {lappend hit $i}
        incr i
    }
    return $hit
}

# places in a range on the 5 nm grid, from the middle out
proc positions {a b} {
    set mid [expr {($a + $b) / 2.0}]
    set xs {}
    for {set k 0} {$k < 400} {incr k} {
        set off [expr {($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.05}]
        if {abs($off) > ($b - $a) / 2.0 + 0.1} break
        set x [grid [expr {$mid + $off}]]
        if {$x >= $a - 1e-6 && $x <= $b + 1e-6} {lappend xs $x}
    }
    return $xs
}

set groups [dict create]
foreach p $pins {
    dict lappend groups [lindex $p 0] $p
}
# narrow groups choose first
set order {}
set split [dict create]
dict for {g plist} $groups {
    set a -1e9; set b 1e9
    foreach p $plist {
        lassign $p - - - x0 x1
        if {$x0 > $a} {set a $x0}
        if {$x1 < $b} {set b $x1}
    }
    if {$b < $a} {
        # pins with no common x get a vertical each
        set k 0
        foreach p $plist {
            lassign $p - - - x0 x1
            dict set split "$g#$k" [list $p]
            lappend order [list [expr {$x1 - $x0}] "$g#$k" $x0 $x1]
            incr k
        }
        continue
    }
    lappend order [list [expr {$b - $a}] $g $a $b]
}
set groups [dict merge $groups $split]
set order [lsort -real -index 0 $order]

# Width of a group's vertical and the span of met3 it needs, from its vias and its track
proc reach {g} {
    global groups track_width
    set plist [dict get $groups $g]
    set net [lindex $plist 0 1]
    set ty [track_y $net]
    set th [expr {[dict get $track_width $net] / 2.0}]
    set width 0.4
    set y0 [expr {$ty - $th}]
    set y1 [expr {$ty + $th}]
    foreach p $plist {
        lassign $p - - - - - py - pw ph
        set width [expr {max($width, $pw)}]
        set y0 [expr {min($y0, $py - $ph / 2.0)}]
        set y1 [expr {max($y1, $py + $ph / 2.0)}]
    }
    return [list $net $width $y0 $y1]
}

# Greedy placement of the verticals. Where one placed vertical is in the way, it may move
# aside within its own range. A group that still finds no room goes first on the next pass.
proc allocate {order} {
    global verticals
    set verticals {}
    foreach item $order {
        lassign $item - g a b
        lassign [reach $g] net width y0 y1
        set found ""
        foreach x [positions $a $b] {
            if {[llength [blockers $x $width $y0 $y1 $net]] == 0} {set found $x; break}
        }
        if {$found eq ""} {
            set saved $verticals
            foreach x [positions $a $b] {
                set hit [blockers $x $width $y0 $y1 $net]
                if {[llength $hit] != 1} continue
                lassign [lindex $verticals $hit] - bwidth by0 by1 bg bnet ba bb
                set verticals [lreplace $verticals $hit $hit]
                lappend verticals [list $x $width $y0 $y1 $g $net $a $b]
                foreach bx [positions $ba $bb] {
                    if {[llength [blockers $bx $bwidth $by0 $by1 $bnet]] == 0} {
                        lappend verticals [list $bx $bwidth $by0 $by1 $bg $bnet $ba $bb]
                        set found $x
                        break
                    }
                }
                if {$found ne ""} break
                set verticals $saved
            }
            if {$found ne ""} continue
            return [list fail $item]
        }
        lappend verticals [list $found $width $y0 $y1 $g $net $a $b]
    }
    return [list ok $verticals]
}

for {set pass 0} {$pass < 50} {incr pass} {
    lassign [allocate $order] status result
    if {$status eq "ok"} break
    set order [linsert [lsearch -all -inline -not -exact $order $result] 0 $result]
}
if {$status ne "ok"} {error "no room for a vertical of [lindex $result 1]"}

# Verticals, their vias, and the tracks from end to end
set track_ends [dict create]
foreach v $result {
    lassign $v x width y0 y1 g net
    set h [expr {$width / 2.0}]
    set ty [track_y $net]
    set th [expr {[dict get $track_width $net] / 2.0}]
    rect m3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
    rect via2 [expr {$x - $h}] [expr {$ty - $th}] [expr {$x + $h}] [expr {$ty + $th}]
    foreach p [dict get $groups $g] {
        lassign $p - - kind - - py - - ph
        switch $kind {
            m1 {via12 $x $py; via23 $x $py}
            m2 {rect via2 [expr {$x - $h}] [expr {$py - $ph / 2.0}] [expr {$x + $h}] [expr {$py + $ph / 2.0}]}
            m4 {via34 $x $py}
        }
    }
    dict lappend track_ends $net [expr {$x - $h}] [expr {$x + $h}]
}

dict for {net xs} $track_ends {
    set ty [track_y $net]
    set th [expr {[dict get $track_width $net] / 2.0}]
    rect m2 [tcl::mathfunc::min {*}$xs] [expr {$ty - $th}] [tcl::mathfunc::max {*}$xs] [expr {$ty + $th}]
}

# Ports on the tracks, in the schematic's order
set n 1
foreach port {vin vss en vrefs vfb vsense vout g2 ibias enh enb} {
    set x [expr {[tcl::mathfunc::min {*}[dict get $track_ends $port]] + 0.2}]
    set ty [track_y $port]
    box values [format %.3fum [grid [expr {$x - 0.2}]]] [format %.3fum [grid [expr {$ty - 0.2}]]] \
        [format %.3fum [grid [expr {$x + 0.2}]]] [format %.3fum [grid [expr {$ty + 0.2}]]]
    label $port center met2
    port make $n
    incr n
}

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "mustep_core: [llength $verticals] verticals after [expr {$pass + 1}] passes, GDS in $gds_out"
quit -noprompt
