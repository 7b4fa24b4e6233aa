# sourced by the layout rule of layout/layout.mk, from the project's root

source layout/common.tcl

# widths of hwire and vwire when none is given
set hwire_width 0.3
set vwire_width 0.3

# ratios of the converter
set small_finger_width 7.5
set small_fingers 2
set small_tail_units 3
set r2_units 8

# main pair and tails
set pair_finger_width 10
set pair_fingers 6
set main_tail_units 20

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# device offsets inside a generated cell, from the kit's rules
set column_inset 0.67
set gate_contact(pfet) 0.32
set gate_contact(nfet) 0.275
set top_without_contact 0.655

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc tag {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# columns of a device drawn with shared diffusion, west to east
proc shared_columns {x l fingers} {
    global column_inset
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$x + $column_inset + $k * $pitch}]
    }
    return $columns
}

# drain and source column of each finger of a device drawn with separate diffusions
proc split_columns {x l fingers} {
    global column_inset
    set pitch [expr {$l + 0.89}]
    set columns {}
    for {set f 0} {$f < $fingers} {incr f} {
        set west [expr {$x + $column_inset + $f * $pitch}]
        set east [expr {$west + $l + 0.29}]
        if {$f % 2 == 0} {
            lappend columns [list $west $east]
        } else {
            lappend columns [list $east $west]
        }
    }
    return $columns
}

# gate bar over the contact heads of every finger
proc gate_bar {first_gate last_gate l y} {
    set half [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {$first_gate - $half}] [expr {$y - 0.115}] [expr {$last_gate + $half}] [expr {$y + 0.115}]
}

# gates of a split row: a bar over the used fingers, dummies strapped to the ring below,
# and a via on the first used gate, whose x is returned
proc row_gates {pattern x l pad ring} {
    global column_inset
    set half [expr {$l / 2.0 - 0.02}]
    set gates {}
    set k 0
    foreach label $pattern {
        set gate [expr {$x + $column_inset + ($l + 0.29) / 2.0 + $k * ($l + 0.89)}]
        if {$label eq "X"} {
            rect m1 [expr {$gate - $half}] $ring [expr {$gate + $half}] [expr {$pad + 0.115}]
        } else {
            lappend gates $gate
        }
        incr k
    }
    gate_bar [lindex $gates 0] [lindex $gates end] $l $pad
    via1 [lindex $gates 0] $pad
    return [lindex $gates 0]
}

proc check_width {abutment expected what} {
    set width [expr {[lindex $abutment 2] - [lindex $abutment 0]}]
    if {abs($width - $expected) > 0.006} {
        error "$what drawn [on_grid $width] um wide, the script expects [on_grid $expected] um"
    }
}

if {$small_fingers % 2 != 0 || $r2_units % 2 != 0 || $main_tail_units % 4 != 0} {
    error "small-pair fingers and R2 units must be even, main tail units a multiple of four"
}

load vi_core -silent

# floorplan
set device_left 10.0
set tail_width [expr {($main_tail_units / 2 + 2) * 9.39 + 0.74}]
set center [expr {$device_left + $tail_width / 2.0}]
set right_channel [expr {$device_left + $tail_width + 2.5}]

set left_trunk(vtail) 1.0
set left_trunk(t1p) 2.2
set left_trunk(t2p) 3.4
set left_trunk(s2p) 4.6
set left_trunk(s2n) 5.8
set left_trunk(ia) 7.0
set right_trunk(t1n) [expr {$right_channel + 0.0}]
set right_trunk(t2n) [expr {$right_channel + 1.2}]
set right_trunk(s1n) [expr {$right_channel + 2.4}]
set right_trunk(s1p) [expr {$right_channel + 3.6}]
set right_trunk(ib) [expr {$right_channel + 4.8}]
set right_trunk(vss) [expr {$right_channel + 6.0}]
set right_trunk(avdd) [expr {$right_channel + 7.2}]

set vsink_y 0.8
set sink_y 2.0
set vhdr_y 10.0
set resistor_y 11.5
set pair_y 43.5
set cascode_y 54.8
set tail_y 62.3

# pins of each net on its trunk, gathered as the blocks are drawn
array set pins {}
proc pin {net y} {
    global pins
    lappend pins($net) $y
}

proc left_track {net y x} {
    global left_trunk
    hwire m2 $y $left_trunk($net) $x
    via2 $left_trunk($net) $y
    pin $net $y
}

proc right_track {net y x} {
    global right_trunk
    hwire m2 $y $x $right_trunk($net)
    via2 $right_trunk($net) $y
    pin $net $y
}

proc track {net y x0 x1} {
    global left_trunk right_trunk
    if {[info exists left_trunk($net)]} {
        left_track $net $y $x1
    } else {
        right_track $net $y $x0
    }
}

# main and small tails, five rows of twelve units
set tail_l 8.5
set tail_w 1.5
set slots [expr {$main_tail_units / 2 + 2}]
set ab [list X]
set ba [list X]
for {set k 0} {$k < $main_tail_units / 2} {incr k} {
    lappend ab [expr {$k % 2 ? "B" : "A"}]
    lappend ba [expr {$k % 2 ? "A" : "B"}]
}
lappend ab X
lappend ba X
set small {}
for {set k 0} {$k < 2 * $small_tail_units} {incr k} {
    lappend small [expr {($k % 4 == 0 || $k % 4 == 3) ? "C" : "D"}]
}
set margin [expr {($slots - [llength $small]) / 2}]
set small [concat [lrepeat $margin X] $small [lrepeat [expr {$slots - $margin - [llength $small]}] X]]
if {$margin < 1} {
    error "small tail units do not fit one row of $slots"
}
set tail_rows [list $ab $ba $small $ab $ba]
set tail_net(A) t1p
set tail_net(B) t1n
set tail_net(C) t2p
set tail_net(D) t2n
set tail_offset(A) 0.35
set tail_offset(B) -0.35
set tail_offset(C) 0.35
set tail_offset(D) -0.35

set tail_height 0
foreach pattern $tail_rows row {0 1 2 3 4} {
    set y [expr {$tail_y + $row * 3.17}]
    set abutment [device tail$row sky130_fd_pr__pfet_g5v0d10v5 $device_left $y \
        [list w $tail_w l $tail_l nf $slots doverlap 0 topc 0 viagb 100 viagt 100]]
    check_width $abutment $tail_width "tail row"
    set height [expr {[lindex $abutment 3] - [lindex $abutment 1]}]
    set bottom [expr {$y + $height - $top_without_contact - $tail_w}]
    set top [expr {$bottom + $tail_w}]
    set middle [expr {$bottom + $tail_w / 2.0}]
    set pad [expr {$bottom - $gate_contact(pfet)}]
    set ring [lindex $abutment 3]
    set columns [split_columns $device_left $tail_l $slots]
    set used {}
    foreach label $pattern pair $columns {
        lassign $pair drain source
        rect m1 [expr {$source - 0.115}] $top [expr {$source + 0.115}] $ring
        if {$label eq "X"} {
            rect m1 [expr {$drain - 0.115}] $top [expr {$drain + 0.115}] $ring
        } else {
            via1 $drain [expr {$middle + $tail_offset($label)}]
            lappend used $label
        }
    }
    foreach label [lsort -unique $used] {
        set xs {}
        foreach entry $pattern pair $columns {
            if {$entry eq $label} {lappend xs [lindex $pair 0]}
        }
        track $tail_net($label) [expr {$middle + $tail_offset($label)}] \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    set first [row_gates $pattern $device_left $tail_l $pad $y]
    hwire m2 $pad $left_trunk(vtail) $first
    via2 $left_trunk(vtail) $pad
    pin vtail $pad
    set tail_height [expr {$ring - $tail_y}]
}
set tail_top [expr {$tail_y + $tail_height}]

# avdd along the top ring of the tails
hwire m2 $tail_top $device_left $right_trunk(avdd)
for {set k 0} {$k < $slots} {incr k} {
    via1 [expr {$device_left + $column_inset + ($tail_l + 0.29) / 2.0 + $k * ($tail_l + 0.89)}] $tail_top
}
via2 $right_trunk(avdd) $tail_top
pin avdd $tail_top

# cascodes, one avdd well
set cascode_l 0.5
set cascode_parts [list \
    {MC2p 1 3 s2p t2p} {MC1p 1 20 s1p t1p} {MC1n 1 20 s1n t1n} {MC2n 1 3 s2n t2n}]
set cascode_total 0
foreach part $cascode_parts {
    lassign $part name w fingers
    set cascode_total [expr {$cascode_total + $fingers * ($cascode_l + 0.29) + 1.34}]
}
set drain_track(s1p) [expr {$cascode_y - 1.0}]
set drain_track(s1n) [expr {$cascode_y - 1.8}]
set drain_track(s2p) [expr {$cascode_y - 2.6}]
set drain_track(s2n) [expr {$cascode_y - 3.4}]
set x [expr {$center - $cascode_total / 2.0}]
set cascode_left $x
foreach part $cascode_parts {
    lassign $part name w fingers drain source
    set abutment [device $name sky130_fd_pr__pfet_g5v0d10v5 $x $cascode_y \
        [list w $w l $cascode_l nf $fingers topc 0 viagb 100 viagt 100]]
    set height [expr {[lindex $abutment 3] - [lindex $abutment 1]}]
    set bottom [expr {$cascode_y + $height - $top_without_contact - $w}]
    set middle [expr {$bottom + $w / 2.0}]
    set ring [lindex $abutment 3]
    set source_track [expr {$ring + 1.0 + 0.8 * [lsearch {t1p t1n t2p t2n} $source]}]
    set columns [shared_columns $x $cascode_l $fingers]
    set k 0
    foreach column $columns {
        via12 $column $middle
        if {$k % 2 == 0} {
            vwire m3 $column $middle $drain_track($drain)
            via2 $column $drain_track($drain)
        } else {
            vwire m3 $column $middle $source_track
            via2 $column $source_track
        }
        incr k
    }
    track $drain $drain_track($drain) [lindex $columns 0] [lindex $columns end]
    track $source $source_track [lindex $columns 1] [lindex $columns end]
    set pad [expr {$bottom - $gate_contact(pfet)}]
    set x [lindex $abutment 2]
    set cascode_ring $ring
}
# abutted rings leave a notch in their metal at every seam
hwire m1 $cascode_y $cascode_left $x 0.23
hwire m1 $cascode_ring $cascode_left $x 0.23

set first [expr {$cascode_left + $column_inset + ($cascode_l + 0.29) / 2.0}]
set last [expr {$x - $column_inset - ($cascode_l + 0.29) / 2.0}]
gate_bar $first $last $cascode_l $pad
hwire m1 $pad [expr {$cascode_left - 2.0}] $first 0.23
tag vcas m1 [expr {$cascode_left - 1.8}] $pad 6

# avdd along the top ring of the cascodes
hwire m2 $cascode_ring $cascode_left $right_trunk(avdd)
for {set k 0} {$k < 8} {incr k} {
    via1 [expr {$cascode_left + 0.5 + $k * ($x - $cascode_left - 1.0) / 7.0}] $cascode_ring
}
via2 $right_trunk(avdd) $cascode_ring
pin avdd $cascode_ring

# pairs, every half in a well of its own source
set pair_l 2.0
set pair_pitch [expr {$pair_l + 0.29}]
set big_width [expr {$pair_fingers * $pair_pitch + 1.34}]
set small_width [expr {$small_fingers * $pair_pitch + 1.34}]
set well_gap 3.0
set pair_order {M3a M1a M2a M4a M4b M2b M1b M3b}
set pair_part(M1) [list ib inp s1p $pair_finger_width $pair_fingers]
set pair_part(M2) [list ia inn s1n $pair_finger_width $pair_fingers]
set pair_part(M3) [list ia inp s2p $small_finger_width $small_fingers]
set pair_part(M4) [list ib inn s2n $small_finger_width $small_fingers]
# six lines across every well, inside the columns of the narrowest device
set pitch [expr {min(1.0, ($small_finger_width - 0.8) / 5.0)}]
if {$pitch < 0.55} {
    error "small-pair fingers of $small_finger_width um leave no room for the pair lines"
}
foreach net {s2p s1p ia ib s1n s2n} k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    set pair_track($net) [expr {$pair_y + $k * $pitch}]
}
set pair_track(inp) [expr {$pair_y + 7.0}]
set pair_track(inn) [expr {$pair_y - 7.0}]
set row_width 0
foreach name $pair_order {
    set fingers [lindex $pair_part([string range $name 0 1]) 4]
    set row_width [expr {$row_width + $fingers * $pair_pitch + 1.34 + $well_gap}]
}
set x [expr {$center - ($row_width - $well_gap) / 2.0}]
set pair_left $x
foreach net {s2p s1p ia ib s1n s2n inp inn} {
    set reach($net) {}
}
foreach name $pair_order {
    lassign $pair_part([string range $name 0 1]) drain gate source w fingers
    set width [expr {$fingers * $pair_pitch + 1.34}]
    set height [expr {$w + 2.02}]
    set abutment [device $name sky130_fd_pr__pfet_g5v0d10v5 $x [expr {$pair_y - $height / 2.0}] \
        [list w $w l $pair_l nf $fingers viagb 100 viagt 100 viagl 70 viagr 70]]
    check_width $abutment $width "pair half $name"
    set columns [shared_columns $x $pair_l $fingers]
    set k 0
    foreach column $columns {
        via1 $column $pair_track([expr {$k % 2 ? $source : $drain}])
        incr k
    }
    via1 [lindex $abutment 0] $pair_track($source)
    via1 [lindex $abutment 2] $pair_track($source)
    lappend reach($drain) [lindex $columns 0] [lindex $columns end]
    lappend reach($source) [lindex $abutment 0] [lindex $abutment 2]

    set first [expr {$x + $column_inset + $pair_pitch / 2.0}]
    set last [expr {$first + ($fingers - 1) * $pair_pitch}]
    set middle [expr {($first + $last) / 2.0}]
    if {$gate eq "inp"} {
        set pad [expr {$pair_y + $w / 2.0 + $gate_contact(pfet)}]
    } else {
        set pad [expr {$pair_y - $w / 2.0 - $gate_contact(pfet)}]
    }
    gate_bar $first $last $pair_l $pad
    via1 $middle $pad
    vwire m2 $middle $pad $pair_track($gate)
    lappend reach($gate) $middle
    set x [expr {[lindex $abutment 2] + $well_gap}]
}
set pair_right [expr {$x - $well_gap}]
foreach net {s2p s1p ia ib s1n s2n} {
    track $net $pair_track($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
}
foreach net {inp inn} port {3 4} {
    set xs $reach($net)
    hwire m2 $pair_track($net) [expr {$pair_left - 1.0}] [tcl::mathfunc::max {*}$xs]
    tag $net m2 [expr {$pair_left - 0.8}] $pair_track($net) $port
}

# degeneration resistors, interleaved, a dummy at each end
set outer [expr {$r2_units / 4}]
set units [list X]
for {set k 0} {$k < $outer} {incr k} {lappend units R2}
lappend units R1
for {set k 0} {$k < $r2_units - 2 * $outer} {incr k} {lappend units R2}
lappend units R1
for {set k 0} {$k < $outer} {incr k} {lappend units R2}
lappend units X
set unit_count [llength $units]
set resistor_length [expr {108 + 2 * 2.645}]
set abutment [device R sky130_fd_pr__res_high_po_1p41 [expr {$center - $resistor_length / 2.0}] $resistor_y \
    [list w 1.41 l 108 nx $unit_count viagb 70 viagt 70 viagl 100 viagr 100] 90]
lassign $abutment rx0 ry0 rx1 ry1
set unit_y {}
for {set j 0} {$j < $unit_count} {incr j} {
    lappend unit_y [expr {$ry0 + 1.27 + 1.89 * $j}]
}
set pad_inner(left) [expr {$rx0 + 2.2}]
set pad_outer(left) [expr {$rx0 + 1.1}]
set pad_inner(right) [expr {$rx1 - 2.2}]
set pad_outer(right) [expr {$rx1 - 1.1}]
set pad_middle(left) [expr {$rx0 + 1.65}]
set pad_middle(right) [expr {$rx1 - 1.65}]

proc resistor_join {side ya yb} {
    global pad_inner pad_middle
    if {abs($yb - $ya) < 2.0} {
        rect m1 [expr {$pad_middle($side) - 0.5}] $ya [expr {$pad_middle($side) + 0.5}] $yb
    } else {
        via12 $pad_inner($side) $ya
        via12 $pad_inner($side) $yb
        vwire m3 $pad_inner($side) $ya $yb
    }
}

proc resistor_exit {side net y} {
    global pad_outer
    via1 $pad_outer($side) $y
    track $net $y $pad_outer($side) $pad_outer($side)
}

set r2_positions [lsearch -all $units R2]
set r1_positions [lsearch -all $units R1]
for {set k 0} {$k < $r2_units - 1} {incr k} {
    set side [expr {$k % 2 ? "left" : "right"}]
    resistor_join $side [lindex $unit_y [lindex $r2_positions $k]] [lindex $unit_y [lindex $r2_positions [expr {$k + 1}]]]
}
resistor_exit left s2p [lindex $unit_y [lindex $r2_positions 0]]
resistor_exit left s2n [lindex $unit_y [lindex $r2_positions end]]
set r1a [lindex $unit_y [lindex $r1_positions 0]]
set r1b [lindex $unit_y [lindex $r1_positions 1]]
via12 $pad_outer(left) $r1a
via12 $pad_outer(left) $r1b
vwire m3 $pad_outer(left) $r1a $r1b
resistor_exit right s1p $r1a
resistor_exit right s1n $r1b

# dummies shorted to the ring
foreach j [lsearch -all $units X] {
    set y [lindex $unit_y $j]
    set ring [expr {$j == 0 ? $ry0 : $ry1}]
    foreach side {left right} {
        rect m1 [expr {$pad_middle($side) - 0.5}] $y [expr {$pad_middle($side) + 0.5}] $ring
    }
}
set resistor_tap [expr {($ry0 + $ry1) / 2.0}]
via1 $rx1 $resistor_tap
right_track vss $resistor_tap $rx1

# sinks, two rows in one substrate ring
set sink_l 15
set sink_w 1.5
set sink_rows {{X B A X} {A B B A}}
set sink_net(A) ia
set sink_net(B) ib
set sink_offset(A) 0.35
set sink_offset(B) -0.35
set sink_width [expr {4 * ($sink_l + 0.89) + 0.74}]
set sink_left [expr {$center - $sink_width / 2.0}]
set bars {}
foreach pattern $sink_rows row {0 1} {
    set y [expr {$sink_y + $row * 3.12}]
    set abutment [device sink$row sky130_fd_pr__nfet_g5v0d10v5 $sink_left $y \
        [list w $sink_w l $sink_l nf 4 doverlap 0 topc 0 viagb 100 viagt 100]]
    check_width $abutment $sink_width "sink row"
    set height [expr {[lindex $abutment 3] - [lindex $abutment 1]}]
    set bottom [expr {$y + $height - $top_without_contact - $sink_w}]
    set top [expr {$bottom + $sink_w}]
    set middle [expr {$bottom + $sink_w / 2.0}]
    set sink_middle($row) $middle
    set ring [lindex $abutment 3]
    set pad [expr {$bottom - $gate_contact(nfet)}]
    set columns [split_columns $sink_left $sink_l 4]
    foreach label $pattern pair $columns {
        lassign $pair drain source
        rect m1 [expr {$source - 0.115}] $top [expr {$source + 0.115}] $ring
        if {$label eq "X"} {
            rect m1 [expr {$drain - 0.115}] $top [expr {$drain + 0.115}] $ring
        } else {
            via1 $drain [expr {$middle + $sink_offset($label)}]
        }
    }
    set first [row_gates $pattern $sink_left $sink_l $pad $y]
    hwire m2 $pad [expr {$sink_left - 1.0}] $first
    via2 [expr {$sink_left - 1.0}] $pad
    lappend bars $pad
}
vwire m3 [expr {$sink_left - 1.0}] $vsink_y [lindex $bars end]
via2 [expr {$sink_left - 1.0}] $vsink_y
hwire m2 $vsink_y [expr {$sink_left - 12.0}] [expr {$sink_left - 1.0}]
tag vsink m2 [expr {$sink_left - 11.8}] $vsink_y 7
foreach row {0 1} {
    left_track ia [expr {$sink_middle($row) + 0.35}] [expr {$sink_left + $sink_width}]
    right_track ib [expr {$sink_middle($row) - 0.35}] $sink_left
}

# substrate ties to vss
hwire m2 $sink_y [expr {$sink_left - 14.0}] $right_trunk(vss)
for {set k 0} {$k < 9} {incr k} {
    via1 [expr {$sink_left + 0.5 + $k * ($sink_width - 1.0) / 8.0}] $sink_y
}
via2 $right_trunk(vss) $sink_y
pin vss $sink_y

# headers beside the upper sink row
set header_l 0.5
set header_fingers 11
set header_width [expr {$header_fingers * ($header_l + 0.29) + 1.34}]
set header_height 3.93
set header_y [expr {$sink_middle(1) - $header_height / 2.0}]
foreach name {MHa MHb} side {left right} drain {ia ib} source {ra rb} port {9 10} {
    if {$side eq "left"} {
        set x [expr {$sink_left - 3.0 - $header_width}]
    } else {
        set x [expr {$sink_left + $sink_width + 3.0}]
    }
    set abutment [device $name sky130_fd_pr__nfet_g5v0d10v5 $x $header_y \
        [list w 2 l $header_l nf $header_fingers viagb 100 viagt 100]]
    check_width $abutment $header_width "header"
    set columns [shared_columns $x $header_l $header_fingers]
    set drain_y [expr {$sink_middle(1) + ($drain eq "ia" ? 0.35 : -0.35)}]
    set source_y [expr {$sink_middle(1) + ($drain eq "ia" ? -0.35 : 0.35)}]
    set k 0
    foreach column $columns {
        via1 $column [expr {$k % 2 ? $source_y : $drain_y}]
        incr k
    }
    if {$side eq "left"} {
        hwire m2 $source_y [expr {$x - 8.0}] [lindex $columns end]
        tag $source m2 [expr {$x - 7.8}] $source_y $port
    } else {
        hwire m2 $source_y [lindex $columns 0] [expr {$x + $header_width + 8.0}]
        tag $source m2 [expr {$x + $header_width + 7.8}] $source_y $port
    }
    set first [expr {$x + $column_inset + ($header_l + 0.29) / 2.0}]
    set last [expr {$first + ($header_fingers - 1) * ($header_l + 0.29)}]
    set pad [expr {$sink_middle(1) + 1.0 + $gate_contact(nfet)}]
    gate_bar $first $last $header_l $pad
    set middle [expr {($first + $last) / 2.0}]
    via12 $middle $pad
    vwire m3 $middle $pad $vhdr_y
    via2 $middle $vhdr_y
    set header_x($side) $middle

    # ring to the vss line below
    set ring_x [expr {$side eq "left" ? [lindex $abutment 0] + 0.6 : [lindex $abutment 2] - 0.6}]
    via12 $ring_x [lindex $abutment 1]
    vwire m3 $ring_x [lindex $abutment 1] $sink_y
    via2 $ring_x $sink_y
}
hwire m2 $vhdr_y $header_x(left) $header_x(right)
tag vhdr m2 [expr {$header_x(left) + 1.0}] $vhdr_y 8

# trunks
foreach net [array names pins] {
    if {[info exists left_trunk($net)]} {
        set x $left_trunk($net)
    } else {
        set x $right_trunk($net)
    }
    set ys $pins($net)
    set trunk_top($net) [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
    vwire m3 $x [tcl::mathfunc::min {*}$ys] $trunk_top($net) 0.4
}

# ports and probed nets
foreach net {avdd vss} index {1 2} {
    set x $right_trunk($net)
    tag $net m3 $x $trunk_top($net) $index
}
tag vtail m3 $left_trunk(vtail) $trunk_top(vtail) 5
foreach net {ia s2p} {
    tag $net m3 $left_trunk($net) $trunk_top($net)
}
foreach net {ib s1p s1n t1n} {
    tag $net m3 $right_trunk($net) $trunk_top($net)
}
tag t1p m3 $left_trunk(t1p) $trunk_top(t1p)

select top cell
puts "vi_core: [box values]"
file mkdir $out_dir
gds write $out_dir/vi_core.gds
quit -noprompt
