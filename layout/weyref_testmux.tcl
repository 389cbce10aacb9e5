# weyref test multiplexer layout

source [file join [file dirname [info script]] draw.tcl]

# ---- device rows ----
# Start each row with its kind, channel side (+1 above), channel and next x
set rows [dict create \
    P1 {pfet -1 1 0.0} N1 {nfet 1 1 0.0} \
    N2 {nfet -1 2 0.0} P2 {pfet 1 2 0.0}]
set devices [dict create P1 {} N1 {} N2 {} P2 {}]
set cells [dict create]

# Offset a source or drain column clear of the gate pad
proc reach {l} {
    return [expr {max($l / 2.0 + 0.145, 0.755)}]
}

# Append a device to a row by drain, gate and source
proc fet {row model w l d g s} {
    global rows devices
    lassign [dict get $rows $row] kind dir channel cursor
    set half [expr {[reach $l] + 0.21}]
    set x [expr {$cursor + $half}]
    dict set rows $row [list $kind $dir $channel [expr {$x + $half + 0.35}]]
    dict lappend devices $row [list $model $w $l $x $d $g $s]
}

# Line the two rows of a pair up before the next group
proc align {pair} {
    global rows
    set top [lindex [dict get $rows P$pair] 3]
    set bottom [lindex [dict get $rows N$pair] 3]
    set x [expr {max($top, $bottom)}]
    foreach row [list P$pair N$pair] {
        dict set rows $row [lreplace [dict get $rows $row] 3 3 $x]
    }
}

# Add the gates as the schematic writes them
set LOGIC {0.42 0.5}
set UNIT {1 4}

proc inv {pair y a {l 0.5}} {
    fet P$pair pfet_01v8 0.42 $l $y $a VDD
    fet N$pair nfet_01v8 0.42 $l $y $a VSS
}

proc nand {pair name y args} {
    foreach a $args {fet P$pair pfet_01v8 0.42 0.5 $y $a VDD}
    set top $y
    set k 0
    foreach a $args {
        incr k
        set bottom [expr {$k == [llength $args] ? "VSS" : "${name}_$k"}]
        fet N$pair nfet_01v8 0.42 0.5 $top $a $bottom
        set top $bottom
    }
}

proc tg {pair a b on on_n} {
    fet N$pair nfet_01v8 0.42 0.5 $a $on $b
    fet P$pair pfet_01v8 0.42 0.5 $a $on_n $b
}


# ---- pair 1: select, decode, bias, buffer, switches ----
# Buffer the select pins
foreach k {2 1 0} {
    inv 1 ts${k}_n TS$k
    inv 1 ts${k}_p ts${k}_n
}
align 1

# Gate the pre-charge paths, ahead of the decode, so that the pre-charge
# nets from the timers stay under the met3 antenna limit
nand 1 drive drive vbe_pre_n vref_pre_n
inv 1 drive_n drive
nand 1 dis dis off_n vsub_pre_n vptat_pre_n
align 1

# Decode the six codes
set taps {vbe vsub vptat vref}
set decodes {
    vbe {ts2_n ts1_n ts0_p} vsub {ts2_n ts1_p ts0_n} vptat {ts2_n ts1_p ts0_p}
    vref {ts2_p ts0_n} ibo {ts2_p ts1_n ts0_p} dump {ts2_p ts1_p ts0_n}
}
dict for {name ins} $decodes {
    nand 1 dec$name ${name}_on_n {*}$ins
    inv 1 ${name}_on ${name}_on_n
    align 1
}

# Enable the bias and the buffer
nand 1 entap tap_on vbe_on_n vsub_on_n vptat_on_n vref_on_n
inv 1 tap_on_n tap_on
nand 1 enbuf buf_on vbe_on_n vref_on_n
inv 1 buf_on_n buf_on
nand 1 enoff off_n tap_on_n ibo_on_n
align 1

# Draw the pre-charge bias diodes and clamp
fet P1 pfet_01v8 1 0.5 pb_s tap_on_n VDD
for {set k 1} {$k <= 4} {incr k} {fet P1 pfet_01v8 {*}$UNIT pb pb pb_s}
fet N1 nfet_01v8 {*}$LOGIC pb tap_on_n VSS
align 1

# Place the follower, its input pair in halves ABBA and its tail units
# split about the pair
fet P1 pfet_01v8 {*}$LOGIC buf_tq buf_on_n VDD
fet P1 pfet_01v8 4 0.5 buf_tp drive_n VDD
for {set k 1} {$k <= 8} {incr k} {
    fet P1 pfet_01v8 {*}$UNIT buf_tail pb [expr {$k == 1 ? "buf_tq" : "buf_tp"}]
}
foreach side {in out out in} {
    if {$side eq "in"} {
        fet P1 pfet_01v8_lvt 2 1 buf_d buf_in buf_tail
    } else {
        fet P1 pfet_01v8_lvt 2 1 buf buf buf_tail
    }
}
for {set k 9} {$k <= 16} {incr k} {
    fet P1 pfet_01v8 {*}$UNIT buf_tail pb [expr {$k == 16 ? "buf_tq" : "buf_tp"}]
}
fet N1 nfet_01v8 2 4 buf_d buf_d VSS
fet N1 nfet_01v8 2 4 buf buf_d VSS
fet N1 nfet_01v8 {*}$LOGIC buf buf_on_n VSS
align 1

# Place the switches to TEST and to the buffer input
tg 1 buf_in vbe_s vbe_on vbe_on_n
tg 1 buf_in vref_s vref_on vref_on_n
tg 1 TEST buf drive drive_n
fet N1 nfet_01v8 0.42 4 TEST dis VSS
foreach name $taps {tg 1 TEST ${name}_s ${name}_sw ${name}_sw_n}
tg 1 IBIAS IBO ibo_on_n ibo_on
tg 1 TEST IBO ibo_on ibo_on_n
fet N1 nfet_01v8 0.42 4 S4 dump_on VSS
align 1


# ---- pair 2: timers ----
foreach name $taps {
    fet P2 pfet_01v8 {*}$LOGIC ${name}_tq ${name}_on_n VDD
    set prev ${name}_tq
    for {set k 1} {$k <= 10} {incr k} {
        set next [expr {$k == 10 ? "${name}_t" : "${name}_tq$k"}]
        fet P2 pfet_01v8 {*}$UNIT $next pb $prev
        set prev $next
    }
    fet N2 nfet_01v8 20 20 VSS ${name}_t VSS
    fet N2 nfet_01v8 20 20 VSS ${name}_t VSS
    fet N2 nfet_01v8 {*}$LOGIC ${name}_t ${name}_on_n VSS
    inv 2 ${name}_late_n ${name}_t 2
    fet P2 pfet_01v8 0.42 4 ${name}_t ${name}_late_n VDD
    inv 2 ${name}_late ${name}_late_n
    nand 2 ${name}sw ${name}_sw_n ${name}_on ${name}_late
    inv 2 ${name}_sw ${name}_sw_n
    nand 2 ${name}pre ${name}_pre_n ${name}_on ${name}_late_n
    align 2
}


# ---- routing plan ----
# PMOS terminals drop to the met3 tracks on met2 and NMOS terminals rise on
# met4, so a PMOS and an NMOS column may share an x without a conflict.

# Note a terminal column of a net in a channel
set columns [dict create 1 {} 2 {}]
proc column {channel net x} {
    global columns
    set xs [expr {[dict exists $columns $channel $net] ? [dict get $columns $channel $net] : {}}]
    dict set columns $channel $net [concat $xs $x]
}

# Collect each channel's terminal columns, leaving rail terminals to the rails
set rail {pfet VDD nfet VSS}
dict for {row list} $devices {
    lassign [dict get $rows $row] kind dir channel
    foreach device $list {
        lassign $device model w l x d g s
        foreach net [list $s $g $d] side {-1 0 1} {
            if {$net ne [dict get $rail $kind]} {
                column $channel $net [expr {$x + $side * [reach $l]}]
            }
        }
    }
}

# Give a left trunk to every port and every net both pairs share. The nets
# that reach furthest take the trunks nearest the rows, which keeps the met3
# antenna ratio of the long shared nets under its limit.
set ports {VDD VSS VBE VSUB VPTAT VREF S4 IBO IBIAS TEST TS2 TS1 TS0}
set extents {}
dict for {net xs} [dict get $columns 1] {
    if {[dict exists $columns 2 $net] || $net in $ports} {
        set extent [tcl::mathfunc::max {*}$xs]
        if {[dict exists $columns 2 $net]} {
            set extent [expr {$extent + [tcl::mathfunc::max {*}[dict get $columns 2 $net]]}]
        }
        lappend extents [list $net $extent]
    }
}
set trunks [lmap pair [lsort -real -index 1 $extents] {lindex $pair 0}]

# Put S4 outermost, between the VDD trunk and VSS's. S4 is the drain of the
# core's MPB, so any charge coupled onto it from TEST or the decode lines
# flows through MPBC into VREF.
set outer [lmap net {S4 VSS} {expr {$net in $trunks ? $net : [continue]}}]
set trunks [concat $outer [lsearch -all -inline -not -regexp $trunks {^(S4|VSS)$}]]
puts "trunks from the outside in: $trunks"
set pitch 0.6
set left [expr {-[llength $trunks] * $pitch - 1.5}]
set vddtrunk [expr {$left - $pitch}]
set trunkx [dict create]
foreach net $trunks {
    set x [expr {$left + [dict size $trunkx] * $pitch}]
    dict set trunkx $net $x
    foreach channel {1 2} {
        if {[dict exists $columns $channel $net]} {column $channel $net $x}
    }
}

# Place the buffer capacitor and the string trunks right of the rows
set right 0.0
dict for {row state} $rows {set right [expr {max($right, [lindex $state 3])}]}
set capx [expr {$right + 7.5}]
column 1 buf [expr {$capx - 0.73}]
set tapends [lmap name $taps {set name ${name}_s}]
set stringx [dict create]
foreach net [concat $tapends pb] {
    set x [expr {$capx + 7.5 + [dict size $stringx] * $pitch}]
    dict set stringx $net $x
    column 1 $net $x
}

# Pack each channel's nets into tracks from the left
foreach channel {1 2} {
    set spans {}
    dict for {net xs} [dict get $columns $channel] {
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span first last net
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 1.4 > $first} {incr t}
        if {$t == [llength $ends]} {lappend ends 0}
        lset ends $t $last
        dict set track $channel $net $t
    }
    dict set count $channel [llength $ends]
}


# ---- heights ----
# Stack the gate lines and rails from the bottom VDD rail up
proc depth {row} {
    global devices
    set widest 0.0
    foreach device [dict get $devices $row] {
        set widest [expr {max($widest, [lindex $device 1])}]
    }
    return [expr {$widest + 1.5}]
}
set trackpitch 0.7
set rail2 0.0
set gate [dict create P2 [depth P2]]
dict set gate N2 [expr {[dict get $gate P2] + 1.6 + ([dict get $count 2] - 1) * $trackpitch}]
set vss [expr {[dict get $gate N2] + [depth N2]}]
dict set gate N1 [expr {$vss + [depth N1]}]
dict set gate P1 [expr {[dict get $gate N1] + 1.6 + ([dict get $count 1] - 1) * $trackpitch}]
set rail1 [expr {[dict get $gate P1] + [depth P1]}]
set raily [dict create P1 $rail1 N1 $vss N2 $vss P2 $rail2]

proc tracky {channel net} {
    global gate track trackpitch
    set base [dict get $gate [expr {$channel == 1 ? "N1" : "P2"}]]
    return [expr {$base + 0.8 + [dict get $track $channel $net] * $trackpitch}]
}

load weyref_testmux


# ---- devices and their stubs ----
foreach row {P1 N1 N2 P2} {
    lassign [dict get $rows $row] kind dir channel
    set gateline [dict get $gate $row]
    foreach device [dict get $devices $row] {
        lassign $device model w l x d g s
        set key $model/$w/$l/$dir
        if {![dict exists $cells $key]} {
            set top [expr {$dir > 0}]
            dict set cells $key [make sky130_fd_pr__$model w $w l $l nf 1 \
                topc $top botc [expr {1 - $top}]]
        }
        lassign [expr {$kind eq "pfet" ? {0.14 0.18} : {0.12 0.155}}] gateoff diffoff
        set y0 [expr {$gateline - $dir * ($w / 2.0 + $gateoff)}]
        set ydiff [expr {$y0 - $dir * $diffoff}]
        place [dict get $cells $key] $x $y0

        # Tie rail terminals straight to the rail, jog the others outward
        foreach net [list $s $g $d] side {-1 0 1} {
            set strip [expr {$x + $side * ($l / 2.0 + 0.145)}]
            set column [expr {$x + $side * [reach $l]}]
            set y [expr {$side == 0 ? $gateline : $ydiff}]
            if {$net eq [dict get $rail $kind]} {
                vwire m1 $strip $ydiff [dict get $raily $row] 0.23
                continue
            }
            if {$side != 0 && $column != $strip} {hwire m1 $ydiff $strip $column 0.26}
            set ytrack [tracky $channel $net]
            via via1 $column $y
            if {$kind eq "pfet"} {
                vwire m2 $column $y $ytrack 0.26
                via via2 $column $ytrack
            } else {
                # Pad the stacked met3 out to its minimum area
                via via2 $column $y
                via via3 $column $y
                vwire m3 $column [expr {$y - 0.3}] [expr {$y + 0.3}] 0.42
                vwire m4 $column $y $ytrack 0.3
                via via3 $column $ytrack
            }
        }
    }
}


# ---- tracks and trunks ----
# Lay the tracks, naming each net that has no trunk
foreach channel {1 2} {
    dict for {net xs} [dict get $columns $channel] {
        set y [tracky $channel $net]
        set first [tcl::mathfunc::min {*}$xs]
        hwire m3 $y [expr {$first - 0.6}] [expr {[tcl::mathfunc::max {*}$xs] + 0.21}] 0.34
        if {![dict exists $trunkx $net] && ![dict exists $stringx $net]} {
            pin $net m3 [expr {$first - 0.45}] $y
        }
    }
}

# Run the left trunks between the channels
dict for {net x} $trunkx {
    set ys {}
    foreach channel {1 2} {
        if {[dict exists $track $channel $net]} {
            set y [tracky $channel $net]
            via via2 $x $y
            lappend ys $y
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    vwire m2 $x [expr {$low - 0.6}] [tcl::mathfunc::max {*}$ys] 0.26
    pin $net m2 $x [expr {$low - 0.4}]
    dict set spot $net [list $x [expr {$low - 0.4}]]
}


# ---- rails, wells and taps ----
# Ring each PMOS row with an n-well tap under its VDD rail
foreach row {P1 P2} rail [list $rail1 $rail2] {
    lassign [dict get $rows $row] kind dir channel end
    set edge [expr {[dict get $gate $row] + $dir * 0.8}]
    box values -1.0um [expr {min($rail, $edge)}]um [expr {$end + 1.0}]um [expr {max($rail, $edge)}]um
    sky130::nwell_draw
    hwire m1 $rail $vddtrunk [expr {$end + 1.0}] 0.5
    for {set x -0.5} {$x < $end + 0.5} {set x [expr {$x + 1.5}]} {via mcon $x $rail}
    via via1 $vddtrunk $rail
}
vwire m2 $vddtrunk $rail2 $rail1 0.26

# Lay the shared VSS tap between the NMOS rows, and a second tap under
# the timer capacitors, whose far ends lie 20 um from the first
set nmosend [expr {max([lindex [dict get $rows N1] 3], [lindex [dict get $rows N2] 3])}]
set under [expr {[dict get $gate N2] - 0.8}]
foreach y [list $vss $under] {
    box values -1.0um [expr {$y - 0.085}]um [expr {$nmosend + 1.0}]um [expr {$y + 0.085}]um
    sky130::subconn_draw
}
for {set x -0.5} {$x < $nmosend + 0.5} {set x [expr {$x + 1.5}]} {via mcon $x $vss}
via mcon -0.7 $under
vwire m1 -0.7 $under $vss 0.26


# ---- buffer capacitor ----
# Take the top plate to buf in channel 1 and the bottom plate to the VSS rail
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
set capy [expr {[dict get $gate N1] - 5.3}]
place $cap $capx $capy
set ytrack [tracky 1 buf]
vwire m4 [expr {$capx - 0.73}] [expr {$capy + 4.0}] $ytrack 0.3
via via3 [expr {$capx - 0.73}] $ytrack
via via2 [expr {$capx + 4.9}] $vss
via via1 [expr {$capx + 4.9}] $vss


# ---- tap strings and bias resistor ----
# Place one row of equal units, a dummy at each end, holding the VBE, VSUB,
# VPTAT and VREF strings and then the bias resistor, each 20 units of a
# quarter segment
set nunits 102
set string [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    w 0.35 l 67.955 nx $nunits guard 1]
set arrayx [expr {[tcl::mathfunc::max {*}[dict values $stringx]] + 45.0}]
set arrayy [expr {$rail1 - 37.0}]
place $string $arrayx $arrayy
proc unitx {i} {
    global arrayx nunits
    return [expr {$arrayx + ($i - ($nunits - 1) / 2.0) * 0.83}]
}

# Join each string's units in series, turning at alternate ends
set chains [list VBE vbe VSUB vsub VPTAT vptat VREF vref pb rb]
set first 1
foreach {input name} $chains {
    for {set k 0} {$k < 19} {incr k} {
        set x1 [expr {[unitx [expr {$first + $k}]] - 0.125}]
        set x2 [expr {[unitx [expr {$first + $k + 1}]] + 0.125}]
        if {$k % 2} {
            rect m1 $x1 [expr {$arrayy + 35.5}] $x2 [expr {$arrayy + 36.03}]
            if {$k % 4 == 3 && $name ne "rb"} {
                pin ${name}_[expr {($k + 1) / 4}] m1 [expr {($x1 + $x2) / 2.0}] [expr {$arrayy + 35.765}]
            }
        } else {
            rect m1 $x1 [expr {$arrayy - 36.03}] $x2 [expr {$arrayy - 35.5}]
        }
    }
    if {$input ne "pb"} {
        via via1 [unitx $first] [expr {$arrayy + 35.0}]
        pin $input m2 [unitx $first] [expr {$arrayy + 35.0}]
        dict set spot $input [list [unitx $first] [expr {$arrayy + 35.0}]]
    }
    incr first 20
}

# Tie the dummies and the bias resistor's foot to the ring, and the ring
# to the VSS rail
foreach i [list 0 100 [expr {$nunits - 1}]] {
    vwire m1 [unitx $i] [expr {$arrayy + 35.9}] [expr {$arrayy + 36.9}] 0.25
    via mcon [unitx $i] [expr {$arrayy + 36.625}]
}
foreach i [list 0 [expr {$nunits - 1}]] {
    vwire m1 [unitx $i] [expr {$arrayy - 36.9}] [expr {$arrayy - 35.9}] 0.25
    via mcon [unitx $i] [expr {$arrayy - 36.625}]
}
set ringx [expr {[unitx 0] - 0.74}]
via mcon $ringx $vss

# Bring the string ends and pb over the top of the array to their trunks
set k 0
foreach {net unit} [list vbe_s 20 vsub_s 40 vptat_s 60 vref_s 80 pb 81] {
    set xhead [unitx $unit]
    set xtrunk [dict get $stringx $net]
    set y [expr {$arrayy + 37.4 + $k * 0.7}]
    via via1 $xhead [expr {$arrayy + 35.0}]
    vwire m2 $xhead [expr {$arrayy + 35.0}] $y 0.26
    via via2 $xhead $y
    hwire m3 $y $xtrunk $xhead 0.3
    via via2 $xtrunk $y
    set ytrack [tracky 1 $net]
    vwire m2 $xtrunk $ytrack $y 0.26
    via via2 $xtrunk $ytrack
    pin $net m2 $xhead [expr {$arrayy + 35.3}]
    incr k
}


# ---- guard ring, ports and output ----
# Ring the block with a substrate tap tied to the VSS rail
set xmin [expr {$vddtrunk - 1.5}]
set xmax [expr {[unitx [expr {$nunits - 1}]] + 2.5}]
set ymin [expr {min($rail2, $arrayy - 36.71) - 1.5}]
set ymax [expr {$arrayy + 37.4 + 5 * 0.7 + 1.5}]
box values ${xmin}um ${ymin}um ${xmax}um ${ymax}um
sky130::subconn_guard_draw
hwire m1 $vss $xmin $ringx 0.5
via mcon $xmin $vss

# Label the supplies on their rails and number the ports in order
pin VDD m1 [expr {$vddtrunk + 1.0}] $rail1
dict set spot VDD [list [expr {$vddtrunk + 1.0}] $rail1]
pin VSS m1 [expr {$xmin + 1.0}] $vss
dict set spot VSS [list [expr {$xmin + 1.0}] $vss]
set index 1
foreach net $ports {
    lassign [dict get $spot $net] x y
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    port make $index
    incr index
}

select top cell
gds write weyref_testmux.gds
quit -noprompt
