# Geometry helpers shared by the layout scripts, in um on Magic's 5 nm grid

proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [format %.3fum [grid $x0]] [format %.3fum [grid $y0]] \
        [format %.3fum [grid $x1]] [format %.3fum [grid $y1]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via12 {x y} {square via1 $x $y 0.32}
proc via23 {x y} {square via2 $x $y 0.4}
proc via34 {x y} {square via3 $x $y 0.4}

# Kit device, centred on (x, y)
proc place {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set llx [expr {$x - ($x1 - $x0) / 400.0}]
    set lly [expr {$y - ($y1 - $y0) / 400.0}]
    move to [format %.3fum [grid $llx]] [format %.3fum [grid $lly]]
    select clear
}
