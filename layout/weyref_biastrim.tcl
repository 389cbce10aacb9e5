# weyref bias trim layout

source [file join [file dirname [info script]] draw.tcl]

# Make the unit cells
set phalf [make sky130_fd_pr__pfet_01v8_lvt w 10 l 20 nf 1 topc 1 botc 1]
set pside [make sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 1 topc 1 botc 1]
set pcasc [make sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 2 topc 1 botc 1]
set outunit [make sky130_fd_pr__pfet_01v8_lvt w 2 l 20 nf 1 topc 1 botc 0]
set pswitch [make sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 topc 1 botc 0]
set nswitch [make sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 topc 1 botc 0]
set pbias [make sky130_fd_pr__pfet_01v8_lvt w 0.42 l 20 nf 1 topc 1 botc 0]
set outcasc [make sky130_fd_pr__pfet_01v8_lvt w 10 l 4 nf 1 topc 1 botc 0]
set nunit [make sky130_fd_pr__nfet_01v8 w 4 l 20 nf 1 topc 1 botc 0]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]

load weyref_biastrim

# Tie a contact strip to the gate contact beside it, toward side dir
proc tie {x y1 y2 dir} {
    rect m1 [expr {$x - 0.115 * $dir}] $y1 [expr {$x + 0.5 * $dir}] $y2
}


# ---- output unit array on GB ----
# Two mirrored columns of 19 units plus a dummy row at each end. A unit is
# a source switch, then the two w=2 devices sharing their middle strip.
# Slot (side, row) pairs with (-side, 20 - row), so every bit group is
# point-symmetric about the centre, except the lone bit 0 unit, which
# shares the centre row with the odd diode unit.
set gy0 28.0
set gpitch 4.0
set lower {D F  B3 F  F B2  D B3  B1 F  B3 D  B2 F  F B3  F D}
set rowgroups {}
for {set r 1} {$r <= 9} {incr r} {
    lappend rowgroups [lrange $lower [expr {2 * $r - 2}] [expr {2 * $r - 1}]]
}
set centre {B0 D}

# Expand the groups into unit names in scan order
set count [dict create D 0 F 0 B0 0 B1 0 B2 0 B3 0]
set units {}
for {set r 1} {$r <= 19} {incr r} {
    if {$r < 10} {
        set pair [lindex $rowgroups [expr {$r - 1}]]
    } elseif {$r == 10} {
        set pair $centre
    } else {
        set mirror [lindex $rowgroups [expr {19 - $r}]]
        set pair [list [lindex $mirror 1] [lindex $mirror 0]]
    }
    foreach side {-1 1} group $pair {
        dict incr count $group
        set k [dict get $count $group]
        switch $group {
            D {set name d$k; set gate VSS}
            F {set name f$k; set gate VSS}
            default {
                set bit [string index $group 1]
                set name b${bit}_$k
                set gate gsw$bit
            }
        }
        lappend units [list $r $side $name $gate [expr {$group eq "D"}]]
    }
}

# Set the channel lines beside the switches, mirrored on each side
set channel {VDD 45.2 VSS 46.0 gsw0 46.8 gsw1 47.6 gsw2 48.4 gsw3 49.2}
set udx -0.6
set gbx 0.6
set gtop [expr {$gy0 + 20 * $gpitch}]

# Place each unit, b by the centre, a outside it, the switch at the edge
foreach unit $units {
    lassign $unit r side name gate diode
    set y [expr {$gy0 + $r * $gpitch}]
    set xb [expr {$side * 11.745}]
    set xa [expr {$side * 32.035}]
    set xs [expr {$side * 43.68}]
    place $outunit $xb $y
    place $outunit $xa $y
    place $pswitch $xs $y

    # Join the switch drain to the unit's source strip
    set ys [expr {$y - 0.18}]
    rect m1 [expr {$side * 42.18}] [expr {$ys - 0.13}] [expr {$side * 43.285}] [expr {$ys + 0.13}]
    pin s$name m1 [expr {$side * 42.7}] $ys

    # Take the switch source to VDD and its gate to its line
    via via1 [expr {$side * 44.075}] $ys
    hwire m2 $ys [expr {$side * 44.075}] [expr {$side * [dict get $channel VDD]}] 0.3
    via via2 [expr {$side * [dict get $channel VDD]}] $ys
    set yg [expr {$y + 0.35}]
    set xg [expr {$side * [dict get $channel $gate]}]
    via via1 $xs $yg
    hwire m2 $yg $xs $xg 0.3
    via via2 $xg $yg

    # Diode units tie the drain to GB, output units run it to UD
    set xd [expr {$side * 1.6}]
    if {$diode} {
        tie $xd [expr {$y + 0.5}] [expr {$y + 1.255}] $side
    } else {
        via via1 $xd $ys
        hwire m2 $ys $xd $udx 0.3
        via via2 $udx $ys
    }
    foreach x [list $xa $xb] {
        foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] [expr {$y + 1.14}]}
    }
}

# Draw the GB lines and place the dummy rows
for {set r 1} {$r <= 19} {incr r} {
    set y [expr {$gy0 + $r * $gpitch + 1.14}]
    hwire m2 $y -42.0 42.0 0.3
    via via2 $gbx $y
}
foreach r {0 20} {
    set y [expr {$gy0 + $r * $gpitch}]
    foreach side {-1 1} {
        set xb [expr {$side * 11.745}]
        set xa [expr {$side * 32.035}]
        place $outunit $xb $y
        place $outunit $xa $y
        foreach x [list $xa $xb] {
            foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] [expr {$y + 1.14}]}
        }
        foreach {x dir} {1.6 1 21.89 -1 21.89 1 42.18 -1} {
            tie [expr {$side * $x}] [expr {$y + 0.5}] [expr {$y + 1.255}] [expr {$side * $dir}]
        }
        via via2 [expr {$side * 45.2}] [expr {$y + 1.14}]
    }
    hwire m2 [expr {$y + 1.14}] -45.4 45.4 0.3
}

# Run the channel lines and the centre lines
foreach side {-1 1} {
    dict for {net x} $channel {
        if {$net eq "VDD"} continue
        vwire m3 [expr {$side * $x}] [dict get {VSS 21.0 gsw0 21.8 gsw1 22.6 gsw2 23.4 gsw3 24.2} $net] \
            [expr {$gtop - 3.4}] 0.3
    }
    vwire m3 [expr {$side * 45.2}] [expr {$gy0 - 2.0}] 163.5 0.3
}
vwire m3 $udx 11.5 [expr {$gtop - 3.4}] 0.3
vwire m3 $gbx -0.155 [expr {$gtop - 2.6}] 0.3
pin UD m3 $udx 60.0
pin GB m3 $gbx 60.0


# ---- quarter copies of IP and IC ----
# Each copy is four series stages of two w=10 halves, folded into two rows
# of four abutted halves that share their strips, so the rows' strips land
# on the same nets and join in metal 3.
set quarter {156.6 GP 143.4 GP 130.2 GC 117.0 GC}
set stripx {-40.58 -20.29 0.0 20.29 40.58}
foreach {y gate} $quarter {
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {[lindex $stripx $k] + 10.145}]
        place $phalf $x $y
        set line [expr {$gate eq "GP" ? 5.32 : -5.32}]
        foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] [expr {$y + $line}]}
    }
    via via1 [lindex $stripx 0] $y
    foreach x [lrange $stripx 1 end] {stack $x $y}

    # Draw the gate line out to its trunk
    set trunk [expr {$gate eq "GP" ? -47.0 : -48.0}]
    hwire m2 [expr {$y + $line}] [expr {$trunk - 0.2}] 40.4 0.4
    via via2 $trunk [expr {$y + $line}]

    # Place the side dummies, tied to VDD
    foreach x {-42.935 42.935} {
        place $pside $x $y
        bridge $x $y 1.145 5.32 {-1 1} {-1 1}
    }
    via via1 -44.08 $y
    hwire m2 $y -45.2 -40.58 0.3
    via via2 -45.2 $y
    via via1 44.08 $y
    hwire m2 $y 44.08 45.2 0.3
    via via2 45.2 $y
}

# Join the rows of each copy
foreach {top bottom prefix} {156.6 143.4 pp 130.2 117.0 pc} {
    for {set k 1} {$k <= 4} {incr k} {
        set x [lindex $stripx $k]
        vwire m3 $x $bottom $top 0.3
        pin $prefix$k m3 $x [expr {($top + $bottom) / 2.0}]
    }
}
vwire m3 -47.0 148.72 166.0 0.3
vwire m3 -48.0 111.68 166.0 0.3

# Place the GPC cascodes into NB at the ends of the middle rows
set xc 47.58
foreach {y slot} {143.4 -3.0 130.2 3.0} {
    place $pcasc $xc $y
    set ys [expr {$y + $slot}]
    foreach x [list 40.58 [expr {$xc - 2.29}] [expr {$xc + 2.29}]] {via via1 $x $ys}
    hwire m2 $ys 40.58 [expr {$xc + 2.29}] 0.3
    via via1 $xc $y
    hwire m2 $y $xc 50.8 0.3
    via via2 50.8 $y
}
rect m1 [expr {$xc - 2.0}] 135.4 [expr {$xc + 2.0}] 138.2
stack [expr {$xc - 1.145}] 136.8
vwire m3 [expr {$xc - 1.145}] 136.8 166.0 0.3
vwire m3 50.8 2.12 143.4 0.3
pin NB m3 50.8 80.0


# ---- NMOS sum mirror and the switch inverters ----
# Place MND1, MNO, MNC and MND2 between two dummies, sources on the left
set nslot {VSS -1.155 GB -0.155 GOC 0.845}
set nrow {-53.75 dummy -32.25 NB -10.75 GB 10.75 GOC 32.25 NB 53.75 dummy}
foreach {x drain} $nrow {
    place $nunit $x 0.0
    set left [expr {$x - 10.145}]
    set right [expr {$x + 10.145}]
    via via1 $left [dict get $nslot VSS]
    switch $drain {
        dummy {
            tie $left 1.5 2.235 1
            tie $right 1.5 2.235 -1
        }
        NB {
            tie $right 1.5 2.235 -1
            foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] 2.12}
        }
        default {
            via via1 $right [dict get $nslot $drain]
            foreach dx {-6 0 6} {via via1 [expr {$x + $dx}] 2.12}
        }
    }
}
hwire m2 -1.155 -66.0 76.7 0.4
hwire m2 -0.155 -0.605 $gbx 0.3
via via2 $gbx -0.155
hwire m2 0.845 20.895 44.5 0.3
via via2 44.5 0.845
hwire m2 2.12 -42.0 50.8 0.4
via via2 50.8 2.12

# Ring the NMOS with a substrate tap, tied to VSS at both sides
box values -66.0um -7.5um 66.0um 4.0um
sky130::subconn_guard_draw
foreach x {-66.0 66.0} {
    via mcon $x -1.155
    via via1 $x -1.155
}

# Place the inverters, each pfet above its nfet
set invx {-43.0 -39.5 -36.0 -32.5}
foreach x $invx bit {0 1 2 3} {
    place $nswitch $x -5.5
    place $pswitch $x 8.8
    set xo [expr {$x + 1.2}]

    # Tie the sources to the rings
    vwire m1 [expr {$x - 0.395}] -7.5 -5.6 0.23
    via mcon [expr {$x - 0.395}] -7.5
    vwire m1 [expr {$x - 0.395}] 7.0 8.7 0.23
    via mcon [expr {$x - 0.395}] 7.0

    # Bring the drains out to the bit's switch line
    foreach y {-5.655 8.62} {
        via via1 [expr {$x + 0.395}] $y
        hwire m2 $y [expr {$x + 0.395}] $xo 0.26
        via via2 $xo $y
    }
    set ybus [expr {21.8 + 0.8 * $bit}]
    vwire m3 $xo -5.655 $ybus 0.3
    pin gsw$bit m3 $xo 15.0

    # Run the bit input from the bottom edge through both gates
    stack $x -5.17
    stack $x 9.15
    vwire m3 $x -9.5 9.15 0.3
    pin BT$bit m3 $x -9.3
}

# Draw the switch buses that join the two channels
foreach net {VSS gsw0 gsw1 gsw2 gsw3} y {21.0 21.8 22.6 23.4 24.2} {
    set x1 [expr {$net eq "VSS" ? -50.6 : -50.0}]
    hwire m2 $y $x1 49.6 0.4
    foreach side {-1 1} {via via2 [expr {$side * [dict get $channel $net]}] $y}
}
foreach bit {0 1 2 3} {
    via via2 [expr {[lindex $invx $bit] + 1.2}] [expr {21.8 + 0.8 * $bit}]
}
vwire m3 -50.6 -1.155 21.0 0.3
via via2 -50.6 21.0
via via2 -50.6 -1.155


# ---- output cascode and its bias ----
# Place the GOC diode stack, two w=0.42 devices sharing the middle strip
place $pbias 12.2 8.8
place $pbias 32.49 8.8
vwire m1 2.055 7.0 8.7 0.23
via mcon 2.055 7.0
rect m1 22.1 9.05 22.6 9.25
tie 42.635 8.6 9.265 -1
via via1 42.635 8.62
hwire m2 8.62 42.635 44.5 0.3
via via2 44.5 8.62
vwire m3 44.5 0.845 18.64 0.3
pin GOC m3 44.5 5.0

# Place the cascode into IBO, its source on UD and its gate on GOC
place $outcasc -10.0 13.5
via via1 -12.145 11.5
hwire m2 11.5 -12.145 $udx 0.3
via via2 $udx 11.5
stack -7.855 15.5
vwire m3 -7.855 -9.5 15.5 0.3
pin IBO m3 -7.855 -9.3
via via1 -10.0 18.64
hwire m2 18.64 -10.0 44.5 0.4
via via2 44.5 18.64


# ---- n-well ring and taps ----
# Ring every PMOS with an n-well tap. A tap strip runs between the rows
# too, since no p-diffusion may lie 15 um or more from an n-tap.
box values -52.0um 7.0um 52.0um 163.5um
sky130::nwell_draw
for {set r 0} {$r <= 21} {incr r} {
    ntap -52.0 52.0 [expr {$gy0 - 2.0 + $r * $gpitch}]
}
foreach y {123.6 136.8 150.0} {ntap -52.0 52.0 $y}

# Tie the ring to the VDD bus along the top
hwire m2 163.5 -45.4 75.7 0.4
foreach x {-30.0 0.0 30.0} {
    via mcon $x 163.5
    via via1 $x 163.5
}
foreach x {-45.2 45.2 75.5} {via via2 $x 163.5}


# ---- gate-line MIM capacitors ----
# Top plate net, bottom plate net, height, top plate trunk x
set mx 63.5
set plate {VDD 75.5 VSS 76.7}
foreach {top bottom y x} {GOC VDD 10.0 44.5  NB VSS 45.0 50.8  GB VDD 94.0 0.6} {
    place $mim $mx $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$mx - 10.0}] [expr {$y + 0.5}]
    via via3 $x $y
    set xb [dict get $plate $bottom]
    rect m4 [expr {$mx + 10.5}] [expr {$y - 1.0}] [expr {$xb + 0.2}] [expr {$y + 1.0}]
    via via3 $xb $y
}
vwire m3 75.5 9.0 163.5 0.3
vwire m3 76.7 -1.155 46.0 0.3
via via2 76.7 -1.155


# ---- ports ----
# Label the supplies and the core's gate lines, then write the GDS
pin VDD m2 0.0 163.5
pin VSS m2 70.0 -1.155
pin GP m3 -47.0 165.8
pin GC m3 -48.0 165.8
pin GPC m3 [expr {$xc - 1.145}] 165.8

select top cell
gds write weyref_biastrim.gds
quit -noprompt
