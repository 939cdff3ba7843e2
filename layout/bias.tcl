# bias layout

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Pad a via for the minimum metal area
proc pad {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Stack vias from metal1 up to metal5
proc stack15 {x y} {
    via via1 $x $y
    pad m2 $x $y
    via via2 $x $y
    pad m3 $x $y
    via via3 $x $y
    pad m4 $x $y
    via via4 $x $y
}

# Place a row of units
# Neighbours overlap by one guard ring side, so the row shares its substrate or well ties.
proc mos_row {name device w l nf x0 y0 count} {
    global row
    set pitch [expr {$l + 0.38}]
    set width [expr {1.02 + $nf * $pitch}]
    set height [expr {$w + 1.18}]
    for {set i 0} {$i < $count} {incr i} {
        box [um [expr {$x0 + $i * $width}]] [um $y0] [um [expr {$x0 + $i * $width}]] [um $y0]
        magic::gencell sg13g2::$device ${name}_$i w $w l $l nf $nf \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 1
    }
    dict set row $name [dict create x0 $x0 y0 $y0 pitch $pitch width $width height $height nf $nf]
}

# Centre of strip k of unit i; the generator calls even strips drains
proc strip_x {name i k} {
    return [expr {[row_get $name x0] + $i * [row_get $name width] + 0.51 + $k * [row_get $name pitch]}]
}

proc unit_y {name f} {
    return [expr {[row_get $name y0] + $f * [row_get $name height]}]
}

# Grow a gate strap to 0.21 um and drop a via1 on it
proc gate_via {name i side {drop 1}} {
    set y [strap_y $name $side]
    set x0 [strip_x $name $i 0]
    set x1 [strip_x $name $i [row_get $name nf]]
    rect m1 $x0 [expr {$y - 0.105}] $x1 [expr {$y + 0.105}]
    if {$drop} {
        via via1 [expr {($x0 + $x1) / 2.0}] $y
    }
}

# Join a unit's strip, its drain unless named, to its bottom gate strap
proc diode {name i {k 0}} {
    set x [strip_x $name $i $k]
    set y0 [row_get $name y0]
    rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.29}] [expr {$x + 0.13}] [expr {$y0 + 0.7}]
}

# Rib a source strip to the ring on its right
proc source_rib {name i} {
    set x [strip_x $name $i 1]
    set middle [unit_y $name 0.5]
    rect m1 $x [expr {$middle - 0.25}] [unit_x $name [expr {$i + 1}]] [expr {$middle + 0.25}]
}

# Place a poly resistor with its guard ring
# The pads sit 0.75 um inside the ends of the ring, 0.81 um from its left side.
proc resistor {name device l x0 y0} {
    global row
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::$device $name w 0.5 l $l bar 0
    set height [expr {$l + 1.98}]
    dict set row $name [dict create x0 $x0 y0 $y0 height $height]
}

proc pad_x {name} {
    return [expr {[row_get $name x0] + 0.81}]
}

proc pad_y {name side} {
    if {$side eq "bottom"} {
        return [expr {[row_get $name y0] + 0.75}]
    }
    return [expr {[row_get $name y0] + [row_get $name height] - 0.75}]
}

# Open the top cell
# It is created empty first, so that a bias.mag left by an earlier run is not read back.
# Magic's empty start cell goes, or writeall stops on its missing name.
cellname create bias
load bias
cellname delete (UNNAMED)
box 0 0 0 0

# Place the devices
# The reference diode and the vbl sink share one diffusion of 5 um fingers, strips left to right:
# nb1 stack4 nb1 stack4 stack3 stack2 stack1 vss ibias ibias. The series fingers need no wiring,
# since their strips are the stack's nodes. A dummy unit sits on the left, and the finger between
# the two ibias strips is the dummy on the right: LVS drops it only because all its terminals meet.
# PMOS row: D B2 B3 D, with the power-down switch abutted on the right.
mos_row nd sg13_lv_nmos 5 0.5 1 0.5 0 1
mos_row nb sg13_lv_nmos 5 0.5 9 [unit_x nd 1] 0 1
mos_row pm sg13_lv_pmos 4 1 1 0.0 7.2 4
mos_row ps sg13_lv_pmos 4 0.13 1 [unit_x pm 4] 7.2 1
mos_row nl sg13_lv_nmos 2 2 1 0 13.4 1
resistor rvbn rppd 2 11.0 13.4
resistor rf rhigh 15 11.0 17.98

# Place the filter capacitor
# The generator stops at 30 um a side, while the kit's rule allows one MIM of up to 5625 um2,
# so the schematic's single 50 um by 50 um device is drawn as it stands.
set cap_x 13.4
box [um $cap_x] 0 [um $cap_x] 0
magic::gencell sg13g2::cap_cmim cf w 50 l 50 wmax 75 lmax 75

# Tie the dummies
foreach {name i} {nd 0 pm 0 pm 3} {
    tie_dummy $name $i
}

# Wire the NMOS row
# Every gate and both ibias strips join on the bottom strap; the top strap is grown for its area.
set ibias_y [strap_y nb bottom]
set ibias_x [strip_x nb 0 8.5]
set rx [pad_x rvbn]
gate_via nb 0 bottom 0
gate_via nb 0 top 0
diode nb 0 8
diode nb 0 9
via via1 $ibias_x $ibias_y
hwire m2 $ibias_y $ibias_x $rx

# Join the stack's drains and its top sources on metal2
set nb1_y [unit_y nb 0.75]
set stack_y [unit_y nb 0.25]
foreach k {0 2} {
    via via1 [strip_x nb 0 $k] $nb1_y
}
hwire m2 $nb1_y [strip_x nb 0 0] [strip_x nb 0 2]
foreach k {1 3} {
    via via1 [strip_x nb 0 $k] $stack_y
}
hwire m2 $stack_y [strip_x nb 0 1] [strip_x nb 0 3]

# Take the vss strip to the right-hand ring
set vss_y [unit_y nb 0.5]
via via1 [strip_x nb 0 7] $vss_y
hwire m2 $vss_y [strip_x nb 0 7] [unit_x nb 1]
ring_via [unit_x nb 1] $vss_y

# Wire the PMOS pair
# B2 is the diode; both gates join on the top straps and both sources on the vbsrc track.
set pm_drain_y [unit_y pm 0.29]
set vbsrc_y [unit_y pm 0.7]
set pm_gate_y [strap_y pm top]
diode pm 1
gate_via pm 1 top
gate_via pm 2 top
hwire m2 $pm_gate_y [expr {[unit_x pm 1] + 1.2}] [expr {[unit_x pm 2] + 1.2}]
via via1 [strip_x pm 1 0] $pm_drain_y
via via1 [strip_x pm 2 0] $pm_drain_y
via via1 [strip_x pm 1 1] $vbsrc_y
via via1 [strip_x pm 2 1] $vbsrc_y

# Wire the power-down switch
# Its unused top strap is grown to the minimum metal1 area.
set pd_y [strap_y ps bottom]
gate_via ps 0 bottom
gate_via ps 0 top 0
source_rib ps 0
via via1 [strip_x ps 0 0] $vbsrc_y
hwire m2 $vbsrc_y [strip_x pm 1 1] [strip_x ps 0 0]
vwire m2 [strip_x ps 0 0.5] $pd_y [expr {$pd_y - 0.6}]

# Join nb1 from the sink to the PMOS diode
set nb1_x [strip_x pm 1 0]
vwire m2 $nb1_x $nb1_y $pm_drain_y

# Wire the vbl diode
set vbl_y [strap_y nl bottom]
diode nl 0
gate_via nl 0 bottom
source_rib nl 0

# Join vbl from B3 to its diode
set vbl_x [strip_x pm 2 0]
pad m2 $vbl_x $pm_drain_y
via via2 $vbl_x $pm_drain_y
vwire m3 $vbl_x $pm_drain_y $vbl_y
via via2 $vbl_x $vbl_y
hwire m2 $vbl_y [expr {[unit_x nl 0] + 1.7}] $vbl_x

# Join ibias to the rppd
set ibias_top [pad_y rvbn bottom]
pad m2 $rx $ibias_top
via via2 $rx $ibias_top
vwire m3 $rx $ibias_top $ibias_y
via via2 $rx $ibias_y

# Join vbn between the resistors
vwire m2 $rx [pad_y rvbn top] [pad_y rf bottom] 0.36

# Join vbs from the rhigh to the capacitor's top plate
# TopVia1 must keep 1.17 um from the MIM contacts, so it lands on the rhigh pad outside the plate.
set vbs_y [pad_y rf top]
pad m2 $rx $vbs_y
via via2 $rx $vbs_y
pad m3 $rx $vbs_y
via via3 $rx $vbs_y
pad m4 $rx $vbs_y
via via4 $rx $vbs_y
rect m6 [expr {$rx - 0.82}] [expr {$vbs_y - 0.82}] [expr {$cap_x + 1.6}] [expr {$vbs_y + 0.82}]
rect via5 [expr {$rx - 0.31}] [expr {$vbs_y - 0.31}] [expr {$rx + 0.31}] [expr {$vbs_y + 0.31}]

# Run a vss spine up beside the NMOS row, joined to its ring
set spine 12.5
set spine_top [expr {[row_get rf y0] + [row_get rf height]}]
rect m1 [expr {$spine - 0.25}] [expr {$vss_y - 0.25}] [expr {$spine + 0.25}] $spine_top
rect m1 [unit_x nb 1] [expr {$vss_y - 0.25}] $spine [expr {$vss_y + 0.25}]

# Join the vbl diode's ring to the rppd ring
set y [unit_y nl 0.5]
rect m1 [unit_x nl 1] [expr {$y - 0.25}] [row_get rvbn x0] [expr {$y + 0.25}]

# Join the bottom plate to the spine
# Via4 must keep 0.81 um from the MIM, so each stack sits on a Metal5 tab left of the plate.
foreach y {10.0 26.0} {
    ring_via $spine $y
    stack15 $spine $y
    rect m5 [expr {$spine - 0.3}] [expr {$y - 0.3}] [expr {$cap_x + 0.3}] [expr {$y + 0.3}]
}

# Bring vdd up from the left-hand dummy's tie
set vdd_x [expr {[unit_x pm 0] + 1.2}]
set vdd_y [unit_y pm 0.5]
via via1 $vdd_x $vdd_y
pad m2 $vdd_x $vdd_y

# Label the ports in the schematic's order
label_on vdd m2 $vdd_x $vdd_y 1
label_on vss m1 $spine 20.0 1
label_on ibias m2 [expr {$ibias_x + 1.0}] $ibias_y 1
label_on pd m2 [strip_x ps 0 0.5] [expr {$pd_y - 0.5}] 1
label_on vbn m2 $rx [expr {([pad_y rvbn top] + [pad_y rf bottom]) / 2.0}] 1
label_on vbs m6 [expr {$cap_x - 2.0}] $vbs_y 1
label_on vbl m2 [expr {$vbl_x - 1.0}] $vbl_y 1

# Label the inner nets
label_on nb1 m2 $nb1_x [expr {$pm_drain_y - 2.0}]
label_on stack4 m2 [strip_x nb 0 2] $stack_y
label_on vbsrc m2 [expr {[unit_x pm 3] + 0.5}] $vbsrc_y

# Write the cell
select top cell
writeall force
gds write bias.gds
puts "bias: wrote [file normalize bias.gds]"
quit -noprompt
