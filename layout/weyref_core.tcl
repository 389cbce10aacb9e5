# weyref core layout

# Magic writes weyref_core.gds and any generated cell into its working
# folder, so make runs this script from build/layout.

source [file join [file dirname [info script]] draw.tcl]

# Make the unit cells
set nunit  [make sky130_fd_pr__nfet_01v8 w 20 l 20 nf 1 topc 1 botc 0]
set nside  [make sky130_fd_pr__nfet_01v8 w 20 l 2 nf 1 topc 1 botc 0]
set nthin  [make sky130_fd_pr__nfet_01v8 w 1 l 20 nf 1 topc 1 botc 0]
set ncasc  [make sky130_fd_pr__nfet_01v8_lvt w 20 l 1 nf 2 topc 1 botc 0]
set punit  [make sky130_fd_pr__pfet_01v8_lvt w 10 l 20 nf 1 topc 1 botc 1]
set pside  [make sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 1 topc 1 botc 1]
set pthin  [make sky130_fd_pr__pfet_01v8_lvt w 1 l 20 nf 1 topc 1 botc 0]
set pcasc  [make sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 2 topc 1 botc 1]
set string [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    w 0.35 l 68 nx 65 guard 1]
set mim    [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]

load weyref_core

# Lay the global tracks between the PMOS block and the bottom row
# NG sits beside VSS and the PMOS gate lines beside VDD, with a rail wire
# between every two lines of different reference.
set track {VSS 42.0 NG 42.8 VSUB 44.4 VPTAT 45.2 X 46.0 VREF 47.6 GPC 49.2
    GC 50.8 GP 52.4 VDD 53.2}
set shield {VSS 43.6 VSS 46.8 VDD 48.4 VDD 50.0 VDD 51.6}
dict for {net y} $track {hwire m2 $y 0.5 176.5}
foreach {net y} $shield {hwire m2 $y 0.5 176.5}

# Run a met3 trunk from one height to a global track
proc trunk {net x y} {
    global track
    set y2 [dict get $track $net]
    vwire m3 $x $y $y2
    via via2 $x $y2
}


# ---- NMOS pair MN1 : MN2 ----
# 3 x 3 common centroid with MN1 in the middle, dummies on every side
set npitch 23.5
set nrows [list [expr {-$npitch}] 0.0 $npitch]
set ncols {22.5 44.0 65.5}
set thiny [expr {$npitch + 11.67}]
set nslot {VSS -8 VPTAT -4 n2 0 GPC 4}
set ntrunk {VSS 1.5 VPTAT 2.5 n2 3.5 GPC 4.5 NG 5.5}

foreach y $nrows {
    # Place the side dummies and the three units of the row
    foreach x {10.0 78.0} {
        place $nside $x $y
        bridge $x $y 1.145 10.12
        via via1 [expr {$x - 1.145}] [expr {$y - 8}]
    }
    foreach x $ncols {
        place $nunit $x $y
        foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] [expr {$y + 10.12}]}
        if {$y == 0.0 && $x == 44.0} {
            # MN1, diode on NG, source on VSS
            via via1 [expr {$x - 10.145}] [expr {$y - 8}]
            bridge $x $y 10.145 10.12 {1}
        } else {
            via via1 [expr {$x - 10.145}] [expr {$y - 4}]
            via via1 [expr {$x + 10.145}] $y
        }
    }

    # Draw the row buses
    dict for {net dy} $nslot {
        if {$net eq "GPC" && $y != 0.0} continue
        hwire m2 [expr {$y + $dy}] 1.2 [expr {$y == 0.0 ? 84.3 : 79.5}]
        via via2 [dict get $ntrunk $net] [expr {$y + $dy}]
    }
    hwire m2 [expr {$y + 10.12}] 1.2 79.5
    via via2 [dict get $ntrunk NG] [expr {$y + 10.12}]
}

# Place the MN2 cascode at the end of the middle row
place $ncasc 82.5 0.0
foreach dx {-1.29 1.29} {via via1 [expr {82.5 + $dx}] 0.0}
via via1 82.5 4.0
foreach dx {-0.645 0.645} {via via1 [expr {82.5 + $dx}] 10.12}
hwire m2 10.12 79.5 84.3

# Place the thin dummy rows above and below the array
foreach y [list [expr {-$thiny}] $thiny] {
    foreach x $ncols {
        place $nthin $x $y
        bridge $x $y 10.145 0.62
        via via1 $x [expr {$y + 0.62}]
    }
    hwire m2 [expr {$y + 0.62}] 1.2 76.0
    via via2 [dict get $ntrunk VSS] [expr {$y + 0.62}]
}

# Ring the NMOS block with substrate taps, tied to VSS where the VSS buses
# cross. A tap runs between the rows too, since no n-diffusion may lie
# 15 um or more from a p-tap.
set nedge [expr {$thiny + 2.13}]
box values 7.0um [expr {-$nedge}]um 85.5um ${nedge}um
sky130::subconn_guard_draw
foreach y [list [expr {-$npitch / 2.0}] [expr {$npitch / 2.0}]] {
    box values 7.0um [expr {$y - 0.085}]um 85.5um [expr {$y + 0.085}]um
    sky130::subconn_draw
}
foreach y [list [expr {0.62 - $thiny}] [expr {$thiny + 0.62}] \
        [expr {-$npitch - 8}] -8.0 [expr {$npitch - 8}]] {
    via mcon 7.0 $y
    via via1 7.0 $y
}

# Run the NMOS trunks
vwire m3 1.5 [expr {0.42 - $thiny}] 46.8
foreach y {42.0 43.6 46.8} {via via2 1.5 $y}
trunk VPTAT 2.5 [expr {-$npitch - 4.2}]
vwire m3 3.5 [expr {-$npitch - 0.2}] [expr {$npitch + 0.2}]
trunk GPC 4.5 3.8
trunk NG 5.5 [expr {-$npitch + 9.92}]


# ---- resistor string ----
# One row of equal units, a dummy at each end. D dummy, C R2, O ROUT,
# P R1, S R3. Each resistor is symmetric about the middle unit and spread
# evenly, so that every ratio shares the gradients.
set pattern DCOCCOCPCOCCOCCSCOCCOCCOCPCOCCOCPCOCCOCPCOCCOCCOCSCCOCCOCPCOCCOCD
set sx 115.0
place $string $sx 0.0
proc unitx {i} {global sx; return [expr {$sx + ($i - 32) * 0.83}]}

# Name the head nets: series chains turn at alternate ends, left to right
set chain {C {X c VSUB} O {VREF o VSS} P {VPTAT p VSUB}}
set heads [dict create top {} bottom {}]
proc head {side net i} {
    global heads
    dict update heads $side nets {dict lappend nets $net $i}
}
dict for {letter names} $chain {
    lassign $names first prefix last
    set units {}
    for {set i 0} {$i < 65} {incr i} {
        if {[string index $pattern $i] eq $letter} {lappend units $i}
    }
    head bottom $first [lindex $units 0]
    for {set k 1} {$k < [llength $units]} {incr k} {
        set side [expr {$k % 2 ? "top" : "bottom"}]
        head $side $prefix$k [lindex $units [expr {$k - 1}]]
        head $side $prefix$k [lindex $units $k]
    }
    head [expr {[llength $units] % 2 ? "top" : "bottom"}] $last [lindex $units end]
}
for {set i 0} {$i < 65} {incr i} {
    switch [string index $pattern $i] {
        S {head top VSUB $i; head bottom VSS $i}
        D {head top VSS $i; head bottom VSS $i}
    }
}

# X, VREF, VPTAT and VSUB leave on their single bottom head
set landing {X 1 VREF 2 VPTAT 7 VSUB 63}
head top VSUB 63

# Pack the head nets of each side into tracks beside the array
foreach side {top bottom} sign {1 -1} {
    set segments {}
    dict for {net units} [dict get $heads $side] {
        if {[llength $units] < 2 || ($side eq "top" && $net eq "VSS")} continue
        lappend segments [list [tcl::mathfunc::min {*}$units] \
            [tcl::mathfunc::max {*}$units] $net $units]
    }
    # VSS keeps the innermost bottom track for itself
    set ends [expr {$side eq "top" ? -1 : 99}]
    foreach segment [lsort -real -index 0 $segments] {
        lassign $segment first last net units
        set t 0
        if {$net ne "VSS"} {
            while {$t < [llength $ends] && [lindex $ends $t] >= $first} {incr t}
            if {$t == [llength $ends]} {lappend ends -1}
            lset ends $t $last
        }
        set y [expr {$sign * (37.6 + 0.8 * $t)}]
        hwire m2 $y [expr {[unitx $first] - 0.2}] [expr {[unitx $last] + 0.2}]
        foreach i $units {
            set x [unitx $i]
            if {$net eq "VSUB" && $i == 63} continue
            vwire m1 $x [expr {$sign * 35.9}] [expr {$y + $sign * 0.2}] 0.25
            via via1 $x $y
        }
        if {[string is lower [string index $net 0]]} {pin $net m2 [unitx $first] $y}
        dict set tracky $side $net $y
    }
    dict set depth $side [llength $ends]
}

# Tie the dummies' top heads and the ring to VSS
foreach i {0 64} {
    set x [unitx $i]
    vwire m1 $x 35.9 36.9 0.25
    via mcon $x 36.645
    via mcon $x -36.645
}

# Run the string's external nets out beyond its right end
# No trunk crosses the array, because metal over a poly body shifts it by an
# amount the kit does not model and would cover some units and not others.
set t [dict get $depth bottom]
set outx {X 143.2 VREF 144.0 VPTAT 144.8 VSUB 145.6}
dict for {net i} $landing {
    set x [unitx $i]
    set y [expr {-37.6 - 0.8 * $t}]
    vwire m1 $x -35.0 [expr {$y - 0.2}] 0.25
    via via1 $x $y
    set x2 [dict get $outx $net]
    hwire m2 $y [expr {$x - 0.2}] [expr {$x2 + 0.2}]
    via via2 $x2 $y
    trunk $net $x2 $y
    incr t
}
via via2 [unitx 63] [dict get $tracky top VSUB]
trunk VSUB [unitx 63] [dict get $tracky top VSUB]

# Run the bottom VSS track out to the capacitors' VSS plate trunk
set yvss [dict get $tracky bottom VSS]
hwire m2 $yvss [unitx 64] 176.2
via via2 176.0 $yvss


# ---- gate-line MIM capacitors ----
# Place the capacitors: top plate net, bottom plate net, height, top trunk x
set caps {
    NG  VSS -22.0 149.0
    GPC VDD   0.0 148.0
    GP  VDD  22.0 147.0
}
set cx 162.5
set plate {VDD 175.0 VSS 176.0}
foreach {top bottom y x} $caps {
    place $mim $cx $y
    rect m4 [expr {$cx - 10.0}] [expr {$y - 1.0}] [expr {$x - 0.2}] [expr {$y + 1.0}]
    via via3 $x $y
    trunk $top $x $y
    set xb [dict get $plate $bottom]
    rect m4 [expr {$cx + 10.5}] [expr {$y - 1.0}] [expr {$xb + 0.2}] [expr {$y + 1.0}]
    via via3 $xb $y
}
vwire m3 175.0 0.0 22.0
trunk VDD 175.0 0.0
vwire m3 176.0 $yvss -22.0
trunk VSS 176.0 -22.0


# ---- PMOS mirror ----
# Main units are w=10 halves in two rows; each device's two halves sit
# point-symmetric about the array centre, so MP1, MP2, MPB, MPC and MPA
# share one centroid. Gates take the GP line on top or the GC line below.
set y0 62.0
set y1 74.0
set pcols {45.0 66.5 88.0 109.5 131.0}
set rows [list $y0 {
    {mp1 top s1} {mp2 top GP} {mpb bottom s4} {mpc bottom s2} {mpa top s3}
} $y1 {
    {mpa top s3} {mpc bottom s2} {mpb bottom s4} {mp2 top GP} {mp1 top s1}
}]
set pslot {VDD -4 s1 -2 s2 0 s3 2 s4 4}
set ptrunk {NG 20.5 X 21.5 VREF 22.5 GPC 23.5 GP 24.5 s1 25.5 s2 26.5
    s3 27.5 s4 28.5 VDD 29.5 GC 30.5}

foreach {y units} $rows {
    foreach x $pcols unit $units {
        lassign $unit name gate drain
        place $punit $x $y
        via via1 [expr {$x - 10.145}] [expr {$y - 4}]
        if {$drain eq "GP"} {
            bridge $x $y 10.145 5.32 {1}
        } else {
            via via1 [expr {$x + 10.145}] [expr {$y + [dict get $pslot $drain]}]
        }
        set line [expr {$gate eq "top" ? 5.32 : -5.32}]
        foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] [expr {$y + $line}]}
    }
    foreach x {32.5 143.5} {
        place $pside $x $y
        bridge $x $y 1.145 5.32 {-1 1} {-1 1}
        via via1 [expr {$x - 1.145}] [expr {$y - 4}]
    }

    # Draw the gate lines and the VDD bus
    hwire m2 [expr {$y + 5.32}] [expr {[dict get $ptrunk GP] - 0.3}] 142.0
    via via2 [dict get $ptrunk GP] [expr {$y + 5.32}]
    hwire m2 [expr {$y - 5.32}] [expr {[dict get $ptrunk GC] - 0.3}] 142.0
    via via2 [dict get $ptrunk GC] [expr {$y - 5.32}]
    hwire m2 [expr {$y - 4}] [expr {[dict get $ptrunk VDD] - 0.3}] 146.3
    via via2 [dict get $ptrunk VDD] [expr {$y - 4}]
}

# Run a VDD wire between the two rows' gate lines
hwire m2 [expr {($y0 + $y1) / 2.0}] [expr {[dict get $ptrunk VDD] - 0.3}] 142.0
via via2 [dict get $ptrunk VDD] [expr {($y0 + $y1) / 2.0}]

# Draw the source buses, the shared ones running on into the cascodes
foreach {net y} [list s1 [expr {$y0 - 2}] s2 $y0 s3 [expr {$y1 + 2}] s4 [expr {$y1 + 4}]] {
    hwire m2 $y 1.8 142.0
    via via2 [dict get $ptrunk $net] $y
}
foreach {net y} [list s3 [expr {$y0 + 2}] s4 [expr {$y0 + 4}] s1 [expr {$y1 - 2}] s2 $y1] {
    hwire m2 $y [expr {[dict get $ptrunk $net] - 0.3}] 142.0
    via via2 [dict get $ptrunk $net] $y
}

# Run MPB's drain S4 on to the left edge for its port
hwire m2 [expr {$y1 + 4}] 0.5 2.0

# Place the thin dummy rows
foreach y [list [expr {$y0 - 6.89}] [expr {$y1 + 6.895}]] {
    foreach x $pcols {
        place $pthin $x $y
        bridge $x $y 10.145 0.64
        via via1 $x [expr {$y + 0.64}]
    }
    hwire m2 [expr {$y + 0.64}] [expr {[dict get $ptrunk VDD] - 0.3}] 142.0
    via via2 [dict get $ptrunk VDD] [expr {$y + 0.64}]
}

# Place the cascodes, two fingers each: outer strips source, middle drain
set cascodes [list \
    4.5 $y0 s1 NG  10.5 $y0 GP GPC  16.5 $y0 s2 X \
    4.5 $y1 s3 VREF  10.5 $y1 s4 VREF]
set cslot [dict create $y0 {NG -4 s1 -2 s2 0 GP 2 X 4} $y1 {VREF -4 s3 2 s4 4}]
foreach {x y source drain} $cascodes {
    place $pcasc $x $y
    set slots [dict get $cslot $y]
    foreach dx {-2.29 2.29} {
        via via1 [expr {$x + $dx}] [expr {$y + [dict get $slots $source]}]
    }
    if {$drain eq "GPC"} {
        rect m1 [expr {$x - 0.3}] [expr {$y + 4.9}] [expr {$x + 0.3}] [expr {$y + 5.435}]
    } else {
        via via1 $x [expr {$y + [dict get $slots $drain]}]
    }
    foreach dx {-1.145 1.145} {via via1 [expr {$x + $dx}] [expr {$y + 5.32}]}
}
dict for {y slots} $cslot {
    hwire m2 [expr {$y + 5.32}] 1.8 [expr {[dict get $ptrunk GPC] + 0.3}]
    via via2 [dict get $ptrunk GPC] [expr {$y + 5.32}]
    dict for {net dy} $slots {
        if {[string match s* $net]} continue
        hwire m2 [expr {$y + $dy}] 1.8 [expr {[dict get $ptrunk $net] + 0.3}]
        via via2 [dict get $ptrunk $net] [expr {$y + $dy}]
    }
}

# Ring the PMOS block with an n-well tap, tied to VDD at the right
box values 0.5um 53.0um 146.0um 83.0um
sky130::nwell_draw
foreach y [list [expr {$y0 - 4}] [expr {$y1 - 4}]] {
    via mcon 146.0 $y
    via via1 146.0 $y
}

# Run the PMOS trunks
trunk NG 20.5 [expr {$y0 - 4}]
trunk X 21.5 [expr {$y0 + 4}]
trunk VREF 22.5 [expr {$y1 - 4}]
trunk GPC 23.5 [expr {$y1 + 5.32}]
trunk GP 24.5 [expr {$y1 + 5.32}]
trunk VDD 29.5 [expr {$y1 + 6.895 + 0.64}]
vwire m3 29.5 48.2 53.2
foreach {net y} $shield {if {$net eq "VDD"} {via via2 29.5 $y}}
trunk GC 30.5 [expr {$y1 - 5.32}]
foreach {net y} [list s1 [expr {$y0 - 2}] s2 $y0 s3 [expr {$y0 + 2}] s4 [expr {$y0 + 4}]] {
    vwire m3 [dict get $ptrunk $net] [expr {$y - 0.2}] [expr {$y + 12.2}]
}

# Label the ports at the left edge and write the GDS
set ports [dict merge $track [list S4 [expr {$y1 + 4}]]]
set index 1
foreach net {VDD VSS GP GPC GC NG X VSUB VPTAT VREF S4} {
    set y [dict get $ports $net]
    box values 0.6um [expr {$y - 0.2}]um 1.0um [expr {$y + 0.2}]um
    label $net c m2
    port make $index
    incr index
}
select top cell
gds write weyref_core.gds
quit -noprompt
