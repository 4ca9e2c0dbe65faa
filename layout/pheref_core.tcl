# ----------------------------------------------------------------------
# pheref_core.tcl    Layout of the pheref core, matched devices
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- counts
set r1_units    11
set r2_units    54
set rfix_units  79
set trim_units  {8 4 2 1}
set rows        10

# ---------------------------------------------------------------- pitches
set unit_w      2.85
set unit_l      3.4
set col_pitch   3.5
set slot_pitch  8.2
set track_pitch 0.75
set riser_pitch 0.55
set riser_w     0.2

set ports {vss unit_emitter ptat_top ctat_top vref rout_b4 rout_b3 rout_b2
           rout_b1 rout_b0 a1_tail a1_drain_p a1_drain_n a2_tail a2_drain_p
           a2_drain_n}

# ---------------------------------------------------------------- device cells
# The generators draw wrongly once the units are microns, so every cell is
# made before the units change.
cellname create pheref_core
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_2p85 \
    w $unit_w l $unit_l nx 1 m 1 guard 0]
set a1_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 27 l 2.7 nf 1 guard 0 topc 1 botc 0]
set a2_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 10 l 1 nf 1 guard 0 topc 1 botc 0]
# The fixed pnp generator loads the kit's own cell, under this name, into
# a scratch cell that is never written.
cellname create pnp_scratch
load pnp_scratch
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 qprobe
set pnp_cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

load pheref_core
units microns
snap internal
drc off

# ---------------------------------------------------------------- drawing helpers
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Staggered contacts from one metal up to another, each cut 0.7 um above
# the one below. Returns the height of the top cut.
proc stack {x y from to} {
    set cuts {1 via1 2 via2 3 via3}
    for {set level $from} {$level < $to} {incr level} {
        set y1 [expr {$y + 0.7}]
        square [dict get $cuts $level] $x $y 0.4
        if {$level + 1 < $to} {
            vwire m[expr {$level + 1}] $x [expr {$y - 0.25}] [expr {$y1 + 0.25}] 0.5
        }
        set y $y1
    }
    return [expr {$y - 0.7}]
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc pin {net layer x y} {
    global ports
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c $layer
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# Tap bar of diffusion, contact, li and metal1 on the box given, 0.8 um
# across, and a ring of four such bars.
proc tap_bar {diff cont x0 y0 x1 y1} {
    foreach {inset layer} [list 0 $diff 0.2 $cont 0.12 li 0.2 mcon 0.12 m1] {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

proc tap_ring {diff cont x0 y0 x1 y1} {
    tap_bar $diff $cont $x0 $y0 $x1 [expr {$y0 + 0.8}]
    tap_bar $diff $cont $x0 [expr {$y1 - 0.8}] $x1 $y1
    tap_bar $diff $cont $x0 $y0 [expr {$x0 + 0.8}] $y1
    tap_bar $diff $cont [expr {$x1 - 0.8}] $y0 $x1 $y1
}

# ---------------------------------------------------------------- resistor strings
# A string is a list of units, each {top bottom} from its first node down.
proc chain {first last count prefix} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        set top [expr {$i == 0 ? $first : "${prefix}_$i"}]
        set bottom [expr {$i == $count - 1 ? $last : "${prefix}_[expr {$i + 1}]"}]
        lappend units [list $top $bottom]
    }
    return $units
}

# Split a string over an even number of columns, every piece centred in
# its column. Odd pieces run upwards, so both ends of the string land in
# the bottom channel.
proc pieces {name first last count} {
    global rows
    set columns [expr {($count + $rows - 1) / $rows}]
    if {$columns % 2} {incr columns}
    set units [chain $first $last $count [string tolower $name]]
    set result {}
    set start 0
    for {set c 0} {$c < $columns} {incr c} {
        set size [expr {$count / $columns + ($c < $count % $columns ? 1 : 0)}]
        set piece [lrange $units $start [expr {$start + $size - 1}]]
        incr start $size
        if {$c % 2 == 0} {
            set flipped {}
            foreach unit $piece {
                set flipped [linsert $flipped 0 [list [lindex $unit 1] [lindex $unit 0]]]
            }
            set piece $flipped
        }
        lappend result $piece
    }
    return [list $name $result]
}

# Trim: both parallel pairs split one unit each side, every bit split in
# a left and a right part in series.
proc trim_pieces {} {
    global trim_units
    set left [list {rfix_half rout_b4}]
    set right [list {rfix_half rout_b4}]
    set bit 4
    foreach count $trim_units {
        set top rout_b$bit
        set bottom rout_b[expr {$bit - 1}]
        set half [expr {($count + 1) / 2}]
        if {$count - $half > 0} {
            set left [concat $left [chain $top t${bit}_mid $half t${bit}_l]]
            set right [concat $right [chain t${bit}_mid $bottom [expr {$count - $half}] t${bit}_r]]
        } else {
            set left [concat $left [chain $top $bottom $half t${bit}_l]]
        }
        incr bit -1
    }
    lappend left {rout_b0 vss}
    lappend right {rout_b0 vss}
    return [list TRIM [list $left $right]]
}

set strings [list \
    [pieces R1 ptat_top q2_emitter $r1_units] \
    [pieces R2 ctat_top vss $r2_units] \
    [pieces RF vref rfix_half $rfix_units] \
    [trim_pieces]]

# ---------------------------------------------------------------- column order
# Half of every resistor's columns go left of the centre, spread evenly,
# and the right half mirrors the left, so each resistor is centred.
set slots {}
foreach entry $strings {
    lassign $entry name list
    set half [expr {[llength $list] / 2}]
    for {set j 0} {$j < $half} {incr j} {
        lappend slots [list [expr {($j + 0.5) / $half}] $name $j]
    }
}
set left_order [lsort -real -index 0 $slots]
set left_count [llength $left_order]

set columns {}
lappend columns dummy
foreach slot $left_order {
    lassign $slot position name j
    lappend columns [list $name $j]
}
foreach slot [lreverse $left_order] {
    lassign $slot position name j
    lappend columns [list $name [expr {$j + $left_count}]]
}
lappend columns dummy

# Pieces of each resistor are chained from the left column to the right.
set used {}
set column_units {}
foreach column $columns {
    if {$column eq "dummy"} {
        lappend column_units {}
        continue
    }
    lassign $column name j
    set list [dict get [concat {*}$strings] $name]
    set taken [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
    dict set used $name [expr {$taken + 1}]
    lappend column_units [lindex $list $taken]
}

# ---------------------------------------------------------------- resistor array
set col_count [llength $columns]
set slot_count [expr {$rows + 2}]
set array_x0 6.0
set array_y0 70.0
set pad_y 2.6975

proc col_x {c} {
    global array_x0 col_pitch unit_w
    return [expr {$array_x0 + $unit_w / 2 + $c * $col_pitch}]
}
proc slot_y {s} {
    global array_y0 slot_pitch slot_count
    return [expr {$array_y0 + 3.78 + ($slot_count - 1 - $s) * $slot_pitch}]
}
set array_x1 [expr {[col_x [expr {$col_count - 1}]] + $unit_w / 2}]
set array_y1 [expr {[slot_y 0] + 3.78}]

# Net of every slot, top and bottom, dummies on vss.
set slot_nets {}
for {set c 0} {$c < $col_count} {incr c} {
    set units [lindex $column_units $c]
    set count [llength $units]
    if {$count > $rows} {error "column $c holds $count units, more than $rows"}
    set first [expr {1 + ($rows - $count) / 2}]
    set nets {}
    for {set s 0} {$s < $slot_count} {incr s} {
        set k [expr {$s - $first}]
        if {$k >= 0 && $k < $count} {
            lappend nets [lindex $units $k]
        } else {
            lappend nets {vss vss}
        }
    }
    lappend slot_nets $nets
}

for {set c 0} {$c < $col_count} {incr c} {
    for {set s 0} {$s < $slot_count} {incr s} {
        place $res_cell r_${c}_$s [col_x $c] [slot_y $s]
    }
}

# Straps between units of a column that share a node, and across every
# dummy, which LVS then drops.
for {set c 0} {$c < $col_count} {incr c} {
    set x [col_x $c]
    set nets [lindex $slot_nets $c]
    for {set s 0} {$s < $slot_count} {incr s} {
        if {[lindex $nets $s] eq {vss vss}} {
            set y [slot_y $s]
            rect m1 [expr {$x - 1.0}] [expr {$y - 3.5}] [expr {$x + 1.0}] [expr {$y + 3.5}]
        }
    }
    for {set s 0} {$s < $slot_count - 1} {incr s} {
        if {[lindex $nets $s 1] eq [lindex $nets [expr {$s + 1}] 0]} {
            rect m1 [expr {$x - 1.0}] [expr {[slot_y [expr {$s + 1}]] + 3.5}] \
                [expr {$x + 1.0}] [expr {[slot_y $s] - 3.5}]
        }
    }
}

# vss bars above and below the array hold every end dummy.
set bar_top [expr {$array_y1 + 0.7}]
set bar_bottom [expr {$array_y0 - 0.7}]
for {set c 0} {$c < $col_count} {incr c} {
    set x [col_x $c]
    rect m1 [expr {$x - 1.0}] [expr {[slot_y 0] + 3.5}] [expr {$x + 1.0}] $bar_top
    rect m1 [expr {$x - 1.0}] [expr {[slot_y [expr {$slot_count - 1}]] - 3.5}] \
        [expr {$x + 1.0}] $bar_bottom
}

# Groups of strapped terminals that still need a wire, as
# {net column y_of_pad}.
set groups {}
for {set c 0} {$c < $col_count} {incr c} {
    set nets [lindex $slot_nets $c]
    for {set s 0} {$s < $slot_count} {incr s} {
        lassign [lindex $nets $s] top bottom
        set above [expr {$s == 0 ? "" : [lindex $nets [expr {$s - 1}] 1]}]
        set below [expr {$s == $slot_count - 1 ? "" : [lindex $nets [expr {$s + 1}] 0]}]
        if {$top ne "vss" && $top ne $above} {
            lappend groups [list $top $c [expr {[slot_y $s] + $pad_y}]]
        }
        if {$bottom ne "vss" && $bottom ne $top} {
            lappend groups [list $bottom $c [expr {[slot_y $s] - $pad_y}]]
        }
    }
}

# groups by net
set net_groups {}
foreach group $groups {
    dict lappend net_groups [lindex $group 0] $group
}

# Block nets reach the bottom channel on metal4, as {net x y_start}.
set block_pins {}

# ---------------------------------------------------------------- pnp array
# Q1 in the centre, the eight Q2 around it, a ring of dummies outside.
set pnp_pitch 6.44
set pnp_x0 6.0
set pnp_y0 6.0
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$pnp_x0 + $i * $pnp_pitch}]
        set y [expr {$pnp_y0 + $j * $pnp_pitch}]
        place $pnp_cell q_${i}_$j $x $y
        # base ring to collector ring
        foreach {bx0 by0 bx1 by1} {0.3 3.2 1.2 3.5  5.5 3.2 6.4 3.5} {
            rect li [expr {$x + $bx0}] [expr {$y + $by0}] [expr {$x + $bx1}] [expr {$y + $by1}]
        }
    }
}
proc emitter {i j} {
    global pnp_x0 pnp_y0 pnp_pitch
    return [list [expr {$pnp_x0 + $i * $pnp_pitch + 3.35}] [expr {$pnp_y0 + $j * $pnp_pitch + 3.35}]]
}

# Q2 ring on metal2
lassign [emitter 1 1] qx0 qy0
lassign [emitter 3 3] qx1 qy1
foreach {x0 y0 x1 y1} [list $qx0 $qy0 $qx1 $qy0  $qx0 $qy1 $qx1 $qy1 \
                            $qx0 $qy0 $qx0 $qy1  $qx1 $qy0 $qx1 $qy1] {
    rect m2 [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
}
# dummy ring on metal2, tied to the collector li between cells
lassign [emitter 0 0] dx0 dy0
lassign [emitter 4 4] dx1 dy1
foreach {x0 y0 x1 y1} [list $dx0 $dy0 $dx1 $dy0  $dx0 $dy1 $dx1 $dy1 \
                            $dx0 $dy0 $dx0 $dy1  $dx1 $dy0 $dx1 $dy1] {
    rect m2 [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
}
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        lassign [emitter $i $j] x y
        square via1 $x $y 0.6
    }
}
for {set k 1} {$k < 5} {incr k} {
    set xe [expr {$pnp_x0 + $k * $pnp_pitch + 0.13}]
    set ye [expr {$pnp_y0 + $k * $pnp_pitch + 0.13}]
    foreach {x y} [list $xe $dy0  $xe $dy1  $dx0 $ye  $dx1 $ye] {
        square li $x $y 0.6
        square mcon $x $y 0.3
        vwire m1 $x [expr {$y - 0.3}] [expr {$y + 1.0}] 0.6
        square via1 $x [expr {$y + 0.7}] 0.4
        vwire m2 $x $y [expr {$y + 1.0}] 0.6
    }
}
# Q1 rises on metal4 from its own emitter, Q2 from the top of its ring.
lassign [emitter 2 2] ex ey
vwire m2 $ex [expr {$ey - 0.4}] [expr {$ey + 1.2}] 0.8
lappend block_pins [list unit_emitter $ex [stack $ex [expr {$ey + 0.8}] 2 4]]
set q2_x [expr {$qx0 + 2.0}]
lappend block_pins [list q2_emitter $q2_x [stack $q2_x $qy1 2 4]]
set pnp_x1 [expr {$pnp_x0 + 5 * $pnp_pitch}]
set pnp_y1 [expr {$pnp_y0 + 5 * $pnp_pitch}]

# ---------------------------------------------------------------- input pairs
# One finger per device, drains on two buses below, the gates on two buses
# above. The dummies sit at the ends with every terminal on the tail.
proc pair {cell prefix pattern w l x0 y0 gate_a gate_b drain_a drain_b tail} {
    global block_pins
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set pitch [expr {$l + 1.18}]
    set sd [expr {$l / 2 + 0.145}]
    set yc [expr {$y0 + 3.8 + $w / 2}]
    # The generator centres the cell 0.18 um above the diffusion.
    set yd [expr {$yc - 0.18}]
    set ring_x0 $x0
    set ring_y0 $y0
    set ring_y1 [expr {$yc + $w / 2 + 3.8}]

    # finger and tap positions, a bar "|" is an n-tap column
    set fingers {}
    set taps {}
    set x [expr {$x0 + 3.2 + $l / 2}]
    foreach role [split $pattern ""] {
        if {$role eq "|"} {
            set x [expr {$x - $pitch + $l / 2 + 0.29 + 1.2}]
            lappend taps $x
            set x [expr {$x + 1.2 + 0.29 + $l / 2}]
        } else {
            lappend fingers [list $role $x]
            set x [expr {$x + $pitch}]
        }
    }
    set xf0 [lindex $fingers 0 1]
    set xf1 [lindex $fingers end 1]
    set ring_x1 [expr {$xf1 + $l / 2 + 3.2}]

    set bus_tail_b [expr {$yc - $w / 2 - 1.0}]
    set bus_drain_a [expr {$yc - $w / 2 - 1.7}]
    set bus_drain_b [expr {$yc - $w / 2 - 2.4}]
    set gate_y [expr {$yd + $w / 2 + 0.32}]
    set bus_gate_a [expr {$yc + $w / 2 + 1.2}]
    set bus_gate_b [expr {$yc + $w / 2 + 1.9}]
    set bus_tail_t [expr {$yc + $w / 2 + 2.6}]

    set first [expr {$xf0 - $pitch / 2}]
    set last [expr {$xf1 + $pitch / 2}]
    foreach y [list $bus_drain_a $bus_drain_b $bus_gate_a $bus_gate_b] {
        hwire m2 $first $last $y 0.3
    }
    foreach y [list $bus_tail_b $bus_tail_t] {
        hwire m2 [expr {$ring_x0 + 0.4}] [expr {$ring_x1 - 0.4}] $y 0.3
        square via1 [expr {$ring_x0 + 0.4}] $y 0.4
        square via1 [expr {$ring_x1 - 0.4}] $y 0.4
    }

    foreach x $taps {
        tap_bar nsd nsc [expr {$x - 0.4}] $ring_y0 [expr {$x + 0.4}] $ring_y1
        foreach y [list $bus_tail_b $bus_tail_t] {
            square via1 $x $y 0.4
        }
    }

    set f 0
    foreach finger $fingers {
        lassign $finger role xf
        place $cell ${prefix}_$f $xf $yc
        incr f
        switch $role {
            A {set gate $bus_gate_a; set drain $bus_drain_a}
            B {set gate $bus_gate_b; set drain $bus_drain_b}
            D {set gate $bus_tail_t; set drain $bus_tail_b}
        }
        # source and drain down to their buses
        set ys [expr {$yd - $w / 2 + 0.2}]
        vwire m1 [expr {$xf - $sd}] $ys [expr {$bus_tail_b - 0.2}] 0.23
        square m1 [expr {$xf - $sd}] $bus_tail_b 0.4
        square via1 [expr {$xf - $sd}] $bus_tail_b 0.3
        vwire m1 [expr {$xf + $sd}] $ys [expr {$drain - 0.2}] 0.23
        square m1 [expr {$xf + $sd}] $drain 0.4
        square via1 [expr {$xf + $sd}] $drain 0.3
        # gate up to its bus
        vwire m1 $xf $gate_y [expr {$gate + 0.2}] 0.3
        square m1 $xf $gate 0.4
        square via1 $xf $gate 0.3
    }

    # n-well and its tap ring on the tail
    rect nwell [expr {$ring_x0 - 0.4}] [expr {$ring_y0 - 0.4}] [expr {$ring_x1 + 0.4}] [expr {$ring_y1 + 0.4}]
    tap_ring nsd nsc $ring_x0 $ring_y0 $ring_x1 $ring_y1

    pin $tail m2 [expr {$ring_x0 + 1.0}] $bus_tail_b
    pin $drain_a m2 $first $bus_drain_a
    pin $drain_b m2 $first $bus_drain_b

    # gates rise on metal4 to the bottom channel
    set xa [expr {$xf0 + $pitch / 2}]
    set xb [expr {$xf0 + $pitch * 1.5}]
    lappend block_pins [list $gate_a $xa [stack $xa $bus_gate_a 2 4]]
    lappend block_pins [list $gate_b $xb [stack $xb $bus_gate_b 2 4]]
    return [list $ring_x1 $ring_y1]
}

set a1_x0 [expr {$pnp_x1 + 3.0}]
lassign [pair $a1_cell ma1 DABBA|BAABD 27 2.7 $a1_x0 $pnp_y0 \
             ptat_top unit_emitter a1_drain_p a1_drain_n a1_tail] a1_x1 a1_y1
# A2 sits above the pnp array, which the Q1 and Q2 wires cross on metal4.
set a2_x0 $pnp_x0
lassign [pair $a2_cell ma2 DABBAD 10 1 $a2_x0 [expr {$pnp_y1 + 3.0}] \
             ctat_top unit_emitter a2_drain_p a2_drain_n a2_tail] a2_x1 a2_y1

# ---------------------------------------------------------------- channels
# Each net in a channel gets one metal3 track, the columns reach it on
# metal2 risers, the blocks below on metal4.
set top_terms {}
set bottom_terms {}
set risers {}
# A net held by one group alone needs no wire, unless it is to be labelled.
dict for {net list} $net_groups {
    if {[llength $list] < 2 && [lsearch $ports $net] < 0 && $net ne "q2_emitter"} {
        continue
    }
    foreach group $list {
        lappend risers $group
    }
}

# Per column the upper groups rise and the lower fall, each on its own
# offset, so that no two risers of a column overlap.
set offsets [list 0 -$riser_pitch $riser_pitch [expr {-2 * $riser_pitch}] [expr {2 * $riser_pitch}]]
set riser_plan {}
for {set c 0} {$c < $col_count} {incr c} {
    set mine {}
    foreach group $risers {
        if {[lindex $group 1] == $c} {lappend mine $group}
    }
    set mine [lsort -real -decreasing -index 2 $mine]
    set up [expr {([llength $mine] + 1) / 2}]
    if {$up > [llength $offsets]} {error "column $c needs $up risers"}
    set k 0
    foreach group $mine {
        lassign $group net column y
        if {$k < $up} {
            set side top
            set offset [lindex $offsets $k]
        } else {
            set side bottom
            set offset [lindex $offsets [expr {$k - $up}]]
        }
        set x [expr {[col_x $c] + $offset}]
        lappend riser_plan [list $net $side $x $y]
        if {$side eq "top"} {
            lappend top_terms [list $net $x]
        } else {
            lappend bottom_terms [list $net $x]
        }
        incr k
    }
}
foreach pin $block_pins {
    lassign $pin net x y
    lappend bottom_terms [list $net $x]
}

# A net in both channels is joined on metal4 left of the array.
set top_nets [lsort -unique [lmap term $top_terms {lindex $term 0}]]
set bottom_nets [lsort -unique [lmap term $bottom_terms {lindex $term 0}]]
set joins {}
foreach net $top_nets {
    if {[lsearch $bottom_nets $net] >= 0} {
        set x [expr {$array_x0 - 2.0 - [llength $joins] * 1.0}]
        lappend joins [list $net $x]
        lappend top_terms [list $net $x]
        lappend bottom_terms [list $net $x]
    }
}

# Left-edge track assignment, one span per net.
proc tracks {terms} {
    set spans {}
    foreach term $terms {
        lassign $term net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order {}
    dict for {net span} $spans {
        lappend order [list $net {*}$span]
    }
    set order [lsort -real -index 1 $order]
    set ends {}
    set result {}
    foreach entry $order {
        lassign $entry net lo hi
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $lo - 2.0} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $hi
        } else {
            lset ends $track $hi
        }
        dict set result $net [list $track $lo $hi]
    }
    return [list $result [llength $ends]]
}

lassign [tracks $top_terms] top_tracks top_count
lassign [tracks $bottom_terms] bottom_tracks bottom_count
set top_base [expr {$bar_top + 1.2}]
set bottom_base [expr {$bar_bottom - 1.2}]
proc track_y {side track} {
    global top_base bottom_base track_pitch
    if {$side eq "top"} {
        return [expr {$top_base + $track * $track_pitch}]
    }
    return [expr {$bottom_base - $track * $track_pitch}]
}

set labelled {}
foreach side {top bottom} {
    set plan [expr {$side eq "top" ? $top_tracks : $bottom_tracks}]
    dict for {net span} $plan {
        lassign $span track lo hi
        set y [track_y $side $track]
        hwire m3 [expr {$lo - 1.0}] [expr {$hi + 0.25}] $y 0.3
        if {[lsearch $labelled $net] < 0 && ([lsearch $ports $net] >= 0 || $net eq "q2_emitter")} {
            pin $net m3 [expr {$lo - 0.7}] $y
            lappend labelled $net
        }
    }
}

foreach riser $riser_plan {
    lassign $riser net side x y
    set plan [expr {$side eq "top" ? $top_tracks : $bottom_tracks}]
    set ty [track_y $side [lindex [dict get $plan $net] 0]]
    square via1 $x $y 0.3
    vwire m2 $x $y $ty $riser_w
    square m2 $x $y 0.36
    square via2 $x $ty 0.4
}

foreach pin $block_pins {
    lassign $pin net x y
    set ty [track_y bottom [lindex [dict get $bottom_tracks $net] 0]]
    vwire m4 $x $y $ty 0.4
    square via3 $x $ty 0.4
}

foreach join $joins {
    lassign $join net x
    set y0 [track_y bottom [lindex [dict get $bottom_tracks $net] 0]]
    set y1 [track_y top [lindex [dict get $top_tracks $net] 0]]
    vwire m4 $x $y0 $y1 0.4
    foreach y [list $y0 $y1] {
        square via3 $x $y 0.4
    }
}

# The blocks must clear the lowest bottom track.
set lowest [track_y bottom [expr {$bottom_count - 1}]]
set block_top [expr {max($pnp_y1, $a1_y1, $a2_y1)}]
if {$block_top > $lowest - 2.0} {
    error "blocks reach [format %.2f $block_top], the bottom channel ends at [format %.2f $lowest]"
}

# ---------------------------------------------------------------- substrate ring
set ring_x0 [expr {min($array_x0 - [llength $joins] * 1.0, $pnp_x0) - 4.0}]
set ring_y0 [expr {$pnp_y0 - 4.0}]
set ring_x1 [expr {max($array_x1, $a1_x1, $a2_x1) + 4.0}]
set ring_y1 [expr {[track_y top [expr {$top_count - 1}]] + 3.0}]
tap_ring psd psc $ring_x0 $ring_y0 $ring_x1 $ring_y1
foreach y [list $bar_top $bar_bottom] {
    hwire m1 [expr {$ring_x0 + 0.4}] [expr {$ring_x1 - 0.4}] $y 0.6
}
pin vss m1 [expr {$ring_x0 + 2.0}] $bar_top

# ---------------------------------------------------------------- output
select top cell
puts "columns: [lmap column $columns {lindex $column 0}]"
puts "channel joins: [lmap join $joins {lindex $join 0}]"
puts "tracks: $top_count top, $bottom_count bottom, blocks [format %.2f $block_top] um, lowest track [format %.2f $lowest] um"
puts "pheref_core: [format %.2f [expr {$ring_x1 - $ring_x0}]] x [format %.2f [expr {$ring_y1 - $ring_y0}]] um"
file mkdir build/layout
gds write build/layout/pheref_core.gds
quit -noprompt
