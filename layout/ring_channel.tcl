# sourced by the layout rule of layout/layout.mk, from the project's root

source layout/common.tcl

# widths of hwire and vwire when none is given
set hwire_width 0.26
set vwire_width 0.23

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# stages 0 to 5 run east in the lower row, 6 to 10 west in the upper row, which is the
# lower row turned by 180 degrees and set half a slot in
set slot_pitch 10.0
set row_slots 6
set row_width [expr {$row_slots * $slot_pitch}]
set west_edge -8.5
set east_edge [expr {$row_width + 4.0}]

# routing widths
set track_pitch 0.46
set stub_width 0.23
set vertical_width 0.33

# everything below the frame procedures is drawn in the coordinates of a slot, which the
# frame turns into the cell's
set frame {0 1 0 1}
proc X {dx} {
    global frame
    lassign $frame ox sx
    return [expr {$ox + $sx * $dx}]
}
proc Y {dy} {
    global frame
    lassign $frame ox sx oy sy
    return [expr {$oy + $sy * $dy}]
}
proc global_frame {} {
    global frame
    set frame {0 1 0 1}
}

# slot q of a row, counted along the row's own direction
proc slot_frame {row q} {
    global frame slot_pitch row_width cell_height
    if {$row eq "a"} {
        set frame [list [expr {$q * $slot_pitch}] 1 0 1]
    } else {
        set frame [list [expr {$row_width - $q * $slot_pitch}] -1 $cell_height -1]
    }
}

proc rect {layer x0 y0 x1 y1} {
    set x0 [X $x0]
    set x1 [X $x1]
    set y0 [Y $y0]
    set y1 [Y $y1]
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# metal1 long in y, to land on a vertical stub, and metal2 long in x, along a track
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# metal1 long in x, for a horizontal strip
proc via1_across {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc tag {name layer x y {port 0}} {
    box [um [X $x]] [um [Y $y]] [um [X $x]] [um [Y $y]]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

proc check_size {abutment width height what} {
    set drawn_width [expr {[lindex $abutment 2] - [lindex $abutment 0]}]
    set drawn_height [expr {[lindex $abutment 3] - [lindex $abutment 1]}]
    if {abs($drawn_width - $width) > 0.006 || abs($drawn_height - $height) > 0.006} {
        error "$what drawn [on_grid $drawn_width] x [on_grid $drawn_height] um, the script expects [on_grid $width] x [on_grid $height] um"
    }
}

# one finger, by its gate's centre x and its diffusion's bottom y
# A turned frame puts the gate contact on the other side of the diffusion.
proc mos {name kind w l x y contact} {
    global frame
    set sy [lindex $frame 3]
    set x [X $x]
    set y [expr {min([Y $y], [Y [expr {$y + $w}]])}]
    if {$sy < 0} {
        set contact [expr {$contact eq "above" ? "below" : "above"}]
    }
    if {$kind eq "n"} {
        set generator sky130_fd_pr__nfet_01v8
        set side [expr {$l / 2.0 + 0.29}]
        set below [expr {$contact eq "below" ? 0.44 : 0.13}]
        set height [expr {$w + 0.57}]
    } else {
        set generator sky130_fd_pr__pfet_01v8
        set side [expr {$l / 2.0 + 0.47}]
        set below [expr {$contact eq "below" ? 0.5 : 0.31}]
        set height [expr {$w + 0.81}]
    }
    set parameters [list w $w l $l nf 1 guard 0 \
        topc [expr {$contact eq "above"}] botc [expr {$contact eq "below"}]]
    set abutment [device $name $generator [expr {$x - $side}] [expr {$y - $below}] $parameters]
    check_size $abutment [expr {2 * $side}] $height $name
}

proc pad_offset {l} {
    return [expr {$l / 2.0 + 0.145}]
}

proc gate_pad_y {kind w y contact} {
    set offset [expr {$kind eq "n" ? 0.275 : 0.32}]
    if {$contact eq "below"} {
        return [expr {$y - $offset}]
    }
    return [expr {$y + $w + $offset}]
}

# tap strip over a rectangle of diffusion, with or without metal1 over its contacts
proc tap_strip {kind x0 y0 x1 y1 {metal 1}} {
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x0 $y0 $x1 $y1
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] [expr {$x1 - 0.04}] [expr {$y1 - 0.04}]
    if {$metal} {
        rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
        rect m1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    }
}

# metal1 down to a li strip
proc li_drop {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.145}] [expr {$x + 0.15}] [expr {$y + 0.145}]
}

# metal2 spans and metal3 lines, gathered in the cell's coordinates and drawn at the end
array set spans {}
array set risers {}
proc span {net y x} {
    global spans
    lappend spans([list $net [on_grid [Y $y]]]) [X $x]
}
proc riser {net x y} {
    global risers
    lappend risers([list $net [on_grid [X $x]]]) [Y $y]
}

# a stub from a pad's end to a track, with its via
proc stub {net x from y} {
    global stub_width
    vwire m1 $x $from $y $stub_width
    via1 $x $y
    span $net $y $x
}

# levels of the lower row, from the bottom edge to the middle of the cell
set outer_vss_y 0.3
set tap_well_bottom 0.8
set tap_tie_low 1.3
set limiter_y 2.28
set head_track 3.15
set vdd_track 3.7
set tap_upper_track 4.25
set tap_pfet_y 4.75
set tap_tie_high 6.05
set tap_well_top 6.55
set tap_drain_n_track 6.05
set tap_drain_p_track 6.55
set en_track 7.05
set tap_nfet_top 9.8
set tap_lower_track 10.25
set tail_track 10.75
set tap_vss_y 11.45
set ring_well_bottom 12.0
set top_y 12.45
set c2_track 13.2
set ring_pfet_top 15.5
set ring_well_top 16.25
set c1_first 16.4
set c1_count 4
set c1_last [expr {$c1_first + ($c1_count - 1) * $track_pitch}]
set ring_nfet_y [expr {$c1_last + 0.72}]
set c0_track [expr {$ring_nfet_y + 0.87}]
set middle_y [expr {$c0_track + 0.75}]
set cell_height [expr {2 * $middle_y}]

# stages along the rows
proc stage_place {k} {
    if {$k <= 5} {
        return [list a $k]
    }
    return [list b [expr {$k - 5.5}]]
}

# row coordinate of a point of stage k, and of a cell x in a row
proc row_x {k dx} {
    global slot_pitch
    lassign [stage_place $k] row q
    return [expr {$q * $slot_pitch + $dx}]
}
proc cell_to_row {row x} {
    global row_width
    return [expr {$row eq "a" ? $x : $row_width - $x}]
}
proc row_to_cell {row x} {
    global row_width
    return [expr {$row eq "a" ? $x : $row_width - $x}]
}

# ring node tracks between the stage rows, ordered so that the nodes of opposite phase
# (p_k and n_k) never lie side by side
set node_x(p) 3.32
set node_x(n) 6.68
set gate_x(latch,p) 2.5
set gate_x(forward,p) 4.135
set gate_x(forward,n) 5.865
set gate_x(latch,n) 7.5
set track_order {n0 p1 p0 n1}
set hold_gate_x -1.2
set hold_drain_x -0.98

# each node's points on the tracks of the rows it touches
# A node that turns into the other row runs on its riser through the middle.
array set points {}
array set node_riser {}
for {set k 0} {$k < 11} {incr k} {
    set next [expr {($k + 1) % 11}]
    lassign [stage_place $k] row
    lassign [stage_place $next] next_row
    foreach side {p n} other {n p} {
        set node $side$k
        set riser_x [row_x $k $node_x($side)]
        lappend points($row,$node) $riser_x [row_x $k $gate_x(latch,$other)]
        set node_riser($node) [row_to_cell $row $riser_x]
        lappend points($next_row,$node) [row_x $next $gate_x(forward,$side)]
        if {$next_row ne $row} {
            lappend points($next_row,$node) [cell_to_row $next_row $node_riser($node)]
        }
    }
}
lappend points(a,n0) $hold_drain_x
lappend points(a,hold) $west_edge $hold_gate_x

# tracks by phase and parity
# In the lower row p10 and n10 take the tracks of odd stages, because p0 and n0 hold the even ones there.
array set node_track {}
foreach key [array names points] {
    lassign [split $key ,] row node
    if {$node eq "hold"} {
        set kind p1
    } else {
        set side [string index $node 0]
        set k [string range $node 1 end]
        set kind $side[expr {$k % 2}]
        if {$row eq "a" && $k == 10} {
            set kind ${side}1
        }
    }
    set node_track($key) [expr {$c1_first + [lsearch $track_order $kind] * $track_pitch}]
}
foreach key [array names points] {
    foreach other [array names points] {
        if {$other eq $key || [lindex [split $key ,] 0] ne [lindex [split $other ,] 0]} continue
        if {$node_track($key) != $node_track($other)} continue
        set a [lsort -real $points($key)]
        set b [lsort -real $points($other)]
        if {[lindex $a 0] < [lindex $b end] + 0.55 && [lindex $b 0] < [lindex $a end] + 0.55} {
            error "node tracks $key and $other overlap"
        }
    }
}

# ring stage: name kind w l gate_x west_pad east_pad
set stage_devices {
    forward_p_down n 0.42 0.5 4.135 out_p vss
    forward_n_down n 0.42 0.5 5.865 vss out_n
    latch_p_up p 0.63 0.15 2.5 top out_p
    forward_p_up p 1.9 0.15 4.135 out_p top
    forward_n_up p 1.9 0.15 5.865 top out_n
    latch_n_up p 0.63 0.15 7.5 out_n top
}

proc stage {k} {
    global stage_devices gate_x node_x node_track points
    global middle_y c0_track ring_nfet_y ring_pfet_top c2_track top_y stub_width
    lassign [stage_place $k] row q
    slot_frame $row $q
    set before [expr {($k + 10) % 11}]
    set local(out_p) p$k
    set local(out_n) n$k
    set local(in_p) p$before
    set local(in_n) n$before
    foreach {name kind w l x west east} $stage_devices {
        if {$kind eq "n"} {
            mos ${name}_$k n $w $l $x $ring_nfet_y below
        } else {
            mos ${name}_$k p $w $l $x [expr {$ring_pfet_top - $w}] above
        }
        foreach net [list $west $east] dx [list -1 1] {
            set pad [expr {$x + $dx * [pad_offset $l]}]
            if {$kind eq "n"} {
                if {$net eq "vss"} {
                    vwire m1 $pad [expr {$ring_nfet_y + $w}] $middle_y $stub_width
                } else {
                    stub $net$k $pad [expr {$ring_nfet_y + $w}] $c0_track
                }
            } elseif {$net eq "top"} {
                vwire m1 $pad [expr {$ring_pfet_top - $w}] $top_y $stub_width
            } else {
                stub $net$k $pad [expr {$ring_pfet_top - $w}] $c2_track
            }
        }
    }

    # gate lines across the node tracks
    set low [gate_pad_y p 0.63 [expr {$ring_pfet_top - 0.63}] above]
    set high [gate_pad_y n 0.42 $ring_nfet_y below]
    foreach {x net} [list $gate_x(latch,p) out_n $gate_x(forward,p) in_p $gate_x(forward,n) in_n $gate_x(latch,n) out_p] {
        set node $local($net)
        if {$x == $gate_x(latch,p) || $x == $gate_x(latch,n)} {
            vwire m1 $x $low $node_track($row,$node) $stub_width
        } else {
            vwire m1 $x $low $high $stub_width
        }
        via1 $x $node_track($row,$node)
        span $node $node_track($row,$node) $x
    }

    # node risers, from the drains down to the tap buffer's inputs
    foreach side {p n} {
        set x $node_x($side)
        set node $side$k
        foreach y [list $c2_track $c0_track $node_track($row,$node)] net [list out_$side$k out_$side$k $node] {
            via2 $x $y
            span $net $y $x
            riser $node $x $y
        }
    }
}

# the far end of a node that turns into the other row
proc turn {node} {
    global node_riser node_track points
    foreach row {a b} {
        if {![info exists points($row,$node)]} continue
        global_frame
        set x $node_riser($node)
        set y $node_track($row,$node)
        if {$row eq "b"} {
            slot_frame b 0
            set x [cell_to_row b $x]
        }
        via2 $x $y
        span $node $y $x
        riser $node $x $y
    }
}

# tap buffer: name kind w l gate_x west_pad east_pad
set tap_devices {
    out_down n 0.42 0.15 1.5 vss out
    input_p n 1.5 0.15 3.32 drain_p tail
    footer n 2 0.15 5.0 tail vss
    input_n n 1.5 0.15 6.68 tail drain_n
    out_up p 0.42 0.22 1.5 vdd out
    load_p p 0.42 0.22 2.9 drain_p head_p
    sleep_up p 0.42 0.22 5.0 vdd drain_p
    load_n p 0.42 0.22 7.1 head_n drain_n
    limit_p p 0.42 4 2.5 vdd head_p
    limit_n p 0.42 4 7.5 head_n vdd
}
# risers of the buffer's own nets
set tap_riser(out) 0.8
set tap_riser(drain_p) 2.3
set tap_riser(drain_n) 7.7

proc tap_buffer {k} {
    global tap_devices tap_riser node_x stub_width
    global outer_vss_y limiter_y head_track vdd_track tap_upper_track tap_pfet_y
    global tap_drain_n_track tap_drain_p_track en_track tap_nfet_top tap_lower_track tail_track tap_vss_y
    lassign [stage_place $k] row q
    slot_frame $row $q
    set pfet_track(vdd) $vdd_track
    set pfet_track(head_p) $head_track
    set pfet_track(head_n) $head_track
    foreach net {out drain_p drain_n} {
        set pfet_track($net) $tap_upper_track
        set nfet_track($net) $tap_lower_track
    }
    set nfet_track(tail) $tail_track
    foreach {name kind w l x west east} $tap_devices {
        set contact [expr {$kind eq "n" || [string match limit_* $name] ? "below" : "above"}]
        if {$kind eq "n"} {
            set y [expr {$tap_nfet_top - $w}]
        } elseif {[string match limit_* $name]} {
            set y $limiter_y
        } else {
            set y $tap_pfet_y
        }
        mos ${name}_$k $kind $w $l $x $y $contact
        foreach net [list $west $east] dx [list -1 1] {
            set pad [expr {$x + $dx * [pad_offset $l]}]
            if {$kind eq "n"} {
                if {$net eq "vss"} {
                    vwire m1 $pad $tap_nfet_top $tap_vss_y $stub_width
                } else {
                    stub $net$k $pad $tap_nfet_top $nfet_track($net)
                }
            } elseif {$y == $limiter_y} {
                # the limiters' vdd pads are taken by the straps between the slots
                if {$net ne "vdd"} {
                    stub $net$k $pad [expr {$y + $w}] $pfet_track($net)
                }
            } else {
                stub [expr {$net eq "vdd" ? "vdd" : "$net$k"}] $pad $y $pfet_track($net)
            }
        }
    }

    # gates
    set input_pad [gate_pad_y n 1.5 [expr {$tap_nfet_top - 1.5}] below]
    set limiter_pad [gate_pad_y p 0.42 $limiter_y below]
    set small_pad [gate_pad_y p 0.42 $tap_pfet_y above]
    foreach x {2.5 7.5} {
        vwire m1 $x $limiter_pad $outer_vss_y $stub_width
    }
    vwire m1 1.5 $small_pad [gate_pad_y n 0.42 [expr {$tap_nfet_top - 0.42}] below] $stub_width
    via1 1.5 $tap_drain_p_track
    span drain_p$k $tap_drain_p_track 1.5
    vwire m1 5.0 $small_pad [gate_pad_y n 2 [expr {$tap_nfet_top - 2}] below] $stub_width
    via1 5.0 $en_track
    span en $en_track 5.0
    vwire m1 2.9 $small_pad $tap_drain_n_track $stub_width
    via1 2.9 $tap_drain_n_track
    span drain_n$k $tap_drain_n_track 2.9
    vwire m1 7.1 $small_pad $tap_drain_p_track $stub_width
    via1 7.1 $tap_drain_p_track
    span drain_p$k $tap_drain_p_track 7.1

    # ring nodes onto the input gates
    foreach side {p n} {
        set x $node_x($side)
        via1_across $x $input_pad
        via2 $x $input_pad
        riser $side$k $x $input_pad
    }

    # own risers; the output runs on to the edge of the cell
    foreach net {out drain_p drain_n} {
        set x $tap_riser($net)
        set ys [list $tap_upper_track $tap_lower_track]
        if {$net ne "out"} {
            lappend ys [set tap_${net}_track]
        }
        foreach y $ys {
            via2 $x $y
            span $net$k $y $x
            riser $net$k $x $y
        }
    }
    riser out$k $tap_riser(out) 0.0
}

# straps between the taps: the limiters' vdd pads and the ties of the tap well
proc tap_straps {row boundaries} {
    global limiter_y vdd_track tap_tie_low tap_tie_high
    foreach x $boundaries {
        slot_frame $row 0
        rect m1 [expr {$x - 0.47}] $limiter_y [expr {$x + 0.47}] [expr {$vdd_track + 0.18}]
        via1 $x $vdd_track
        span vdd $vdd_track $x
        vwire m1 $x $tap_tie_low $tap_tie_high 0.3
        li_drop $x $tap_tie_low
        li_drop $x $tap_tie_high
    }
}

# wells, rails and ties of one row, over the whole width of the cell
proc row_body {row} {
    global west_edge east_edge row_width outer_vss_y tap_well_bottom tap_well_top tap_tie_low tap_tie_high
    global tap_vss_y ring_well_bottom ring_well_top top_y vdd_track en_track
    slot_frame $row 0
    set west [cell_to_row $row $west_edge]
    set east [cell_to_row $row $east_edge]
    set well_west [cell_to_row $row [expr {$west_edge + 1.0}]]
    set well_east [cell_to_row $row [expr {$east_edge - 1.0}]]
    set tie_west [cell_to_row $row [expr {$west_edge + 1.2}]]
    set tie_east [cell_to_row $row [expr {$east_edge - 1.2}]]
    set tie_width [expr {$row eq "a" ? 0.5 : -0.5}]

    tap_strip p $west 0.05 $east 0.55
    hwire m1 $outer_vss_y $west $east 0.6
    rect nwell $well_west $tap_well_bottom $well_east $tap_well_top
    foreach y [list $tap_tie_low $tap_tie_high] {
        tap_strip n $tie_west [expr {$y - 0.25}] $tie_east [expr {$y + 0.25}] 0
    }
    foreach x [list $tie_west [expr {$tie_east - $tie_width}]] {
        tap_strip n $x [expr {$tap_tie_low - 0.25}] [expr {$x + $tie_width}] [expr {$tap_tie_high + 0.25}]
        via1 [expr {$x + $tie_width / 2.0}] $vdd_track
        span vdd $vdd_track [expr {$x + $tie_width / 2.0}]
    }
    foreach y [list $vdd_track $en_track] net {vdd en} {
        span $net $y $west
        span $net $y [expr {$tie_east - $tie_width / 2.0}]
    }
    tap_strip p $west [expr {$tap_vss_y - 0.25}] $east [expr {$tap_vss_y + 0.25}]
    hwire m1 $tap_vss_y $west $east 0.6
    rect nwell $well_west $ring_well_bottom $well_east $ring_well_top
    tap_strip n $tie_west [expr {$top_y - 0.25}] $tie_east [expr {$top_y + 0.25}]
    hwire m1 $top_y $tie_west $tie_east 0.6
    foreach x [list $tie_west [expr {$tie_east - $tie_width}]] {
        tap_strip n $x [expr {$top_y - 0.25}] [expr {$x + $tie_width}] [expr {$ring_well_top - 0.2}]
    }
}

load ring_channel -silent

for {set k 0} {$k < 11} {incr k} {
    stage $k
    tap_buffer $k
}
foreach node {p5 n5 p10 n10} {
    turn $node
}
row_body a
row_body b
tap_straps a {0.0 10.0 20.0 30.0 40.0 50.0 60.0}
tap_straps b {5.0 15.0 25.0 35.0 45.0 55.0}

# middle rail and the outer substrate ring on vss
global_frame
tap_strip p $west_edge [expr {$middle_y - 0.25}] $east_edge [expr {$middle_y + 0.25}]
hwire m1 $middle_y $west_edge $east_edge 0.6
foreach x [list $west_edge [expr {$east_edge - 0.5}]] {
    tap_strip p $x 0.05 [expr {$x + 0.5}] [expr {$cell_height - 0.05}]
}

# hold switches beside stage 0: the nfet in the lower row, the wide pfet turned so that its
# width runs east in the empty half slot of the upper row, where the ring well reaches
set hold_n_y $ring_nfet_y
mos hold_n n 0.84 0.15 $hold_gate_x $hold_n_y below
set pad [expr {$hold_gate_x - [pad_offset 0.15]}]
vwire m1 $pad [expr {$hold_n_y + 0.84}] $middle_y $stub_width
vwire m1 $hold_drain_x [expr {$hold_n_y + 0.84}] $c0_track $stub_width
via12 $hold_drain_x $c0_track
riser n0 $hold_drain_x $c0_track
via2 $hold_drain_x $node_track(a,n0)
riser n0 $hold_drain_x $node_track(a,n0)
span n0 $node_track(a,n0) $hold_drain_x
vwire m1 $hold_gate_x [gate_pad_y n 0.42 $ring_nfet_y below] $node_track(a,hold) $stub_width
via1 $hold_gate_x $node_track(a,hold)
span hold $node_track(a,hold) $hold_gate_x
span hold $node_track(a,hold) $west_edge

set hold_start -5.5
set hold_y [expr {$cell_height - 14.55}]
set abutment [device hold_p sky130_fd_pr__pfet_01v8 [expr {$hold_start - 0.5}] [expr {$hold_y - 0.545}] \
    [list w 10 l 0.15 nf 1 guard 0 topc 0 botc 1] 90]
check_size $abutment 10.81 1.09 hold_p
rect m1 $hold_start [expr {$hold_y + 0.105}] [expr {$hold_start + 10}] [expr {$cell_height - $top_y - 0.3}]
set x $node_x(p)
via1_across $x [expr {$hold_y - 0.22}]
via2 $x [expr {$hold_y - 0.22}]
riser p0 $x [expr {$hold_y - 0.22}]
set run_x [expr {$hold_start - 0.32}]
via1 $run_x $hold_y
span run $hold_y $run_x
span run $hold_y $west_edge

# lines that join the rows at the west end
set join_x(vdd) -7.0
set join_x(en) -6.3
set join_x(top) -4.9
foreach net {vdd en} y [list $vdd_track $en_track] {
    foreach level [list $y [expr {$cell_height - $y}]] {
        via2 $join_x($net) $level
        riser $net $join_x($net) $level
    }
}
foreach level [list $top_y [expr {$cell_height - $top_y}]] {
    hwire m1 $level $join_x(top) [expr {$west_edge + 2.2}] 0.6
    via12 $join_x(top) $level
    riser top $join_x(top) $level
}

# metal2 spans and metal3 risers
foreach key [array names spans] {
    lassign $key net y
    set xs $spans($key)
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
foreach key [array names risers] {
    lassign $key net x
    set ys $risers($key)
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $vertical_width
}

# ports and probed nets
tag top m3 $join_x(top) $middle_y 1
tag vss m1 [expr {$west_edge + 0.25}] $middle_y 2
tag vdd m3 $join_x(vdd) $middle_y 3
tag en m3 $join_x(en) $middle_y 4
tag run m2 [expr {$west_edge + 0.2}] $hold_y 5
tag hold m2 [expr {$west_edge + 0.2}] $node_track(a,hold) 6
for {set k 0} {$k < 11} {incr k} {
    lassign [stage_place $k] row q
    slot_frame $row $q
    tag t$k m3 $tap_riser(out) 0.2 [expr {7 + $k}]
    tag p$k m3 $node_x(p) $node_track($row,p$k)
    tag n$k m3 $node_x(n) $node_track($row,n$k)
}

global_frame
select top cell
puts "ring_channel: [box values]"
file mkdir $out_dir
gds write $out_dir/ring_channel.gds
quit -noprompt
