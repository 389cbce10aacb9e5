# weyref TC trim layout

source [file join [file dirname [info script]] draw.tcl]

# Read the bit count and the GT diode count of the schematic
set root [file join [file dirname [info script]] ..]
set file [open [file join $root spice tctrim_bits]]
set bits [string trim [read $file]]
close $file
set file [open [file join $root spice weyref_tctrim.spice]]
set diodes [regexp -all -line {^xmpd[0-9]+ } [read $file]]
close $file

# Make the unit cells
set unit   [make sky130_fd_pr__pfet_01v8 w 2 l 20 nf 1 topc 1 botc 0]
set phalf  [make sky130_fd_pr__pfet_01v8_lvt w 10 l 20 nf 1 topc 1 botc 1]
set pcasc  [make sky130_fd_pr__pfet_01v8_lvt w 20 l 2 nf 1 topc 1 botc 1]
set nfold  [make sky130_fd_pr__nfet_01v8 w 10 l 20 nf 1 topc 1 botc 0]
set ncasc  [make sky130_fd_pr__nfet_01v8_lvt w 10 l 1 nf 1 topc 1 botc 0]
set switch [make sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 topc 0 botc 1]
set pinv   [make sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 topc 1 botc 0]
set ninv   [make sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 topc 0 botc 1]
set mim    [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]

load weyref_tctrim


# ---- trim array ----
# Size the array near square: odd counts of columns and rows, so that
# the middle cell holds the LSB unit
set units [expr {(1 << $bits) - 1 + $diodes}]
set pitchx 22.0
set pitchy 3.0
set cols [expr {2 * round((sqrt($units * $pitchy / $pitchx) - 1) / 2.0) + 1}]
set rows [expr {int(ceil(double($units) / $cols))}]
if {$rows % 2 == 0} {incr rows}
set cells [expr {$rows * $cols}]
set centre [expr {($cells - 1) / 2}]
set spare [expr {$cells - $units}]

# Deal the units out in pairs point-symmetric about the centre, each net
# in proportion to its count along the rows, so that every bit and the
# GT diode share one centroid. An odd diode count leaves one diode unit
# just below the centre, against a spare dummy just above it.
set slot [lrepeat $cells D]
lset slot $centre B0
set mixed -1
if {$diodes % 2} {
    set mixed [expr {$centre - $cols}]
    lset slot $mixed GT
}
set demand {}
for {set bit [expr {$bits - 1}]} {$bit >= 1} {incr bit -1} {
    lappend demand B$bit [expr {1 << ($bit - 1)}]
}
lappend demand GT [expr {$diodes / 2}] D [expr {$spare / 2}]
set total 0
set given [dict create]
foreach {net count} $demand {
    incr total $count
    dict set given $net 0
}
set dealt 0
for {set k 0} {$k < $centre} {incr k} {
    if {$k == $mixed} continue
    set best ""
    set lag -1e9
    foreach {net count} $demand {
        set behind [expr {double($count) * ($dealt + 1) / $total - [dict get $given $net]}]
        if {$behind > $lag} {
            set best $net
            set lag $behind
        }
    }
    dict incr given $best
    lset slot $k $best
    lset slot [expr {$cells - 1 - $k}] $best
    incr dealt
}

# Map columns and rows to um, with the dummy ring at -1 and at cols or rows
proc colx {c} {global pitchx; return [expr {$pitchx * ($c + 1.5)}]}
proc rowy {r} {global pitchy; return [expr {2.0 + $pitchy * ($r + 1)}]}
set top [expr {[rowy $rows] + 2.0}]
set right [expr {$pitchx * ($cols + 2)}]

# Set the track offsets from a column's centre, VDD and GT first, then the bits MSB first
set track [dict create VDD -8.6 GT -7.6]
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    dict set track B$bit [expr {-6.6 + ($bits - 1 - $bit)}]
}

# Draw one unit with the same source and drain stubs in every cell, so
# that only the vias differ. A dummy ties its gate and drain to VDD.
proc unit {x y net} {
    global unit track
    place $unit $x $y
    rect m1 [expr {$x - 10.26}] [expr {$y - 0.33}] [expr {$x - 8.4}] [expr {$y - 0.03}]
    rect m1 [expr {$x - 7.8}] [expr {$y - 0.33}] [expr {$x + 10.26}] [expr {$y - 0.03}]
    via via1 [expr {$x - 8.6}] [expr {$y - 0.18}]
    if {$net eq "D"} {
        via via1 [expr {$x - 8.6}] [expr {$y + 1.14}]
        bridge $x $y 10.145 1.14 {1}
    } else {
        via via1 [expr {$x - 7.6}] [expr {$y + 1.14}]
        via via1 [expr {$x + [dict get $track $net]}] [expr {$y - 0.18}]
    }
}

# Place the units, noting how far up each track must run
set reach [dict create]
for {set c -1} {$c <= $cols} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        set net D
        if {$c >= 0 && $c < $cols && $r >= 0 && $r < $rows} {
            set net [lindex $slot [expr {$r * $cols + $c}]]
        }
        unit [colx $c] [rowy $r] $net
        if {$net eq "D"} continue
        foreach {line height} [list $net 0.02 GT 1.34] {
            set height [expr {[rowy $r] + $height}]
            if {![dict exists $reach $c $line] || [dict get $reach $c $line] < $height} {
                dict set reach $c $line $height
            }
        }
    }
    dict set reach $c VDD $top
}

# Ring each column with an n-well tap, shared with its neighbours, so that
# every unit sees the same taps on both sides; tie the taps to VDD
for {set c -1} {$c <= $cols} {incr c} {
    set x [colx $c]
    box values [expr {$x - $pitchx / 2}]um 0um [expr {$x + $pitchx / 2}]um ${top}um
    sky130::nwell_draw
    foreach y [list 0.0 $top] {
        via mcon [expr {$x - 8.6}] $y
        via via1 [expr {$x - 8.6}] $y
    }
}


# ---- column beside the array: IP copy, NMOS fold, MIMs ----
set gttrunk [expr {$right + 2.5}]
set cascx [expr {$right + 6.0}]
set foldx [expr {$cascx + 11.6}]
set pcascx [expr {$cascx + 0.5}]
set halfx [expr {$cascx + 13.0}]
set nfline [expr {$cascx - 0.645}]
set vssline [expr {$foldx + 10.145}]
set vddtrunk [expr {$halfx + 10.145}]
set vsstrunk [expr {$vddtrunk + 2.4}]

# Place the NMOS fold, four diode units and the output unit in the
# middle, each with its l=1 cascode on the left
set foldy {7.25 19.75 32.25 44.75 57.25}
set outrow 2
foreach y $foldy {
    place $nfold $foldx $y
    place $ncasc $cascx $y
    rect m1 [expr {$cascx + 0.53}] [expr {$y - 1.0}] [expr {$foldx - 10.03}] [expr {$y + 1.0}]
    rect m1 [expr {$cascx + 0.48}] [expr {$y + 5.005}] [expr {$foldx - 9.98}] [expr {$y + 5.235}]
    rect m1 [expr {$cascx - 0.8}] [expr {$y + 5.005}] [expr {$cascx - 0.48}] [expr {$y + 5.235}]
    via via1 $nfline [expr {$y + 5.25}]
    via via1 $vssline $y
}
foreach y [lreplace $foldy $outrow $outrow] {
    bridge $cascx $y 0.645 5.12 {-1}
    via via1 $nfline $y
}

# Take the output cascode's drain to the GT trunk
set gtstub [expr {[lindex $foldy $outrow] - 2.0}]
hwire m1 $gtstub [expr {$gttrunk - 0.2}] [expr {$cascx - 0.53}] 0.3
via via1 $gttrunk $gtstub
via via2 $gttrunk $gtstub

# Ring the fold with a substrate tap, with taps between the rows too
box values [expr {$cascx - 1.6}]um 1.0um [expr {$foldx + 11.0}]um 63.5um
sky130::subconn_guard_draw
set taps {1.0 13.5 26.0 38.5 51.0 63.5}
foreach y [lrange $taps 1 end-1] {
    box values [expr {$cascx - 1.6}]um [expr {$y - 0.085}]um [expr {$foldx + 11.0}]um [expr {$y + 0.085}]um
    sky130::subconn_draw
}
foreach y $taps {
    via mcon $vssline $y
    via via1 $vssline $y
}

# Run the fold's VSS and NF lines
vwire m2 $vssline 1.0 63.5 0.3
vwire m2 $nfline [expr {[lindex $foldy 0] - 0.2}] 79.0 0.3
foreach y {1.0 63.5} {
    hwire m2 $y $vssline $vsstrunk 0.3
    via via2 $vsstrunk $y
}

# Place the IP copy as the core's two w=10 halves above each other, with
# the l=2 cascode on the left
place $pcasc $pcascx 79.0
foreach y {73.0 85.0} {
    place $phalf $halfx $y
    rect m1 [expr {$pcascx + 1.03}] [expr {$y - 1.0}] [expr {$halfx - 10.03}] [expr {$y + 1.0}]
    via via1 $vddtrunk $y
    via via2 $vddtrunk $y
    foreach dy {-5.32 5.32} {via via1 [expr {$halfx - 8.0}] [expr {$y + $dy}]}
}

# Wire the cascode's drain to NF and its gates to GPC
via via1 $nfline 79.0
foreach dy {-10.32 10.32} {via via1 $pcascx [expr {79.0 + $dy}]}

# Ring the IP copy with an n-well tap tied to VDD
box values [expr {$cascx - 1.6}]um 66.0um [expr {$halfx + 11.0}]um 92.0um
sky130::nwell_draw
foreach y {66.0 92.0} {
    via mcon $vddtrunk $y
    via via1 $vddtrunk $y
    via via2 $vddtrunk $y
}
vwire m2 $vddtrunk 66.0 92.0 0.3

# Run GP and GPC up to the top edge
vwire m2 [expr {$halfx - 8.0}] 67.5 [expr {$top + 1.0}] 0.3
vwire m2 $pcascx 68.5 [expr {$top + 1.0}] 0.3

# Place the MIMs over the fold (NF to VSS) and over the IP copy (GT to
# VDD), top plates leaving on the left and bottom plates on the right
place $mim $foldx 32.25
place $mim $foldx 79.0

# Land the NF plate above its MIM, because unrelated metal 3 must keep
# 1.34 um from a MIM and the NF line runs closer than that
rect m4 [expr {$nfline - 0.2}] 31.25 [expr {$foldx - 9.5}] 33.25
vwire m4 $nfline 31.25 46.2
via via3 $nfline 46.0
via via2 $nfline 46.0
rect m3 [expr {$nfline - 0.3}] 45.7 [expr {$nfline + 0.3}] 46.3

# Tie the other plates to their trunks
rect m4 [expr {$gttrunk - 0.2}] 78.0 [expr {$foldx - 9.5}] 80.0
via via3 $gttrunk 79.0
rect m4 [expr {$foldx + 10.5}] 31.25 [expr {$vsstrunk + 0.2}] 33.25
via via3 $vsstrunk 32.25
rect m4 [expr {$foldx + 10.5}] 78.0 [expr {$vddtrunk + 0.2}] 80.0
via via3 $vddtrunk 79.0


# ---- buses under the array ----
# Stack one metal-3 bus a net and drop each track to its own bus
set buses [list GT VDD]
for {set bit 0} {$bit < $bits} {incr bit} {lappend buses B$bit}
set busheight [dict create]
set y -1.5
foreach net $buses {
    dict set busheight $net $y
    set y [expr {$y - 0.8}]
}
set bottom [expr {$y + 0.8}]
set busspan [dict create VDD [list 0.5 $vddtrunk] GT [list $gttrunk]]
set obstacles {0.5}
dict for {c nets} $reach {
    dict for {net height} $nets {
        set x [expr {[colx $c] + [dict get $track $net]}]
        set y [dict get $busheight $net]
        vwire m2 $x $y $height 0.3
        via via2 $x $y
        dict lappend busspan $net $x
        lappend obstacles $x
    }
}


# ---- switches and their drivers ----
# Set the rows of switches, inverters and rails
set switchy [expr {$bottom - 3.0}]
set ninvy [expr {$switchy - 2.4}]
set pinvy [expr {$ninvy - 2.2}]
set vssy [expr {$ninvy + 1.2}]
set vddy [expr {$pinvy - 1.3}]

# Find a drop for a bus inside a group, clear of every array track
proc drop {left right} {
    global obstacles
    for {set x [expr {$left + 0.5}]} {$x < $right - 0.3} {set x [expr {$x + 0.1}]} {
        set clear 1
        foreach other $obstacles {
            if {abs($x - $other) < 0.7} {set clear 0}
        }
        if {$clear} {return $x}
    }
    error "no drop for the group at $left"
}

# Place the groups LSB first, one switch a unit, each group at least wide
# enough for its two inverters
set x 2.0
for {set bit 0} {$bit < $bits} {incr bit} {
    set count [expr {1 << $bit}]
    set left $x
    set width [expr {max($count * 1.4, 5.0)}]
    set x [expr {$left + $width + 1.0}]
    for {set m 0} {$m < $count} {incr m} {
        set switchx [expr {$left + 0.7 + 1.4 * $m}]
        place $switch $switchx $switchy
        rect m1 [expr {$switchx - 0.51}] [expr {$switchy + 0.365}] [expr {$switchx - 0.28}] [expr {$switchy + 2.0}]
        via via1 [expr {$switchx - 0.395}] [expr {$switchy + 2.0}]
        rect m1 [expr {$switchx + 0.28}] [expr {$switchy + 0.365}] [expr {$switchx + 0.51}] [expr {$switchy + 1.2}]
        via via1 [expr {$switchx + 0.395}] [expr {$switchy + 1.2}]
    }
    hwire m1 [expr {$switchy - 0.33}] $left [expr {$left + $width}] 0.23

    # Drop the bit's bus to its drain line
    set dropx [drop $left [expr {$left + $width}]]
    lappend obstacles $dropx
    dict lappend busspan B$bit $dropx
    vwire m2 $dropx [expr {$switchy + 2.0}] [dict get $busheight B$bit] 0.3
    via via2 $dropx [dict get $busheight B$bit]
    hwire m2 [expr {$switchy + 2.0}] [expr {min($left + 0.305, $dropx - 0.15)}] \
        [expr {max($left + 1.4 * $count - 0.805, $dropx + 0.15)}] 0.3

    # Place the two inverters under the group: TC to D, D to E
    set xa [expr {$left + 1.0}]
    set xb [expr {$xa + 2.4}]
    foreach xi [list $xa $xb] {
        place $ninv $xi $ninvy
        place $pinv $xi $pinvy
        rect m1 [expr {$xi - 0.2}] [expr {$pinvy + 0.465}] [expr {$xi + 0.2}] [expr {$ninvy - 0.445}]
        rect m1 [expr {$xi - 0.76}] [expr {$ninvy + 0.365}] [expr {$xi - 0.53}] $vssy
        via mcon [expr {$xi - 0.645}] $vssy
        rect m1 [expr {$xi - 0.76}] $vddy [expr {$xi - 0.53}] [expr {$pinvy - 0.39}]
        via mcon [expr {$xi - 0.645}] $vddy
        via via1 [expr {$xi + 0.645}] [expr {$pinvy - 0.18}]
        via via1 [expr {$xi + 0.645}] [expr {$ninvy + 0.155}]
        via via1 $xi [expr {$pinvy + 1.11}]
    }
    vwire m2 [expr {$xa + 0.645}] [expr {$pinvy - 0.18}] [expr {$ninvy + 0.155}] 0.3
    hwire m2 [expr {$pinvy + 1.11}] [expr {$xa + 0.645}] $xb 0.3
    vwire m2 $xa [expr {$vddy - 1.0}] [expr {$pinvy + 1.11}] 0.3
    vwire m2 [expr {$xb + 0.645}] [expr {$pinvy - 0.18}] [expr {$switchy - 0.36}] 0.3
    via via1 [expr {$xb + 0.645}] [expr {$switchy - 0.36}]
    pin TC$bit m2 $xa [expr {$vddy - 0.9}]
    set lastx $xb
}

# Run VREF along the switches' sources
set rowend [expr {$x - 1.0}]
hwire m2 [expr {$switchy + 1.2}] 2.0 [expr {$rowend - 0.3}] 0.3

# Lay the rails: VSS over a substrate tap between the switches and the
# inverters, VDD over the inverters' n-well tap
set edge [expr {max($rowend, $vsstrunk) + 1.5}]
box values -2.0um [expr {$vssy - 0.085}]um ${edge}um [expr {$vssy + 0.085}]um
sky130::subconn_draw
hwire m1 $vssy -2.0 $edge
foreach xt [list -2.0 $edge] {via mcon $xt $vssy}
box values 1.4um ${vddy}um [expr {$lastx + 1.6}]um [expr {$pinvy + 1.0}]um
sky130::nwell_draw
hwire m1 $vddy 0.2 [expr {$lastx + 1.7}]

# Run the buses and the VDD and VSS trunks
foreach net $buses {
    set xs [dict get $busspan $net]
    hwire m3 [dict get $busheight $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}
vwire m2 0.5 $vddy [dict get $busheight VDD] 0.3
via via2 0.5 [dict get $busheight VDD]
via via1 0.5 $vddy
vwire m3 $gttrunk [dict get $busheight GT] 79.0
via via2 $gttrunk [dict get $busheight GT]
vwire m3 $vddtrunk [dict get $busheight VDD] 92.0
via via2 $vddtrunk [dict get $busheight VDD]
vwire m3 $vsstrunk $vssy 63.5
via via2 $vsstrunk $vssy
via via1 $vsstrunk $vssy

# Ring the block with a substrate tap
set floor [expr {$vddy - 1.9}]
box values -2.0um ${floor}um ${edge}um [expr {$top + 2.0}]um
sky130::subconn_guard_draw


# ---- labels ----
# Label the ports, then GT, NF and the bit buses so that extraction keeps
# their names
pin VDD m1 1.0 $vddy
pin VSS m1 -1.0 $vssy
pin VREF m2 2.3 [expr {$switchy + 1.2}]
pin GP m2 [expr {$halfx - 8.0}] [expr {$top + 0.8}]
pin GPC m2 $pcascx [expr {$top + 0.8}]
pin NF m2 $nfline 60.0
foreach net $buses {
    if {$net ne "VDD"} {
        pin $net m3 [expr {[tcl::mathfunc::min {*}[dict get $busspan $net]] + 0.1}] [dict get $busheight $net]
    }
}

# Write the GDS
select top cell
gds write weyref_tctrim.gds
