namespace eval ag2 {
    # Drawn sizes in internal units of 5 nm
    variable track_width 100
    variable track_space 60
    variable plate_clear 80
    variable capm_clear 268
    variable metal4_space 80
    variable stub_offset 200
    variable stub_height 200
    variable via3_size 64
    variable via4_size 236
    variable lane_width 320
    variable lane_pitch 640
    variable bar_width 240
    variable overlap 10
    variable bridge_inset 60
    variable stub_via_inset 28
    variable top_bus 240
    variable bottom_bus 160
    variable bus_space 60
    variable ring_gap 200
    variable ring_reach 42
    variable tie_half 60
    variable tie_via 32
    variable pin_length 200
    variable north_bar_half 200
    variable north_bar_reach 40
    variable ring_metal_half 23
}

# GEOMETRY

# Odd grid columns keep the unit as drawn, bottom strap east; even columns
# are mirrored. Columns so pair up bottom to bottom across a channel of
# bottom-plate tracks, and the pairs meet top to top across a plain gap.
proc ag2::mirrored {column} {
    return [expr {$column % 2 == 0}]
}

proc ag2::placed {rect x y mirrored} {
    lassign $rect x0 y0 x1 y1
    if {$mirrored} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc ag2::centred {x y half_x half_y} {
    return [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

proc ag2::via {type x y size} {
    set half [expr {$size / 2}]
    ag2::rect $type {*}[ag2::centred $x $y $half $half]
}

# Stack from first metal to fourth at one point, for a vss tie to the ring.
proc ag2::tie {x y} {
    variable tie_half
    variable tie_via
    foreach layer {m1 m2 m3 m4} {
        ag2::rect $layer {*}[ag2::centred $x $y $tie_half $tie_half]
    }
    foreach type {via1 via2 via3} {
        ag2::rect $type {*}[ag2::centred $x $y $tie_via $tie_via]
    }
}

# Nets of the map in port order, each a capacitor whose plates are
# NET_top and NET_bot.
proc ag2::array_nets {map} {
    set nets {}
    foreach row $map {
        foreach net $row {
            if {$net ne "dummy"} {
                lappend nets $net
            }
        }
    }
    set order {}
    foreach set {s1 s2} {
        foreach capacitor {c1 c2 c3 c4 cf1 cf2} {
            if {"${set}_$capacitor" in $nets} {
                lappend order ${set}_$capacitor
            }
        }
    }
    foreach net [lsort -unique $nets] {
        if {$net ni $order} {
            error "the array map names $net, which is no capacitor of the stage"
        }
    }
    return $order
}

# CAPACITOR ARRAY

proc ag2::cap_array {name array unit} {
    variable per_um
    variable track_width
    variable track_space
    variable plate_clear
    variable capm_clear
    variable metal4_space
    variable stub_offset
    variable stub_height
    variable via3_size
    variable via4_size
    variable lane_width
    variable lane_pitch
    variable bar_width
    variable overlap
    variable bridge_inset
    variable stub_via_inset
    variable top_bus
    variable bottom_bus
    variable bus_space
    variable ring_gap
    variable ring_reach
    variable pin_length
    variable north_bar_half
    variable north_bar_reach
    variable ring_metal_half
    variable tie_half

    set columns [dict get $array columns]
    set rows [dict get $array rows]
    set ring [dict get $array dummy_ring]
    set map [dict get $array map]
    set spacing [expr {round([dict get $array spacing_um] * $per_um)}]
    if {$ring != 1} {
        error "the array is drawn with a ring of one dummy, not $ring"
    }
    if {$columns % 2} {
        error "the array pairs its columns and needs an even count, not $columns"
    }
    if {[llength $map] != $rows} {
        error "the array map has [llength $map] rows, not $rows"
    }
    foreach line $map {
        if {[llength $line] != $columns} {
            error "an array map row has [llength $line] units, not $columns"
        }
    }
    set nets [ag2::array_nets $map]
    set grid_rows [expr {$rows + 2}]
    set grid_columns [expr {$columns + 2}]
    set last_row [expr {$grid_rows - 1}]
    set last_column [expr {$grid_columns - 1}]

    lassign [dict get $unit capm] a0 b0 a1 b1
    lassign [dict get $unit m3] m0 n0 m1 n1
    lassign [dict get $unit outline] - p0 - p1
    lassign [dict get $unit band] k0 band_y0 k1 band_y1
    set middle [expr {($b0 + $b1) / 2}]
    set band_centre [expr {($k0 + $k1) / 2}]

    # net at each position
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            if {$r == 0 || $c == 0 || $r == $last_row || $c == $last_column} {
                set net dummy
            } else {
                set net [lindex $map [expr {$r - 1}] [expr {$c - 1}]]
            }
            set at($r,$c) $net
        }
    }

    # lanes over each column and tracks in each channel
    set most_tracks 0
    for {set c 1} {$c < $last_column} {incr c} {
        set here {}
        for {set r 1} {$r < $last_row} {incr r} {
            lappend here $at($r,$c)
        }
        set lanes($c) [lsort -unique $here]
        if {[llength $lanes($c)] > 1 + ($k1 - $k0 - $via4_size) / $lane_pitch} {
            error "column $c holds [llength $lanes($c)] plate nets, more than its top plate has room for"
        }
    }
    for {set c 1} {$c < $last_column} {incr c 2} {
        set tracks($c) {}
        foreach net $nets {
            if {$net in $lanes($c) || $net in $lanes([expr {$c + 1}])} {
                lappend tracks($c) $net
            }
        }
        set most_tracks [expr {max($most_tracks, [llength $tracks($c)])}]
    }

    # pitches
    set row_pitch [expr {max($b1 - $b0 + $spacing, \
        $b1 - $b0 + $capm_clear + $b0 - $n0, $p1 - $p0 + $metal4_space)}]
    set gap_pitch [expr {max($spacing - 2 * $a0, $capm_clear - $a0 - $m0, $metal4_space - 2 * $m0)}]
    set clear [expr {max($plate_clear, $capm_clear + $a1 - $m1)}]
    set span [expr {$most_tracks * $track_width + ($most_tracks - 1) * $track_space}]
    set channel_pitch [expr {max(2 * ($m1 + $clear) + $span, $gap_pitch)}]
    set x(0) 0
    for {set c 1} {$c < $grid_columns} {incr c} {
        set step [expr {[ag2::mirrored $c] ? $channel_pitch : $gap_pitch}]
        set x($c) [expr {$x([expr {$c - 1}]) + $step}]
    }
    for {set r 0} {$r < $grid_rows} {incr r} {
        set y($r) [expr {$r * $row_pitch}]
    }

    ag2::new_cell $name

    # UNITS
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            if {[ag2::mirrored $c]} {
                getcell ag2_mim_unit child 0 0 parent $x($c) $y($r) h
            } else {
                getcell ag2_mim_unit child 0 0 parent $x($c) $y($r)
            }
            identify [expr {$at($r,$c) eq "dummy" ? "XD" : "XU"}]_${r}_$c
        }
    }

    # DUMMY PLATES
    # Each dummy's top plate is bridged to its bottom strap on fourth metal.
    # The south row and the side columns sit on fourth-metal vss bars; the
    # north row is joined by a fifth-metal bar instead, since the bottom-plate
    # tracks leave the array between its units.
    set bottom_strap [dict get $unit bottom]
    set bridge [list [expr {$k1 - $bridge_inset}] $band_y0 \
        [expr {[lindex $bottom_strap 0] + $overlap}] $band_y1]
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            if {$at($r,$c) eq "dummy"} {
                ag2::rect m4 {*}[ag2::placed $bridge $x($c) $y($r) [ag2::mirrored $c]]
            }
        }
    }

    # vss bars
    set west_strap [ag2::placed $bottom_strap $x(0) 0 1]
    set east_strap [ag2::placed $bottom_strap $x($last_column) 0 0]
    set bar_top [expr {$p0 + $overlap}]
    set bar_bottom [expr {$p0 - $bar_width}]
    set west_x0 [expr {[lindex $west_strap 0] + $overlap - $bar_width}]
    set west_x1 [expr {[lindex $west_strap 0] + $overlap}]
    set east_x0 [expr {[lindex $east_strap 2] - $overlap}]
    set east_x1 [expr {[lindex $east_strap 2] - $overlap + $bar_width}]
    set north_y [expr {$y($last_row) + $middle}]
    ag2::rect m4 $west_x0 $bar_bottom $east_x1 $bar_top
    ag2::rect m4 $west_x0 $bar_bottom $west_x1 [expr {$y($last_row) + $p1}]
    ag2::rect m4 $east_x0 $bar_bottom $east_x1 [expr {$y($last_row) + $p1}]
    ag2::rect m5 [expr {$west_x0 - $north_bar_reach}] [expr {$north_y - $north_bar_half}] \
        [expr {$east_x1 + $north_bar_reach}] [expr {$north_y + $north_bar_half}]
    ag2::via via4 [expr {($west_x0 + $west_x1) / 2}] $north_y $via4_size
    ag2::via via4 [expr {($east_x0 + $east_x1) / 2}] $north_y $via4_size
    for {set c 0} {$c < $grid_columns} {incr c} {
        set centre [expr {[ag2::mirrored $c] ? $x($c) - $band_centre : $x($c) + $band_centre}]
        ag2::via via4 $centre $north_y $via4_size
    }

    # TOP PLATES
    # Lanes of fifth metal run south over each column to the top-plate buses
    # under the array; the dummies of the map have a vss lane that joins
    # the vss bars at both ends.
    set bus_y1 [expr {$bar_bottom - $metal4_space}]
    foreach net $nets {
        set top_y1($net) $bus_y1
        set top_y0($net) [expr {$bus_y1 - $top_bus}]
        set top_x1($net) {}
        set bus_y1 [expr {$top_y0($net) - $bus_space}]
    }
    set south_y [expr {$top_y0([lindex $nets end])}]
    for {set c 1} {$c < $last_column} {incr c} {
        set count [llength $lanes($c)]
        set centre [expr {[ag2::mirrored $c] ? $x($c) - $band_centre : $x($c) + $band_centre}]
        set lane 0
        foreach net $lanes($c) {
            set lane_x [expr {round($centre + ($lane - ($count - 1) / 2.0) * $lane_pitch)}]
            incr lane
            set highest {}
            for {set r 1} {$r < $last_row} {incr r} {
                if {$at($r,$c) eq $net} {
                    ag2::via via4 $lane_x [expr {$y($r) + $middle}] $via4_size
                    set highest [expr {$y($r) + $middle}]
                }
            }
            if {$net eq "dummy"} {
                set low [expr {($bar_bottom + $bar_top) / 2}]
                set high $north_y
            } else {
                set low [expr {($top_y0($net) + $top_y1($net)) / 2}]
                set high $highest
                if {$top_x1($net) eq {} || $lane_x > $top_x1($net)} {
                    set top_x1($net) $lane_x
                }
            }
            ag2::via via4 $lane_x $low $via4_size
            ag2::rect m5 [expr {$lane_x - $lane_width / 2}] [expr {$low - $lane_width / 2}] \
                [expr {$lane_x + $lane_width / 2}] [expr {$high + $lane_width / 2}]
        }
    }

    # BOTTOM PLATES
    # Third-metal stubs leave each plate into the channel of its column pair
    # and rise by via3 to a fourth-metal track of the net, which runs north
    # to the bottom-plate buses above the array.
    set bus_y0 [expr {$y($last_row) + $b1 + $capm_clear}]
    foreach net $nets {
        set bottom_y0($net) $bus_y0
        set bottom_y1($net) [expr {$bus_y0 + $bottom_bus}]
        set bottom_x0($net) {}
        set bus_y0 [expr {$bottom_y1($net) + $bus_space}]
    }
    set north_y1 [expr {$bottom_y1([lindex $nets end])}]
    for {set c 1} {$c < $last_column} {incr c 2} {
        set east [expr {$c + 1}]
        set track_x [expr {$x($c) + $m1 + $clear}]
        foreach net $tracks($c) {
            set track_x1 [expr {$track_x + $track_width}]
            set centre [expr {$track_x + $track_width / 2}]
            set lowest {}
            set stubs {}
            for {set r 1} {$r < $last_row} {incr r} {
                if {$at($r,$c) eq $net} {
                    lappend stubs [list [expr {$x($c) + $m1 - $overlap}] [expr {$y($r) + $stub_offset}] \
                        $track_x1 [expr {$y($r) + $stub_offset + $stub_height}]]
                }
                if {$at($r,$east) eq $net} {
                    lappend stubs [list $track_x [expr {$y($r) - $stub_offset - $stub_height}] \
                        [expr {$x($east) - $m1 + $overlap}] [expr {$y($r) - $stub_offset}]]
                }
            }
            foreach stub $stubs {
                ag2::rect m3 {*}$stub
                set stub_y [expr {([lindex $stub 1] + [lindex $stub 3]) / 2}]
                ag2::rect via3 [expr {$centre - $via3_size / 2}] \
                    [expr {$stub_y - $stub_height / 2 + $stub_via_inset}] \
                    [expr {$centre + $via3_size / 2}] \
                    [expr {$stub_y + $stub_height / 2 - $stub_via_inset}]
                if {$lowest eq {} || [lindex $stub 1] < $lowest} {
                    set lowest [lindex $stub 1]
                }
            }
            ag2::rect m4 $track_x $lowest $track_x1 $bottom_y1($net)
            ag2::via via3 $centre [expr {($bottom_y0($net) + $bottom_y1($net)) / 2}] $via3_size
            if {$bottom_x0($net) eq {} || $track_x < $bottom_x0($net)} {
                set bottom_x0($net) $track_x
            }
            set track_x [expr {$track_x1 + $track_space}]
        }
    }

    # GUARD RING
    set ring_box [ag2::ring p [expr {$west_x0 - $ring_gap}] [expr {$south_y - $ring_gap}] \
        [expr {$east_x1 + $ring_gap}] [expr {$north_y1 + $ring_gap}]]
    lassign $ring_box rx0 ry0 rx1 ry1
    for {set r 0} {$r < $grid_rows} {incr r} {
        ag2::tie $rx0 $y($r)
        ag2::tie $rx1 $y($r)
        ag2::rect m4 [expr {$rx0 - $tie_half}] [expr {$y($r) - $tie_half}] \
            [expr {$west_x0 + $overlap}] [expr {$y($r) + $tie_half}]
        ag2::rect m4 [expr {$east_x1 - $overlap}] [expr {$y($r) - $tie_half}] \
            [expr {$rx1 + $tie_half}] [expr {$y($r) + $tie_half}]
    }
    set outline [ag2::grown $ring_box [expr {max($ring_reach, $tie_half)}]]
    lassign $outline ox0 - ox1 -

    # BUSES AND PINS
    foreach net $nets {
        ag2::rect m4 $ox0 $top_y0($net) [expr {$top_x1($net) + $lane_width / 2}] $top_y1($net)
        ag2::rect m3 $bottom_x0($net) $bottom_y0($net) $ox1 $bottom_y1($net)
        ag2::pin ${net}_top m4 $ox0 $top_y0($net) [expr {$ox0 + $pin_length}] $top_y1($net)
        ag2::pin ${net}_bot m3 [expr {$ox1 - $pin_length}] $bottom_y0($net) $ox1 $bottom_y1($net)
    }
    ag2::pin vss m1 [expr {$rx0 + $ring_metal_half}] [expr {$ry0 - $ring_metal_half}] \
        [expr {$rx1 - $ring_metal_half}] [expr {$ry0 + $ring_metal_half}]

    ag2::write_cell $name $outline
    puts "$name: rows at [ag2::microns $row_pitch] um, columns at [ag2::microns $gap_pitch]\
        and [ag2::microns $channel_pitch] um, $most_tracks tracks a channel"
}
