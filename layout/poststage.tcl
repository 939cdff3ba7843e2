# poststage layout

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Wire ends reach 0.15 um past their centre lines, the endcap of a via at the end.
proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    set end [expr {max($half, 0.15)}]
    rect $layer [expr {min($x0, $x1) - $end}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $end}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    set end [expr {max($half, 0.15)}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $end}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $end}]
}

# Stack vias from metal2 to metal4; the metal3 pad is sized for its minimum area.
proc stack24 {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via3 $x $y
}

# Drop a via1 with a metal2 pad of the minimum area
proc via12 {x y} {
    via via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Drop a via2 with a metal3 pad of the minimum area
proc via23 {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Stack vias from metal1 to metal5; each pad is sized for its minimum area.
proc stack15 {x y} {
    via12 $x $y
    via23 $x $y
    via via3 $x $y
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via4 $x $y
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Drop a TopVia1 from a TopMetal1 pad to a metal5 pad
proc top_via {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# Place a MIM capacitor unit, whose metal5 plate is its outline
proc cap_unit {name w x0 y0} {
    global row
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    dict set row $name [dict create x0 $x0 y0 $y0 width [expr {$w + 1.2}] height [expr {$w + 1.2}]]
}

# Place one MOS unit with its own guard ring
proc mos_unit {name device w l nf x0 y0} {
    global row
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::$device $name w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 1
    set pitch [expr {$l + 0.38}]
    dict set row $name [dict create x0 $x0 y0 $y0 pitch $pitch \
        width [expr {1.02 + $nf * $pitch}] height [expr {$w + 1.18}] nf $nf count 1]
}

# Place a row of units
# Neighbours overlap by one guard ring side, so the row shares its substrate or well ties.
proc mos_row {name device w l nf x0 y0 count {options {}}} {
    global row
    set width [expr {1.02 + $nf * ($l + 0.38)}]
    for {set i 0} {$i < $count} {incr i} {
        box [um [expr {$x0 + $i * $width}]] [um $y0] [um [expr {$x0 + $i * $width}]] [um $y0]
        magic::gencell sg13g2::$device ${name}_$i w $w l $l nf $nf \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 1 {*}$options
    }
    dict set row $name [dict create x0 $x0 y0 $y0 pitch [expr {$l + 0.38}] \
        width $width height [expr {$w + 1.18}] nf $nf count $count]
}

# Centre of strip k of unit i; the generator calls even strips drains
proc strip_x {name i k} {
    return [expr {[row_get $name x0] + $i * [row_get $name width] + 0.51 + $k * [row_get $name pitch]}]
}

proc right_x {name} {
    global row
    set count [expr {[dict exists $row $name count] ? [row_get $name count] : 1}]
    return [expr {[row_get $name x0] + $count * [row_get $name width]}]
}

proc top_y {name} {
    return [expr {[row_get $name y0] + [row_get $name height]}]
}

# Grow a gate strap to 0.21 um and drop a via1 on it
proc gate_via {name i side} {
    set y [strap_y $name $side]
    set x0 [strip_x $name $i 0]
    set x1 [strip_x $name $i [row_get $name nf]]
    rect m1 $x0 [expr {$y - 0.105}] $x1 [expr {$y + 0.105}]
    via via1 [expr {($x0 + $x1) / 2.0}] $y
    return [expr {($x0 + $x1) / 2.0}]
}

# Grow an unused gate strap to the minimum metal1 area
proc grow_strap {name i side} {
    set y [strap_y $name $side]
    rect m1 [strip_x $name $i 0] [expr {$y - 0.105}] [strip_x $name $i [row_get $name nf]] [expr {$y + 0.105}]
}

# Connect every other strip to a track
proc strip_vias {name i parity y} {
    for {set k $parity} {$k <= [row_get $name nf]} {incr k 2} {
        via via1 [strip_x $name $i $k] $y
    }
}

# Tie every ring of a row to a rail track
proc ring_vias {name count y} {
    for {set i 0} {$i <= $count} {incr i} {
        ring_via [unit_x $name $i] $y
    }
}

# Rib a strip to the ring on its left or right
proc rib {name i k side y {height 0.3}} {
    set x [strip_x $name $i $k]
    if {$side eq "left"} {
        set edge [unit_x $name $i]
    } else {
        set edge [unit_x $name [expr {$i + 1}]]
    }
    set half [expr {$height / 2.0}]
    rect m1 [expr {min($x, $edge)}] [expr {$y - $half}] [expr {max($x, $edge)}] [expr {$y + $half}]
}

# Place a row of poly resistor columns
# Columns sit w + 0.48 um apart and the pads 0.75 um inside the ring. Two rows share one ring side.
proc res_row {name device w l nx x0 y0 {rows 1}} {
    global row
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::$device $name w $w l $l nx $nx m $rows bar 0
    set height [expr {$l + 1.98}]
    if {$rows == 2} {
        set height [expr {2 * $height - 0.6}]
    }
    dict set row $name [dict create x0 $x0 y0 $y0 w $w height $height \
        width [expr {1.12 + $nx * $w + ($nx - 1) * 0.48}]]
}

proc col_x {name i} {
    set w [row_get $name w]
    return [expr {[row_get $name x0] + 0.56 + $w / 2.0 + ($w + 0.48) * $i}]
}

proc pad_y {name side} {
    if {$side eq "bottom"} {
        return [expr {[row_get $name y0] + 0.75}]
    }
    return [expr {[top_y $name] - 0.75}]
}

# Tie a dummy column's pads to the ring
proc tie_res_dummy {name i side} {
    set x [col_x $name $i]
    set x0 [row_get $name x0]
    set edge [expr {$side eq "left" ? $x0 : $x0 + [row_get $name width]}]
    foreach end {bottom top} {
        set y [pad_y $name $end]
        rect m1 [expr {min($x, $edge)}] [expr {$y - 0.145}] [expr {max($x, $edge)}] [expr {$y + 0.145}]
    }
}

# Open the top cell
# Magic's start cell is renamed, so a poststage.mag left by an earlier run is never read back.
cellname rename (UNNAMED) poststage
box 0 0 0 0

# Place the signal column
# From the bottom: the tail in two rows, its power-down switch, the pair as D A B B A D,
# and the loads as D A B B A D columns.
mos_unit ta sg13_lv_nmos 5 0.5 15 0.89 0
mos_unit tb sg13_lv_nmos 5 0.5 15 0.89 6.18
mos_row ms sg13_lv_nmos 10 0.13 4 4.94 13.86 2
mos_row pr sg13_lv_nmos 8 0.13 3 0.35 26.54 6 {diffcov 30}
res_row rd rppd 1.5 2.8 6 1.74 37.22

# Tie the dummies
tie_dummy pr 0
tie_dummy pr 5
tie_res_dummy rd 0 left
tie_res_dummy rd 5 right

# Wire the pair
# The vo gates take the bottom straps and the vrf gates the top ones.
set outn_y [expr {[row_get pr y0] + 5.49}]
set outp_y [expr {[row_get pr y0] + 4.59}]
set tail_y [expr {[row_get pr y0] + 3.69}]
set vo_y [strap_y pr bottom]
set vrf_y [strap_y pr top]
foreach i {1 4} {
    gate_via pr $i bottom
    strip_vias pr $i 0 $outn_y
}
foreach i {2 3} {
    gate_via pr $i top
    strip_vias pr $i 0 $outp_y
}
foreach i {1 2 3 4} {
    strip_vias pr $i 1 $tail_y
}
hwire m2 $outn_y [strip_x pr 1 0] [col_x rd 1]
hwire m2 $outn_y [col_x rd 4] [strip_x pr 4 2]
hwire m2 $outp_y [strip_x pr 2 0] [strip_x pr 3 2]
hwire m2 $tail_y [strip_x pr 1 1] [strip_x pr 4 3]
hwire m2 $vo_y [unit_x pr 0] [strip_x pr 4 3]
hwire m2 $vrf_y [strip_x pr 2 0] [unit_x pr 6]

# Wire the loads
# Each live column drops straight to its own pair unit. The two outn units join above the
# pair, so no outn track runs past the outp units.
set outn_join [expr {[row_get rd y0] - 0.3}]
foreach i {1 4} {
    set x [col_x rd $i]
    via via2 $x [pad_y rd bottom]
    vwire m3 $x [pad_y rd bottom] $outn_y
    via via2 $x $outn_y
    via via3 $x $outn_join
}
hwire m4 $outn_join [col_x rd 1] [col_x rd 4]
foreach i {2 3} {
    set x [col_x rd $i]
    via via2 $x [pad_y rd bottom]
    vwire m3 $x [pad_y rd bottom] $outp_y
    via via2 $x $outp_y
}
set rd_vdd_y [pad_y rd top]
foreach i {1 2 3 4} {
    via via2 [col_x rd $i] $rd_vdd_y
}
hwire m3 $rd_vdd_y [col_x rd 1] [col_x rd 4]

# Wire the tail switch
# tail takes the inner strips and tailm the outer ones.
set ms_tail_y [expr {[row_get ms y0] + 8.0}]
set ms_tailm_y [expr {[row_get ms y0] + 3.0}]
set pdb_y [strap_y ms bottom]
foreach i {0 1} {
    gate_via ms $i bottom
    strip_vias ms $i 1 $ms_tail_y
    strip_vias ms $i 0 $ms_tailm_y
}
hwire m2 $ms_tail_y [strip_x ms 0 1] [strip_x ms 1 3]
hwire m2 $ms_tailm_y [strip_x ms 0 0] [strip_x ms 1 4]
hwire m2 $pdb_y [strip_x ms 0 0] [strip_x ms 1 4] 0.22
foreach x {7.0 9.0} {
    vwire m3 $x $tail_y $ms_tail_y
    via via2 $x $tail_y
    via via2 $x $ms_tail_y
}

# Wire the tail
set vbn_x [expr {[unit_x ta 0] - 0.8}]
foreach name {ta tb} {
    set tailm_y [expr {[row_get $name y0] + 3.8}]
    set vss_y [expr {[row_get $name y0] + 2.0}]
    set vbn_y [strap_y $name bottom]
    gate_via $name 0 bottom
    strip_vias $name 0 0 $tailm_y
    strip_vias $name 0 1 $vss_y
    hwire m2 $tailm_y [strip_x $name 0 0] [strip_x $name 0 14]
    hwire m2 $vss_y [unit_x $name 0] [unit_x $name 1]
    ring_vias $name 1 $vss_y
    hwire m2 $vbn_y [expr {$vbn_x - 0.1}] [strip_x $name 0 15] 0.22
    via via2 $vbn_x $vbn_y
    foreach x {6.0 10.0} {
        via via2 $x $tailm_y
    }
    set tailm_$name $tailm_y
}
vwire m3 $vbn_x [strap_y ta bottom] [strap_y tb bottom]
foreach x {6.0 10.0} {
    vwire m3 $x $tailm_ta $ms_tailm_y
    via via2 $x $ms_tailm_y
}

# Bridge the vss rings
foreach x {5.5 10.5} {
    rect m1 [expr {$x - 0.25}] [top_y tb] [expr {$x + 0.25}] [row_get ms y0]
}
foreach x {5.5 10.5} {
    rect m1 [expr {$x - 0.25}] [top_y ms] [expr {$x + 0.25}] [row_get pr y0]
}
foreach x {2.5 13.5} {
    rect m1 [expr {$x - 0.25}] [top_y pr] [expr {$x + 0.25}] [row_get rd y0]
}

# Place the filter column
# The delay resistor is three straight units in series and the filter resistor one straight unit.
res_row dly rhigh 0.5 16.67 3 17.0 0.5
res_row rr rhigh 0.5 37 1 21.2 2.5
res_row rret rppd 8 2.8 2 29.9 13.0 2
mos_row mr sg13_lv_nmos 10 0.13 8 31.0 0.5 2

# Place the range logic
# The bypass switches share one well, and each inverter is an NMOS unit beside a PMOS unit.
set logic_x 24.5
set pmos_x [expr {$logic_x + 2.93}]
mos_row pa sg13_lv_pmos 2 0.13 1 $logic_x 38.6 4
set inverters {inv 33.6 1 2 dl1 28.8 0.5 1 dl2 24.0 0.5 1 pdi 19.2 1 2}
foreach {name y wn wp} $inverters {
    mos_unit ${name}n sg13_lv_nmos $wn 0.13 1 $logic_x $y
    mos_unit ${name}p sg13_lv_pmos $wp 0.13 1 $pmos_x $y
}

# Place the capacitors
# The 38 um filter capacitor is drawn as four 19 um units, because the generator stops at 30 um.
cap_unit cr_0 19 48.0 1.0
cap_unit cr_1 19 68.8 1.0
cap_unit cr_2 19 48.0 21.8
cap_unit cr_3 19 68.8 21.8
cap_unit cstep 6.8 39.2 34.0
cap_unit crs 4.8 41.2 27.2
cap_unit cdly 26 0.0 -30.2
cap_unit cra 25 28.0 -29.2
cap_unit crb 26.6 55.0 -30.8

# Join the filter units
# Bottom plates meet through tabs across the gaps, top plates through TopMetal1 bridges.
foreach y {11.1 31.9} {
    rect m5 68.0 [expr {$y - 0.5}] 69.0 [expr {$y + 0.5}]
    rect m6 67.0 [expr {$y - 1.0}] 70.0 [expr {$y + 1.0}]
}
foreach x {58.1 78.9} {
    rect m5 [expr {$x - 0.5}] 21.0 [expr {$x + 0.5}] 22.0
    rect m6 [expr {$x - 1.0}] 20.0 [expr {$x + 1.0}] 23.0
}
rect m6 46.0 37.0 49.2 39.0
rect m6 46.0 29.2 49.2 31.2

# Join the bottom row
rect m5 27.0 -10.0 28.2 -9.0
rect m6 53.0 -16.0 56.2 -14.0

# Wire the delay resistor
# Its rngdr end is at the bottom, next to the delay capacitor, and its rngb end at the top.
set dly_bottom [pad_y dly bottom]
set dly_top [pad_y dly top]
hwire m2 $dly_top [col_x dly 0] [col_x dly 1] 0.37
hwire m2 $dly_bottom [col_x dly 1] [col_x dly 2] 0.37
vwire m2 [col_x dly 0] $dly_bottom [expr {$dly_bottom + 0.3}] 0.36
via via2 [col_x dly 0] $dly_bottom

# Wire the filter resistor
# vr takes the top pad, and vrf reaches the bottom one down its metal3 riser.
set rr_top [pad_y rr top]
set rr_bottom [pad_y rr bottom]

# Wire the bypass switches
# vr enters at both ends of the row, and the chain line joins each pair of neighbours.
set bypass_gate_y [strap_y pa bottom]
set bypass_vr_y [expr {[row_get pa y0] + 1.15}]
set bypass_chain_y [expr {[row_get pa y0] + 2.0}]
foreach i {0 1 2 3} {
    set x [gate_via pa $i bottom]
    rect m2 [expr {$x - 0.25}] [expr {$bypass_gate_y - 0.15}] [expr {$x + 0.25}] [expr {$bypass_gate_y + 0.15}]
    via via2 $x $bypass_gate_y
    set column_$i $x
    grow_strap pa $i top
}
via via1 [strip_x pa 0 0] $bypass_vr_y
via via1 [strip_x pa 3 1] $bypass_vr_y
foreach i {0 1 2} {
    via via1 [strip_x pa $i 1] $bypass_chain_y
    via via1 [strip_x pa [expr {$i + 1}] 0] $bypass_chain_y
    hwire m2 $bypass_chain_y [strip_x pa $i 1] [strip_x pa [expr {$i + 1}] 0]
}
hwire m2 $bypass_vr_y [col_x rr 0] [strip_x pa 3 1]
vwire m2 [col_x rr 0] $bypass_vr_y $rr_top

# Wire the inverters
# Each NMOS source ribs to the ring on its left and each PMOS source to the ring on its right.
foreach {name y wn wp} $inverters {
    set gate_y($name) [strap_y ${name}n bottom]
    set drain_y($name) [expr {$y + 0.81}]
    set middle_n [expr {$y + ($wn + 1.18) / 2.0}]
    set middle_p [expr {$y + ($wp + 1.18) / 2.0}]
    gate_via ${name}n 0 bottom
    gate_via ${name}p 0 bottom
    grow_strap ${name}n 0 top
    grow_strap ${name}p 0 top
    via via1 [strip_x ${name}n 0 1] $drain_y($name)
    via via1 [strip_x ${name}p 0 0] $drain_y($name)
    rib ${name}n 0 0 left $middle_n
    rib ${name}p 0 1 right $middle_p
}

# Join the inverters to their loads
set riser_x 23.8
set rngdr_x 22.7
set pdb_x 22.2
set gate_n [expr {$logic_x + 0.765}]
set gate_p [expr {$pmos_x + 0.765}]
set drain_p [expr {$pmos_x + 0.51}]
hwire m2 $gate_y(inv) $gate_n $column_2 0.22
hwire m2 $drain_y(inv) $riser_x $drain_p 0.24
hwire m2 $gate_y(dl1) $rngdr_x $gate_p 0.22
hwire m2 $drain_y(dl1) $column_0 $drain_p 0.24
hwire m2 $gate_y(dl2) $column_0 $gate_p 0.22
hwire m2 $drain_y(dl2) [strip_x dl2n 0 1] $column_3 0.24
hwire m2 $gate_y(pdi) $gate_n $gate_p 0.22
hwire m2 $drain_y(pdi) $pdb_x $drain_p 0.24
vwire m3 $column_0 $bypass_gate_y $gate_y(dl2)
via via2 $column_0 $drain_y(dl1)
via via2 $column_0 $gate_y(dl2)
vwire m3 $column_1 $bypass_gate_y $drain_y(inv)
via via2 $column_1 $drain_y(inv)
vwire m3 $column_3 $bypass_gate_y $drain_y(dl2)
via via2 $column_3 $drain_y(dl2)

# Run rng_h down to the range switch
set mr_gate_y [strap_y mr top]
vwire m3 $column_2 $bypass_gate_y $mr_gate_y
via via2 $column_2 $gate_y(inv)
via via2 $column_2 $mr_gate_y

# Run rngb to the delay resistor and the step capacitor
set step_y 35.0
vwire m3 $riser_x $dly_top $step_y
via via2 $riser_x $dly_top
via via2 $riser_x $drain_y(inv)
via via3 $riser_x $step_y
hwire m2 $dly_top [col_x dly 2] $riser_x
hwire m4 $step_y $riser_x 38.6 0.5
rect m5 38.2 [expr {$step_y - 0.5}] 39.4 [expr {$step_y + 0.5}]
via via4 38.6 $step_y

# Run rngdr from the delay capacitor to the first delay inverter
set cdly_y -0.4
rect m6 18.68 -3.9 20.32 -1.0
top_via 19.5 -1.2
rect m5 19.1 -1.6 19.9 -0.1
via via4 19.5 $cdly_y
hwire m4 $cdly_y [col_x dly 0] $rngdr_x 0.5
via via3 [col_x dly 0] $cdly_y
vwire m3 [col_x dly 0] $cdly_y $dly_bottom
vwire m4 $rngdr_x $cdly_y $gate_y(dl1) 0.5
via23 $rngdr_x $gate_y(dl1)
via via3 $rngdr_x $gate_y(dl1)

# Run pdb to the tail switch
vwire m3 $pdb_x $pdb_y $drain_y(pdi)
via via2 $pdb_x $drain_y(pdi)
via via2 $pdb_x $pdb_y
hwire m2 $pdb_y [strip_x ms 1 4] $pdb_x 0.22

# Wire the range switch
set nret_y [expr {[row_get mr y0] + 7.0}]
set mr_vss_y [expr {[row_get mr y0] + 3.5}]
foreach i {0 1} {
    gate_via mr $i top
    strip_vias mr $i 1 $nret_y
    strip_vias mr $i 0 $mr_vss_y
}
hwire m2 $nret_y [strip_x mr 0 1] [strip_x mr 1 7]
hwire m2 $mr_vss_y [unit_x mr 0] [unit_x mr 2]
ring_vias mr 2 $mr_vss_y
hwire m2 $mr_gate_y $column_2 [strip_x mr 1 8] 0.22

# Run nret to the switched capacitor
set nret_x [unit_x mr 1]
set nret_low -1.5
stack24 $nret_x $nret_y
vwire m4 $nret_x $nret_low $nret_y 0.5
hwire m4 $nret_low $nret_x 56.0 0.5
rect m5 55.5 -3.1 56.5 -1.0
via via4 56.0 $nret_low

# Wire the supply return
# The middle pads are vret and the outer pads vdd.
set rret_y0 [row_get rret y0]
set rret_low [expr {$rret_y0 + 0.75}]
set rret_high [expr {$rret_y0 + 8.21}]
set vret_y [expr {$rret_y0 + 4.48}]
foreach i {0 1} {
    set x [col_x rret $i]
    rect m2 [expr {$x - 3.93}] [expr {$vret_y - 0.635}] [expr {$x + 3.93}] [expr {$vret_y + 0.635}]
}
foreach x {36.5 44.5} {
    stack24 $x $vret_y
}
hwire m4 $vret_y 36.5 47.6 0.6
rect m5 47.2 [expr {$vret_y - 0.5}] 48.2 [expr {$vret_y + 0.5}]
via via4 47.6 $vret_y

# Join vret to the top plates of the bottom row
rect m5 74.6 -1.4 75.4 1.1
top_via 75.0 -1.0
rect m6 74.18 -3.9 75.82 -1.0

# Run vrf from the pair to the filter
set vrf_bus 42.6
set vrf_x 20.0
hwire m2 $vrf_y [unit_x pr 6] $vrf_x
vwire m3 $vrf_x $rr_bottom $vrf_bus
via via2 $vrf_x $vrf_y
via via2 $vrf_x $rr_bottom
hwire m2 $rr_bottom $vrf_x [col_x rr 0] 0.37
via via3 $vrf_x $vrf_bus
set tap_x [unit_x pa 2]
via23 $tap_x $bypass_chain_y
vwire m3 $tap_x $bypass_chain_y $vrf_bus
via via3 $tap_x $vrf_bus
rect m6 36.6 37.2 40.4 38.84
top_via 37.4 38.02
rect m5 37.0 37.62 38.5 38.42
via via4 38.2 38.02
rect m4 37.95 37.77 38.45 38.27
vwire m4 38.2 38.02 $vrf_bus 0.5
hwire m4 $vrf_bus $vrf_x 38.2 0.6

# Draw the vdd spine
# It takes the supply return's outer pads, every PMOS well and the loads.
set spine 31.2
set vdd_y 43.6
vwire m3 $spine $rret_low $vdd_y
foreach y [list $rret_low $rret_high] {
    via via2 $spine $y
    via via2 [col_x rret 1] $y
    hwire m3 $y $spine [col_x rret 1]
}
ring_via [right_x pa] 41.2
hwire m2 41.2 [right_x pa] $spine
via via2 $spine 41.2
foreach {name y} {invp 35.9 dl1p 30.4 dl2p 25.6 pdip 21.8} {
    ring_via [right_x $name] $y
    hwire m2 $y [right_x $name] $spine
    via via2 $spine $y
}
via via3 $spine $vdd_y
set rd_vdd_x 8.0
vwire m3 $rd_vdd_x $rd_vdd_y $vdd_y
via via3 $rd_vdd_x $vdd_y
hwire m4 $vdd_y $rd_vdd_x $spine 0.6

# Tie the vss plates down
rect m5 7.5 -3.1 8.5 -1.0
rect m1 7.75 -1.8 8.25 0.0
stack15 8.0 -1.5
rect m5 44.0 25.6 45.0 27.3
rect m1 44.25 [top_y rret] 44.75 26.3
stack15 44.5 26.0

# Bridge the vss rings of the filter column
rect m1 [right_x ta] 2.75 [row_get dly x0] 3.25
rect m1 [right_x dly] 2.75 [row_get rr x0] 3.25
rect m1 [right_x rr] 2.75 [row_get mr x0] 3.25
rect m1 34.75 [top_y mr] 35.25 [row_get rret y0]
rect m1 [right_x pr] 29.75 [row_get rr x0] 30.25
rect m1 [right_x rr] 29.75 $logic_x 30.25
rect m1 [expr {$logic_x - 0.08}] [row_get pdin y0] [expr {$logic_x + 0.08}] [top_y invn]

# Label the ports in the schematic's order
label_on vdd m4 20.0 $vdd_y 1
label_on vss m1 5.5 [expr {([top_y tb] + [row_get ms y0]) / 2.0}] 1
label_on vo m2 [expr {[unit_x pr 0] + 0.5}] $vo_y 1
label_on vr m2 [col_x rr 0] $bypass_vr_y 1
label_on vbn m3 $vbn_x 3.0 1
label_on rng_h m3 $column_2 16.0 1
label_on pd m2 [expr {$gate_n + 1.0}] $gate_y(pdi) 1
label_on outp m3 [col_x rd 2] 36.5 1
label_on outn m3 [col_x rd 1] 36.5 1

# Label the inner nets
label_on tail m2 6.0 $tail_y
label_on tailm m2 6.0 $ms_tailm_y
label_on vrf m2 17.0 $vrf_y
label_on vret m4 46.0 $vret_y

# Write the cell
select top cell
writeall force
gds write poststage.gds
puts "poststage: wrote [file normalize poststage.gds]"
quit -noprompt
