# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pawl_bridge_core.tcl

# units a string, as in xschem/pawl_bridge_core.sch
set count(R1) 2
set count(RD) 9
set count(RB) 26
set count(RMA) 10
set count(RMB) 122

set unit_l 44.75
set precision {R1 RD RB RMA}
array set ends {R1 {Y YE} RD {A AE} RB {B VSS} RMA {A P} RMB {P B}}

# RMB units a row, odd so that every row ends on its top side; 135 fit in three rows
set rmb_row 45

drc off
load pawl_bridge_core -silent
snap internal

proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y {w 0.32} {h 0.32}} {
    rect metal1 [expr {$x - $w / 2 - 0.09}] [expr {$y - $h / 2 - 0.09}] [expr {$x + $w / 2 + 0.09}] [expr {$y + $h / 2 + 0.09}]
    rect metal2 [expr {$x - $w / 2 - 0.09}] [expr {$y - $h / 2 - 0.09}] [expr {$x + $w / 2 + 0.09}] [expr {$y + $h / 2 + 0.09}]
    rect via1 [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc generate {gencell args} {
    box 0 0 0 0
    magic::gencell sky130::$gencell scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
    identify $name
}

# kit devices
set pnp [generate sky130_fd_pr__pnp_05v5_W3p40L3p40 nx 1 ny 1]
set pnp_pitch 6.44

# res_high_po_1p41 unit: pitch, body half length, terminal metal1 and guard ring from the generator
set res_pitch 1.89
set res_half [expr {($unit_l - 0.16) / 2}]
set term_low [expr {$res_half + 0.025}]
set term_high [expr {$res_half + 2.13}]
set guard_y [expr {$res_half + 2.725}]
set row_half_height [expr {$res_half + 2.99}]

# floorplan
set ring 0.5
set bus_nets {X Y YE A AE B P}
set bus_left 2.5
set bus_pitch 1.2
set track_pitch 1.0
set i 0
foreach net $bus_nets {
    set bus_x($net) [expr {$bus_left + $bus_pitch * $i}]
    incr i
}
set bus_x(VSS) $ring
set left [expr {$bus_left + $bus_pitch * [llength $bus_nets] + 1.5}]

proc tap {net y} {
    global bus_x taps
    lappend taps($net) $y
    via1 $bus_x($net) $y
}

# pnp array: Q1 in the centre of Q2, Q3 in its own column to the right, dummies round both
set array_x $left
set array_y 3.0
set emitter_offset 3.35
set columns 9
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        set x [expr {$array_x + $pnp_pitch * $column}]
        set y [expr {$array_y + $pnp_pitch * $row}]
        if {$column == 3 && $row == 3} {
            place $pnp Q1 $x $y
            set kind active
        } elseif {$column == 7 && $row == 3} {
            place $pnp Q3 $x $y
            set kind active
        } elseif {$column == 0 || $column >= 6 || $row == 0 || $row == 6} {
            place $pnp QD_${column}_$row $x $y
            set kind dummy
        } else {
            place $pnp Q2_${column}_$row $x $y
            set kind active
        }
        # base to collector in li; a dummy's emitter too
        if {$kind eq "dummy"} {
            rect li [expr {$x + 0.3}] [expr {$y + 3.0}] [expr {$x + 1.9}] [expr {$y + 3.7}]
        } else {
            rect li [expr {$x + 0.3}] [expr {$y + 3.0}] [expr {$x + 1.15}] [expr {$y + 3.7}]
        }
    }
}
set array_top [expr {$array_y + 7 * $pnp_pitch + 0.26}]
set array_right [expr {$array_x + $columns * $pnp_pitch + 0.26}]

# Q2 emitters, a met2 line a row
for {set row 1} {$row < 6} {incr row} {
    set y [expr {$array_y + $pnp_pitch * $row + $emitter_offset}]
    rect metal2 $bus_x(YE) [expr {$y - 0.4}] [expr {$array_x + $pnp_pitch * 5 + $emitter_offset + 0.8}] [expr {$y + 0.4}]
    tap YE $y
    for {set column 1} {$column < 6} {incr column} {
        if {$column == 3 && $row == 3} continue
        via1 [expr {$array_x + $pnp_pitch * $column + $emitter_offset}] $y 1.2 0.4
    }
}

# Q1 and Q3 emitters out through the gap right of their columns, each to a track above the array
proc emitter_out {column track} {
    global array_x array_y pnp_pitch emitter_offset
    set x_gap [expr {$array_x + $pnp_pitch * ($column + 1) + 0.13}]
    set y [expr {$array_y + $pnp_pitch * 3 + $emitter_offset}]
    rect metal1 [expr {$array_x + $pnp_pitch * $column + $emitter_offset}] [expr {$y - 0.4}] [expr {$x_gap + 0.3}] [expr {$y + 0.4}]
    rect metal1 [expr {$x_gap - 0.3}] [expr {$y - 0.4}] [expr {$x_gap + 0.3}] [expr {$track + 0.3}]
    via1 $x_gap $track
    return $x_gap
}
set x_track [expr {$array_top + 1.2}]
set a_track [expr {$x_track + 1.0}]
set x_gap [emitter_out 3 $x_track]
rect metal2 $bus_x(X) [expr {$x_track - 0.25}] $x_gap [expr {$x_track + 0.25}]
tap X $x_track
set x_gap [emitter_out 7 $a_track]
rect metal2 $bus_x(AE) [expr {$a_track - 0.25}] $x_gap [expr {$a_track + 0.25}]
tap AE $a_track

# array collectors to the ring below
rect viali [expr {$array_x + 1.0}] [expr {$array_y + 0.2}] [expr {$array_right - 1.3}] [expr {$array_y + 0.55}]
rect metal1 [expr {$array_x + 0.9}] $ring [expr {$array_right - 1.2}] [expr {$array_y + 0.62}]

# resistor rows
proc res_row {name units x y} {
    global res_def
    if {![info exists res_def($units)]} {
        set res_def($units) [generate sky130_fd_pr__res_high_po_1p41 w 1.41 l $::unit_l nx $units guard 1]
    }
    set width [expr {($units - 1) * $::res_pitch + 1.41}]
    place $res_def($units) $name [expr {$x + $width / 2 + 0.565}] $y
}

proc unit_x {row_x slot} {
    return [expr {$row_x + 0.565 + 0.705 + $::res_pitch * $slot}]
}

# terminal: side 1 top, -1 bottom
proc term_edge {row_y side} {
    return [expr {$row_y + $side * $::term_high}]
}

# dummy: both terminals to the row's guard ring in li
proc to_guard {row_x row_y slot side} {
    set x [unit_x $row_x $slot]
    set a [expr {$row_y + $side * ($::term_high - 0.2)}]
    set b [expr {$row_y + $side * ($::guard_y + 0.085)}]
    rect li [expr {$x - 0.3}] $a [expr {$x + 0.3}] $b
}

proc dummy {row_x row_y slot} {
    to_guard $row_x $row_y $slot 1
    to_guard $row_x $row_y $slot -1
}

# guard ring of a row to the outer ring on the right
proc guard_strap {row_x row_y units right} {
    set x [expr {$row_x + 0.565 + 1.41 + ($units - 1) * $::res_pitch + 0.565}]
    rect li [expr {$x - 0.085}] [expr {$row_y - 3}] [expr {$x + 0.3}] [expr {$row_y + 3}]
    rect viali [expr {$x - 0.085}] [expr {$row_y - 2.5}] [expr {$x + 0.2}] [expr {$row_y + 2.5}]
    rect metal1 [expr {$x - 0.115}] [expr {$row_y - 2.6}] $right [expr {$row_y + 2.6}]
}

# precision row: each string mirrored about the row's centre, a dummy at each end
set half {}
set centre {}
set order 0
foreach string $precision {
    set n [expr {$count($string) / 2}]
    for {set j 0} {$j < $n} {incr j} {
        lappend half [list [expr {($j + 0.5) / $n}] $order $string]
    }
    if {$count($string) % 2} {
        lappend centre $string
    }
    incr order
}
set half [lsort -real -index 0 [lsort -integer -index 1 $half]]
set sequence {}
foreach item $half {lappend sequence [lindex $item 2]}
set sequence [concat $sequence $centre [lreverse $sequence]]
set slots [expr {[llength $sequence] + 2}]

# segments: {net side first_slot last_slot}
proc string_segments {string slots_used first_net last_net} {
    set segments {}
    set n [llength $slots_used]
    lappend segments [list $first_net 1 [lindex $slots_used 0] [lindex $slots_used 0]]
    for {set i 0} {$i < $n - 1} {incr i} {
        set side [expr {$i % 2 ? 1 : -1}]
        lappend segments [list ${string}_$i $side [lindex $slots_used $i] [lindex $slots_used [expr {$i + 1}]]]
    }
    set side [expr {$n % 2 ? -1 : 1}]
    lappend segments [list $last_net $side [lindex $slots_used end] [lindex $slots_used end]]
    return $segments
}

set segments {}
foreach string $precision {
    set used {}
    set slot 1
    foreach item $sequence {
        if {$item eq $string} {lappend used $slot}
        incr slot
    }
    lassign $ends($string) first last
    set segments [concat $segments [string_segments $string $used $first $last]]
}

# one segment a net and side; nets that leave the row run to the bus on the left
array unset merged
foreach segment $segments {
    lassign $segment net side a b
    set key "$net,$side"
    if {[info exists merged($key)]} {
        lassign $merged($key) a0 b0
        set merged($key) [list [expr {min($a, $a0)}] [expr {max($b, $b0)}] [concat [lindex $merged($key) 2] $a $b]]
    } else {
        set merged($key) [list $a $b [list $a $b]]
    }
}

# tracks by side, first fit from the left
set precision_x $left
foreach side {-1 1} {
    set items {}
    foreach key [array names merged *,$side] {
        set net [lindex [split $key ,] 0]
        lassign $merged($key) a b terms
        set external [info exists bus_x($net)]
        set from [expr {$external ? -1 : $a}]
        lappend items [list $from $b $net $terms $external]
    }
    set items [lsort -integer -index 0 [lsort -index 2 $items]]
    set track_end {}
    set placed($side) {}
    foreach item $items {
        lassign $item from to net terms external
        set track -1
        for {set t 0} {$t < [llength $track_end]} {incr t} {
            if {[lindex $track_end $t] < $from} {
                set track $t
                break
            }
        }
        if {$track < 0} {
            set track [llength $track_end]
            lappend track_end $to
        } else {
            lset track_end $track $to
        }
        lappend placed($side) [list $track $net $terms $external $to]
    }
    set tracks($side) [llength $track_end]
}

set precision_y [expr {$a_track + 1.5 + $track_pitch * $tracks(-1) + $row_half_height}]
res_row RP $slots $precision_x $precision_y
dummy $precision_x $precision_y 0
dummy $precision_x $precision_y [expr {$slots - 1}]

foreach side {-1 1} {
    set base [expr {$precision_y + $side * ($row_half_height + 1.0)}]
    foreach item $placed($side) {
        lassign $item track net terms external to
        set y [expr {$base + $side * $track_pitch * $track}]
        set x_right [unit_x $precision_x $to]
        set x_left [expr {$external ? $bus_x($net) : [unit_x $precision_x [lindex [lsort -integer $terms] 0]]}]
        rect metal2 [expr {$x_left - 0.25}] [expr {$y - 0.25}] [expr {$x_right + 0.25}] [expr {$y + 0.25}]
        foreach slot [lsort -unique -integer $terms] {
            set x [unit_x $precision_x $slot]
            rect metal1 [expr {$x - 0.25}] [expr {$precision_y + $side * ($term_high - 0.3)}] [expr {$x + 0.25}] $y
            via1 $x $y
        }
        if {$external} {tap $net $y}
    }
}

# RMB rows: one series string snaking left to right, then right to left
set rmb_rows [expr {($count(RMB) + $rmb_row - 1) / $rmb_row}]
set rmb_slots [expr {$rmb_row + 2}]
set rmb_x $left
set rmb_pitch [expr {2 * $row_half_height + 3.0}]
set rmb_y0 [expr {$precision_y + $row_half_height + $track_pitch * $tracks(1) + 1.5 + $row_half_height + 1.0}]
set placed_units 0
for {set row 0} {$row < $rmb_rows} {incr row} {
    set y [expr {$rmb_y0 + $rmb_pitch * $row}]
    res_row RMB_$row $rmb_slots $rmb_x $y
    set units [expr {min($rmb_row, $count(RMB) - $placed_units)}]
    set row_slots {}
    for {set k 0} {$k < $units} {incr k} {
        lappend row_slots [expr {$row % 2 ? $rmb_row - $k : 1 + $k}]
    }
    for {set slot 0} {$slot < $rmb_slots} {incr slot} {
        if {$slot ni $row_slots} {dummy $rmb_x $y $slot}
    }
    # series jumpers: the k-th unit of a row leaves on its top side when k is even
    for {set k 0} {$k < $units - 1} {incr k} {
        set side [expr {$k % 2 ? -1 : 1}]
        set x1 [unit_x $rmb_x [lindex $row_slots $k]]
        set x2 [unit_x $rmb_x [lindex $row_slots [expr {$k + 1}]]]
        rect metal1 [expr {min($x1, $x2) - 0.655}] [expr {$y + $side * $term_low}] [expr {max($x1, $x2) + 0.655}] [expr {$y + $side * $term_high}]
    }
    # link to the next row
    if {$placed_units + $units < $count(RMB)} {
        set x [unit_x $rmb_x [lindex $row_slots end]]
        rect metal1 [expr {$x - 0.5}] [expr {$y + $term_low}] [expr {$x + 0.5}] [expr {$y + $rmb_pitch - $term_low}]
    }
    # P at the start, B at the end
    if {$row == 0} {
        set x [unit_x $rmb_x [lindex $row_slots 0]]
        set track [expr {$y - $row_half_height - 1.5}]
        rect metal1 [expr {$x - 0.25}] [expr {$y - $term_high + 0.3}] [expr {$x + 0.25}] $track
        via1 $x $track
        rect metal2 $bus_x(P) [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
        tap P $track
    }
    if {$placed_units + $units == $count(RMB)} {
        set side [expr {$units % 2 ? 1 : -1}]
        set x [unit_x $rmb_x [lindex $row_slots end]]
        set track [expr {$y + $side * ($row_half_height + 1.5)}]
        rect metal1 [expr {$x - 0.25}] [expr {$y + $side * ($term_high - 0.3)}] [expr {$x + 0.25}] $track
        via1 $x $track
        rect metal2 $bus_x(B) [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
        tap B $track
        set rmb_top [expr {$y + $row_half_height + 3.0}]
    }
    incr placed_units $units
}

# outer guard ring, li and metal1 on a p tap
set width [expr {max($array_right, $precision_x + $slots * $res_pitch + 2.0, $rmb_x + $rmb_slots * $res_pitch + 2.0) + 3.0}]
set height [expr {$rmb_y0 + $rmb_pitch * ($rmb_rows - 1) + $row_half_height + 3.5}]
box [um $ring] [um $ring] [um [expr {$width - $ring}]] [um [expr {$height - $ring}]]
sky130::subconn_guard_draw
foreach {x1 y1 x2 y2} [list $ring $ring [expr {$width - $ring}] $ring \
                           $ring [expr {$height - $ring}] [expr {$width - $ring}] [expr {$height - $ring}] \
                           $ring $ring $ring [expr {$height - $ring}] \
                           [expr {$width - $ring}] $ring [expr {$width - $ring}] [expr {$height - $ring}]] {
    rect metal1 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    if {$x1 == $x2} {
        rect viali [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x2 + 0.085}] [expr {$y2 - 0.5}]
    } else {
        rect viali [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y2 + 0.085}]
    }
}
set right [expr {$width - $ring}]
guard_strap $precision_x $precision_y $slots $right
for {set row 0} {$row < $rmb_rows} {incr row} {
    guard_strap $rmb_x [expr {$rmb_y0 + $rmb_pitch * $row}] $rmb_slots $right
}

# bus lines
foreach net $bus_nets {
    set low [tcl::mathfunc::min {*}$taps($net)]
    set high [tcl::mathfunc::max {*}$taps($net)]
    rect metal1 [expr {$bus_x($net) - 0.25}] [expr {$low - 0.25}] [expr {$bus_x($net) + 0.25}] [expr {$high + 0.25}]
}

# ports
set index 1
foreach net {X Y A B P} {
    set y [tcl::mathfunc::max {*}$taps($net)]
    box [um [expr {$bus_x($net) - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$bus_x($net) + 0.25}]] [um [expr {$y + 0.25}]]
    label $net c metal1
    port make $index
    incr index
}
box [um 0] [um 0] [um 1.0] [um 1.0]
label VSS c metal1
port make $index

file mkdir build/gds
gds write build/gds/pawl_bridge_core.gds
quit -noprompt
