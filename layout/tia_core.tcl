# tia_core layout

# Geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Stack vias from metal2 to metal4; the metal3 pad is sized for its minimum area.
proc stack24 {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via3 $x $y
}

# Place a row of units
# Neighbours overlap by one guard ring side, so the row shares its substrate or well ties.
proc mos_row {name device w l nf x0 y0 {count 7}} {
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

# Grow a gate strap to 0.21 um and drop a via1 on it
proc gate_via {name i side} {
    set y [strap_y $name $side]
    set x0 [strip_x $name $i 0]
    set x1 [strip_x $name $i [row_get $name nf]]
    rect m1 $x0 [expr {$y - 0.105}] $x1 [expr {$y + 0.105}]
    via via1 [expr {($x0 + $x1) / 2.0}] $y
}

# Connect every other strip to a track
proc strip_vias {name i parity y} {
    for {set k $parity} {$k <= [row_get $name nf]} {incr k 2} {
        via via1 [strip_x $name $i $k] $y
    }
}

# Rib a source strip to the ring on its right
proc source_ribs {name i k} {
    set x [strip_x $name $i $k]
    set right [expr {[unit_x $name $i] + [row_get $name width]}]
    set y0 [row_get $name y0]
    set height [row_get $name height]
    foreach f {0.3 0.5 0.7} {
        set y [expr {$y0 + $f * $height}]
        rect m1 $x [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
}

# Wire a row whose live units share a gate, a rail and a main drain track
# The replica's drains go to a track of their own, and the rail track takes every ring.
proc wire_units {name side rail rail_y rail_end main_y replica_y} {
    global live replica
    set nf [row_get $name nf]
    set drain [expr {1 - $rail}]
    set last [expr {$nf - ($nf - $drain) % 2}]
    foreach i $live {
        gate_via $name $i $side
        strip_vias $name $i $rail $rail_y
        if {$i == $replica} {
            strip_vias $name $i $drain $replica_y
        } else {
            strip_vias $name $i $drain $main_y
        }
    }
    hwire m2 [strap_y $name $side] [strip_x $name 1 0] [strip_x $name 5 $nf]
    hwire m2 $main_y [strip_x $name 1 $drain] [strip_x $name 5 $last]
    hwire m2 $replica_y [strip_x $name $replica $drain] [strip_x $name $replica $last]
    hwire m2 $rail_y [unit_x $name 0] $rail_end
    foreach i {0 1 2 3 4 5 6 7} {
        ring_via [unit_x $name $i] $rail_y
    }
}

# Place a row of seven rppd units
# Columns are 1.48 um apart and the pads sit 0.75 um inside the ring.
proc res_row {name l rows x0 y0} {
    global row
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::rppd $name w 1 l $l nx 7 m $rows bar 0
    set height [expr {$l + 1.98}]
    if {$rows == 2} {
        set height [expr {2 * $height - 0.6}]
    }
    dict set row $name [dict create x0 $x0 y0 $y0 height $height]
}

proc col_x {name i} {
    return [expr {[row_get $name x0] + 1.06 + 1.48 * $i}]
}

# Tie a dummy column's pad to the ring
proc tie_res_dummy {name i y} {
    set x [col_x $name $i]
    if {$i == 0} {
        rect m1 [row_get $name x0] [expr {$y - 0.145}] $x [expr {$y + 0.145}]
    } else {
        rect m1 $x [expr {$y - 0.145}] [expr {[row_get $name x0] + 11.0}] [expr {$y + 0.145}]
    }
}

# Name the unit roles: D M M R M M D
set mains {1 2 4 5}
set live {1 2 3 4 5}
set replica 3

# Open the top cell
# Magic's empty start cell goes, or writeall stops on its missing name.
load tia_core
cellname delete (UNNAMED)
box 0 0 0 0

# Place the rows
# From the top: switch, loads, M5, sink, then booster, M_C0R and R_B side by side, and at the
# bottom the power-down rows: the g5 pull-downs below the booster and the R_B switches below R_B.
mos_row m1 sg13_lv_nmos 18 0.2 1 -15.89 -19.18
mos_row mc sg13_lv_nmos 2 2 3 -4.08 -3.18 1
res_row rb 8.6 1 4.89 -10.58
mos_row pg sg13_lv_nmos 1 0.13 1 -15.89 -22.54
# the replica switch sits under the replica column of R_B
mos_row pb sg13_lv_pmos 8 0.2 2 2.76 -22.54
mos_row ms sg13_lv_nmos 6.25 0.5 4 -15.89 2.0
mos_row m5 sg13_lv_nmos 10 0.2 2 -7.63 10.83
res_row rl 2.8 2 -5.5 24.66
mos_row sw sg13_lv_pmos 10 0.13 3 -8.925 35.42

# Run the vdd spine over the right-hand rings of the wide rows
set spine [unit_x ms 7]

# Tie the dummies
foreach name {m1 ms m5 sw pg pb} {
    tie_dummy $name 0
    tie_dummy $name 6
}
foreach i {0 6} {
    foreach y [list 0.75 [expr {[row_get rb height] - 0.75}]] {
        tie_res_dummy rb $i [expr {[row_get rb y0] + $y}]
    }
    foreach y {0.75 4.03 4.93 8.21} {
        tie_res_dummy rl $i [expr {[row_get rl y0] + $y}]
    }
}

# Wire M5
# The middle strip of each unit is vo: it is shared by both fingers and faces no guard ring,
# so the larger outer junctions and the ring coupling land on the low-impedance input.
set g5_y [strap_y m5 bottom]
set in_y [expr {[row_get m5 y0] + 1.1}]
set inr_y [expr {[row_get m5 y0] + 1.7}]
set vr_y [expr {[row_get m5 y0] + [row_get m5 height] - 1.7}]
set vo_y [expr {[row_get m5 y0] + [row_get m5 height] - 1.1}]
set g5r_top [strap_y m5 top]
foreach i $mains {
    gate_via m5 $i bottom
    strip_vias m5 $i 0 $in_y
    strip_vias m5 $i 1 $vo_y
}
hwire m2 $g5_y -6.5 6.5
hwire m2 $in_y [strip_x m5 1 0] [strip_x m5 5 2]
hwire m2 $vo_y [strip_x m5 1 1] [strip_x m5 5 1]
gate_via m5 $replica top
hwire m2 $g5r_top 0 1.2
strip_vias m5 $replica 0 $inr_y
hwire m2 $inr_y [strip_x m5 $replica 0] [strip_x m5 $replica 2]
strip_vias m5 $replica 1 $vr_y
hwire m2 $vr_y -0.4 0.4

# Wire the input sink
# in takes the two inner strips, vss the three outer ones.
set ms_in_y [expr {[row_get ms y0] + 5.0}]
set ms_vss_y [expr {[row_get ms y0] + 3.9}]
set ms_inr_y [expr {[row_get ms y0] + 1.3}]
set vbs_y [strap_y ms bottom]
wire_units ms bottom 0 $ms_vss_y [unit_x ms 7] $ms_in_y $ms_inr_y

# Wire the booster
set m1_g5_y [expr {[row_get m1 y0] + [row_get m1 height] - 1.0}]
set m1_g5r_y [expr {[row_get m1 y0] + [row_get m1 height] - 1.6}]
set ins_y [strap_y m1 bottom]
set inrs_y [strap_y m1 top]
foreach i $live {
    source_ribs m1 $i 1
}
foreach i $mains {
    gate_via m1 $i bottom
    strip_vias m1 $i 0 $m1_g5_y
}
hwire m2 $ins_y [strip_x m1 1 0] [strip_x m1 5 1]
hwire m2 $m1_g5_y [strip_x m1 1 0] -6.5
gate_via m1 $replica top
hwire m2 $inrs_y [strip_x m1 $replica 0] [strip_x m1 $replica 1]
strip_vias m1 $replica 0 $m1_g5r_y
hwire m2 $m1_g5r_y [strip_x m1 $replica 0] -11.2

# Wire M_C0R
set mc_inr_y [expr {[row_get mc y0] + 2.2}]
set mc_vss_y [expr {[row_get mc y0] + 1.25}]
set vbl_y [strap_y mc bottom]
strip_vias mc 0 0 $mc_inr_y
strip_vias mc 0 1 $mc_vss_y
hwire m2 $mc_inr_y [strip_x mc 0 0] [strip_x mc 0 2]
hwire m2 $mc_vss_y [strip_x mc 0 1] [unit_x mc 1]
ring_via [unit_x mc 1] $mc_vss_y
gate_via mc 0 bottom
hwire m2 $vbl_y [strip_x mc 0 1] [strip_x mc 0 2]

# Wire R_B
set rb_top [expr {[row_get rb y0] + [row_get rb height] - 0.75}]
set rb_bottom [expr {[row_get rb y0] + 0.75}]
foreach i $mains {
    via via2 [col_x rb $i] $rb_top
}
hwire m3 $rb_top 6.5 [col_x rb 5]

# Wire the R_B switches
# Sources and the well take the vdd track; the drains of the main units join R_B's main columns.
set pb_vdd_y [expr {[row_get pb y0] + 1.5}]
set rbsr_y [expr {[row_get pb y0] + 6.6}]
set rbs_y [expr {[row_get pb y0] + 7.5}]
set pd_y [strap_y pb bottom]
wire_units pb bottom 1 $pb_vdd_y [unit_x pb 7] $rbs_y $rbsr_y
foreach i $live {
    set x [col_x rb $i]
    set y [expr {$i == $replica ? $rbsr_y : $rbs_y}]
    via via2 $x $rb_bottom
    vwire m3 $x $rb_bottom $y
    via via2 $x $y
}
hwire m2 $rbs_y [strip_x pb 5 2] [col_x rb 5]

# Wire the g5 pull-downs
# Each unit's drain strip takes the g5 or g5r track, and its source strip a rib to the ring.
# The strips are short, so the tracks are narrow and the pd line below them too.
set g5pd_y [expr {[row_get pg y0] + 0.81}]
set g5rpd_y [expr {[row_get pg y0] + 1.37}]
foreach i $live {
    gate_via pg $i bottom
    if {$i == $replica} {
        via via1 [strip_x pg $i 0] $g5rpd_y
    } else {
        via via1 [strip_x pg $i 0] $g5pd_y
    }
    set middle [expr {[row_get pg y0] + [row_get pg height] / 2.0}]
    rect m1 [strip_x pg $i 1] [expr {$middle - 0.25}] [unit_x pg [expr {$i + 1}]] [expr {$middle + 0.25}]
}
hwire m2 $g5pd_y [expr {[strip_x pg 1 0] - 0.05}] -6.45 0.24
hwire m2 $g5rpd_y -11.25 [expr {[strip_x pg $replica 0] + 0.05}] 0.24
# The unused top gate straps are grown to the minimum metal1 area.
set top_y [strap_y pg top]
foreach i {0 1 2 3 4 5 6} {
    rect m1 [strip_x pg $i 0] [expr {$top_y - 0.105}] [strip_x pg $i 1] [expr {$top_y + 0.105}]
}

# Join the pd gates of both rows
hwire m2 $pd_y [strip_x pg 1 0] [strip_x pb 5 2] 0.22

# Wire the loads
# R_LH is the lower row and R_LL the upper one; their joined middle pads carry vo and vr.
set rl_bottom [expr {[row_get rl y0] + 0.75}]
set rl_middle [expr {[row_get rl y0] + 4.48}]
set rl_top [expr {[row_get rl y0] + 8.21}]
foreach i $live {
    set x [col_x rl $i]
    rect m2 [expr {$x - 0.3}] [expr {$rl_middle - 0.635}] [expr {$x + 0.3}] [expr {$rl_middle + 0.635}]
    via via2 $x $rl_bottom
}
hwire m3 $rl_bottom [col_x rl 1] $spine
foreach i $mains {
    via via2 [col_x rl $i] $rl_middle
    via via2 [col_x rl $i] $rl_top
}
hwire m3 $rl_middle [col_x rl 1] [col_x rl 2]
hwire m3 $rl_middle [col_x rl 4] [col_x rl 5]
hwire m3 $rl_top [col_x rl 1] [col_x rl 5]

# Wire the range switch
set nswr_y [expr {[row_get sw y0] + 1.1}]
set nsw_y [expr {[row_get sw y0] + 1.7}]
set sw_vdd_y [expr {[row_get sw y0] + 7.0}]
set rng_y [strap_y sw top]
wire_units sw top 1 $sw_vdd_y $spine $nsw_y $nswr_y

# Join in between M5 and the sink
foreach x {-2.18 2.18} {
    vwire m3 $x $in_y $ms_in_y
    via via2 $x $in_y
    via via2 $x $ms_in_y
}

# Join g5 to the booster and R_B
vwire m3 -6.5 $g5_y $m1_g5_y
via via2 -6.5 $g5_y
via via2 -6.5 $m1_g5_y
vwire m3 6.5 $g5_y $rb_top
via via2 6.5 $g5_y
vwire m3 -6.5 $m1_g5_y $g5pd_y
via via2 -6.5 $g5pd_y

# Join inr down the middle
vwire m3 0 $inr_y $mc_inr_y
foreach y [list $inr_y $ms_inr_y $mc_inr_y] {
    via via2 0 $y
}

# Join g5r on metal4
set g5r_y 1.0
stack24 1.2 $g5r_top
vwire m4 1.2 $g5r_top $g5r_y
stack24 -11.2 $m1_g5r_y
vwire m4 -11.2 $m1_g5r_y $g5r_y
vwire m2 [col_x rb $replica] $rb_top $g5r_y
stack24 [col_x rb $replica] $g5r_y
hwire m4 $g5r_y -11.2 [col_x rb $replica]
stack24 -11.2 $g5rpd_y
vwire m4 -11.2 $m1_g5r_y $g5rpd_y

# Join vo to the loads
foreach x {-2.2 2.2} {
    stack24 $x $vo_y
    vwire m4 $x $vo_y $rl_middle
    via via3 $x $rl_middle
}

# Join vr to the load replica
stack24 0 $vr_y
vwire m4 0 $vr_y $rl_middle
stack24 0 $rl_middle

# Join nsw and nswr to the switch
foreach x {-2.2 2.2} {
    vwire m3 $x $rl_top $nsw_y
    via via2 $x $nsw_y
}
vwire m2 0 $rl_top $nswr_y

# Draw the vdd spine
vwire m3 $spine $pb_vdd_y $sw_vdd_y
via via2 $spine $sw_vdd_y
via via2 $spine $pb_vdd_y

# Bridge the vss rings
foreach x {-4.5 4.5} {
    rect m1 [expr {$x - 0.25}] [expr {[row_get m5 y0] + [row_get m5 height]}] [expr {$x + 0.25}] [row_get rl y0]
}
foreach x {-5.0 5.0} {
    rect m1 [expr {$x - 0.25}] [expr {[row_get ms y0] + [row_get ms height]}] [expr {$x + 0.25}] [row_get m5 y0]
}
foreach x {-14.0 -2.0 2.0 14.0} {
    rect m1 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [row_get ms y0]
}
foreach x {-14.0 -8.0} {
    rect m1 [expr {$x - 0.25}] [expr {[row_get pg y0] + [row_get pg height]}] [expr {$x + 0.25}] [row_get m1 y0]
}

# Label the ports in the schematic's order
label_on vdd m3 $spine 20.0 1
label_on vss m1 4.5 24.0 1
label_on in m2 [strip_x m5 2 1] $in_y 1
label_on ins m2 [strip_x m1 2 0] $ins_y 1
label_on inr m3 0 6.0 1
label_on inrs m2 [strip_x m1 $replica 0] $inrs_y 1
label_on rng_h m2 [strip_x sw 2 0] $rng_y 1
label_on pd m2 -2.0 $pd_y 1
label_on vbs m2 [strip_x ms 2 0] $vbs_y 1
label_on vbl m2 [strip_x mc 0 1] $vbl_y 1
label_on vo m2 [strip_x m5 2 0] $vo_y 1
label_on vr m4 0 23.0 1

# Label the inner nets
label_on g5 m2 -3.0 $g5_y
label_on g5r m4 -5.0 $g5r_y
label_on nsw m3 -1.0 $rl_top
label_on nswr m2 0 34.0
label_on rbs m2 [strip_x pb 2 0] $rbs_y
label_on rbsr m2 [strip_x pb $replica 0] $rbsr_y

# Write the cell
select top cell
writeall force
gds write tia_core.gds
puts "tia_core: wrote [file normalize tia_core.gds]"
quit -noprompt
