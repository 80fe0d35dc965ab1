namespace eval ag2::geometry {
    # Drawn sizes in internal units of 5 nm
    variable per_um 200

    # cap_mim_m3_1 as the kit's Magic generator draws it
    variable cap_surround 40
    variable top_surround 1
    variable bottom_surround 40
    variable end_spacing 240
    variable contact_size 64
    variable end_surround 20
    variable metal_surround 16

    # unit edits
    variable edge_inset 80          ;# MiM contacts from the north and south plate edges
    variable landing_half 160

    # top plates
    variable lane_width 320
    variable lane_pitch 660
    variable lane_end 160
    variable via4_size 236
    variable wide_space 80
    variable track_width 60
    variable pin_width 100
    variable pin_length 200

    # bottom plates
    variable tab_reach 90
    variable tab_half 35
    variable via2_size 56
    variable via2_offset 24
    variable m2_width 80
    variable m2_pitch 330
    variable m2_surround 9
    variable via1_size 52
    variable m1_width 64
    variable m1_pitch 92
    variable m1_first 150
    variable m1_clear 34

    # ring dummies, guard ring and pins
    variable via3_size 64
    variable via3_offset 20
    variable stub_half 50
    variable frame_margin 90
    variable ring_offset 48
    variable ring_reach 42
    variable ring_metal_half 23
    variable tie_m1_half 32
    variable tie_m2_half 40
    variable pin_clear 268          ;# unrelated third metal from a MiM plate (capm.11)
    variable pin_pad 100
}

# UNITS AND INPUTS

proc ag2::geometry::units {microns} {
    variable per_um
    return [expr {int(round($microns * $per_um))}]
}

proc ag2::geometry::microns {units} {
    variable per_um
    return [expr {double($units) / $per_um}]
}

proc ag2::geometry::area_um2 {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {[microns [expr {$x1 - $x0}]] * [microns [expr {$y1 - $y0}]]}]
}

proc ag2::geometry::require {sizes keys what} {
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            error "geometry: the $what sizes have no $key"
        }
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "geometry: the $what $key is '$value', not a positive number"
        }
    }
}

proc ag2::geometry::grown {rect dx {dy {}}} {
    if {$dy eq ""} {
        set dy $dx
    }
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc ag2::geometry::moved {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc ag2::geometry::centred {x y half_x {half_y {}}} {
    if {$half_y eq ""} {
        set half_y $half_x
    }
    return [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# MIM GENERATOR
# Rectangles of one cap_mim_m3_1 of w by l um as the generator draws it with
# the box at the origin. The generator adds a via3 column east of the plate
# and then centres the whole drawing, so the plate sits west of the origin by
# half the column's reach.
proc ag2::geometry::generator {w_um l_um} {
    variable cap_surround
    variable top_surround
    variable bottom_surround
    variable end_spacing
    variable contact_size
    variable end_surround
    variable metal_surround

    set w [units $w_um]
    set l [units $l_um]
    if {$w % 2 || $l % 2} {
        error "geometry: a $w_um um by $l_um um plate is not a whole number of 10 nm steps, so the generator cannot centre it"
    }
    set half_w [expr {$w / 2}]
    set half_l [expr {$l / 2}]
    set reach [expr {$end_spacing + $contact_size / 2 + $end_surround}]
    if {$reach % 2} {
        error "geometry: the generator's contact reach of $reach units is odd"
    }
    set shift [expr {$reach / 2}]

    set capm [list [expr {-$half_w - $shift}] [expr {-$half_l}] [expr {$half_w - $shift}] $half_l]
    set mimcc [grown $capm -$cap_surround]
    set top [grown $mimcc $top_surround]
    set m3 [list [expr {-$half_w - $bottom_surround - $shift}] [expr {-$half_l - $bottom_surround}] \
        [expr {$half_w + $bottom_surround + $reach - $shift}] [expr {$half_l + $bottom_surround}]]

    set centre [expr {$half_w + $bottom_surround + $end_spacing - $shift}]
    set half_column [expr {($l + 2 * $bottom_surround - 2 * $end_surround - $metal_surround) / 2}]
    set via3 [centred $centre 0 [expr {$contact_size / 2}] $half_column]
    return [dict create capm $capm mimcc $mimcc top $top m3 $m3 via3 $via3 \
        column_m3 [grown $via3 $end_surround] column_m4 [grown $via3 $metal_surround]]
}

# UNIT
# The generator's via3 column is removed, because at the array pitch its
# third metal would come within the capm.11 distance of the next plate. The
# bottom plate is reached instead from tabs that the array draws. MiM contacts
# stay off a band across the middle, where a via4 can land, and off the north
# and south edges, so that fourth-metal tracks fit between the rows.
proc ag2::geometry::unit {sizes} {
    variable cap_surround
    variable bottom_surround
    variable edge_inset
    variable landing_half
    variable top_surround
    variable contact_size

    require $sizes {w_um l_um} unit
    set drawn [generator [dict get $sizes w_um] [dict get $sizes l_um]]
    set capm [dict get $drawn capm]
    lassign $capm x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2}]
    set contacts [list [expr {$x0 + $cap_surround}] [expr {$y0 + $edge_inset}] \
        [expr {$x1 - $cap_surround}] [expr {$y1 - $edge_inset}]]
    lassign $contacts k0 ky0 k1 ky1
    if {$middle - $landing_half - $ky0 < $contact_size || $ky1 - $middle - $landing_half < $contact_size} {
        error "geometry: the unit is too short for its via4 landing band"
    }
    set mimcc [list [list $k0 $ky0 $k1 [expr {$middle - $landing_half}]] \
        [list $k0 [expr {$middle + $landing_half}] $k1 $ky1]]
    set plate [grown $capm $bottom_surround]
    return [dict create generator $drawn capm $capm plate $plate mimcc $mimcc \
        island [grown $contacts $top_surround] middle $middle \
        clear [dict get $drawn m3] outline $plate]
}

# ARRAY FRAME
# Positions follow from the counts and sizes alone: plates of the map on a
# pitch of the unit plus the unit spacing, a ring of strips at the same
# spacing, the guard ring just outside the strips, and the bottom-plate pins
# east of the ring at the capm.11 distance from the strips.
proc ag2::geometry::frame {unit array} {
    variable ring_offset
    variable ring_reach
    variable pin_clear
    variable pin_pad

    require $unit {w_um l_um} unit
    require $array {columns rows spacing_um strip_um dummy_ring} array
    foreach key {columns rows dummy_ring} {
        if {![string is integer -strict [dict get $array $key]]} {
            error "geometry: the array $key is not a whole number"
        }
    }
    if {[dict get $array dummy_ring] != 1} {
        error "geometry: the array is drawn with one ring of strips, not [dict get $array dummy_ring]"
    }
    set width [units [dict get $unit w_um]]
    set height [units [dict get $unit l_um]]
    set gap [units [dict get $array spacing_um]]
    set strip [units [dict get $array strip_um]]
    set columns [dict get $array columns]
    set rows [dict get $array rows]
    set pitch_x [expr {$width + $gap}]
    set pitch_y [expr {$height + $gap}]

    # grid edges: index 0 is the west or south strip, the map follows
    set x_edges [list [list [expr {-$gap - $strip}] [expr {-$gap}]]]
    for {set column 0} {$column < $columns} {incr column} {
        lappend x_edges [list [expr {$column * $pitch_x}] [expr {$column * $pitch_x + $width}]]
    }
    set east [expr {($columns - 1) * $pitch_x + $width + $gap}]
    lappend x_edges [list $east [expr {$east + $strip}]]
    set y_edges [list [list [expr {-$gap - $strip}] [expr {-$gap}]]]
    for {set row 0} {$row < $rows} {incr row} {
        lappend y_edges [list [expr {$row * $pitch_y}] [expr {$row * $pitch_y + $height}]]
    }
    set north [expr {($rows - 1) * $pitch_y + $height + $gap}]
    lappend y_edges [list $north [expr {$north + $strip}]]

    set west_x [lindex $x_edges 0 0]
    set east_x [lindex $x_edges end 1]
    set south_y [lindex $y_edges 0 0]
    set north_y [lindex $y_edges end 1]
    set ring [list [expr {$west_x - $ring_offset}] [expr {$south_y - $ring_offset}] \
        [expr {$east_x + $ring_offset}] [expr {$north_y + $ring_offset}]]
    lassign $ring rx0 ry0 rx1 ry1
    if {($rx1 - $rx0) % 2} {
        incr rx1
    }
    if {($ry1 - $ry0) % 2} {
        incr ry1
    }
    set ring [list $rx0 $ry0 $rx1 $ry1]
    set outline [list [expr {$rx0 - $ring_reach}] [expr {$ry0 - $ring_reach}] \
        [expr {max($rx1 + $ring_reach, $east_x + $pin_clear + $pin_pad)}] [expr {$ry1 + $ring_reach}]]
    return [dict create width $width height $height gap $gap strip $strip columns $columns rows $rows \
        pitch_x $pitch_x pitch_y $pitch_y x_edges $x_edges y_edges $y_edges ring $ring outline $outline]
}

proc ag2::geometry::outline {unit array} {
    return [dict get [frame $unit $array] outline]
}

# Grid position of a map unit or strip: row and column count the strip ring.
proc ag2::geometry::plate_at {frame row column} {
    lassign [lindex [dict get $frame x_edges] $column] x0 x1
    lassign [lindex [dict get $frame y_edges] $row] y0 y1
    return [list $x0 $y0 $x1 $y1]
}

# Gap between grid columns (or rows) index and index + 1.
proc ag2::geometry::gap_span {edges index} {
    return [list [lindex $edges $index 1] [lindex $edges [expr {$index + 1}] 0]]
}

# Picks the gap nearest the wanted position that has a free slot.
proc ag2::geometry::nearest_slot {free wanted} {
    set best {}
    foreach gap [lsort -integer [dict keys $free]] {
        if {[dict get $free $gap] <= 0} {
            continue
        }
        set distance [expr {abs($gap - $wanted)}]
        if {![llength $best] || $distance < [lindex $best 1] - 1e-9} {
            set best [list $gap $distance]
        }
    }
    if {![llength $best]} {
        return {}
    }
    return [lindex $best 0]
}

# NETS
# Plate nets of the map in port order, each a capacitor whose plates are
# NET_top and NET_bot.
proc ag2::geometry::array_nets {map} {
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
            error "geometry: the array map names $net, which is no capacitor of the stage"
        }
    }
    return $order
}

# WHOLE ARRAY
# Every rectangle of the array cell, the unit placements and the pins. Shapes
# are {layer x0 y0 x1 y1}; strips carry their own shapes, so that one can be
# left out as a whole.
proc ag2::geometry::plan {unit array} {
    variable cap_surround
    variable top_surround
    variable edge_inset
    variable lane_width
    variable lane_pitch
    variable lane_end
    variable via4_size
    variable wide_space
    variable track_width
    variable pin_width
    variable pin_length
    variable tab_reach
    variable tab_half
    variable via2_size
    variable via2_offset
    variable m2_width
    variable m2_pitch
    variable m2_surround
    variable via1_size
    variable m1_width
    variable m1_pitch
    variable m1_first
    variable m1_clear
    variable via3_size
    variable via3_offset
    variable stub_half
    variable frame_margin
    variable ring_metal_half
    variable tie_m1_half
    variable tie_m2_half
    variable pin_clear
    variable pin_pad

    set frame [frame $unit $array]
    set cell [ag2::geometry::unit $unit]
    if {![dict exists $array map]} {
        error "geometry: the array sizes have no map"
    }
    set map [dict get $array map]
    set columns [dict get $frame columns]
    set rows [dict get $frame rows]
    if {[llength $map] != $rows} {
        error "geometry: the array map has [llength $map] rows, not $rows"
    }
    foreach line $map {
        if {[llength $line] != $columns} {
            error "geometry: an array map row has [llength $line] units, not $columns"
        }
    }
    set nets [array_nets $map]
    set x_edges [dict get $frame x_edges]
    set y_edges [dict get $frame y_edges]
    set gap [dict get $frame gap]
    set inset [expr {$edge_inset - $top_surround}]
    set side_inset [expr {$cap_surround - $top_surround}]
    lassign [dict get $cell capm] cell_x0 cell_y0
    set middle_offset [expr {[dict get $cell middle] - $cell_y0}]
    set shapes {}
    set pins {}

    # UNITS
    set instances {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [plate_at $frame [expr {$row + 1}] [expr {$column + 1}]] x0 y0
            set net [lindex $map $row $column]
            set prefix [expr {$net eq "dummy" ? "XD" : "XU"}]
            lappend instances [list ${prefix}_[expr {$row + 1}]_[expr {$column + 1}] \
                [expr {$x0 - $cell_x0}] [expr {$y0 - $cell_y0}] $net]
        }
    }

    # RING STRIPS
    # Each strip has both plates on vss: its contacts reach a via3 on the
    # third-metal frame beyond its outer edge.
    set strips {}
    set last_row [expr {$rows + 1}]
    set last_column [expr {$columns + 1}]
    for {set row 0} {$row <= $last_row} {incr row} {
        for {set column 0} {$column <= $last_column} {incr column} {
            if {$row > 0 && $row < $last_row && $column > 0 && $column < $last_column} {
                continue
            }
            set capm [plate_at $frame $row $column]
            lassign $capm x0 y0 x1 y1
            set contacts [list [expr {$x0 + $edge_inset}] [expr {$y0 + $edge_inset}] \
                [expr {$x1 - $edge_inset}] [expr {$y1 - $edge_inset}]]
            set island [grown $contacts $top_surround]
            lassign $island i0 j0 i1 j1
            set cx [expr {($x0 + $x1) / 2}]
            set cy [expr {($y0 + $y1) / 2}]
            if {$column == 0} {
                set via [centred [expr {$x0 - $via3_offset - $via3_size / 2}] $cy [expr {$via3_size / 2}]]
                set stub [list [expr {[lindex $via 0] - $top_surround}] [expr {$cy - $stub_half}] \
                    [expr {$i0 + $stub_half}] [expr {$cy + $stub_half}]]
            } elseif {$column == $last_column} {
                set via [centred [expr {$x1 + $via3_offset + $via3_size / 2}] $cy [expr {$via3_size / 2}]]
                set stub [list [expr {$i1 - $stub_half}] [expr {$cy - $stub_half}] \
                    [expr {[lindex $via 2] + $top_surround}] [expr {$cy + $stub_half}]]
            } elseif {$row == 0} {
                set via [centred $cx [expr {$y0 - $via3_offset - $via3_size / 2}] [expr {$via3_size / 2}]]
                set stub [list [expr {$cx - $stub_half}] [expr {[lindex $via 1] - $top_surround}] \
                    [expr {$cx + $stub_half}] [expr {$j0 + $stub_half}]]
            } else {
                set via [centred $cx [expr {$y1 + $via3_offset + $via3_size / 2}] [expr {$via3_size / 2}]]
                set stub [list [expr {$cx - $stub_half}] [expr {$j1 - $stub_half}] \
                    [expr {$cx + $stub_half}] [expr {[lindex $via 3] + $top_surround}]]
            }
            lappend strips [dict create row $row column $column capm $capm shapes [list \
                [list mimcap {*}$capm] [list m4 {*}$island] [list m4 {*}$stub] \
                [list mimcc {*}$contacts] [list via3 {*}$via]]]
        }
    }

    # third-metal frame under the strips, with a margin outside for the ties
    lassign [plate_at $frame 0 0] west_x0 south_y0 west_x1 south_y1
    lassign [plate_at $frame $last_row $last_column] east_x0 north_y0 east_x1 north_y1
    set fx0 [expr {$west_x0 - $frame_margin}]
    set fy0 [expr {$south_y0 - $frame_margin}]
    set fx1 [expr {$east_x1 + $frame_margin}]
    set fy1 [expr {$north_y1 + $frame_margin}]
    lappend shapes [list m3 $fx0 $fy0 [expr {$west_x1 + $cap_surround}] $fy1] \
        [list m3 [expr {$east_x0 - $cap_surround}] $fy0 $fx1 $fy1] \
        [list m3 $fx0 $fy0 $fx1 [expr {$south_y1 + $cap_surround}]] \
        [list m3 $fx0 [expr {$north_y0 - $cap_surround}] $fx1 $fy1]

    # ties from the frame down to the guard ring's first metal, at every gap
    lassign [dict get $frame ring] rx0 ry0 rx1 ry1
    set ties {}
    for {set index 0} {$index <= $rows} {incr index} {
        lassign [gap_span $y_edges $index] g0 g1
        set y [expr {($g0 + $g1) / 2}]
        lappend ties [list $rx0 $y] [list $rx1 $y]
    }
    for {set index 0} {$index <= $columns} {incr index} {
        lassign [gap_span $x_edges $index] g0 g1
        set x [expr {($g0 + $g1) / 2}]
        lappend ties [list $x $ry0] [list $x $ry1]
    }
    foreach tie $ties {
        lassign $tie x y
        lappend shapes [list m1 {*}[centred $x $y $tie_m1_half]] [list m2 {*}[centred $x $y $tie_m2_half]]
        lappend shapes [list via1 {*}[centred $x $y [expr {$via1_size / 2}]]]
        lappend shapes [list via2 {*}[centred $x $y [expr {$via2_size / 2}]]]
    }

    # map dummies: plates bridged to the frame across the gap, contacts by via3
    foreach instance $instances {
        lassign $instance name - - net
        if {$net ne "dummy"} {
            continue
        }
        lassign [split $name _] - row column
        set capm [plate_at $frame $row $column]
        lassign $capm x0 y0 x1 y1
        set cy [expr {$y0 + $middle_offset}]
        if {$column == 1} {
            set bridge [list [expr {$x0 - $gap}] [expr {$y0 - $cap_surround}] $x0 [expr {$y1 + $cap_surround}]]
            set vx [expr {$x0 - $gap / 2}]
            set stub [list [expr {$vx - $via3_size / 2 - $top_surround}] [expr {$cy - $stub_half}] \
                [expr {$x0 + $side_inset + $stub_half}] [expr {$cy + $stub_half}]]
        } elseif {$column == $columns} {
            set bridge [list $x1 [expr {$y0 - $cap_surround}] [expr {$x1 + $gap}] [expr {$y1 + $cap_surround}]]
            set vx [expr {$x1 + $gap / 2}]
            set stub [list [expr {$x1 - $side_inset - $stub_half}] [expr {$cy - $stub_half}] \
                [expr {$vx + $via3_size / 2 + $top_surround}] [expr {$cy + $stub_half}]]
        } else {
            error "geometry: the dummy at map row [expr {$row - 1}] column [expr {$column - 1}] is not beside the east or west strips"
        }
        lappend shapes [list m3 {*}$bridge] [list m4 {*}$stub] [list via3 {*}[centred $vx $cy [expr {$via3_size / 2}]]]
    }

    # TOP PLATES
    # Fifth-metal lanes run over each column, one per net, from the via4
    # landings of its units to a fourth-metal track in a row gap. Each row gap
    # holds two tracks, low and high, which run west to the pins.
    set free [dict create]
    for {set index 0} {$index <= $rows} {incr index} {
        dict set free $index 2
    }
    foreach net $nets {
        set sum 0.0
        set count 0
        for {set row 0} {$row < $rows} {incr row} {
            foreach name [lindex $map $row] {
                if {$name eq $net} {
                    set sum [expr {$sum + $row + 0.5}]
                    incr count
                }
            }
        }
        set index [nearest_slot $free [expr {$sum / $count}]]
        if {$index eq ""} {
            error "geometry: the row gaps have no room for the top-plate track of $net"
        }
        set slot [expr {2 - [dict get $free $index]}]
        dict incr free $index -1
        lassign [gap_span $y_edges $index] g0 g1
        set low [expr {$g0 - $inset + $wide_space}]
        set high [expr {$g1 + $inset - $wide_space}]
        if {$high - $low < $via4_size + $wide_space + $track_width} {
            error "geometry: a row gap of [microns $gap] um has no room for two top-plate tracks"
        }
        if {$slot == 0} {
            set track($net) [list $low [expr {$low + $track_width}]]
            set pad($net) [list $low [expr {$low + $via4_size}]]
            set pin_y($net) [list $low [expr {$low + $pin_width}]]
        } else {
            set track($net) [list [expr {$high - $track_width}] $high]
            set pad($net) [list [expr {$high - $via4_size}] $high]
            set pin_y($net) [list [expr {$high - $pin_width}] $high]
        }
        set east_end($net) {}
    }

    set island_half [expr {[dict get $frame width] / 2 - $side_inset}]
    set lane_room [expr {$island_half - $via4_size / 2}]
    set most_lanes 0
    for {set column 0} {$column < $columns} {incr column} {
        set here {}
        for {set row 0} {$row < $rows} {incr row} {
            set net [lindex $map $row $column]
            if {$net ne "dummy" && $net ni $here} {
                lappend here $net
            }
        }
        set here [lmap net $nets {expr {$net in $here ? $net : [continue]}}]
        set count [llength $here]
        set most_lanes [expr {max($most_lanes, $count)}]
        if {($count - 1) * $lane_pitch > 2 * $lane_room} {
            error "geometry: map column $column holds $count plate nets, more than the lanes over a unit"
        }
        lassign [lindex $x_edges [expr {$column + 1}]] x0 x1
        set centre [expr {($x0 + $x1) / 2}]
        set lane 0
        foreach net $here {
            set x [expr {$centre + int(round(($lane - ($count - 1) / 2.0) * $lane_pitch))}]
            incr lane
            lassign $pad($net) p0 p1
            set pad_y [expr {($p0 + $p1) / 2}]
            set low $pad_y
            set high $pad_y
            for {set row 0} {$row < $rows} {incr row} {
                if {[lindex $map $row $column] ne $net} {
                    continue
                }
                set y [expr {[lindex $y_edges [expr {$row + 1}] 0] + $middle_offset}]
                lappend shapes [list via4 {*}[centred $x $y [expr {$via4_size / 2}]]]
                set low [expr {min($low, $y)}]
                set high [expr {max($high, $y)}]
            }
            lappend shapes [list m5 [expr {$x - $lane_width / 2}] [expr {$low - $lane_end}] \
                [expr {$x + $lane_width / 2}] [expr {$high + $lane_end}]]
            lappend shapes [list m4 [expr {$x - $via4_size / 2}] $p0 [expr {$x + $via4_size / 2}] $p1]
            lappend shapes [list via4 [expr {$x - $via4_size / 2}] $p0 [expr {$x + $via4_size / 2}] $p1]
            if {$east_end($net) eq "" || $x + $via4_size / 2 > $east_end($net)} {
                set east_end($net) [expr {$x + $via4_size / 2}]
            }
        }
    }
    lassign [dict get $frame outline] ox0 oy0 ox1 oy1
    foreach net $nets {
        lassign $track($net) t0 t1
        lassign $pin_y($net) q0 q1
        lappend shapes [list m4 $ox0 $t0 $east_end($net) $t1]
        lappend shapes [list m4 $ox0 $q0 $west_x0 $q1]
        lappend pins [list ${net}_top m4 $ox0 $q0 [expr {$ox0 + $pin_length}] $q1]
    }

    # BOTTOM PLATES
    # A third-metal tab east of each plate drops by via2 to a second-metal
    # track of its net under the row. The tracks of one net are joined by a
    # first-metal column in a column gap, and one of them runs on east to a
    # third-metal pin. Tracks under plates stay 1.2 um apart for the kit's
    # KLayout deck, which applies capm.2b to the second metal.
    set room [dict create]
    for {set index 0} {$index <= $columns} {incr index} {
        lassign [gap_span $x_edges $index] g0 g1
        set slots 0
        while {$m1_first + $slots * $m1_pitch + $m1_width / 2 + $m1_clear <= $g1 - $g0} {
            incr slots
        }
        dict set room $index $slots
    }
    set free $room
    set used [dict create]
    set most_tracks 0
    for {set row 0} {$row < $rows} {incr row} {
        set here [lmap net $nets {expr {$net in [lindex $map $row] ? $net : [continue]}}]
        set count [llength $here]
        set most_tracks [expr {max($most_tracks, $count)}]
        lassign [lindex $y_edges [expr {$row + 1}]] y0 y1
        set centre [expr {($y0 + $y1) / 2}]
        if {($count - 1) * $m2_pitch + 2 * $tab_half > $y1 - $y0} {
            error "geometry: map row $row holds $count plate nets, more than its second-metal tracks"
        }
        set slot 0
        foreach net $here {
            set y [expr {$centre + int(round(($slot - ($count - 1) / 2.0) * $m2_pitch))}]
            incr slot
            set tabs {}
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $map $row $column] eq $net} {
                    lappend tabs [lindex $x_edges [expr {$column + 1}] 1]
                }
            }
            dict set used $net $row [list $y $tabs]
        }
    }
    foreach net $nets {
        set sum 0.0
        set count 0
        dict for {row entry} [dict get $used $net] {
            foreach edge [lindex $entry 1] {
                set sum [expr {$sum + [lsearch -exact -index 1 $x_edges $edge]}]
                incr count
            }
        }
        set join {}
        if {[dict size [dict get $used $net]] > 1} {
            set index [nearest_slot $free [expr {$sum / $count}]]
            if {$index eq ""} {
                error "geometry: the column gaps have no room for the bottom-plate join of $net"
            }
            set column_slot [expr {[dict get $room $index] - [dict get $free $index]}]
            dict incr free $index -1
            set join [expr {[lindex [gap_span $x_edges $index] 0] + $m1_first + $column_slot * $m1_pitch}]
        }
        set lowest {}
        set highest {}
        set best {}
        dict for {row entry} [dict get $used $net] {
            lassign $entry y tabs
            set x0 {}
            set x1 {}
            foreach edge $tabs {
                set tab [list $edge [expr {$y - $tab_half}] [expr {$edge + $tab_reach}] [expr {$y + $tab_half}]]
                set via [list [expr {$edge + $via2_offset}] [expr {$y - $via2_size / 2}] \
                    [expr {$edge + $via2_offset + $via2_size}] [expr {$y + $via2_size / 2}]]
                lappend shapes [list m3 {*}$tab] [list via2 {*}$via]
                set a [expr {[lindex $via 0] - $m2_surround}]
                set b [expr {[lindex $via 2] + $m2_surround}]
                set x0 [expr {$x0 eq "" ? $a : min($x0, $a)}]
                set x1 [expr {$x1 eq "" ? $b : max($x1, $b)}]
            }
            if {$join ne ""} {
                lappend shapes [list via1 {*}[centred $join $y [expr {$via1_size / 2}]]]
                set x0 [expr {min($x0, $join - $m1_width / 2)}]
                set x1 [expr {max($x1, $join + $m1_width / 2)}]
                set lowest [expr {$lowest eq "" ? $y : min($lowest, $y)}]
                set highest [expr {$highest eq "" ? $y : max($highest, $y)}]
            }
            set reach($net,$row) [list $x0 $x1 $y]
            if {![llength $best] || $x1 > [lindex $best 1]} {
                set best [list $row $x1]
            }
        }
        if {$join ne ""} {
            lappend shapes [list m1 [expr {$join - $m1_width / 2}] [expr {$lowest - $m1_width / 2}] \
                [expr {$join + $m1_width / 2}] [expr {$highest + $m1_width / 2}]]
        }

        # the track that ends farthest east carries the pin
        set pin_row [lindex $best 0]
        lassign $reach($net,$pin_row) x0 - y
        set pad_x [expr {$east_x1 + $pin_clear + $pin_pad / 2}]
        set reach($net,$pin_row) [list $x0 [expr {$pad_x + $via2_size / 2 + $m2_surround}] $y]
        set landing [centred $pad_x $y [expr {$pin_pad / 2}]]
        lappend shapes [list m3 {*}$landing] [list via2 {*}[centred $pad_x $y [expr {$via2_size / 2}]]]
        lappend pins [list ${net}_bot m3 [expr {$ox1 - $pin_pad}] [lindex $landing 1] $ox1 [lindex $landing 3]]
        dict for {row entry} [dict get $used $net] {
            lassign $reach($net,$row) x0 x1 y
            lappend shapes [list m2 $x0 [expr {$y - $m2_width / 2}] $x1 [expr {$y + $m2_width / 2}]]
        }
    }
    lappend pins [list vss m1 [expr {$rx0 + $ring_metal_half}] [expr {$ry0 - $ring_metal_half}] \
        [expr {$rx1 - $ring_metal_half}] [expr {$ry0 + $ring_metal_half}]]

    return [dict create frame $frame unit $cell instances $instances strips $strips \
        shapes $shapes pins $pins ring [dict get $frame ring] outline [dict get $frame outline] \
        most_lanes $most_lanes most_tracks $most_tracks]
}
