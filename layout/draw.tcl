# weyref shared drawing procedures
#
# Sourced by every block script in layout/. Coordinates are in um; the
# shapes, vias and labels are the kit's, and devices come from the kit's
# Magic generators (sky130::*). Nothing here routes or places by itself.

# Draw shapes in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Drop a kit via centred on a point
proc via {kind x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set half [expr {$size / 2.0}]
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um \
        [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
}

# Tie a unit's diffusion strips to its gate strips (diode or dummy)
proc bridge {x y strip gate {sides {-1 1}} {ends {1}}} {
    foreach side $sides {
        foreach end $ends {
            set top [expr {$y + $end * ($gate + 0.115)}]
            set inner [expr {$y + $end * ($gate - 0.4)}]
            rect m1 [expr {$x + $side * ($strip - 0.35)}] $inner \
                [expr {$x + $side * ($strip + 0.115)}] $top
        }
    }
}

# Make a device cell from the kit generator, without its own guard ring
proc make {device args} {
    return [magic::gencell_makecell sky130::$device {*}$args guard 0]
}

# Stack a via2 on a via1
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# Draw an n-tap strip across the well. Its contacts stop short of the
# ring's own, which they would otherwise crowd.
proc ntap {x1 x2 y} {
    box values ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint nsd
    paint li
    box values [expr {$x1 + 0.6}]um [expr {$y - 0.085}]um [expr {$x2 - 0.6}]um [expr {$y + 0.085}]um
    paint nsc
}
