# weyref CTAT stage layout

source [file join [file dirname [info script]] draw.tcl]

# Make the unit cells
set punit [make sky130_fd_pr__pfet_01v8_lvt w 10 l 20 nf 1 topc 1 botc 1]
set pside [make sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 1 topc 1 botc 1]
set pcasc [make sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 2 topc 1 botc 1]
set phalf [make sky130_fd_pr__pfet_01v8_lvt w 5 l 20 nf 1 topc 1 botc 0]
set pdummy [make sky130_fd_pr__pfet_01v8_lvt w 5 l 2 nf 1 topc 1 botc 0]
set nhalf [make sky130_fd_pr__nfet_01v8_lvt w 2.5 l 10 nf 1 topc 1 botc 1]
set ndummy [make sky130_fd_pr__nfet_01v8_lvt w 2.5 l 2 nf 1 topc 1 botc 1]
set ntail [make sky130_fd_pr__nfet_01v8 w 2.5 l 20 nf 1 topc 1 botc 0]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20 nx 2 ny 2]

load weyref_ctat

# Set the trunks: the port trunks on the left edge, VSS side first, the
# d1 and tail trunks inside, and GC's between the quads and the MIM
set trunk {VSS 0.8 X 1.8 VBE 2.8 VDD 5.7 d1 18.0 tail 26.855 GC 57.0}
proc trunkx {net} {global trunk; return [dict get $trunk $net]}

# Run a metal 2 line from a trunk and drop it onto the trunk
proc feed {net y x2 {width 0.3}} {
    set x [trunkx $net]
    hwire m2 $y [expr {min($x, $x2) - 0.2}] [expr {max($x, $x2) + 0.2}] $width
    via via2 $x $y
}

# Centre the quads and the tail on one axis
set xq 37.0


# ---- NMOS: tail and input pair ----
# Place the tail, drain on the left strip up to the tail trunk, source to the ring
place $ntail $xq 3.0
stack [expr {$xq - 10.145}] 3.0
hwire m1 2.4 [expr {$xq + 10.0}] 54.0 0.3
via mcon 54.0 2.4
foreach dx {-6 0 6} {via via1 [expr {$xq + $dx}] 4.37}
hwire m2 4.37 0.5 [expr {$xq + 6.2}] 0.3

# Place the pair halves as a cross quad. A is MI1 (X into d1), B is MI2
# (VBE into GC). The tail line runs next to the X gate line, which keeps
# d1 off it.
set prows {8.5 {A B} 14.5 {B A}}
set pcols [list [expr {$xq - 5.75}] [expr {$xq + 5.75}]]
foreach {y units} $prows {
    foreach x $pcols unit $units {
        place $nhalf $x $y
        via via1 [expr {$x - 5.145}] [expr {$y + 0.8}]
        if {$unit eq "A"} {
            via via1 [expr {$x + 5.145}] $y
            set gate [expr {$y + 1.525}]
            set xa $x
        } else {
            via via1 [expr {$x + 5.145}] [expr {$y - 0.8}]
            set gate [expr {$y - 1.525}]
            set xb $x
        }
        foreach dx {-3 0 3} {via via1 [expr {$x + $dx}] $gate}
    }

    # Tie the end dummies to the ring
    foreach x [list [expr {$xq - 13.25}] [expr {$xq + 13.25}]] ring {20.0 54.0} {
        place $ndummy $x $y
        bridge $x $y 1.145 1.525 {-1 1} {-1 1}
        hwire m1 $y $ring [expr {$x + ($ring < $x ? -1.2 : 1.2)}] 0.3
        via mcon $ring $y
    }

    # Draw the row lines
    feed X [expr {$y + 1.525}] [expr {$xa + 3.0}]
    hwire m2 [expr {$y + 0.8}] [expr {[lindex $pcols 0] - 5.345}] [expr {[lindex $pcols 1] - 4.945}] 0.3
    via via2 [trunkx tail] [expr {$y + 0.8}]
    feed d1 $y [expr {$xa + 5.145}]
    feed GC [expr {$y - 0.8}] [expr {$xb + 5.145}]
    feed VBE [expr {$y - 1.525}] [expr {$xb + 3.0}]
}

# Join the rows on their trunks
vwire m3 [trunkx tail] 2.8 15.5
vwire m3 [trunkx X] 9.825 16.225

# Ring the NMOS with a substrate tap, tied to the VSS trunk on the left
box values 20.0um 0.0um 54.0um 17.5um
sky130::subconn_guard_draw
via mcon 20.0 2.4
via via1 20.0 2.4
feed VSS 2.4 20.0


# ---- PMOS: load mirror, PNP bias and its cascode ----
# Place the mirror halves as a cross quad, sources on the left strips. A
# is the diode ML1 with its drain tied to the d1 gate line, B is ML2 into GC.
set mrows {25.0 {A B} 32.0 {B A}}
set mcols [list [expr {$xq - 10.75}] [expr {$xq + 10.75}]]
foreach {y units} $mrows {
    foreach x $mcols unit $units {
        place $phalf $x $y
        via via1 [expr {$x - 10.145}] [expr {$y - 1.0}]
        if {$unit eq "A"} {
            bridge $x $y 10.145 2.64 {1}
        } else {
            via via1 [expr {$x + 10.145}] [expr {$y - 2.0}]
            set xb $x
        }
        foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] [expr {$y + 2.64}]}
    }

    # Tie the end dummies to VDD
    foreach x [list [expr {$xq - 23.25}] [expr {$xq + 23.25}]] side {-1 1} {
        place $pdummy $x $y
        bridge $x $y 1.145 2.64 {-1 1} {1}
        via via1 [expr {$x + $side * 1.145}] [expr {$y - 1.0}]
    }

    # Draw the row lines, GC kept between VDD and the row below
    feed d1 [expr {$y + 2.64}] [expr {$xq + 16.95}]
    feed VDD [expr {$y - 1.0}] [expr {$xq + 24.6}]
    feed GC [expr {$y - 2.0}] [expr {$xb + 10.145}]
}

# Run the d1 trunk from the pair up to the mirror
vwire m3 [trunkx d1] 8.3 34.84

# Place the two halves of the IP copy, sharing their middle strip on s1
set ye 42.0
foreach x [list [expr {$xq - 10.145}] [expr {$xq + 10.145}]] {
    place $punit $x $ye
    foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] [expr {$ye + 5.32}]}
}
via via1 [expr {$xq - 20.29}] [expr {$ye - 4.0}]
via via1 [expr {$xq + 20.29}] [expr {$ye - 4.0}]
via via1 $xq [expr {$ye - 2.0}]

# Place the side dummies, tied to VDD
foreach x [list [expr {$xq - 22.645}] [expr {$xq + 22.645}]] side {-1 1} {
    place $pside $x $ye
    bridge $x $ye 1.145 5.32 {-1 1} {-1 1}
    via via1 [expr {$x + $side * 1.145}] [expr {$ye - 4.0}]
}

# Place the cascode into VBE: outer strips on s1, middle strip drain
set xc 9.71
place $pcasc $xc $ye
foreach dx {-2.29 2.29} {via via1 [expr {$xc + $dx}] [expr {$ye - 2.0}]}
via via1 $xc [expr {$ye + 2.0}]
foreach dx {-1.145 1.145} {via via1 [expr {$xc + $dx}] [expr {$ye - 5.32}]}

# Draw the row lines: GP above beside the VDD ring, GPC below, out to
# the left edge
feed VDD [expr {$ye - 4.0}] [expr {$xq + 23.9}]
hwire m2 [expr {$ye - 4.0}] 0.5 [trunkx VDD] 0.3
hwire m2 [expr {$ye - 2.0}] [expr {$xc - 2.5}] [expr {$xq + 0.2}] 0.3
feed VBE [expr {$ye + 2.0}] $xc
hwire m2 [expr {$ye + 5.32}] 0.5 [expr {$xq + 16.35}] 0.3
hwire m2 [expr {$ye - 5.32}] 0.5 [expr {$xc + 1.35}] 0.3

# Ring the PMOS with an n-well tap, tied to the VDD trunk on the left
# and along the top
box values 5.7um 20.5um 63.5um 49.5um
sky130::nwell_draw
foreach y {24.0 31.0 38.0} {
    via mcon [trunkx VDD] $y
    via via1 [trunkx VDD] $y
}
foreach x {20.0 40.0 60.0} {
    via mcon $x 49.5
    via via1 $x 49.5
}
feed VDD 49.5 62.0
via via2 62.0 49.5
vwire m3 [trunkx VDD] 23.8 49.7


# ---- compensation MIM ----
# Four 20 x 20 units beside the GC trunk. One metal 3 sheet joins the
# bottom plates to VDD, and a metal 4 bar under the array joins the two
# top-plate columns, clear of the inner bottom-plate strip.
set cx 90.0
set cy 29.0
place $mim $cx $cy
rect m3 [expr {$cx - 22.46}] [expr {$cy - 21.0}] [expr {$cx + 22.46}] [expr {$cy + 21.0}]
rect m3 61.8 49.2 [expr {$cx - 22.0}] 49.8
foreach {x1 x2} {-22.065 -2.455 0.995 20.605} {
    rect m4 [expr {$cx + $x1}] [expr {$cy - 23.2}] [expr {$cx + $x2}] [expr {$cy - 21.6}]
}
rect m4 [expr {$cx - 22.065}] [expr {$cy - 23.2}] [expr {$cx + 20.605}] [expr {$cy - 22.4}]

# Tie the top plates to the GC trunk
vwire m3 [trunkx GC] 7.5 30.2
rect m4 [expr {[trunkx GC] - 0.2}] 24.5 [expr {$cx - 21.7}] 25.5
via via3 [trunkx GC] 25.0


# ---- PNP ----
# Place the kit's fixed PNP in its own substrate ring, far from the pair
set px 8.0
set py 52.5
box values ${px}um ${py}um ${px}um ${py}um
sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
box values [expr {$px - 0.8}]um [expr {$py - 0.8}]um [expr {$px + 7.5}]um [expr {$py + 7.5}]um
sky130::subconn_guard_draw

# Join base, collector and ring in local interconnect, then to VSS
rect li [expr {$px - 0.8}] [expr {$py + 2.5}] [expr {$px + 1.2}] [expr {$py + 3.2}]
via mcon [expr {$px - 0.8}] [expr {$py + 2.0}]
via via1 [expr {$px - 0.8}] [expr {$py + 2.0}]
feed VSS [expr {$py + 2.0}] [expr {$px - 0.8}]
vwire m3 [trunkx VSS] 2.2 [expr {$py + 2.2}]

# Take the emitter to the VBE trunk
via via1 [expr {$px + 3.35}] [expr {$py + 3.35}]
feed VBE [expr {$py + 3.35}] [expr {$px + 3.35}]
vwire m3 [trunkx VBE] 6.8 [expr {$py + 3.55}]


# ---- ports ----
# Label the ports and the inner nets on their wires
pin VSS m3 [trunkx VSS] 30.0
pin X m3 [trunkx X] 13.0
pin VBE m3 [trunkx VBE] 30.0
pin NG m2 0.7 4.37
pin GP m2 0.7 [expr {$ye + 5.32}]
pin VDD m2 0.7 [expr {$ye - 4.0}]
pin GPC m2 0.7 [expr {$ye - 5.32}]
pin GC m3 [trunkx GC] 20.0
pin tail m3 [trunkx tail] 6.0
pin d1 m3 [trunkx d1] 20.0
pin s1 m2 30.0 [expr {$ye - 2.0}]

select top cell
gds write weyref_ctat.gds
quit -noprompt
