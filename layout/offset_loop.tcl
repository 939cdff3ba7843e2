# offset_loop layout

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

proc pad {layer x y {wx 0.3} {wy 0.5}} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# Stack vias from metal $from to metal $to, with minimum-area pads between
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via via$n $x $y
        if {$n > $from} {
            pad m$n $x $y
        }
    }
}

proc stack24 {x y} {
    stack $x $y 2 4
}

# Place a row of MOS units
# Neighbours overlap by one guard ring side, so the row shares its substrate or well ties.
proc mos_row {name device w l nf x0 y0 {count 1}} {
    global row
    set pitch [expr {$l + 0.38}]
    set width [expr {1.02 + $nf * $pitch}]
    set height [expr {$w + 1.18}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $width}]
        box [um $x] [um $y0] [um $x] [um $y0]
        magic::gencell sg13g2::$device offset_loop_${name}_$i w $w l $l nf $nf \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 1
    }
    dict set row $name [dict create x0 $x0 y0 $y0 pitch $pitch width $width height $height nf $nf w $w]
}

# Place one device of a line whose units sit on a common top or bottom edge
proc mos_at {name device w l nf x0 edge side} {
    set y0 $edge
    if {$side eq "top"} {
        set y0 [expr {$edge - $w - 1.18}]
    }
    mos_row $name $device $w $l $nf $x0 $y0
}

proc right_x {name} {
    return [unit_x $name 1]
}

# Centre of strip k of unit i; the generator calls even strips drains
proc strip_x {name i k} {
    return [expr {[unit_x $name $i] + 0.51 + $k * [row_get $name pitch]}]
}

proc strip_y {name} {
    return [expr {[row_get $name y0] + 0.59 + [row_get $name w] / 2.0}]
}

proc top_y {name} {
    return [expr {[row_get $name y0] + [row_get $name height]}]
}

# Tie a thin dummy unit's strips and gate to its ring
# The full-width ties of tie_dummy would run closer than M1.e allows on a 0.6 um unit.
proc tie_thin_dummy {name i} {
    rib $name $i 0
    rib $name $i 1
    set x [unit_x $name $i]
    set y0 [row_get $name y0]
    rect m1 $x [expr {$y0 + 0.29}] [expr {$x + 0.6}] [expr {$y0 + 0.45}]
}

# Grow an unused gate strap to the minimum metal1 area
proc grow_strap {name side} {
    set y [strap_y $name $side]
    rect m1 [strip_x $name 0 0] [expr {$y - 0.105}] [strip_x $name 0 [row_get $name nf]] [expr {$y + 0.105}]
}

# Grow a gate strap to 0.21 um and drop a via1 on it, by default at its middle
proc gate_via {name i side {x ""}} {
    set y [strap_y $name $side]
    set x0 [strip_x $name $i 0]
    set x1 [strip_x $name $i [row_get $name nf]]
    rect m1 $x0 [expr {$y - 0.105}] $x1 [expr {$y + 0.105}]
    if {$x eq ""} {
        set x [expr {($x0 + $x1) / 2.0}]
    }
    via via1 $x $y
    return $x
}

# Drop a via1 on every other strip
proc strip_vias {name i parity y} {
    for {set k $parity} {$k <= [row_get $name nf]} {incr k 2} {
        via via1 [strip_x $name $i $k] $y
    }
}

# Rib a source strip to the ring beside it
proc rib {name i k} {
    set x [strip_x $name $i $k]
    if {$k == 0} {
        set ring [unit_x $name $i]
    } else {
        set ring [unit_x $name [expr {$i + 1}]]
    }
    set bottom [expr {[row_get $name y0] + 0.66}]
    set top [expr {[row_get $name y0] + [row_get $name w] + 0.52}]
    if {[row_get $name w] > 3} {
        set height [expr {$top - $bottom}]
        foreach f {0.2 0.5 0.8} {
            set y [expr {$bottom + $f * $height}]
            rect m1 $x [expr {$y - 0.25}] $ring [expr {$y + 0.25}]
        }
    } else {
        rect m1 $x $bottom $ring $top
    }
}

# Link two vias on 0.24 um metal2, each end widened to 0.3 um for the via's endcap
proc narrow_link {x0 x1 y} {
    hwire m2 $y $x0 $x1 0.24
    foreach x [list $x0 $x1] {
        pad m2 $x $y 0.24 0.3
    }
}

# Take a side strip of a single device out past its ring on metal2
# Returns the x of the stub, 0.7 um outside the ring.
proc side_stub {name k} {
    set x [strip_x $name 0 $k]
    set y [strip_y $name]
    if {$k == 0} {
        set out [expr {[row_get $name x0] - 0.7}]
    } else {
        set out [expr {[right_x $name] + 0.7}]
    }
    if {[row_get $name w] < 0.5} {
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    }
    via via1 $x $y
    if {[row_get $name w] < 1} {
        narrow_link $x $out $y
    } else {
        hwire m2 $y $x $out
    }
    return $out
}

# Find a channel track of the band
proc track_y {net} {
    global tracks
    return [expr {50.0 + 0.8 * [lsearch $tracks $net]}]
}

# Raise a lower-line terminal to its track on metal2
proc rise {x y net} {
    set track [track_y $net]
    vwire m2 $x $y $track
    via via2 $x $track
}

# Drop an upper-line terminal to its track on metal4
# A gate's metal2 pad hangs below its via, clear of the strip stubs above it.
proc drop {x y net {gate 0}} {
    set track [track_y $net]
    if {$gate} {
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.35}] [expr {$x + 0.16}] [expr {$y + 0.105}]
    }
    stack24 $x $y
    vwire m4 $x $y $track
    via via3 $x $track
}

# Place a capacitor array of equal cap_cmim units
# The bottom plates are joined by metal5 in the gaps, and the top plates by TopMetal1 bridges.
proc cap_array {name w nx ny x0 y0} {
    global row
    set pitch [expr {$w + 1.3}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            box [um [expr {$x0 + $i * $pitch}]] [um [expr {$y0 + $j * $pitch}]] \
                [um [expr {$x0 + $i * $pitch}]] [um [expr {$y0 + $j * $pitch}]]
            magic::gencell sg13g2::cap_cmim offset_loop_${name}_${i}_$j w $w l $w
        }
    }
    set x1 [expr {$x0 + $nx * $pitch - 0.1}]
    set y1 [expr {$y0 + $ny * $pitch - 0.1}]
    rect m5 $x0 $y0 $x1 $y1
    set bridge [expr {min(6.0, $w / 3.0)}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {$x0 + $i * $pitch + 0.6 + $w / 2.0}]
            set cy [expr {$y0 + $j * $pitch + 0.6 + $w / 2.0}]
            if {$i < $nx - 1} {
                rect m6 $cx [expr {$cy - $bridge / 2.0}] [expr {$cx + $pitch}] [expr {$cy + $bridge / 2.0}]
            }
            if {$j < $ny - 1} {
                rect m6 [expr {$cx - $bridge / 2.0}] $cy [expr {$cx + $bridge / 2.0}] [expr {$cy + $pitch}]
            }
        }
    }
    dict set row $name [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 w $w pitch $pitch]
}

# Take a top plate out to a metal5 island through a TopMetal1 tab
# The island, centred on (x, y), sits below or right of the plate.
proc top_plate_tab {x y side} {
    set half 0.82
    switch $side {
        below {
            rect m6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + 3.0}]
        }
        right {
            rect m6 [expr {$x - 3.0}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    rect m5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}

# Name the channel tracks, from the bottom
set tracks {vss sudet sugate mirror ota diode tail pdb vbl vbn pd}

# Open the top cell
# The last run's offset_loop.mag is removed first, or load would draw over it. Magic's empty
# start cell goes, or writeall stops on its missing name.
file delete -force offset_loop.mag
load offset_loop
cellname delete (UNNAMED)
box 0 0 0 0

# Anchor the regions
# The mirror filter capacitor takes the left, M_P's rows the lower right, the band of small
# devices sits above them under C_I, and the OTA pair and the low-pass take the right column.
set block_x 114.0
set pmos_w 10
set pmos_l 1
set unit_w [expr {1.02 + 2 * ($pmos_l + 0.38)}]
set unit_h [expr {$pmos_w + 1.18}]
set band_y [expr {4 * $unit_h}]
set diode_x 114.9
set ota_x 115.9
set psrc_x 116.9

# Place M_P
# Four rows of 20 units, each a 20u/1u half of the mirror device, with a dummy at each end
foreach r {0 1 2 3} {
    mos_row mp$r sg13_lv_pmos $pmos_w $pmos_l 2 $block_x [expr {$r * $unit_h}] 22
}

# Place the OTA mirror above M_P's right end: D A B B A D
set mirror_x [expr {$block_x + 16 * $unit_w}]
mos_row mr sg13_lv_pmos $pmos_w $pmos_l 2 $mirror_x $band_y 6

# Place the OTA pair, one column of 0.6u/20u units: D A B B A D
set pair_x 175.5
set pair_y 57.3
foreach k {0 1 2 3 4 5} {
    mos_row pr$k sg13_lv_nmos 0.6 20 1 $pair_x [expr {$pair_y + $k * 1.78}]
}

# Place the band's lower line, PMOS sharing the well of M_P's last row
# Its rings stand 1 um clear of the row's ring, because contact bars of two rings that overlap
# out of step fail the ContBar rules.
set lower_y [expr {$band_y + 1.0}]
mos_at mps sg13_lv_pmos 8 0.2 6 [expr {$block_x + $unit_w}] $lower_y bottom
mos_at pdp sg13_lv_pmos 2 0.13 1 124.28 $lower_y bottom
mos_at su4 sg13_lv_pmos 0.5 0.5 1 127.81 $lower_y bottom
mos_at msu sg13_lv_pmos 2 0.5 1 131.71 $lower_y bottom
mos_at su2 sg13_lv_pmos 0.5 16 1 135.61 $lower_y bottom

# Place the band's upper line, NMOS under a common top edge
set upper_top 61.2
mos_at pdn sg13_lv_nmos 1 0.13 1 123.0 $upper_top top
mos_at su3 sg13_lv_nmos 0.5 0.5 1 126.53 $upper_top top
mos_at su1 sg13_lv_nmos 1 1 1 130.43 $upper_top top
mos_at mt sg13_lv_nmos 0.4 2 1 134.83 $upper_top top
mos_at mts sg13_lv_nmos 1 0.13 1 140.23 $upper_top top
mos_at pcs sg13_lv_nmos 0.5 0.13 1 143.76 $upper_top top
mos_at pc sg13_lv_nmos 0.5 20 1 147.29 $upper_top top

# Place the 3:9 mirror and its filter resistor below the filter capacitor
mos_row mc sg13_lv_nmos 4 1 9 90.0 0
mos_row md sg13_lv_nmos 4 1 3 [right_x mc] 0
set rf_x 109.3
box [um $rf_x] 0 [um $rf_x] 0
magic::gencell sg13g2::rhigh offset_loop_rf w 2 l 3 bar 0

# Place the output low-pass resistors above the pair column's ends, their top ends at the ports
set lp_y 92.0
set rlpn_x 175.5
set rlpp_x 195.5
foreach {name x} [list rlpn $rlpn_x rlpp $rlpp_x] {
    box [um $x] [um $lp_y] [um $x] [um $lp_y]
    magic::gencell sg13g2::rhigh offset_loop_$name w 0.5 l 11.5 bar 0
}

# Place the capacitors
cap_array cf 26.25 2 2 55.1 7.0
cap_array ci 29.5 2 2 $block_x 62.3
cap_array clpn 11.5 1 1 179.95 71.5
cap_array clpp 11.5 1 1 179.95 85.5

# Tie the dummies
foreach r {0 1 2 3} {
    tie_dummy mp$r 0
    tie_dummy mp$r 21
}
tie_dummy mr 0
tie_dummy mr 5
tie_thin_dummy pr0 0
tie_thin_dummy pr5 0

# Wire M_P
# In each unit the middle strip is the drain on diode and the outer strips the source on psrc.
foreach r {0 1 2 3} {
    set name mp$r
    set y0 [row_get $name y0]
    set gate_y [strap_y $name bottom]
    set drain_y [expr {$y0 + 4.0}]
    set source_y [expr {$y0 + 7.0}]
    for {set i 1} {$i <= 20} {incr i} {
        gate_via $name $i bottom
        strip_vias $name $i 1 $drain_y
        strip_vias $name $i 0 $source_y
    }
    hwire m2 $gate_y $ota_x [strip_x $name 20 2]
    hwire m2 $drain_y $diode_x [strip_x $name 20 1] 0.4
    hwire m2 $source_y $psrc_x [strip_x $name 20 2] 0.4
    stack24 $ota_x $gate_y
    stack24 $diode_x $drain_y
    stack24 $psrc_x $source_y
}

# Wire the OTA mirror
# Outer strips are ribbed to the vdd ring, and the diode side takes units 1 and 4.
set mr_gate_y [strap_y mr bottom]
set mirror_y [expr {$band_y + 4.0}]
set mr_ota_y [expr {$band_y + 7.0}]
set mirror_trunk 197.5
set ota_trunk 198.3
set mirror_exit 172.8
set ota_exit 173.5
foreach i {1 2 3 4} {
    gate_via mr $i bottom
    rib mr $i 0
    rib mr $i 2
}
foreach i {1 4} {
    via via1 [strip_x mr $i 1] $mirror_y
}
foreach i {2 3} {
    via via1 [strip_x mr $i 1] $mr_ota_y
}
set mr_join [expr {[unit_x mr 0] + $unit_w / 2.0}]
hwire m2 $mr_gate_y $mr_join [strip_x mr 4 2]
vwire m2 $mr_join $mr_gate_y $mirror_y
hwire m2 $mirror_y $mirror_exit $mirror_trunk
hwire m2 $mr_ota_y $ota_exit $ota_trunk

# Wire the OTA pair
# Sources leave on the left to the tail trunk, drains on the right to the mirror's trunks.
set tail_x 174.9
set inn_x 183.5
set inp_x 188.5
set lp_pad_y [expr {$lp_y + 0.75}]
foreach {k gate_x drain_x} [list 1 $inn_x $mirror_trunk 2 $inp_x $ota_trunk 3 $inp_x $ota_trunk 4 $inn_x $mirror_trunk] {
    set name pr$k
    set y [strip_y $name]
    gate_via $name 0 top $gate_x
    via via1 [strip_x $name 0 0] $y
    hwire m2 $y $tail_x [strip_x $name 0 0]
    via via2 $tail_x $y
    via via1 [strip_x $name 0 1] $y
    hwire m2 $y [strip_x $name 0 1] $drain_x
    via via2 $drain_x $y
}
vwire m2 $inn_x [strap_y pr1 top] $lp_pad_y
vwire m2 $inp_x [strap_y pr2 top] $lp_pad_y
vwire m3 $mirror_trunk $mirror_y [strip_y pr4]
via via2 $mirror_trunk $mirror_y
vwire m3 $ota_trunk $mr_ota_y [strip_y pr3]
via via2 $ota_trunk $mr_ota_y

# Wire the low-pass
# The resistor pads are grown on metal2, and inn and inp run straight to the pair's gate lines.
set pad_x_n [expr {$rlpn_x + 0.81}]
set pad_x_p [expr {$rlpp_x + 0.81}]
set lp_top_y [expr {$lp_y + 12.73}]
foreach x [list $pad_x_n $pad_x_p] {
    foreach y [list $lp_pad_y $lp_top_y] {
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}
hwire m2 $lp_pad_y $pad_x_n $inn_x
hwire m2 $lp_pad_y $inp_x $pad_x_p
set clpn_island_y 70.27
top_plate_tab $inn_x $clpn_island_y below
stack $inn_x $clpn_island_y 2 5
set clpp_island_x 193.77
set clpp_island_y 90.8
top_plate_tab $clpp_island_x $clpp_island_y right
via via4 $clpp_island_x $clpp_island_y
vwire m4 $clpp_island_x $clpp_island_y $lp_pad_y
stack24 $clpp_island_x $lp_pad_y

# Join the low-pass bottom plates to the resistor rings
# The resistors stand beside the upper plate, which reaches both rings; the lower plate joins it
# across their gap, as in an array.
set ring_n [expr {$rlpn_x + 1.62}]
stack $ring_n 95.0 1 5
rect m1 [expr {$ring_n - 0.15}] 94.85 [expr {$ring_n + 0.15}] 95.15
rect m5 [expr {$ring_n - 0.3}] 94.7 179.95 95.3
stack $rlpp_x 95.0 1 5
rect m1 [expr {$rlpp_x - 0.15}] 94.85 [expr {$rlpp_x + 0.15}] 95.15
rect m5 [expr {179.95 + 12.7}] 94.7 [expr {$rlpp_x + 0.3}] 95.3
rect m5 179.95 84.1 192.65 85.6

# Bridge the pair's rings to the resistor rings
set pair_top [top_y pr5]
rect m1 $rlpn_x [expr {$pair_top - 0.08}] [expr {$rlpn_x + 0.4}] [expr {$lp_y + 0.08}]
rect m1 196.0 [expr {$pair_top - 0.08}] 196.4 [expr {$lp_y + 0.08}]

# Wire the lower line
# XMPS takes vdd on its even strips and psrc on its odd ones.
set mps_vdd_y [expr {$lower_y + 2.5}]
set mps_psrc_y [expr {$lower_y + 6.0}]
strip_vias mps 0 0 $mps_vdd_y
strip_vias mps 0 1 $mps_psrc_y
hwire m2 $mps_vdd_y [unit_x mps 0] [right_x mps]
ring_via [unit_x mps 0] $mps_vdd_y
ring_via [right_x mps] $mps_vdd_y
hwire m2 $mps_psrc_y $psrc_x [strip_x mps 0 5] 0.4
stack24 $psrc_x $mps_psrc_y
set x [gate_via mps 0 top]
rise $x [strap_y mps top] pd

# Wire XPDP and XSU4
rib pdp 0 0
rise [side_stub pdp 1] [strip_y pdp] pdb
rise [gate_via pdp 0 top] [strap_y pdp top] pd
rib su4 0 0
rise [side_stub su4 1] [strip_y su4] sugate
rise [gate_via su4 0 top] [strap_y su4 top] sudet

# Wire the start-up switch
rise [side_stub msu 0] [strip_y msu] ota
rise [side_stub msu 1] [strip_y msu] mirror
rise [gate_via msu 0 top] [strap_y msu top] sugate

# Wire the weak pull-up
rib su2 0 0
rise [side_stub su2 1] [strip_y su2] sudet
rise [gate_via su2 0 top] [strap_y su2 top] vss

# Wire the upper line
rib pdn 0 0
drop [side_stub pdn 1] [strip_y pdn] pdb
drop [gate_via pdn 0 bottom] [strap_y pdn bottom] pd 1
rib su3 0 0
drop [side_stub su3 1] [strip_y su3] sugate
drop [gate_via su3 0 bottom] [strap_y su3 bottom] sudet 1
rib su1 0 0
drop [side_stub su1 1] [strip_y su1] sudet
drop [gate_via su1 0 bottom] [strap_y su1 bottom] diode 1

# Link XMT to XMTS on tailm
rib mt 0 0
drop [gate_via mt 0 bottom] [strap_y mt bottom] vbl 1
set tailm_y [strip_y mt]
set x [strip_x mt 0 1]
rect m1 [expr {$x - 0.2}] [expr {$tailm_y - 0.13}] [expr {$x + 0.2}] [expr {$tailm_y + 0.13}]
via via1 $x $tailm_y
via via1 [strip_x mts 0 0] [strip_y mts]
hwire m2 $tailm_y $x [strip_x mts 0 0]
vwire m2 [strip_x mts 0 0] [strip_y mts] $tailm_y
drop [side_stub mts 1] [strip_y mts] tail
drop [gate_via mts 0 bottom] [strap_y mts bottom] pdb 1

# Link XPCS to XPC on pcs
drop [side_stub pcs 0] [strip_y pcs] mirror
drop [gate_via pcs 0 bottom] [strap_y pcs bottom] pd 1
via via1 [strip_x pcs 0 1] [strip_y pcs]
via via1 [strip_x pc 0 0] [strip_y pc]
narrow_link [strip_x pcs 0 1] [strip_x pc 0 0] [strip_y pcs]
rib pc 0 1
drop [gate_via pc 0 bottom] [strap_y pc bottom] vbn 1

# Grow the unused straps of the short devices
foreach name {pdp su4 msu} {
    grow_strap $name bottom
}
foreach name {pdn su3 mts pcs} {
    grow_strap $name top
}

# Close the well between the lower line and M_P's last row
rect nwell $block_x [expr {$band_y + 0.2}] [expr {[right_x su2] + 0.46}] [expr {$lower_y - 0.2}]

# Tie the lower line's rings to M_P's last row
foreach name {mps pdp su4 msu su2} {
    set x [expr {[row_get $name x0] + 0.2}]
    rect m1 $x [expr {$band_y - 0.05}] [expr {$x + 0.3}] [expr {$lower_y + 0.05}]
}

# Draw the channel tracks
set port_x 119.3
hwire m3 [track_y vss] 144.3 170.5
hwire m3 [track_y sudet] 127.48 153.71
hwire m3 [track_y sugate] 129.13 132.66
hwire m3 [track_y mirror] 134.31 $mirror_exit
hwire m3 [track_y ota] $ota_x $ota_exit
hwire m3 [track_y diode] $diode_x 131.63
hwire m3 [track_y tail] 142.46 $tail_x
hwire m3 [track_y pdb] 125.23 140.995
hwire m3 [track_y vbl] $port_x 136.53
hwire m3 [track_y vbn] $port_x 157.99
hwire m3 [track_y pd] $port_x 144.525

# Take the channel to the mirror row, the pair and the trunks
vwire m2 $mirror_exit $mirror_y [track_y mirror]
via via2 $mirror_exit [track_y mirror]
vwire m2 $ota_exit $mr_ota_y [track_y ota]
via via2 $ota_exit [track_y ota]
vwire m3 $tail_x [track_y tail] [strip_y pr4]
via via3 $ota_x [track_y ota]
via via3 $diode_x [track_y diode]

# Draw the M_P trunks
# ota rises to the island of C_I's top plate, and diode drops to the 3:9 mirror.
set ota_island_x 115.92
set ota_island_y 61.07
vwire m4 $diode_x 0.365 [track_y diode]
vwire m4 $ota_x 0.365 $ota_island_y
vwire m4 $psrc_x 7.0 $mps_psrc_y
top_plate_tab $ota_island_x $ota_island_y below
via via4 $ota_x $ota_island_y

# Tie vss in the band
# The upper line's rings meet a metal1 bar along their top edge, which runs on to the pair column
# and to a stack into the filter capacitor's bottom plate.
set vss_tie 170.5
# The bar only bridges the gaps, so that it runs along no gate strap.
set bar_from 112.55
foreach name {pdn su3 su1 mt mts pcs pc} {
    rect m1 $bar_from [expr {$upper_top - 0.08}] [expr {[row_get $name x0] + 0.3}] [expr {$upper_top + 0.25}]
    set bar_from [expr {[right_x $name] - 0.3}]
}
rect m1 $bar_from [expr {$upper_top - 0.08}] $pair_x [expr {$upper_top + 0.25}]
set bar_y [expr {$upper_top + 0.14}]
vwire m4 $vss_tie [track_y vss] $bar_y
via via3 $vss_tie [track_y vss]
stack $vss_tie $bar_y 1 4
stack 112.7 $bar_y 1 5
rect m5 109.9 [expr {$bar_y - 0.3}] 113.0 [expr {$bar_y + 0.3}]

# Feed C_I's bottom plate from the XMPS vdd track
# The via4 sits on a metal5 spur below the plate, 0.81 um or more from the MIM edge.
set vdd_x 118.58
stack24 $vdd_x $mps_vdd_y
vwire m4 $vdd_x $mps_vdd_y 61.5
rect m5 [expr {$vdd_x - 0.4}] 61.1 [expr {$vdd_x + 0.4}] 62.4
via via4 $vdd_x 61.5

# Wire the 3:9 mirror
# XMC's even strips are the drains on in, with nothing but their own narrow track beside them.
# Its gate track starts at the strap's far end, so that it passes over none of them.
set in_y 1.6
set mc_vss_y 3.6
set md_drain_y 2.4
strip_vias mc 0 0 $in_y
strip_vias mc 0 1 $mc_vss_y
hwire m2 $in_y [expr {[strip_x mc 0 0] - 0.05}] [expr {[strip_x mc 0 8] + 0.05}] 0.24
set gate_y [strap_y mc top]
set gate_via_x [expr {[strip_x mc 0 9] - 0.2}]
gate_via mc 0 top $gate_via_x
strip_vias md 0 1 $mc_vss_y
strip_vias md 0 0 $md_drain_y
hwire m2 $mc_vss_y [unit_x mc 0] [right_x md]
ring_via [unit_x mc 0] $mc_vss_y
ring_via [right_x mc] $mc_vss_y
ring_via [right_x md] $mc_vss_y
hwire m2 $md_drain_y [strip_x md 0 0] [strip_x md 0 2]
set md_gate_y [strap_y md bottom]
gate_via md 0 bottom
vwire m2 [strip_x md 0 0] $md_gate_y $md_drain_y

# Wire the filter resistor
set rf_pad_x [expr {$rf_x + 1.56}]
set diode_stack_x 113.2
hwire m2 $md_gate_y [strip_x md 0 0] $diode_stack_x
rect m2 [expr {$rf_x + 0.63}] [expr {$md_gate_y - 0.15}] [expr {$rf_x + 2.49}] 0.935
stack24 $diode_stack_x $md_gate_y
hwire m4 $md_gate_y $diode_stack_x $diode_x
hwire m2 $gate_y $gate_via_x $rf_pad_x
vwire m2 $rf_pad_x 4.23 $gate_y
rect m1 [right_x md] 2.0 $rf_x 2.8

# Join gate to the filter capacitor's top plate
# The island's top edge is 0.28 um below the bottom plate's metal5. Both are wider than 0.39 um
# and run side by side for 1.6 um, so the kit's rule M5.e asks for 0.24 um there, not 0.21.
set cf_island_x 108.42
set cf_island_y 5.90
top_plate_tab $cf_island_x $cf_island_y below
stack $cf_island_x $gate_y 2 4
vwire m4 $cf_island_x $gate_y $cf_island_y
via via4 $cf_island_x $cf_island_y

# Join the mirror's ring to the filter capacitor's bottom plate
set cf_tie_x 91.2
rect m1 [expr {$cf_tie_x - 0.15}] 5.15 [expr {$cf_tie_x + 0.15}] 6.4
stack $cf_tie_x 6.2 1 5
rect m5 [expr {$cf_tie_x - 0.3}] 5.9 [expr {$cf_tie_x + 0.3}] 7.2

# Label the ports in the schematic's order
label_on vdd m4 $vdd_x 56.0 1
label_on vss m1 172.0 $bar_y 1
label_on outp m2 $pad_x_p $lp_top_y 1
label_on outn m2 $pad_x_n $lp_top_y 1
label_on vbl m3 $port_x [track_y vbl] 1
label_on vbn m3 $port_x [track_y vbn] 1
label_on pd m3 $port_x [track_y pd] 1
label_on in m2 [strip_x mc 0 0] $in_y 1

# Label the inner nets
label_on mirror m2 [strip_x mr 1 1] $mirror_y
label_on ota m2 [strip_x mr 2 1] $mr_ota_y
label_on tail m3 $tail_x 57.0
label_on tailm m2 139.0 $tailm_y
label_on inp m2 $inp_x 68.8
label_on inn m2 $inn_x 68.8
label_on diode m4 $diode_x 30.0
label_on gate m2 105.0 $gate_y
label_on psrc m4 $psrc_x 30.0

# Write the cell
select top cell
writeall force
gds write offset_loop.gds
puts "offset_loop: wrote [file normalize offset_loop.gds]"
quit -noprompt
