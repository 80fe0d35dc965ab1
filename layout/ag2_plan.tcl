source [file join [file dirname [file normalize [info script]]] ag2_geometry.tcl]

namespace eval ag2::plan {
    # Drawn sizes in internal units of 5 nm
    variable line_pitch 140
    variable line_half 40
    variable strip_gap 200
    variable lane_gap 400
    variable lane_tracks 8
    variable tap_gap 80
    variable well_gap 260
    variable merged_gap 80

    # switch cells as layout/ag2_switch.tcl draws them
    variable contact_pitch 0.33
    variable n_extra_width 388
    variable n_extra_height 394
    variable tg_extra_width 898
    variable tg_extra_height 434
}

# SWITCH CELLS

# Width, height and n-well of a switch cell: the generator's fingers at the
# gate length plus a contact, then the gate bars and tap rings. The extras
# are read off the drawn cells, and the layout build stops where a drawn
# cell differs from this by more than a grid step or two.
proc ag2::plan::switch_size {sizes} {
    variable contact_pitch
    foreach key {kind fingers l_um} {
        if {![dict exists $sizes $key]} {
            error "plan: a switch has no $key"
        }
    }
    set pitch [ag2::geometry::units [expr {max([dict get $sizes l_um], 0.15) + $contact_pitch}]]
    set fingers [dict get $sizes fingers]
    switch -- [dict get $sizes kind] {
        n {
            variable n_extra_width
            variable n_extra_height
            if {![dict exists $sizes finger_w_um]} {
                error "plan: an nfet switch has no finger_w_um"
            }
            return [list [expr {$pitch * $fingers + $n_extra_width}] \
                [expr {[ag2::geometry::units [dict get $sizes finger_w_um]] + $n_extra_height}] 0]
        }
        tg {
            variable tg_extra_width
            variable tg_extra_height
            if {![dict exists $sizes p_finger_w_um]} {
                error "plan: a transmission gate has no p_finger_w_um"
            }
            return [list [expr {2 * $pitch * $fingers + $tg_extra_width}] \
                [expr {[ag2::geometry::units [dict get $sizes p_finger_w_um]] + $tg_extra_height}] 1]
        }
        default {
            error "plan: a switch of kind [dict get $sizes kind]"
        }
    }
}

# COLUMNS

# Outlines of cells, each given as width, height and whether it has an
# n-well, stacked from y upwards with their west sides on x, or their east
# sides where align is e. East-aligned transmission gates share joined wells
# and stand only a tap spacing apart; other wells keep the well spacing.
proc ag2::plan::stack {cells align x y} {
    variable tap_gap
    variable well_gap
    variable merged_gap
    set outlines {}
    set last_well 0
    foreach cell $cells {
        lassign $cell width height well
        if {[llength $outlines]} {
            if {$well && $last_well && $align eq "e"} {
                set y [expr {$y + $merged_gap}]
            } elseif {$well || $last_well} {
                set y [expr {$y + $well_gap}]
            } else {
                set y [expr {$y + $tap_gap}]
            }
        }
        set x0 [expr {$align eq "e" ? $x - $width : $x}]
        lappend outlines [list $x0 $y [expr {$x0 + $width}] [expr {$y + $height}]]
        set y [expr {$y + $height}]
        set last_well $well
    }
    return $outlines
}

proc ag2::plan::height {cells align} {
    if {![llength $cells]} {
        return 0
    }
    return [lindex [ag2::plan::stack $cells $align 0 0] end 3]
}

proc ag2::plan::widest {cells} {
    set widest 0
    foreach cell $cells {
        set widest [expr {max($widest, [lindex $cell 0])}]
    }
    return $widest
}

# STAGE

# Where the parts of ag2_stage go, west to east: the top-plate gate strip,
# the top-plate column, a jog lane, the array, a jog lane, the bottom-plate
# gate strip, the bottom-plate column and its complement strip; the opamp
# under the array with the channel between; pins of the opamp's far side
# escape round its west. Parts: array (outline), tops and bottoms (cells
# in column order), opamp (width and height), and the counts west_pins,
# east_pins, top_gates, bottom_gates, complements, escapes, with the
# channel height. Returns the positions and the outline.
proc ag2::plan::stage {parts} {
    variable line_pitch
    variable line_half
    variable strip_gap
    variable lane_gap
    variable lane_tracks
    foreach key {array tops bottoms opamp west_pins east_pins top_gates bottom_gates complements escapes channel} {
        if {![dict exists $parts $key]} {
            error "plan: the stage has no $key"
        }
    }
    dict with parts {}
    lassign $array ax0 ay0 ax1 ay1
    set plan [dict create]

    # west
    set west_lane [list [expr {$ax0 - $lane_gap - min($west_pins, $lane_tracks) * $line_pitch}] \
        [expr {$ax0 - $lane_gap}]]
    set top_east [expr {[lindex $west_lane 0] - $strip_gap}]
    set top_width [ag2::plan::widest $tops]
    set top_height [ag2::plan::height $tops w]
    set top_west [expr {$top_east - $top_width}]
    set top_y [expr {max($ay0, ($ay0 + $ay1 - $top_height) / 2)}]
    set top_strip [expr {$top_west - $strip_gap}]
    set top_lines [lmap k [ag2::plan::count $top_gates] {expr {$top_strip - $k * $line_pitch}}]

    # east
    set east_lane [list [expr {$ax1 + $lane_gap}] \
        [expr {$ax1 + $lane_gap + min($east_pins, $lane_tracks) * $line_pitch}]]
    set bottom_strip [expr {[lindex $east_lane 1] + $strip_gap}]
    set bottom_lines [lmap k [ag2::plan::count $bottom_gates] {expr {$bottom_strip + $k * $line_pitch}}]
    set bottom_west [expr {$bottom_strip + $bottom_gates * $line_pitch + $strip_gap}]
    set bottom_east [expr {$bottom_west + [ag2::plan::widest $bottoms]}]
    set bottom_height [ag2::plan::height $bottoms e]
    set bottom_y [expr {$ay1 - $bottom_height}]
    set complement_lines [lmap k [ag2::plan::count $complements] \
        {expr {$bottom_east + $strip_gap + $k * $line_pitch}}]

    # opamp and escapes
    lassign $opamp opamp_width opamp_height
    set opamp_top [expr {$ay0 - $channel}]
    set opamp_box [list [expr {$ax1 - $opamp_width}] [expr {$opamp_top - $opamp_height}] $ax1 $opamp_top]
    set west_edge [expr {$top_strip - $top_gates * $line_pitch - $strip_gap}]
    set riser [expr {min([lindex $opamp_box 0], $west_edge)}]
    set risers [lmap k [ag2::plan::count $escapes] {expr {$riser - ($k + 1) * $line_pitch}}]

    # outline
    set x0 [expr {[llength $risers] ? [lindex $risers end] : [lindex [concat $top_lines $top_west] end]}]
    set x0 [expr {min($x0 - $line_half, [lindex $opamp_box 0], $top_west)}]
    set x1 [expr {max([lindex [concat $bottom_east $complement_lines] end] + $line_half, $ax1)}]
    set y0 [expr {min($bottom_y, [lindex $opamp_box 1] - $escapes * $line_pitch - $line_half)}]
    set y1 [expr {max($ay1, $top_y + $top_height)}]

    return [dict create west_lane $west_lane east_lane $east_lane top_west $top_west top_east $top_east \
        top_y $top_y top_lines $top_lines bottom_lines $bottom_lines bottom_west $bottom_west \
        bottom_east $bottom_east bottom_y $bottom_y complement_lines $complement_lines \
        opamp_box $opamp_box west_edge $west_edge outline [list $x0 $y0 $x1 $y1]]
}

proc ag2::plan::count {n} {
    set list {}
    for {set k 0} {$k < $n} {incr k} {
        lappend list $k
    }
    return $list
}
