namespace eval ag2::stage {
    # Drawn sizes in internal units of 5 nm
    variable line_width 80
    variable via1_half 26
    variable via2_half 28
    variable via3_half 32
    variable patch_half 37
    variable stub_half 28
    variable metal1_extra 12
    variable via3_extra 10
    variable corner_clear 160
    variable guard 400
    variable size_slack 10
    variable mim_clear 300
    variable metal4_space 60
    variable metal2_space 28
    variable bar_inset 40
    variable ring_half 23
    variable well_reach 53
    variable edge_margin 400
    variable pin_reach 200
    variable channel_step 1000
    variable channel_most 20
    variable shapes {}

    # lines and escapes keep the plan's pitch
    namespace upvar ::ag2::plan line_pitch line_pitch
}

# CELL VIEWS

# Outline and labelled ports of a drawn cell, read from its .mag file.
proc ag2::stage::cell_view {cell} {
    set path build/mag/$cell.mag
    if {[catch {open $path} channel]} {
        error "$path is missing; the cell $cell is not drawn"
    }
    set text [read $channel]
    close $channel
    set layers {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5}
    set outline {}
    set ports [dict create]
    set label {}
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            string {
                if {[lindex $line 1] eq "FIXED_BBOX"} {
                    set outline [lrange $line 2 5]
                }
            }
            rlabel {
                set label [list [lindex $line 1] [lrange $line 2 5] [lindex $line 7]]
            }
            port {
                lassign $label layer rect name
                if {![dict exists $layers $layer]} {
                    error "$path: port $name is on $layer, not on metal"
                }
                dict set ports $name [list [dict get $layers $layer] $rect]
                set label {}
            }
        }
    }
    if {[llength $outline] != 4} {
        error "$path has no outline"
    }
    return [dict create outline $outline ports $ports]
}

# A drawn switch cell must have the size the plan gives it, since the sizer
# plans the stage's area from that.
proc ag2::stage::check_switch {cell sizes} {
    variable size_slack
    lassign [dict get [ag2::stage::cell_view $cell] outline] x0 y0 x1 y1
    lassign [ag2::plan::switch_size $sizes] width height
    if {abs($x1 - $x0 - $width) > $size_slack || abs($y1 - $y0 - $height) > $size_slack} {
        error "$cell is drawn [expr {$x1 - $x0}] by [expr {$y1 - $y0}] and planned $width by $height, in units of 5 nm"
    }
}

# Ports of a subcircuit, from the schematic the sizer wrote for its cell.
proc ag2::stage::subckt {cell} {
    set path build/netlist/$cell.spice
    if {[catch {open $path} channel]} {
        error "$path is missing; run the sizer first"
    }
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt" && [lindex $line 1] eq $cell} {
            set ports [lrange $line 2 end]
            set inside 1
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $word 0] eq "x"} {
            lappend body [list $word [lindex $line end] [lrange $line 1 end-1]]
        }
    }
    if {![info exists ports]} {
        error "$path holds no subcircuit $cell"
    }
    return [list $ports $body]
}

# Ports of the stage and its instances, each with its nets by the ports
# of its cell.
proc ag2::stage::schematic {} {
    lassign [ag2::stage::subckt ag2_stage] ports body
    set pins [dict create]
    set instances {}
    foreach instance $body {
        lassign $instance name cell nets
        if {![dict exists $pins $cell]} {
            dict set pins $cell [lindex [ag2::stage::subckt $cell] 0]
        }
        set names [dict get $pins $cell]
        if {[llength $names] != [llength $nets]} {
            error "$name has [llength $nets] nets for the [llength $names] ports of $cell"
        }
        set map [dict create]
        foreach pin $names net $nets {
            dict set map $pin $net
        }
        lappend instances [dict create name $name cell $cell nets $map]
    }
    return [dict create ports $ports instances $instances]
}

# PLACEMENT ARITHMETIC

# A placement is x, y and the signs of the two axes; the cell's origin goes
# to x, y.
proc ag2::stage::moved {rect at} {
    lassign $at x y sx sy
    lassign $rect x0 y0 x1 y1
    set a [expr {$x + $sx * $x0}]
    set b [expr {$x + $sx * $x1}]
    set c [expr {$y + $sy * $y0}]
    set d [expr {$y + $sy * $y1}]
    return [list [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]]
}

proc ag2::stage::port_rect {view at name} {
    lassign [dict get $view ports $name] layer rect
    return [list $layer [ag2::stage::moved $rect $at]]
}

proc ag2::stage::plan {layer rect} {
    variable shapes
    lappend shapes [list $layer $rect]
}

proc ag2::stage::planned {layer net rect {touch 1}} {
    ag2::stage::plan $layer $rect
    if {$layer in {m3 m4}} {
        ag2::route::take $layer $net $rect {} $touch
    }
}

proc ag2::stage::square {layer x y half} {
    ag2::stage::plan $layer [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# SWITCH COLUMNS

# Stacks the switches as ag2::plan::stack places their outlines.
proc ag2::stage::stack {members views x y {align w}} {
    set outlines [ag2::plan::stack [ag2::stage::cells $members $views] $align $x $y]
    set placed {}
    foreach member $members outline $outlines {
        lassign [dict get [dict get $views [dict get $member cell]] outline] ox0 oy0
        lassign $outline x0 y0
        set at [list [expr {$x0 - $ox0}] [expr {$y0 - $oy0}] 1 1]
        dict set member at $at
        dict set member outline [ag2::stage::moved [dict get [dict get $views [dict get $member cell]] outline] $at]
        lappend placed $member
    }
    return $placed
}

# Width, height and n-well of each member's cell, as the plan takes them.
proc ag2::stage::cells {members views} {
    lmap member $members {
        set view [dict get $views [dict get $member cell]]
        lassign [dict get $view outline] x0 y0 x1 y1
        list [expr {$x1 - $x0}] [expr {$y1 - $y0}] [dict exists $view ports vdd]
    }
}

# The n-well of a transmission gate's pfet ring, from its vdd pin on the
# ring's south side; the ring is centred on the cell's origin.
proc ag2::stage::well {view at} {
    variable ring_half
    variable well_reach
    lassign [lindex [dict get $view ports vdd] 1] x0 y0 x1 y1
    set south [expr {($y0 + $y1) / 2}]
    set ring [list [expr {$x0 - $ring_half - $well_reach}] [expr {$south - $well_reach}] \
        [expr {$x1 + $ring_half + $well_reach}] [expr {-$south + $well_reach}]]
    return [ag2::stage::moved $ring $at]
}

# N-well fills between neighbours whose wells face each other.
proc ag2::stage::well_fills {members views} {
    set last {}
    foreach member $members {
        set view [dict get $views [dict get $member cell]]
        set well {}
        if {[dict exists $view ports vdd]} {
            set well [ag2::stage::well $view [dict get $member at]]
        }
        if {$well ne {} && $last ne {}} {
            lassign $last - - lx1 ly1
            lassign $last lx0
            lassign $well wx0 wy0 wx1
            set x0 [expr {max($lx0, $wx0)}]
            set x1 [expr {min($lx1, $wx1)}]
            if {$x1 > $x0 && $wy0 > $ly1 && $wy0 - $ly1 < 254} {
                ag2::stage::plan nwell [list $x0 $ly1 $x1 $wy0]
            }
        }
        set last $well
    }
}

proc ag2::stage::column_foot {members} {
    return [lindex [dict get [lindex $members 0] outline] 1]
}

# Range of x over which a line can drop onto the a and b bars of every
# member once each bar is carried across the column.
proc ag2::stage::bar_range {members views} {
    variable bar_inset
    lassign [ag2::stage::column_east $members] east west
    return [list [expr {$west + $bar_inset}] [expr {$east - $bar_inset}]]
}

# Line tracks over a column, from the west end of its bar range.
proc ag2::stage::tracks {range count} {
    variable line_pitch
    lassign $range x0 x1
    set tracks {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $line_pitch}]
        if {$x > $x1} {
            error "a switch column has room for $k lines, and needs $count"
        }
        lappend tracks $x
    }
    return $tracks
}

# Via2 from a second-metal bar or strip up to a line at x, y.
proc ag2::stage::landing {x y} {
    variable via2_half
    variable patch_half
    ag2::stage::plan m2 [list [expr {$x - $patch_half}] [expr {$y - $via2_half}] \
        [expr {$x + $patch_half}] [expr {$y + $via2_half}]]
    ag2::stage::square via2 $x $y $via2_half
}

# Via1 and a second-metal strip from a first-metal pin at x, y to x_to.
proc ag2::stage::strip {x y x_to} {
    variable via1_half
    variable stub_half
    variable patch_half
    variable metal1_extra
    ag2::stage::plan m1 [list [expr {$x - $via1_half - $metal1_extra}] [expr {$y - $via1_half}] \
        [expr {$x + $via1_half + $metal1_extra}] [expr {$y + $via1_half}]]
    ag2::stage::square via1 $x $y $via1_half
    set a [expr {min($x - $patch_half, $x_to - $patch_half)}]
    set b [expr {max($x + $patch_half, $x_to + $patch_half)}]
    ag2::stage::plan m2 [list $a [expr {$y - $stub_half}] $b [expr {$y + $stub_half}]]
}

# Height on a gate bar, near its north end, for the via1 of its strip: clear
# of the a bar's second metal and inside the bar's first metal.
proc ag2::stage::gate_height {bar a_bar} {
    variable via1_half
    variable stub_half
    variable metal2_space
    lassign $bar - - - top
    lassign $a_bar - - - a_top
    set y [expr {$a_top + $metal2_space + $stub_half}]
    if {$y + $via1_half > $top} {
        error "a gate bar ends too near the a bar for its via"
    }
    return $y
}

# Joins each member's pins to vertical third-metal lines: the a bar to the
# a track, the b bar to its net's track, each gate pin by a strip to its
# net's line in the strip of that pin, and each supply by a strip to its
# track.
proc ag2::stage::wire_column {members views tracks gate_lines bottom} {
    variable corner_clear
    variable line_width
    set half [expr {$line_width / 2}]
    lassign [ag2::stage::column_east $members] east west
    set reach [dict create]

    foreach member $members {
        set view [dict get $views [dict get $member cell]]
        set at [dict get $member at]
        set nets [dict get $member nets]

        # a and b bars, carried east to the widest member
        foreach pin {a b} {
            lassign [ag2::stage::port_rect $view $at $pin] layer rect
            lassign $rect x0 y0 x1 y1
            ag2::stage::plan m2 [list [expr {min($x0, $west)}] $y0 [expr {max($x1, $east)}] $y1]
            set net [dict get $nets $pin]
            set x [dict get $tracks [expr {$pin eq "a" ? "a" : $net}]]
            ag2::stage::landing $x [expr {($y0 + $y1) / 2}]
            ag2::stage::reach reach $net $x [expr {($y0 + $y1) / 2}]
        }

        # gates
        lassign [ag2::stage::port_rect $view $at a] - a_rect
        foreach pin {en enb} {
            if {![dict exists $view ports $pin]} {
                continue
            }
            lassign [ag2::stage::port_rect $view $at $pin] - bar
            lassign $bar bx0 - bx1 -
            set net [dict get $nets $pin]
            set x [dict get $gate_lines $pin $net]
            set y [ag2::stage::gate_height $bar $a_rect]
            ag2::stage::strip [expr {($bx0 + $bx1) / 2}] $y $x
            ag2::stage::landing $x $y
            ag2::stage::reach reach $net $x $y
        }

        # supplies, from the middle of the ring's south side
        foreach pin {vss vdd} {
            if {![dict exists $view ports $pin]} {
                continue
            }
            lassign [ag2::stage::port_rect $view $at $pin] - rect
            lassign $rect rx0 ry0 rx1 ry1
            set y [expr {($ry0 + $ry1) / 2}]
            set x [dict get $tracks $pin]
            set via_x [expr {min(max($x, $rx0 + $corner_clear), $rx1 - $corner_clear)}]
            ag2::stage::strip $via_x $y $x
            ag2::stage::landing $x $y
            ag2::stage::reach reach [dict get $nets $pin] $x $y
        }
    }

    # lines: an a line spans its own group; every other line runs down to
    # the column's foot
    set lines {}
    dict for {key span} $reach {
        lassign $key net x
        lassign $span low high
        if {![string match *_top $net] && ![string match *_bot $net]} {
            set low $bottom
        }
        set rect [list [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]]
        ag2::stage::planned m3 $net $rect
        lappend lines [dict create net $net x $x low $low high $high rect $rect]
    }
    return $lines
}

proc ag2::stage::column_east {members} {
    set east {}
    set west {}
    foreach member $members {
        lassign [dict get $member outline] x0 - x1
        set east [expr {$east eq {} ? $x1 : max($east, $x1)}]
        set west [expr {$west eq {} ? $x0 : min($west, $x0)}]
    }
    return [list $east $west]
}

proc ag2::stage::reach {name net x y} {
    upvar $name reach
    set key [list $net $x]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $key [list $y $y]
    }
}

# TERMINALS

# A line, met at its foot or along its length by a drop on its own x.
proc ag2::stage::line_terminal {line} {
    set x [dict get $line x]
    set y [expr {([dict get $line low] + [dict get $line high]) / 2}]
    return [dict create net [dict get $line net] kind m3 group line:[dict get $line net]:$x \
        lo $x hi $x y $y rect [dict get $line rect]]
}

# A fourth-metal stub from an array pin across the jog lane beside it, met
# by via3 anywhere along the lane.
proc ag2::stage::array_stub {net layer rect side lane} {
    variable line_width
    variable via3_half
    variable pin_reach
    variable via3_extra
    lassign $rect x0 y0 x1 y1
    lassign $lane lane0 lane1
    set y [expr {($y0 + $y1) / 2}]
    set margin [expr {$via3_half + $via3_extra}]
    set half [expr {max($line_width / 2, ($y1 - $y0) / 2)}]
    if {$layer eq "m3"} {
        # a third-metal pin rises to fourth metal just outside the array
        set via_x [expr {$side eq "w" ? $x0 - $pin_reach : $x1 + $pin_reach}]
        set a [expr {min($via_x - $margin, $side eq "w" ? $x0 : $x1)}]
        set b [expr {max($via_x + $margin, $side eq "w" ? $x0 : $x1)}]
        ag2::stage::planned m3 $net [list $a [expr {$y - $half}] $b [expr {$y + $half}]]
        ag2::stage::square via3 $via_x $y $via3_half
        set start $via_x
    } elseif {$layer eq "m4"} {
        set start [expr {$side eq "w" ? $x0 : $x1}]
    } else {
        error "array pin $net is on $layer"
    }
    set a [expr {min($start, $lane0) - $margin}]
    set b [expr {max($start, $lane1) + $margin}]
    if {$layer eq "m4"} {
        set a [expr {$side eq "w" ? $a : $start}]
        set b [expr {$side eq "w" ? $start : $b}]
    }
    set stub [list $a [expr {$y - $half}] $b [expr {$y + $half}]]
    ag2::stage::planned m4 $net $stub
    return [dict create net $net kind m4 group pin:$net lo $lane0 hi $lane1 y $y rect $stub]
}

# An opamp pin on the outline's north or south edge, met by a drop that
# starts at the edge.
proc ag2::stage::edge_terminal {net rect outline} {
    lassign $rect x0 y0 x1 y1
    lassign $outline - oy0 - oy1
    set x [expr {($x0 + $x1) / 2}]
    if {$y1 >= $oy1} {
        set y $oy1
    } elseif {$y0 <= $oy0} {
        set y $oy0
    } else {
        error "opamp pin $net is not on the north or south edge"
    }
    return [dict create net $net kind edge group opamp:$net lo $x hi $x y $y rect $rect]
}

# Pins on the opamp's far side leave it by nested L routes, down, then out
# to the west of the opamp and of the top-plate column's lines, since the
# bottom-plate column may stand on the east, then up to the channel, where a
# tab is met by the router. The westmost pin takes the innermost track.
proc ag2::stage::escapes {pins box west_edge} {
    variable line_width
    variable line_pitch
    variable via3_half
    lassign $box bx0 by0 bx1 by1
    set half [expr {$line_width / 2}]
    set west [lsort -command ag2::stage::by_x $pins]
    set east {}
    set tabs {}
    foreach side {west east} {
        set k 0
        foreach pin [set $side] {
            incr k
            set net [dict get $pin net]
            set x [dict get $pin lo]
            set y [expr {$by0 - $k * $line_pitch}]
            set riser [expr {$side eq "west" ? min($bx0, $west_edge) - $k * $line_pitch : $bx1 + $k * $line_pitch}]
            set top [expr {$by1 + $line_pitch}]
            ag2::stage::planned m3 $net [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $by0]
            ag2::stage::planned m4 $net [list [expr {min($x, $riser) - $half}] [expr {$y - $half}] \
                [expr {max($x, $riser) + $half}] [expr {$y + $half}]]
            ag2::stage::planned m3 $net [list [expr {$riser - $half}] [expr {$y - $half}] \
                [expr {$riser + $half}] [expr {$top + $half}]]
            ag2::stage::square via3 $x $y $via3_half
            ag2::stage::square via3 $riser $y $via3_half
            lappend tabs [dict create net $net kind m3 group escape:$net lo $riser hi $riser y $top \
                rect [list [expr {$riser - $half}] [expr {$top - $half}] [expr {$riser + $half}] [expr {$top + $half}]]]
        }
    }
    return $tabs
}

proc ag2::stage::by_x {first second} {
    return [expr {[dict get $first lo] - [dict get $second lo]}]
}

# DRAWING

proc ag2::stage::draw {name} {
    variable mim_clear
    variable metal4_space
    variable shapes
    variable line_pitch
    variable edge_margin
    variable channel_step
    variable channel_most
    variable via1_half
    variable via2_half
    variable via3_half

    set design [ag2::stage::schematic]
    set views [dict create]
    foreach instance [dict get $design instances] {
        set cell [dict get $instance cell]
        if {![dict exists $views $cell]} {
            dict set views $cell [ag2::stage::cell_view $cell]
        }
    }

    # INSTANCES BY ROLE
    set tops {}
    set bottoms {}
    foreach instance [dict get $design instances] {
        set cell [dict get $instance cell]
        if {$cell eq "ag2_cap_array"} {
            set array $instance
        } elseif {$cell eq "ag2_opamp"} {
            set opamp $instance
        } elseif {[dict exists [dict get $views $cell] ports enb]} {
            lappend bottoms $instance
        } else {
            lappend tops $instance
        }
    }
    foreach group {tops bottoms} {
        set $group [lsort -command [list ag2::stage::by_plate] [set $group]]
    }

    # LINES EACH COLUMN NEEDS
    foreach group {tops bottoms} {
        set line_nets($group) {}
        set gates($group) {}
        foreach member [set $group] {
            set nets [dict get $member nets]
            if {[dict get $nets b] ni $line_nets($group)} {
                lappend line_nets($group) [dict get $nets b]
            }
            foreach pin {en enb} {
                if {[dict exists $nets $pin]} {
                    dict set gates($group) $pin [lsort -unique \
                        [concat [expr {[dict exists $gates($group) $pin] ? [dict get $gates($group) $pin] : {}}] \
                        [dict get $nets $pin]]]
                }
            }
        }
    }

    # X PLAN, WEST TO EAST
    # top-plate phase strip, top-plate column, jog lane, array, jog lane,
    # bottom-plate gate strip, bottom-plate column, complement strip
    set array_view [dict get $views ag2_cap_array]
    set opamp_view [dict get $views ag2_opamp]
    set array_ports [dict get $array nets]
    set west_pins 0
    set east_pins 0
    dict for {port net} $array_ports {
        if {[string match *_top $port]} {incr west_pins}
        if {[string match *_bot $port]} {incr east_pins}
    }
    lassign [dict get $array_view outline] ax0 ay0 ax1 ay1
    set array_at [list 0 0 1 1]

    # Pins of the opamp's far side that other parts use escape round it.
    # The side with the opamp's inputs faces the channel, so the summing
    # nodes stay short.
    lassign [dict get $opamp_view outline] px0 py0 px1 py1
    lassign [lindex [dict get $opamp_view ports inp] 1] - - - input_top
    set opamp_sy [expr {$input_top >= $py1 ? 1 : -1}]
    set used {}
    foreach instance [dict get $design instances] {
        if {$instance ne $opamp} {
            lappend used {*}[dict values [dict get $instance nets]]
        }
    }
    set escapes 0
    dict for {port net} [dict get $opamp nets] {
        lassign [lindex [dict get $opamp_view ports $port] 1] - y0 - y1
        set far [expr {$opamp_sy > 0 ? $y1 < $py1 : $y0 > $py0}]
        if {$far && $net in $used} {
            incr escapes
        }
    }

    set top_gates [dict get $gates(tops) en]
    set bottom_gates [dict get $gates(bottoms) en]
    set bottom_complements [dict get $gates(bottoms) enb]
    set parts [dict create array [list $ax0 $ay0 $ax1 $ay1] \
        tops [ag2::stage::cells $tops $views] bottoms [ag2::stage::cells $bottoms $views] \
        opamp [list [expr {$px1 - $px0}] [expr {$py1 - $py0}]] west_pins $west_pins east_pins $east_pins \
        top_gates [llength $top_gates] bottom_gates [llength $bottom_gates] \
        complements [llength $bottom_complements] escapes $escapes channel 0]
    set plan [ag2::plan::stage $parts]
    set west_lane [dict get $plan west_lane]
    set east_lane [dict get $plan east_lane]

    # columns
    set column_y $ay0
    set tops [ag2::stage::stack $tops $views [dict get $plan top_west] [dict get $plan top_y]]
    set gate_lines [dict create]
    foreach net $top_gates x [dict get $plan top_lines] {
        dict set gate_lines $net $x
    }
    set top_tracks [ag2::stage::tracks [ag2::stage::bar_range $tops $views] [expr {2 + [llength $line_nets(tops)]}]]
    set tracks [dict create a [lindex $top_tracks 0] vss [lindex $top_tracks end]]
    foreach net $line_nets(tops) x [lrange $top_tracks 1 end-1] {
        dict set tracks $net $x
    }

    set bottoms [ag2::stage::stack $bottoms $views [dict get $plan bottom_east] [dict get $plan bottom_y] e]
    set foot [ag2::stage::column_foot $bottoms]
    set bottom_gate_lines [dict create]
    foreach net $bottom_gates x [dict get $plan bottom_lines] {
        dict set bottom_gate_lines $net $x
    }
    set complement_lines [dict create]
    foreach net $bottom_complements x [dict get $plan complement_lines] {
        dict set complement_lines $net $x
    }
    set bottom_tracks [ag2::stage::tracks [ag2::stage::bar_range $bottoms $views] [expr {3 + [llength $line_nets(bottoms)]}]]
    set bottom_track_map [dict create a [lindex $bottom_tracks 0] vss [lindex $bottom_tracks end-1] \
        vdd [lindex $bottom_tracks end]]
    foreach net $line_nets(bottoms) x [lrange $bottom_tracks 1 end-2] {
        dict set bottom_track_map $net $x
    }

    # The router paints each net as soon as all are routed, so the cell and
    # its fixed parts come first.
    ag2::new_cell ${name}
    getcell ag2_cap_array child 0 0 parent 0 0
    identify [dict get $array name]
    foreach member [concat $tops $bottoms] {
        ag2::stage::place [dict get $member cell] [dict get $member name] [dict get $member at]
    }
    select clear
    load $name
    snap internal

    for {set attempt 0} {$attempt < $channel_most} {incr attempt} {
        set channel [expr {($attempt + 2) * $channel_step}]
        set plan [ag2::plan::stage [dict replace $parts channel $channel]]
        lassign [dict get $plan opamp_box] bx0 - - opamp_top
        if {$opamp_sy > 0} {
            set opamp_at [list [expr {$bx0 - $px0}] [expr {$opamp_top - $py1}] 1 1]
        } else {
            set opamp_at [list [expr {$bx0 - $px0}] [expr {$opamp_top + $py0}] 1 -1]
        }
        set opamp_box [ag2::stage::moved [dict get $opamp_view outline] $opamp_at]
        set area [ag2::grown [dict get $plan outline] [expr {4 * $edge_margin}]]

        set shapes {}
        ag2::route::reset $area {*}[ag2::stage::guards [dict get $design instances]]
        # third metal keeps the MiM spacing from the array's plates
        ag2::route::take m3 "" [ag2::grown [list $ax0 $ay0 $ax1 $ay1] $mim_clear]
        ag2::route::take m4 "" [ag2::grown [list $ax0 $ay0 $ax1 $ay1] $metal4_space]
        ag2::route::take m3 "" $opamp_box
        ag2::route::take m4 "" $opamp_box

        set terminals {}
        ag2::stage::well_fills $bottoms $views
        set lines [ag2::stage::wire_column $tops $views $tracks [dict create en $gate_lines] \
            [expr {$column_y - $line_pitch}]]
        foreach line $lines {
            lappend terminals [ag2::stage::line_terminal $line]
        }
        set lines [ag2::stage::wire_column $bottoms $views $bottom_track_map \
            [dict create en $bottom_gate_lines enb $complement_lines] [expr {min($foot, $column_y) - $line_pitch}]]
        foreach line $lines {
            lappend terminals [ag2::stage::line_terminal $line]
        }

        # array pins
        dict for {port net} $array_ports {
            lassign [ag2::stage::port_rect $array_view $array_at $port] layer rect
            if {[string match *_top $port]} {
                set terminal [ag2::stage::array_stub $net $layer $rect w $west_lane]
                lappend terminals [dict replace $terminal group pin:$port]
            } elseif {[string match *_bot $port]} {
                set terminal [ag2::stage::array_stub $net $layer $rect e $east_lane]
                lappend terminals [dict replace $terminal group pin:$port]
            } else {
                lappend terminals [ag2::stage::ring_tap $net $rect $ay0]
            }
        }

        # opamp pins; those on the far side escape round it
        set others [lmap terminal $terminals {dict get $terminal net}]
        set far {}
        dict for {port net} [dict get $opamp nets] {
            lassign [ag2::stage::port_rect $opamp_view $opamp_at $port] layer rect
            set terminal [ag2::stage::edge_terminal $net $rect $opamp_box]
            if {[dict get $terminal y] == [lindex $opamp_box 3] || $net ni $others} {
                lappend terminals $terminal
            } else {
                lappend far $terminal
            }
        }
        if {[llength $far] != $escapes} {
            error "the plan has $escapes escapes and the opamp [llength $far]"
        }
        lappend terminals {*}[ag2::stage::escapes $far $opamp_box [dict get $plan west_edge]]

        set order [dict keys [lindex [ag2::stage::guards [dict get $design instances]] 0]]
        foreach terminal $terminals {
            set net [dict get $terminal net]
            if {([string match *_top $net] || [string match *_bot $net]) && $net ni $order} {
                lappend order $net
            }
        }
        if {![catch {ag2::opamp::route_all $terminals $order {vdd vss}} result]} {
            break
        }
        puts "stage: no route with a [ag2::microns $channel] um channel: $result"
        set result {}
    }
    if {$result eq {}} {
        error "the stage found no route within [ag2::microns $channel] um of channel"
    }
    lassign $result - drops

    # OPAMP AND PAINT
    ag2::stage::place ag2_opamp [dict get $opamp name] $opamp_at
    select clear
    foreach shape $shapes {
        lassign $shape layer rect
        ag2::rect $layer {*}$rect
    }

    # PORTS AND PROBED PLATES
    set labelled [dict create]
    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {![dict exists $labelled $net]} {
            dict set labelled $net $terminal
        }
    }
    foreach net [dict get $design ports] {
        if {![dict exists $labelled $net]} {
            error "port $net reaches no pin in the stage"
        }
        ag2::stage::mark $net [dict get $labelled $net] 1
    }
    # Every plate net and the summing nodes are named too, so the extracted
    # netlist carries the names the parasitic figures are read by.
    dict for {net terminal} $labelled {
        if {$net ni [dict get $design ports] && ([string match s?_c* $net] || $net in {inp inn})} {
            ag2::stage::mark $net $terminal 0
        }
    }

    select top cell
    set outline [box values]
    select clear
    # the parts the sizer cannot plan itself, for its area estimate
    file mkdir build/extract
    set channel_file [open build/extract/${name}_plan.tcl w]
    puts $channel_file "set plan [list [dict create opamp [dict get $parts opamp] escapes $escapes channel $channel]]"
    close $channel_file
    puts "$name: drawn [ag2::microns [expr {[lindex $outline 2] - [lindex $outline 0]}]] x\
        [ag2::microns [expr {[lindex $outline 3] - [lindex $outline 1]}]] um, planned\
        [format %.0f [ag2::geometry::area_um2 [dict get $plan outline]]] um2 in a\
        [ag2::microns $channel] um channel"
    ag2::write_cell $name $outline
}

# The summing nodes and the top plates keep the nets that carry signal
# (outputs, stage-one outputs, inputs, bottom plates) at a wider spacing,
# since a coupling between the two turns straight into gain error.
proc ag2::stage::guards {instances} {
    variable guard
    set guards [dict create]
    set aggressors {}
    foreach instance $instances {
        set cell [dict get $instance cell]
        dict for {pin net} [dict get $instance nets] {
            if {($cell eq "ag2_opamp" && $pin in {inp inn}) || [string match *_top $net]} {
                dict set guards $net $guard
            } elseif {($cell eq "ag2_opamp" && $pin in {op on x1p x1n vx1}) || [string match *_bot $net]
                    || $net in {vinp vinn}} {
                lappend aggressors $net
            }
        }
    }
    return [list $guards [lsort -unique $aggressors]]
}

# Top-plate switches in the order of their plates, then by position.
proc ag2::stage::by_plate {first second} {
    set a [dict get [dict get $first nets] a]
    set b [dict get [dict get $second nets] a]
    if {$a ne $b} {
        return [string compare $a $b]
    }
    return [string compare [dict get $first name] [dict get $second name]]
}

proc ag2::stage::place {cell instance at} {
    lassign $at x y sx sy
    set orientation {}
    if {$sy < 0} {
        set orientation v
    }
    getcell $cell child 0 0 parent $x $y {*}$orientation
    identify $instance
}

# A first-metal tap from the west end of the array ring's south side down
# out of its outline, with vias up to a third-metal tab met by a drop.
proc ag2::stage::ring_tap {net rect floor} {
    variable metal1_extra
    variable via1_half
    variable via2_half
    variable via3_half
    variable pin_reach
    variable line_width
    lassign $rect x0 y0 x1 y1
    set x [expr {$x0 + 2 * $pin_reach}]
    set y [expr {$floor - 2 * $pin_reach}]
    ag2::stage::plan m1 [list [expr {$x - $via1_half - $metal1_extra}] [expr {$y - $via1_half - $metal1_extra}] \
        [expr {$x + $via1_half + $metal1_extra}] $y1]
    ag2::stage::square via1 $x $y $via1_half
    ag2::stage::landing $x $y
    set half [expr {$line_width / 2}]
    set tab [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    ag2::stage::planned m3 $net $tab
    return [dict create net $net kind m3 group ring:$net lo $x hi $x y $y rect $tab]
}

# A label on the metal of a terminal, made a port where asked.
proc ag2::stage::mark {net terminal port} {
    set rect [dict get $terminal rect]
    set layer [expr {[dict get $terminal kind] eq "m4" ? "m4" : "m3"}]
    if {[dict get $terminal kind] eq "edge"} {
        ag2::rect m3 {*}$rect
    }
    box values {*}$rect
    label $net c $layer
    if {$port} {
        port make
    }
}
