# weyref start-up layout

source [file join [file dirname [info script]] draw.tcl]

# Count the stacked units in the schematic
set root [file join [file dirname [info script]] ..]
set file [open [file join $root spice weyref_startup.spice]]
set netlist [read $file]
close $file
foreach {name prefix} {detector xmdet hold xmhl divider xmref sinks xmhs} {
    set $name [regexp -all -line "^$prefix\[0-9\]+ " $netlist]
}

# Make the unit cells
set phalf  [make sky130_fd_pr__pfet_01v8_lvt w 10 l 20 nf 1 topc 1 botc 1]
set nlong  [make sky130_fd_pr__nfet_01v8 w 0.5 l 20 nf 1 topc 1 botc 0]
set plong  [make sky130_fd_pr__pfet_01v8 w 0.5 l 20 nf 1 topc 1 botc 0]
set pdiode [make sky130_fd_pr__pfet_01v8 w 4.2 l 2 nf 1 topc 1 botc 0]
set pinv   [make sky130_fd_pr__pfet_01v8 w 0.42 l 4 nf 1 topc 1 botc 0]
set ninv   [make sky130_fd_pr__nfet_01v8 w 0.42 l 4 nf 1 topc 1 botc 0]
set mim    [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]

load weyref_startup

# Place a series stack of abutted l=20 units in two rows. The first row
# runs from x0 toward dir and the second comes back, so both rows end on
# the fold strip. Returns the fold strip and the far end strip.
set pitch 20.29
proc fold {cell count x0 y rowpitch {dir 1}} {
    global pitch
    set step [expr {$dir * $pitch}]
    set upper [expr {($count + 1) / 2}]
    set turn [expr {$x0 + $upper * $step}]
    set end [expr {$turn - ($count - $upper) * $step}]
    for {set k 0} {$k < $upper} {incr k} {
        place $cell [expr {$x0 + ($k + 0.5) * $step}] $y
    }
    for {set k 0} {$k < $count - $upper} {incr k} {
        place $cell [expr {$turn - ($k + 0.5) * $step}] [expr {$y - $rowpitch}]
    }
    return [list $turn $end]
}

# Strap a tap line with metal 1, contacted every 3 um or so
proc strap {x1 y1 x2 y2} {
    set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    set count [expr {max(2, int($length / 3.0))}]
    if {$y1 == $y2} {
        hwire m1 $y1 $x1 $x2 0.23
    } else {
        vwire m1 $x1 $y1 $y2 0.23
    }
    for {set k 1} {$k < $count} {incr k} {
        via mcon [expr {$x1 + ($x2 - $x1) * $k / $count}] \
            [expr {$y1 + ($y2 - $y1) * $k / $count}]
    }
}


# ---- floor plan ----
# Rows from the top: the detector and its hold copy side by side, an
# n-tap line, the small PMOS row, then the NMOS rows in their own ring.
set ya 0.0
set rowpitch 10.64
set yb [expr {$ya - $rowpitch}]
set ytap -17.5
set yc -20.0
set ynwell -25.5
set ypsub -27.0
set yn1 -29.5
set yn2 -33.5
set yjoin -23.5
set ysen -31.5
set yd -35.0
set yen -35.8
set ybottom -37.0
set left -3.0

# Set the gate line and strip offsets of the w=0.5 l=20 cell
set nline 0.37
set nstrip -0.155

# The enable pair sits in the gap between the detector's columns and the
# hold's
set span [expr {max(($detector + 1) / 2, ($divider + 1) / 2) * $pitch}]
set xinv [expr {$span + 5.0}]
set holdx [expr {$span + 10.0}]
set upper [expr {min($sinks, ($hold + 1) / 2 - 1)}]
set lower [expr {$sinks - $upper + 1}]
set right [expr {$holdx + max(($hold + 1) / 2, $upper + 1, $lower) * $pitch + 3.18}]


# ---- release detector and hold reference ----
# Both stacks fold the same way, the hold beside the detector, so that
# the hold's leak follows the detector's. The rows are one gate-contact
# pitch apart and share the middle gate line.
set lines [list [expr {$ya + 5.32}] [expr {$ya - 5.32}] [expr {$yb - 5.32}]]
lassign [fold $phalf $detector 0.0 $ya $rowpitch] dturn dend
lassign [fold $phalf $hold $holdx $ya $rowpitch] hturn hend

# Join the detector's gate lines to GP at the left
foreach y $lines {
    hwire m1 $y -1.2 [expr {$dturn - 0.18}] 0.23
    via via1 -1.2 $y
}
vwire m2 -1.2 [lindex $lines 2] [lindex $lines 0] 0.3

# Tie the hold's gate lines and its top strip to VDD
set hx [expr {$holdx - 1.5}]
foreach y $lines {hwire m1 $y $hx [expr {$hturn - 0.18}] 0.23}
vwire m1 $hx [lindex $lines 2] $ya 0.3
vwire m1 $hx $ya 7.5 0.3
hwire m1 $ya $hx $holdx 0.3
hwire m1 $ya $left 0.0 0.3

# Join each stack's rows at its fold strip
foreach x [list $dturn $hturn] {
    via via1 $x [expr {$ya + 2.0}]
    via via1 $x [expr {$yb - 2.0}]
    vwire m2 $x [expr {$yb - 2.0}] [expr {$ya + 2.0}] 0.3
}

# Take SEN and HB down from the far ends in metal 3
set ylow [expr {$yb - 2.0}]
stack $dend $ylow
vwire m3 $dend [expr {$yjoin - 0.2}] $ylow
stack $hend $ylow
vwire m3 $hend [expr {$yn1 + $nstrip}] $ylow
stack $hend [expr {$yn1 + $nstrip}]
pin HB m3 $hend -22.0


# ---- injector, diode and enable pfet ----
# The injector pair shares its middle strip i1. The diode's gate sits on
# the injector's gate line, which carries D across.
set xi1 [expr {0.5 * $pitch}]
set xi2 [expr {1.5 * $pitch}]
set xng [expr {2.0 * $pitch}]
set xdio [expr {$holdx + 6.84}]
set ydio [expr {$yc + 0.39 - 2.24}]
set yinv -20.5

# Place the injector's upper device and tie its source to the ring
place $plong $xi1 $yc
vwire m1 0.0 $ynwell [expr {$yc - 0.2}] 0.23

# Place the lower device and run its drain to the NG gate lines
place $plong $xi2 $yc
hwire m1 [expr {$yc + 0.39}] 0.18 $xdio 0.23
via via1 $xng [expr {$yc - 0.18}]
set dspan [expr {(($divider + 1) / 2) * $pitch}]
set xdrop [expr {min($xng + 3.5, $dspan - 5.0)}]
hwire m2 [expr {$yc - 0.18}] $xng $xdrop 0.3
vwire m2 $xdrop [expr {$yn1 + $nline}] [expr {$yc - 0.18}] 0.3
via via1 $xdrop [expr {$yn1 + $nline}]

# Place the diode, drain on its gate, source to the ring
place $pdiode $xdio $ydio
bridge $xdio $ydio 1.145 2.24 {-1} {1}
vwire m1 [expr {$xdio + 1.145}] $ynwell [expr {$ydio - 0.2}] 0.23
set xdd [expr {$xdio - 1.145}]
stack $xdd [expr {$ydio - 1.0}]
vwire m3 $xdd $yd [expr {$ydio - 1.0}]
via via2 $xdd $yd
pin D m3 $xdd -28.0

# Place the enable pfet, gate on SEN, drain on EN
place $pinv $xinv $yinv
vwire m1 [expr {$xinv - 2.145}] $ynwell [expr {$yinv - 0.2}] 0.23
stack $xinv [expr {$yinv + 0.35}]
vwire m3 $xinv $ysen [expr {$yinv + 0.35}]
via via2 $xinv $ysen
set xen [expr {$xinv + 2.145}]
stack $xen [expr {$yinv - 0.18}]
vwire m3 $xen [expr {$yn2 - 0.155}] [expr {$yinv - 0.18}]
pin EN m3 $xen -28.0

# Ring the PMOS with an n-well tap and an n-tap line under the stacks
box values ${left}um ${ynwell}um ${right}um 7.5um
sky130::nwell_draw
ntap $left $right $ytap
strap $left 7.5 $right 7.5
strap $left $ynwell $right $ynwell
strap $left $ytap $right $ytap
strap $left $ynwell $left 7.5
strap $right $ynwell $right 7.5


# ---- NG divider ----
# Folded the other way from the detector, so that its high-impedance fold
# node sits at the left edge, away from SEN and EN. SEN and VSS land on
# the rows' right ends.
set dspan [expr {(($divider + 1) / 2) * $pitch}]
lassign [fold $nlong $divider $dspan $yn1 [expr {$yn1 - $yn2}] -1] nturn nend
foreach y [list $yn1 $yn2] {
    hwire m1 [expr {$y + $nline}] [expr {min(-1.2, $nturn - 1.2)}] [expr {$dspan - 0.18}] 0.23
}
vwire m1 -1.2 [expr {$yn2 + $nline}] [expr {$yn1 + $nline}] 0.3
via via1 $nturn [expr {$yn1 + $nstrip}]
via via1 $nturn [expr {$yn2 + $nstrip}]
vwire m2 $nturn [expr {$yn2 + $nstrip}] [expr {$yn1 + $nstrip}] 0.3
stack $dspan [expr {$yn1 + $nstrip}]
vwire m3 $dspan [expr {$yn1 + $nstrip}] $yjoin
vwire m1 $nend $ybottom [expr {$yn2 - 0.2}] 0.23


# ---- hold sink and setting current ----
# The top row is the HB diode and the first sinks, the bottom row the
# setting device and the rest. Sinks alternate their strips between VSS
# and SEN.
set rows [list $yn1 [list HB [expr {$upper + 1}]] $yn2 [list D $lower]]
foreach {y row} $rows {
    lassign $row first cells
    set nets [list $first]
    for {set k 0} {$k < $cells} {incr k} {
        lappend nets [expr {$k % 2 ? "SEN" : "VSS"}]
    }
    for {set k 0} {$k < $cells} {incr k} {
        place $nlong [expr {$hend + ($k + 0.5) * $pitch}] $y
    }

    # Wire each strip by its net
    set k 0
    foreach net $nets {
        set x [expr {$hend + $k * $pitch}]
        set ys [expr {$y + $nstrip}]
        switch $net {
            SEN {
                via via1 $x $ys
                vwire m2 $x $ysen $ys 0.3
            }
            VSS {
                if {$y == $yn1} {
                    via via1 $x $ys
                    vwire m2 $x $ys $ypsub 0.3
                    via via1 $x $ypsub
                } else {
                    vwire m1 $x $ybottom [expr {$y - 0.2}] 0.23
                }
            }
            D {
                via via1 $x $ys
                vwire m2 $x $yd $ys 0.3
                hwire m2 $yd $x $xdd 0.3
            }
        }
        incr k
    }
}

# Draw the HB gate lines, the diode tie and the tie to the bottom sinks
set yg1 [expr {$yn1 + $nline}]
set yg2 [expr {$yn2 + $nline}]
hwire m1 $yg1 [expr {$hend + 0.18}] [expr {$hend + ($upper + 1) * $pitch - 0.18}] 0.23
bridge [expr {$hend + 0.5 * $pitch}] $yn1 10.145 $nline {-1} {1}
if {$lower > 1} {
    hwire m1 $yg2 [expr {$hend + $pitch + 0.18}] [expr {$hend + $lower * $pitch - 0.18}] 0.23
    set xt [expr {$hend + 1.5 * $pitch}]
    if {$upper > 0} {
        stack $xt $yg1
        stack $xt $yg2
        vwire m3 $xt $yg2 $yg1
    } else {
        # The HB diode is alone in its row: step across to the sinks below
        set xa [expr {$hend + 0.75 * $pitch}]
        set ymid [expr {($yg1 + $yg2) / 2.0}]
        stack $xa $yg1
        vwire m3 $xa [expr {$ymid - 0.2}] $yg1
        hwire m3 $ymid [expr {$xa - 0.2}] [expr {$xt + 0.2}]
        vwire m3 $xt $yg2 [expr {$ymid + 0.2}]
        stack $xt $yg2
    }
}

# Run EN from the enable pair to the setting device's gate
set xset [expr {$hend + 0.5 * $pitch}]
via via1 $xset $yg2
vwire m2 $xset $yen $yg2 0.3
hwire m2 $yen $xset $xen 0.3
vwire m2 $xen $yen [expr {$yn2 - 0.155}] 0.3

# Place the enable nfet below the enable pfet
place $ninv $xinv $yn2
vwire m1 [expr {$xinv - 2.145}] $ybottom [expr {$yn2 - 0.2}] 0.23
stack $xen [expr {$yn2 - 0.155}]
via via1 $xinv [expr {$yn2 + 0.33}]
vwire m2 $xinv $ysen [expr {$yn2 + 0.33}] 0.3

# Draw the SEN bus and its crossing from the detector
# The bus starts right of the divider and SEN crosses over in metal 3 above
# the substrate ring, so that no SEN wire passes the divider's fold. A
# tenth of a fF from SEN onto that high-impedance node held ngspice to
# steps of a few ns through the supply ramp.
hwire m2 $ysen [expr {$xinv - 0.15}] [expr {$hend + max($upper + 1, $lower) * $pitch}] 0.3
hwire m3 $yjoin [expr {min(0.0, $dend) - 0.2}] $xinv
pin SEN m3 [expr {0.5 * $pitch}] $yjoin

# Ring the NMOS with a substrate tap
box values ${left}um ${ybottom}um ${right}um ${ypsub}um
sky130::subconn_guard_draw
strap $left $ypsub $right $ypsub
strap $left $ybottom $right $ybottom
strap $left $ybottom $left $ypsub
strap $right $ybottom $right $ypsub


# ---- SEN capacitor ----
# Top plate on SEN through metal 4 at its left, bottom plate on VSS
# through its own metal 3 down to the substrate ring
set xm [expr {$holdx + 60.0}]
set ym $yc
place $mim $xm $ym
set xtop [expr {$xm - 5.5}]
rect m4 [expr {$xtop - 0.2}] [expr {$ym - 0.5}] [expr {$xm - 2.9}] [expr {$ym + 0.5}]
via via3 $xtop $ym
vwire m3 $xtop $ysen $ym
via via2 $xtop $ysen
vwire m3 $xm $ypsub [expr {$ym - 2.6}] 0.6
stack $xm $ypsub


# ---- ports ----
# Bring the ports out at the left edge and write the GDS
set edge [expr {$left - 1.6}]
via via1 $left $ya
hwire m2 $ya $edge $left 0.3
hwire m2 [lindex $lines 0] $edge -1.2 0.3
set yng [expr {($yg1 + $yg2) / 2.0}]
via via1 -1.2 $yng
hwire m2 $yng $edge -1.2 0.3
set yvss $yd
via via1 $left $yvss
hwire m2 $yvss $edge $left 0.3
foreach {net y} [list VDD $ya GP [lindex $lines 0] NG $yng VSS $yvss] {
    pin $net m2 [expr {$edge + 0.2}] $y
}

select top cell
gds write weyref_startup.gds
quit -noprompt
