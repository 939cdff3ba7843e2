# Layout helpers shared by the block scripts

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Widen a ring's metal1 locally to take a via1
proc ring_via {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
}

proc label_on {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} {
        port make
    }
}

proc row_get {name key} {
    global row
    return [dict get $row $name $key]
}

proc unit_x {name i} {
    return [expr {[row_get $name x0] + $i * [row_get $name width]}]
}

# Centre of the bottom or top gate strap
proc strap_y {name side} {
    set y0 [row_get $name y0]
    if {$side eq "bottom"} {
        return [expr {$y0 + 0.365}]
    }
    return [expr {$y0 + [row_get $name height] - 0.365}]
}

# Tie every terminal of a dummy unit to its ring
proc tie_dummy {name i} {
    set x [unit_x $name $i]
    set y0 [row_get $name y0]
    set middle [expr {$y0 + [row_get $name height] / 2.0}]
    rect m1 $x [expr {$middle - 0.25}] [expr {$x + [row_get $name width]}] [expr {$middle + 0.25}]
    rect m1 $x [expr {$y0 + 0.29}] [expr {$x + [row_get $name width]}] [expr {$y0 + 0.45}]
}
