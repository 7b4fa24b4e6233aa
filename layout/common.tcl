# procedures shared by the drawing scripts of layout/, sourced first by each

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc um {value} {
    return "[on_grid $value]um"
}

# wires of a given width, centred on a line, drawn with the script's own rect
# Each script sets hwire_width and vwire_width, the widths its wires take when none is given.
proc hwire {layer y x0 x1 {width ""}} {
    if {$width eq ""} {
        set width $::hwire_width
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width ""}} {
    if {$width eq ""} {
        set width $::vwire_width
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# place a generated device with its abutment box's lower left corner at x y, in the cell's coordinates
proc device {name generator x y parameters {orientation 0}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    if {$orientation != 0} {
        clockwise $orientation
    }
    set abutment [instance list abutment $name]
    set dx [expr {$x - [magic::i2u [lindex $abutment 0]]}]
    set dy [expr {$y - [magic::i2u [lindex $abutment 1]]}]
    select cell $name
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    set abutment [instance list abutment $name]
    select clear
    return [lmap value $abutment {magic::i2u $value}]
}
