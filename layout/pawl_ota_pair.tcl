drc off
load pawl_ota_pair -silent
snap internal

# groups of five 10 um fingers, common centroid over two rows
set pattern {ABBAABBAAB BAABBAABBA}
set drain {A D1 B D2}
set gate {A INM B INP}

set pitch 0.79
set group_nf 5
set group_pitch 4.6
set dummy_nf 2
set row_pitch 12.2

# finger geometry read from the generated cell (centred on its origin)
set stripe_half 0.115
set stripe_top 5.0
set pad_half 0.23
set pad_inner 5.205
set pad_outer 5.435
set strap_outer 6.1
set strap_via {5.7 5.96}

set tracks {D1 {2.2 3.2} TAIL {-0.5 0.5} D2 {-3.2 -2.2}}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc generate {name nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w 10 l 0.5 nf $nf guard 0
    set width [expr {[magic::i2u [box width]]}]
    set expected [expr {$nf * $::pitch + 0.65}]
    if {abs($width - $expected) > 0.001 || abs([magic::i2u [box height]] - 11.0) > 0.001} {
        error "generated $name is [magic::i2u [box width]] x [magic::i2u [box height]] um, expected $expected x 11"
    }
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

proc place {def name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
    identify $name
}

proc stripe_x {x nf index} {
    return [expr {$x + ($index - $nf / 2.0) * $::pitch}]
}

proc track_via {x y net} {
    lassign [dict get $::tracks $net] low high
    rect via1 [expr {$x - 0.13}] [expr {$y + $low + 0.1}] [expr {$x + 0.13}] [expr {$y + $high - 0.1}]
}

# gate pads of every finger joined in metal1, widened where via1 lands on the bus
proc strap {x y nf side connect} {
    set half [expr {($nf - 1) / 2.0 * $::pitch + $::pad_half}]
    set outer [expr {$connect ? $::strap_outer : $::pad_outer}]
    if {$side > 0} {
        rect metal1 [expr {$x - $half}] [expr {$y + $::pad_inner}] [expr {$x + $half}] [expr {$y + $outer}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y - $outer}] [expr {$x + $half}] [expr {$y - $::pad_inner}]
    }
    if {$connect} {
        lassign $::strap_via low high
        if {$side > 0} {
            rect via1 [expr {$x - $half + 0.1}] [expr {$y + $low}] [expr {$x + $half - 0.1}] [expr {$y + $high}]
        } else {
            rect via1 [expr {$x - $half + 0.1}] [expr {$y - $high}] [expr {$x + $half - 0.1}] [expr {$y - $low}]
        }
    }
}

set group_def [generate group_proto $group_nf]
set dummy_def [generate dummy_proto $dummy_nf]

# dummy fingers sit at the same gap from the end groups as groups from each other
set gap [expr {$group_pitch - ($group_nf - 1) * $pitch}]
set dummy_offset [expr {($group_nf - 1) / 2.0 * $pitch + $gap + ($dummy_nf - 1) / 2.0 * $pitch}]
set groups [string length [lindex $pattern 0]]
set left [expr {-$dummy_offset}]
set right [expr {($groups - 1) * $group_pitch + $dummy_offset}]
set middle [expr {($left + $right) / 2.0}]

# rows
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$row * $row_pitch}]
    set inner [expr {$row == 0 ? 1 : -1}]

    for {set index 0} {$index < $groups} {incr index} {
        set x [expr {$index * $group_pitch}]
        set side [string index [lindex $pattern $row] $index]
        place $group_def G${row}_$index $x $y

        # INM runs between the rows and INP outside them
        set bus_side [expr {[dict get $gate $side] eq "INM" ? $inner : -$inner}]
        strap $x $y $group_nf $bus_side 1
        strap $x $y $group_nf [expr {-$bus_side}] 0

        for {set stripe 0} {$stripe <= $group_nf} {incr stripe} {
            set net [expr {$stripe % 2 == 0 ? [dict get $drain $side] : "TAIL"}]
            track_via [stripe_x $x $group_nf $stripe] $y $net
        }
    }

    # dummies: gate, source and drain on TAIL
    foreach x [list $left $right] name {L R} {
        place $dummy_def D${row}_$name $x $y
        foreach face {1 -1} {
            strap $x $y $dummy_nf $face 0
            rect metal1 [expr {$x - $stripe_half}] [expr {$y + $face * ($stripe_top - 0.1)}] \
                [expr {$x + $stripe_half}] [expr {$y + $face * ($pad_inner + 0.1)}]
        }
        for {set stripe 0} {$stripe <= $dummy_nf} {incr stripe} {
            track_via [stripe_x $x $dummy_nf $stripe] $y TAIL
        }
    }
}

# verticals and tap ring positions
set d1_x [expr {$left - 2.2}]
set d2_x [expr {2 * $middle - $d1_x}]
set ring_left [expr {$left - 3.6}]
set ring_right [expr {2 * $middle - $ring_left}]
set ring_bottom -7.3
set ring_top [expr {$row_pitch + 7.3}]
set inp_x [expr {$ring_left - 1.2}]

# n-well and its tap ring on TAIL
box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
sky130::nwell_draw
foreach x [list $ring_left $ring_right] {
    rect viali [expr {$x - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$x + 0.085}] [expr {$ring_top - 0.4}]
    rect metal1 [expr {$x - 0.115}] [expr {$ring_bottom + 0.34}] [expr {$x + 0.115}] [expr {$ring_top - 0.34}]
}

# p-tap guard ring on VSS around the n-well, strapped in metal1 all round
set guard_gap 0.75
box values [um [expr {$ring_left - $guard_gap}]] [um [expr {$ring_bottom - $guard_gap}]] \
    [um [expr {$ring_right + $guard_gap}]] [um [expr {$ring_top + $guard_gap}]]
sky130::subconn_guard_draw
foreach x [list [expr {$ring_left - $guard_gap}] [expr {$ring_right + $guard_gap}]] {
    rect viali [expr {$x - 0.085}] [expr {$ring_bottom - $guard_gap + 0.4}] [expr {$x + 0.085}] [expr {$ring_top + $guard_gap - 0.4}]
    rect metal1 [expr {$x - 0.115}] [expr {$ring_bottom - $guard_gap - 0.115}] [expr {$x + 0.115}] [expr {$ring_top + $guard_gap + 0.115}]
}
foreach y [list [expr {$ring_bottom - $guard_gap}] [expr {$ring_top + $guard_gap}]] {
    rect viali [expr {$ring_left - $guard_gap + 0.4}] [expr {$y - 0.085}] [expr {$ring_right + $guard_gap - 0.4}] [expr {$y + 0.085}]
    rect metal1 [expr {$ring_left - $guard_gap - 0.115}] [expr {$y - 0.115}] [expr {$ring_right + $guard_gap + 0.115}] [expr {$y + 0.115}]
}

# drain and tail tracks in metal2
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$row * $row_pitch}]
    foreach net {D1 D2} {
        lassign [dict get $tracks $net] low high
        rect metal2 [expr {$d1_x - 0.5}] [expr {$y + $low}] [expr {$d2_x + 0.5}] [expr {$y + $high}]
    }
    lassign [dict get $tracks TAIL] low high
    rect metal2 [expr {$ring_left - 0.3}] [expr {$y + $low}] [expr {$ring_right + 0.3}] [expr {$y + $high}]
    foreach x [list $ring_left $ring_right] {
        track_via $x $y TAIL
    }
}

# gate buses in metal2
set bus_low [expr {$strap_outer - 0.48}]
set bus_high [expr {$row_pitch - $strap_outer + 0.48}]
rect metal2 [expr {$left - 1.2}] $bus_low [expr {$ring_right + 0.3}] $bus_high
rect metal2 [expr {$inp_x - 0.4}] [expr {-$bus_high}] [expr {$right + 1.2}] [expr {-$bus_low}]
rect metal2 [expr {$inp_x - 0.4}] [expr {$row_pitch + $bus_low}] [expr {$right + 1.2}] [expr {$row_pitch + $bus_high}]

# verticals in metal3
proc vertical {x y0 y1 joints} {
    rect metal3 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
    foreach {low high} $joints {
        rect via2 [expr {$x - 0.2}] [expr {$low + 0.2}] [expr {$x + 0.2}] [expr {$high - 0.2}]
    }
}
lassign [dict get $tracks D1] low high
vertical $d1_x $low [expr {$row_pitch + $high}] [list $low $high [expr {$row_pitch + $low}] [expr {$row_pitch + $high}]]
lassign [dict get $tracks D2] low high
vertical $d2_x $low [expr {$row_pitch + $high}] [list $low $high [expr {$row_pitch + $low}] [expr {$row_pitch + $high}]]
vertical $inp_x [expr {-$bus_high}] [expr {$row_pitch + $bus_high}] \
    [list [expr {-$bus_high}] [expr {-$bus_low}] [expr {$row_pitch + $bus_low}] [expr {$row_pitch + $bus_high}]]

# ports
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
port_label INP metal3 $inp_x [expr {$row_pitch / 2.0}]
port_label INM metal2 $middle [expr {$row_pitch / 2.0}]
port_label D1 metal3 $d1_x [expr {$row_pitch / 2.0}]
port_label D2 metal3 $d2_x [expr {$row_pitch / 2.0}]
port_label TAIL metal2 $middle 0
port_label VSS metal1 $middle [expr {$ring_bottom - $guard_gap}]

select top cell
file mkdir build/gds
gds write build/gds/pawl_ota_pair.gds
quit -noprompt
