namespace eval ag2::opamp {
    # Drawn sizes in internal units of 5 nm
    variable contact_half 17
    variable diff_reach 29
    variable poly_reach 16
    variable column_half 26
    variable pad_half 32
    variable via1_half 26
    variable via_inset 6
    variable line_half 32
    variable track_pitch 92
    variable bus_gap 28
    variable widest_band 580
    variable island_gap 114
    variable device_gap 160
    variable slot_pitch 200
    variable slot_margin 100
    variable ring_clear 100
    variable ring_bar_inset 57
    variable row_gap 280
    variable tap_gap 30
    variable column_gap 400
    variable cap_clear 268
    variable wide_space 80
    variable tab_width 400
    variable tab_reach 160
    variable cap_gap 300
    variable edge_margin 200
    variable small_row 2000
    variable line_gap 680
    variable longest_row 7200
    variable drop_half 40
    variable power_width 200
    # Under this gate length, in um, the generator puts the pads of a
    # multi-finger device alternately above and below it.
    variable short_alternating 0.26
}

# SIZES

proc ag2::opamp::check_sizes {opamp} {
    foreach key {devices capacitors} {
        if {![dict exists $opamp $key]} {
            error "ag2 opamp has no $key"
        }
    }
    dict for {name device} [dict get $opamp devices] {
        foreach key {type l finger_w_um fingers pins} {
            if {![dict exists $device $key]} {
                error "opamp device $name has no $key"
            }
        }
        if {[dict get $device type] ni {n p}} {
            error "opamp device $name is of type [dict get $device type], not n or p"
        }
        foreach key {l finger_w_um} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "opamp device $name $key is $value, not a positive number"
            }
        }
        set fingers [dict get $device fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "opamp device $name has $fingers fingers"
        }
        if {[llength [dict get $device pins]] != 4} {
            error "opamp device $name does not have four pins"
        }
    }
    dict for {name capacitor} [dict get $opamp capacitors] {
        foreach key {side_um pieces pins} {
            if {![dict exists $capacitor $key]} {
                error "opamp capacitor $name has no $key"
            }
        }
        if {[llength [dict get $capacitor pins]] != 2} {
            error "opamp capacitor $name does not have two pins"
        }
    }
}

proc ag2::opamp::device {opamp name} {
    if {![dict exists $opamp devices $name]} {
        error "the opamp has no device $name"
    }
    return [dict get $opamp devices $name]
}

proc ag2::opamp::same_size {opamp first second} {
    set one [ag2::opamp::device $opamp $first]
    set other [ag2::opamp::device $opamp $second]
    foreach key {type l finger_w_um fingers} {
        if {[dict get $one $key] != [dict get $other $key]} {
            error "$first and $second differ in $key, so they cannot be drawn as mirror images"
        }
    }
}

# A device of one gate net, sources on the end columns.
proc ag2::opamp::plain {opamp name {dummies 0}} {
    set device [ag2::opamp::device $opamp $name]
    lassign [dict get $device pins] drain gate source body
    set fingers [dict get $device fingers]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$k % 2 ? $drain : $source}]
    }
    return [dict create name $name type [dict get $device type] \
        w [dict get $device finger_w_um] l [dict get $device l] \
        gates [lrepeat $fingers $gate] columns $columns dummies $dummies \
        body $body buses [expr {$drain eq $source ? [list $drain] : [list $drain $source]}]]
}

# A device in rows of at most the longest row, fingers shared out evenly.
# The rows are devices in parallel, each with dummies of its own.
proc ag2::opamp::parts {opamp name {dummies 0}} {
    variable longest_row
    set whole [ag2::opamp::plain $opamp $name $dummies]
    set fingers [llength [dict get $whole gates]]
    set rows [expr {max(1, min($fingers,
        int(ceil(double([ag2::opamp::estimate $whole]) / $longest_row))))}]
    if {$rows == 1} {
        return [list $whole]
    }
    set device [ag2::opamp::device $opamp $name]
    set parts {}
    for {set row 0} {$row < $rows} {incr row} {
        set count [expr {$fingers / $rows + ($row < $fingers % $rows ? 1 : 0)}]
        dict set device fingers $count
        set part [ag2::opamp::plain [dict create devices [dict create $name $device]] $name $dummies]
        dict set part name $name$row
        lappend parts $part
    }
    return $parts
}

# A gate capacitor in rows about as long as the given span: as many rows as
# the span goes into its length, to the nearest whole number, its fingers
# shared out evenly. The rows are devices in parallel.
proc ag2::opamp::strip_rows {prefix opamp name span} {
    set whole [ag2::opamp::plain $opamp $name]
    set fingers [llength [dict get $whole gates]]
    set rows [expr {max(1, min($fingers, round(double([ag2::opamp::estimate $whole]) / $span)))}]
    set device [ag2::opamp::device $opamp $name]
    set items {}
    for {set row 0} {$row < $rows} {incr row} {
        dict set device fingers [expr {$fingers / $rows + ($row < $fingers % $rows ? 1 : 0)}]
        set spec [ag2::opamp::plain [dict create devices [dict create $name $device]] $name]
        dict set spec name $name$row
        lappend items [list $prefix$row [ag2::opamp::row $prefix$row [dict get $spec type] \
            [dict get $spec body] [list $spec]]]
    }
    return $items
}

# COMMON CENTROID

# Finger order of a pair sharing its source. Two fingers about one drain
# column make a unit; an odd count leaves a lone finger, which can only sit
# at an end of the row. Units are handed out from the ends inwards, each to
# the side that brings the two centroids closest.
proc ag2::opamp::centroid_order {na nb} {
    set left_lone [expr {$na % 2 ? "A" : ""}]
    set right_lone [expr {$nb % 2 ? "B" : ""}]
    set units(A) [expr {$na / 2}]
    set units(B) [expr {$nb / 2}]
    set count [expr {$units(A) + $units(B)}]
    set start [expr {$left_lone ne "" ? 1 : 0}]
    set total [expr {$na + $nb}]
    set middle [expr {$total / 2.0}]

    # lone fingers
    set balance 0.0
    if {$left_lone ne ""} {
        set balance [expr {$balance + (0.5 - $middle)}]
    }
    if {$right_lone ne ""} {
        set balance [expr {$balance - ($total - 0.5 - $middle)}]
    }

    # unit slots from the ends inwards
    set slots {}
    for {set k 0} {$k < $count} {incr k} {
        lappend slots [list $k [expr {$start + 2 * $k + 1 - $middle}]]
    }
    set slots [lsort -decreasing -command {apply {{a b} {
        set d [expr {abs([lindex $a 1]) - abs([lindex $b 1])}]
        if {$d != 0} {return [expr {$d > 0 ? 1 : -1}]}
        return [expr {[lindex $a 1] < [lindex $b 1] ? 1 : -1}]
    }}} $slots]
    foreach slot $slots {
        lassign $slot k offset
        set choice {}
        foreach side {A B} {
            if {$units($side) == 0} {
                continue
            }
            set next [expr {$side eq "A" ? $balance + 2 * $offset : $balance - 2 * $offset}]
            if {$choice eq {} || abs($next) < abs([lindex $choice 1]) - 1e-9 ||
                (abs($next) <= abs([lindex $choice 1]) + 1e-9 && $units($side) > $units([lindex $choice 0]))} {
                set choice [list $side $next]
            }
        }
        lassign $choice side balance
        set label($k) $side
        incr units($side) -1
    }

    # fingers and columns
    set fingers {}
    set columns {}
    if {$left_lone ne ""} {
        lappend fingers A
        lappend columns A
    }
    lappend columns S
    for {set k 0} {$k < $count} {incr k} {
        lappend fingers $label($k) $label($k)
        lappend columns $label($k) S
    }
    if {$right_lone ne ""} {
        lappend fingers B
        lappend columns B
    }
    return [list $fingers $columns]
}

# Both halves of a pair interdigitated about their shared source, in one row
# or, where that would be wider than the given width, in an even number of
# rows. Every second row is the first with the halves swapped, so that any
# imbalance left in a row is cancelled by the next. Returns the row specs.
proc ag2::opamp::pair {opamp first second widest} {
    ag2::opamp::same_size $opamp $first $second
    set one [ag2::opamp::device $opamp $first]
    set other [ag2::opamp::device $opamp $second]
    lassign [dict get $one pins] drain_a gate_a source body
    lassign [dict get $other pins] drain_b gate_b source_b body_b
    if {$source ne $source_b || $body ne $body_b} {
        error "$first and $second do not share source and body"
    }
    set fingers [dict get $one fingers]
    set spec [dict create type [dict get $one type] w [dict get $one finger_w_um] \
        l [dict get $one l] dummies 1 body $body buses [list $drain_a $drain_b $source]]
    dict set spec gates [lrepeat [expr {2 * $fingers}] $gate_a]
    dict set spec columns [list $drain_a $drain_b $source]
    set rows 1
    if {[ag2::opamp::estimate $spec] > $widest} {
        set rows 2
        while {[ag2::opamp::estimate [dict replace $spec gates \
            [lrepeat [expr {2 * $fingers / $rows}] $gate_a]]] > $widest && $rows < $fingers} {
            incr rows 2
        }
    }
    if {$rows > $fingers} {
        set rows 1
    }

    set specs {}
    for {set row 0} {$row < $rows} {incr row} {
        set count [expr {$fingers / $rows + ($row < $fingers % $rows ? 1 : 0)}]
        lassign [ag2::opamp::centroid_order $count $count] order roles
        if {$row % 2} {
            set map [dict create A $drain_b B $drain_a S $source]
            set gate [dict create A $gate_b B $gate_a]
        } else {
            set map [dict create A $drain_a B $drain_b S $source]
            set gate [dict create A $gate_a B $gate_b]
        }
        dict set spec name $first$second$row
        dict set spec gates [lmap side $order {dict get $gate $side}]
        dict set spec columns [lmap role $roles {dict get $map $role}]
        lappend specs $spec
    }
    return $specs
}

# DRAWING HELPERS

proc ag2::opamp::bar {net rect group} {
    variable drop_half
    lassign $rect x0 y0 x1 y1
    return [dict create net $net kind m2 group $group rect $rect \
        lo [expr {$x0 + $drop_half}] hi [expr {$x1 - $drop_half}] y [expr {($y0 + $y1) / 2}]]
}

proc ag2::opamp::moved {terminal dx dy prefix} {
    lassign [dict get $terminal rect] x0 y0 x1 y1
    dict set terminal rect [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    dict set terminal lo [expr {[dict get $terminal lo] + $dx}]
    dict set terminal hi [expr {[dict get $terminal hi] + $dx}]
    dict set terminal y [expr {[dict get $terminal y] + $dy}]
    dict set terminal group $prefix[dict get $terminal group]
    return $terminal
}

# As seen in a cell placed flipped at x = axis, on the other half's nets.
proc ag2::opamp::flipped {terminal axis prefix nets} {
    lassign [dict get $terminal rect] x0 y0 x1 y1
    dict set terminal rect [list [expr {$axis - $x1}] $y0 [expr {$axis - $x0}] $y1]
    set lo [dict get $terminal lo]
    dict set terminal lo [expr {$axis - [dict get $terminal hi]}]
    dict set terminal hi [expr {$axis - $lo}]
    dict set terminal group $prefix[dict get $terminal group]
    if {[dict exists $nets [dict get $terminal net]]} {
        dict set terminal net [dict get $nets [dict get $terminal net]]
    }
    return $terminal
}

proc ag2::opamp::moved_rect {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc ag2::opamp::generate {cell type w l fingers topc botc} {
    variable contact_half
    ag2::new_cell $cell
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set parameters [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf $fingers m 1 guard 0 topc $topc botc $botc]]
    sky130::${model}_draw $parameters

    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    lassign [ag2::extent $contact] cx0 cy0 cx1 cy1
    set span [expr {$cx1 - $cx0 - 2 * $contact_half}]
    if {$span % $fingers} {
        error "$cell: contact columns are off the grid"
    }
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$cx0 + $contact_half + $k * $span / $fingers}]
    }
    lassign [ag2::extent pc] - - - py1
    lassign [ag2::extent poly] - ly0 - ly1
    set pad [expr {$py1 - $contact_half}]

    # pads on each side
    set top {}
    set bottom {}
    for {set f 0} {$f < $fingers} {incr f} {
        set x [expr {([lindex $columns $f] + [lindex $columns [expr {$f + 1}]]) / 2}]
        lappend top [ag2::opamp::painted pc [list [expr {$x - 2}] [expr {$pad - 2}] [expr {$x + 2}] [expr {$pad + 2}]]]
        lappend bottom [ag2::opamp::painted pc [list [expr {$x - 2}] [expr {-$pad - 2}] [expr {$x + 2}] [expr {-$pad + 2}]]]
    }
    return [dict create columns $columns contact [list $cy0 $cy1] poly [list $ly0 $ly1] \
        pad $pad top $top bottom $bottom]
}

# Whether the layer is painted in the rectangle. An empty selection has
# a bounding box of its own, away from the rectangle.
proc ag2::opamp::painted {layer rect} {
    box values {*}$rect
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    if {[llength $bounds] != 4} {
        return 0
    }
    lassign $bounds bx0 by0 bx1 by1
    lassign $rect x0 y0 x1 y1
    return [expr {$bx0 < $x1 && $bx1 > $x0 && $by0 < $y1 && $by1 > $y0}]
}

# Second-metal bars of a device: one for each source and drain net, one
# for each gate net on each side that has pads.
proc ag2::opamp::bar_count {spec main} {
    set count [llength [lsort -unique [dict get $spec columns]]]
    foreach side {top bottom} {
        set nets {}
        foreach present [dict get $main $side] net [dict get $spec gates] {
            if {$present} {
                lappend nets $net
            }
        }
        incr count [llength [lsort -unique $nets]]
    }
    return $count
}

# ROW

# Draws a row of devices inside one tap ring into its own cell. The source
# and drain columns reach second-metal bars over the diffusion, or under it
# where the fingers are too narrow for them; the gate pads reach second-metal
# lines above, and below where the generator alternates the pads. Dummy
# fingers stand on islands of their own at both ends of a matched device,
# under a first-metal plate joined to the ring, so that every terminal of a
# dummy is the ring's net. Returns the outline and the terminals.
proc ag2::opamp::row {cell kind ring_net specs} {
    variable diff_reach
    variable poly_reach
    variable column_half
    variable pad_half
    variable via1_half
    variable via_inset
    variable line_half
    variable track_pitch
    variable bus_gap
    variable widest_band
    variable island_gap
    variable device_gap
    variable ring_clear
    variable ring_bar_inset
    variable short_alternating
    variable slot_pitch
    variable slot_margin

    # DEVICES
    set parts {}
    set plans {}
    set cursor 0
    foreach spec $specs {
        set name [dict get $spec name]
        set type [dict get $spec type]
        set body [dict get $spec body]
        if {$type ne $kind || $body ne $ring_net} {
            error "$name, an ${type}fet on $body, does not belong in a row of ${kind}fets on $ring_net"
        }
        set w [dict get $spec w]
        set l [dict get $spec l]
        set gates [dict get $spec gates]
        set fingers [llength $gates]
        set alternating [expr {$fingers > 1 && $l < $short_alternating}]
        set botc [expr {$alternating ? 1 : 0}]
        set main [ag2::opamp::generate ${cell}_$name $type $w $l $fingers 1 $botc]
        lappend parts ${cell}_$name
        set columns [dict get $main columns]
        set first [lindex $columns 0]
        set last [lindex $columns end]
        set left [expr {$first - $pad_half}]
        set right [expr {$last + $pad_half}]
        set islands {}
        set dummy {}
        if {[dict get $spec dummies]} {
            set dummy [ag2::opamp::generate ${cell}_${name}_dummy $type $w $l 1 1 $botc]
            lappend parts ${cell}_${name}_dummy
            lassign [dict get $dummy columns] d0 d1
            set west [expr {$first - $island_gap - $d1}]
            set east [expr {$last + $island_gap - $d0}]
            set islands [list $west $east]
            set left [expr {$west + $d0 - $pad_half}]
            set right [expr {$east + $d1 + $pad_half}]
        }

        # bars stretched past a narrow device: a drop for each, two passing
        set bars [ag2::opamp::bar_count $spec $main]
        set slot {}
        set need [expr {($bars + 2) * $slot_pitch + $slot_margin}]
        if {$right - $left < $need} {
            set extra [expr {($need - ($right - $left) + 1) / 2}]
            set left [expr {$left - $extra}]
            set right [expr {$right + $extra}]
            set slot [list $left $right]
        }
        set offset [expr {$cursor - $left}]
        set cursor [expr {$offset + $right + $device_gap}]
        lappend plans [dict create spec $spec main $main offset $offset islands $islands \
            dummy $dummy alternating $alternating slot $slot]
    }

    ag2::new_cell ${cell}_build
    set terminals {}
    set x_low {}
    set x_high {}
    set y_low {}
    set y_high {}
    set plates {}
    set index 0
    foreach plan $plans {
        set spec [dict get $plan spec]
        set name [dict get $spec name]
        set main [dict get $plan main]
        set offset [dict get $plan offset]
        getcell ${cell}_$name child 0 0 parent $offset 0
        foreach island [dict get $plan islands] {
            getcell ${cell}_${name}_dummy child 0 0 parent [expr {$offset + $island}] 0
        }
        set columns [lmap x [dict get $main columns] {expr {$x + $offset}}]
        set first [lindex $columns 0]
        set last [lindex $columns end]
        lassign [dict get $main contact] cy0 cy1
        lassign [dict get $main poly] ly0 ly1
        set pad [dict get $main pad]
        set bar_x0 [expr {$first - $column_half}]
        set bar_x1 [expr {$last + $column_half}]
        if {[llength [dict get $plan slot]]} {
            lassign [dict get $plan slot] slot_x0 slot_x1
            set bar_x0 [expr {$offset + $slot_x0}]
            set bar_x1 [expr {$offset + $slot_x1}]
        }
        set top_edge [expr {max($ly1 + $poly_reach, $cy1 + $diff_reach)}]
        set bottom_edge [expr {min($ly0 - $poly_reach, $cy0 - $diff_reach)}]

        # SOURCE AND DRAIN
        set nets [dict get $spec buses]
        foreach net [dict get $spec columns] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        set count [llength $nets]
        set height [expr {$cy1 - $cy0}]
        set band [expr {min(($height - ($count - 1) * $bus_gap) / $count, $widest_band)}]
        if {$band >= 2 * $line_half} {
            set k 0
            foreach net $nets {
                set y1 [expr {$cy1 - $k * ($band + $bus_gap)}]
                set rows($net) [list [expr {$y1 - $band}] $y1]
                incr k
            }
            foreach x $columns net [dict get $spec columns] {
                lassign $rows($net) y0 y1
                ag2::rect m1 [expr {$x - $column_half}] $y0 [expr {$x + $column_half}] $y1
                ag2::rect via1 [expr {$x - $column_half}] [expr {$y0 + $via_inset}] \
                    [expr {$x + $column_half}] [expr {$y1 - $via_inset}]
            }
        } else {
            if {[dict get $plan alternating]} {
                error "$name: fingers of [dict get $spec w] um are too narrow for its buses"
            }
            set k 0
            foreach net $nets {
                set y [expr {$cy0 - $diff_reach - $track_pitch * ($k + 1)}]
                set rows($net) [list [expr {$y - $line_half}] [expr {$y + $line_half}]]
                set bottom_edge [expr {min($bottom_edge, $y - $line_half)}]
                incr k
            }
            foreach x $columns net [dict get $spec columns] {
                lassign $rows($net) y0 y1
                set y [expr {($y0 + $y1) / 2}]
                ag2::rect m1 [expr {$x - $column_half}] $y0 [expr {$x + $column_half}] $cy0
                ag2::rect via1 [expr {$x - $column_half}] [expr {$y - $via1_half}] \
                    [expr {$x + $column_half}] [expr {$y + $via1_half}]
            }
        }
        foreach net $nets {
            lassign $rows($net) y0 y1
            set rect [list $bar_x0 $y0 $bar_x1 $y1]
            ag2::rect m2 {*}$rect
            lappend terminals [ag2::opamp::bar $net $rect $cell:[incr index]]
        }
        array unset rows

        # GATES
        set gates [dict get $spec gates]
        foreach side {top bottom} sign {1 -1} {
            set tracks {}
            set f 0
            foreach present [dict get $main $side] {
                if {$present} {
                    set net [lindex $gates $f]
                    if {$net ni $tracks} {
                        lappend tracks $net
                    }
                    set x [expr {([lindex $columns $f] + [lindex $columns [expr {$f + 1}]]) / 2}]
                    set k [lsearch $tracks $net]
                    set py [expr {$sign * $pad}]
                    set ty [expr {$py + $sign * $k * $track_pitch}]
                    if {$k == 0} {
                        ag2::rect m1 [expr {$x - $pad_half}] [expr {$py - $via1_half}] \
                            [expr {$x + $pad_half}] [expr {$py + $via1_half}]
                    } else {
                        set reach [expr {$ty + $sign * $line_half}]
                        ag2::rect m1 [expr {$x - $via1_half}] [expr {min($py - $via1_half, $reach)}] \
                            [expr {$x + $via1_half}] [expr {max($py + $via1_half, $reach)}]
                    }
                    ag2::rect via1 [expr {$x - $via1_half}] [expr {$ty - $via1_half}] \
                        [expr {$x + $via1_half}] [expr {$ty + $via1_half}]
                }
                incr f
            }
            set k 0
            foreach net $tracks {
                set ty [expr {$sign * ($pad + $k * $track_pitch)}]
                set rect [list $bar_x0 [expr {$ty - $line_half}] $bar_x1 [expr {$ty + $line_half}]]
                ag2::rect m2 {*}$rect
                lappend terminals [ag2::opamp::bar $net $rect $cell:[incr index]]
                if {$sign > 0} {
                    set top_edge [expr {max($top_edge, $ty + $line_half)}]
                } else {
                    set bottom_edge [expr {min($bottom_edge, $ty - $line_half)}]
                }
                incr k
            }
        }

        # dummy plates, drawn once the ring is known
        set low [expr {min($first - $pad_half, $bar_x0)}]
        set high [expr {max($last + $pad_half, $bar_x1)}]
        if {[llength [dict get $plan islands]]} {
            lassign [dict get [dict get $plan dummy] columns] d0 d1
            foreach island [dict get $plan islands] {
                set x0 [expr {$offset + $island + $d0 - $column_half}]
                set x1 [expr {$offset + $island + $d1 + $column_half}]
                lappend plates [list $x0 $x1]
                set low [expr {min($low, $x0 - $diff_reach)}]
                set high [expr {max($high, $x1 + $diff_reach)}]
            }
        }
        lappend x_low $low
        lappend x_high $high
        lappend y_low $bottom_edge
        lappend y_high $top_edge
    }

    # RING
    set x0 [expr {[tcl::mathfunc::min {*}$x_low] - $ring_clear}]
    set x1 [expr {[tcl::mathfunc::max {*}$x_high] + $ring_clear}]
    set y0 [expr {[tcl::mathfunc::min {*}$y_low] - $ring_clear}]
    set y1 [expr {[tcl::mathfunc::max {*}$y_high] + $ring_clear}]
    set tap [expr {$kind eq "n" ? "p" : "n"}]
    set ring [ag2::ring $tap $x0 $y0 $x1 $y1]
    lassign $ring x0 y0 x1 y1
    foreach plate $plates {
        lassign $plate px0 px1
        ag2::rect m1 $px0 $y0 $px1 $y1
    }
    foreach y [list $y0 $y1] {
        set rect [list [expr {$x0 + $ring_bar_inset}] [expr {$y - $line_half}] \
            [expr {$x1 - $ring_bar_inset}] [expr {$y + $line_half}]]
        ag2::rect m1 {*}$rect
        ag2::rect via1 [expr {$x0 + $ring_bar_inset + $via_inset}] [expr {$y - $via1_half}] \
            [expr {$x1 - $ring_bar_inset - $via_inset}] [expr {$y + $via1_half}]
        ag2::rect m2 {*}$rect
        lappend terminals [ag2::opamp::bar $ring_net $rect $cell:ring]
    }

    ag2::flatten_into $cell ${cell}_build $parts
    set reach [expr {$tap eq "n" ? 53 : 42}]
    return [dict create outline [ag2::grown $ring $reach] terminals $terminals tap $tap net $ring_net]
}

# CAPACITOR

# One MiM piece. Both plates leave to the north on third-metal tabs past the
# keep-out that third metal of other shapes must leave around the MiM: the
# bottom plate by a tab of its own, the top plate by a fourth-metal tab and
# via3 down. Returns the outline, the terminals and the metal to route around.
proc ag2::opamp::cap_piece {cell side_um top_net bottom_net} {
    variable cap_clear
    variable wide_space
    variable tab_width
    variable tab_reach
    variable drop_half
    ag2::new_cell $cell
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $side_um l $side_um nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    lassign [ag2::extent mimcap] cx0 cy0 cx1 cy1
    lassign [ag2::extent m3] mx0 my0 mx1 my1
    lassign [ag2::extent m4] fx0 fy0 fx1 fy1
    set keep [expr {$my1 + $cap_clear}]

    # bottom plate tab
    set bottom [list [expr {max($mx1 - $tab_width, $cx1 + $drop_half)}] \
        [expr {$my1 - $drop_half}] $mx1 [expr {$keep + $tab_reach}]]
    ag2::rect m3 {*}$bottom

    # top plate tab
    set tx0 [expr {$cx0 + $wide_space}]
    set tx1 [expr {$tx0 + $tab_width}]
    set landing [list $tx0 [expr {$keep + 2 * $drop_half}] $tx1 [expr {$keep + $tab_reach}]]
    set strap [list $tx0 [expr {$cy1 - $drop_half}] $tx1 [lindex $landing 3]]
    ag2::rect m4 {*}$strap
    ag2::rect m3 {*}$landing
    ag2::rect via3 [expr {$tx0 + 8}] [expr {[lindex $landing 1] + 8}] \
        [expr {$tx1 - 8}] [expr {[lindex $landing 3] - 8}]

    set terminals {}
    foreach net [list $top_net $bottom_net] rect [list $landing $bottom] {
        lassign $rect x0 y0 x1 y1
        lappend terminals [dict create net $net kind m3 group $cell:$net rect $rect \
            lo [expr {$x0 + $drop_half}] hi [expr {$x1 - $drop_half}] y [expr {$y1 - $drop_half}]]
    }
    set blocks [list \
        [list m3 {} 0 [ag2::grown [list $mx0 $my0 $mx1 $my1] $cap_clear]] \
        [list m4 {} 0 [ag2::grown [list $fx0 $fy0 $fx1 $fy1] $wide_space]] \
        [list m3 $bottom_net {} $bottom] \
        [list m3 $top_net {} $landing] \
        [list m4 $top_net {} $strap]]
    set outline [ag2::union [list [list $mx0 $my0 $mx1 $my1] $bottom $landing]]
    return [dict create outline $outline terminals $terminals blocks $blocks]
}

# PLACEMENT

# Rows of small devices, filled left to right up to the given width.
proc ag2::opamp::packed {specs width} {
    variable device_gap
    set rows {}
    set current {}
    set used 0
    foreach spec $specs {
        set estimate [ag2::opamp::estimate $spec]
        if {[llength $current] && $used + $device_gap + $estimate > $width} {
            lappend rows $current
            set current {}
            set used 0
        }
        lappend current $spec
        set used [expr {$used + ($used ? $device_gap : 0) + $estimate}]
    }
    if {[llength $current]} {
        lappend rows $current
    }
    return $rows
}

# Rows of cells put in lines, widest first, each into the first line with
# room. Returns the lines, the width they use and their height with the
# gaps between them.
proc ag2::opamp::filled {items width} {
    variable column_gap
    variable line_gap
    set sized [lmap item $items {
        lassign [dict get [lindex $item 1] outline] x0 y0 x1 y1
        list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $item
    }]
    set lines {}
    set room {}
    set tall {}
    foreach entry [lsort -integer -decreasing -index 0 $sized] {
        lassign $entry w h item
        set k 0
        while {$k < [llength $lines] && [lindex $room $k] < $w} {
            incr k
        }
        if {$k == [llength $lines]} {
            lappend lines {}
            lappend room [expr {max($width, $w)}]
            lappend tall 0
        }
        lset lines $k [concat [lindex $lines $k] [list $item]]
        lset room $k [expr {[lindex $room $k] - $w - $column_gap}]
        lset tall $k [expr {max([lindex $tall $k], $h)}]
    }
    set used 0
    foreach line $lines {
        set sum [expr {-$column_gap}]
        foreach item $line {
            lassign [dict get [lindex $item 1] outline] x0 - x1 -
            incr sum [expr {$x1 - $x0 + $column_gap}]
        }
        set used [expr {max($used, $sum)}]
    }
    set height [expr {[tcl::mathop::+ 0 {*}$tall] + $line_gap * max(0, [llength $lines] - 1)}]
    return [list $lines $used $height]
}

# Drawn width of a device, in internal units. The generator's finger pitch
# is the gate length, stretched to 0.185 um at the least, plus 0.29 um for
# the contact between gates; the ends take about 0.6 um more.
proc ag2::opamp::estimate {spec} {
    variable slot_pitch
    variable slot_margin
    variable short_alternating
    set l [dict get $spec l]
    set pitch [expr {max($l, 0.185) + 0.29}]
    set fingers [llength [dict get $spec gates]]
    set count [expr {$fingers + ([dict get $spec dummies] ? 2 : 0)}]
    set width [expr {round(($count * $pitch + 0.6) * $ag2::per_um)}]
    set gate_bars [expr {$fingers > 1 && $l < $short_alternating ? 2 : 1}]
    set bars [expr {[llength [lsort -unique [dict get $spec columns]]] + $gate_bars}]
    return [expr {max($width, ($bars + 2) * $slot_pitch + $slot_margin)}]
}

# Space between the outlines of two items stacked one over the other. Rows
# of nfets may nearly meet, their tap rings both on the substrate; rows of
# pfets on one net share their wells; anything else keeps the well spacing.
proc ag2::opamp::gap {upper lower} {
    variable row_gap
    variable tap_gap
    foreach key {tap net} {
        if {![dict exists $upper $key] || ![dict exists $lower $key] ||
            [dict get $upper $key] ne [dict get $lower $key]} {
            return $row_gap
        }
    }
    return [expr {[dict get $upper tap] eq "p" ? $tap_gap : 0}]
}

# Places row and capacitor cells in a column from the top down, each aligned
# on the east or west edge, and returns their outlines, terminals and blocks.
proc ag2::opamp::stack {items x top align} {
    set y $top
    set placed {}
    set above {}
    foreach item $items {
        lassign $item cell geometry
        lassign [dict get $geometry outline] ox0 oy0 ox1 oy1
        if {$above ne {}} {
            set y [expr {$y - [ag2::opamp::gap $above $geometry]}]
        }
        set dx [expr {$align eq "e" ? $x - $ox1 : $x - $ox0}]
        set dy [expr {$y - $oy1}]
        getcell $cell child 0 0 parent $dx $dy
        lappend placed [ag2::opamp::shifted $geometry $dx $dy]
        set y [expr {$oy0 + $dy}]
        set above $geometry
    }
    return $placed
}

proc ag2::opamp::shifted {geometry dx dy} {
    dict set geometry outline [ag2::opamp::moved_rect [dict get $geometry outline] $dx $dy]
    dict set geometry terminals [lmap terminal [dict get $geometry terminals] {
        ag2::opamp::moved $terminal $dx $dy ""
    }]
    if {[dict exists $geometry blocks]} {
        dict set geometry blocks [lmap block [dict get $geometry blocks] {
            lassign $block layer net clearance rect
            list $layer $net $clearance [ag2::opamp::moved_rect $rect $dx $dy]
        }]
    }
    return $geometry
}

# Upside down, as a cell placed with a vertical flip at the origin.
proc ag2::opamp::turned {geometry} {
    set flip {apply {{rect} {
        lassign $rect x0 y0 x1 y1
        list $x0 [expr {-$y1}] $x1 [expr {-$y0}]
    }}}
    dict set geometry outline [{*}$flip [dict get $geometry outline]]
    dict set geometry terminals [lmap terminal [dict get $geometry terminals] {
        dict set terminal y [expr {-[dict get $terminal y]}]
        dict set terminal rect [{*}$flip [dict get $terminal rect]]
    }]
    if {[dict exists $geometry blocks]} {
        dict set geometry blocks [lmap block [dict get $geometry blocks] {
            lassign $block layer net clearance rect
            list $layer $net $clearance [{*}$flip $rect]
        }]
    }
    dict set geometry turned 1
    return $geometry
}

# Places an item with the named point of its outline (nw, ne or n) at x y.
proc ag2::opamp::place {item x y anchor} {
    lassign $item cell geometry
    lassign [dict get $geometry outline] ox0 oy0 ox1 oy1
    switch -- $anchor {
        nw {set dx [expr {$x - $ox0}]}
        ne {set dx [expr {$x - $ox1}]}
        n {set dx [expr {$x - ($ox0 + $ox1) / 2}]}
    }
    set dy [expr {$y - $oy1}]
    if {[dict exists $geometry turned]} {
        getcell $cell child 0 0 parent $dx $dy v
    } else {
        getcell $cell child 0 0 parent $dx $dy
    }
    return [ag2::opamp::shifted $geometry $dx $dy]
}

proc ag2::opamp::extent_of {placed} {
    return [ag2::union [lmap geometry $placed {dict get $geometry outline}]]
}

# ROUTING

# Joins every net with terminals in more than one group, in the given order
# first, or only the nets in that order where only is set. A net that finds
# no route is moved to the front and all are tried again. Returns the
# terminals, each routed net's regrouped as one, and the drops of each net.
proc ag2::opamp::route_all {terminals order power {prefix ""} {only 0}} {
    variable power_width
    set by_net [dict create]
    foreach terminal $terminals {
        dict lappend by_net [dict get $terminal net] $terminal
    }
    set ordered {}
    foreach net [concat $order [expr {$only ? {} : [lsort [dict keys $by_net]]}]] {
        if {[dict exists $by_net $net] && $net ni $ordered} {
            lappend ordered $net
        }
    }
    set start [ag2::route::state]
    for {set attempt 0} {1} {incr attempt} {
        ag2::route::restore $start
        set drops [dict create]
        set failed {}
        foreach net $ordered {
            set members [dict get $by_net $net]
            set groups [lsort -unique [lmap terminal $members {dict get $terminal group}]]
            if {[llength $groups] < 2} {
                continue
            }
            set width [expr {$net in $power ? $power_width : {}}]
            if {[catch {ag2::route::connect $net $members $width} result]} {
                set failed $net
                set reason $result
                break
            }
            dict set drops $net $result
        }
        if {$failed eq {}} {
            break
        }
        if {$attempt >= [llength $ordered] || $failed eq [lindex $ordered 0]} {
            error "$reason, after [expr {$attempt + 1}] tries"
        }
        set ordered [concat [list $failed] [lsearch -all -inline -exact -not $ordered $failed]]
    }
    ag2::route::commit

    set joined {}
    dict for {net members} $by_net {
        if {[dict exists $drops $net]} {
            set members [lmap terminal $members {dict set terminal group $prefix$net}]
        }
        lappend joined {*}$members
    }
    return [list $joined $drops]
}

# HALF

# Devices or capacitors named with a final a that have a b twin, less the
# ones to skip.
proc ag2::opamp::halves {opamp key skip} {
    set found {}
    foreach name [lsort -dictionary [dict keys [dict get $opamp $key]]] {
        if {[string index $name end] eq "a" && $name ni $skip &&
            [dict exists $opamp $key [ag2::opamp::twin $name]]} {
            lappend found $name
        }
    }
    return $found
}

# The net map of the halves with a twin pair added, or "" where the pair
# differs in size or its pins would map a net two ways.
proc ag2::opamp::mirrored {opamp key first flip} {
    set one [dict get $opamp $key $first]
    set other [dict get $opamp $key [ag2::opamp::twin $first]]
    foreach size {type l finger_w_um fingers side_um pieces} {
        if {[dict exists $one $size] && [dict get $one $size] != [dict get $other $size]} {
            return {}
        }
    }
    foreach a [dict get $one pins] b [dict get $other pins] {
        if {[dict exists $flip $a] && [dict get $flip $a] ne $b} {
            return {}
        }
        dict for {from to} $flip {
            if {$to eq $b && $from ne $a} {
                return {}
            }
        }
        dict set flip $a $b
    }
    return $flip
}

proc ag2::opamp::twin {name} {
    return [string range $name 0 end-1]b
}

proc ag2::opamp::rows_of {prefix opamp names widest {types {n p}}} {
    set items {}
    set k 0
    foreach type $types {
        set specs {}
        foreach name $names {
            if {[dict get [ag2::opamp::device $opamp $name] type] eq $type} {
                lappend specs [ag2::opamp::plain $opamp $name]
            }
        }
        foreach row [ag2::opamp::packed $specs $widest] {
            set body [dict get [lindex $row 0] body]
            foreach spec $row {
                if {[dict get $spec body] ne $body} {
                    error "[dict get $spec name] has its body on [dict get $spec body], not $body"
                }
            }
            lappend items [list ${prefix}$k [ag2::opamp::row ${prefix}$k $type $body $row]]
            incr k
        }
    }
    return $items
}

proc ag2::opamp::cap_pieces {prefix opamp names} {
    set caps {}
    foreach capacitor $names {
        set data [dict get $opamp capacitors $capacitor]
        lassign [dict get $data pins] top bottom
        for {set piece 1} {$piece <= [dict get $data pieces]} {incr piece} {
            set cell ${prefix}_$capacitor$piece
            lappend caps [list $cell [ag2::opamp::cap_piece $cell [dict get $data side_um] $top $bottom]]
        }
    }
    return $caps
}

# The devices of the a half, drawn once: stage one's cascodes and loads in
# the inner column, stage two and the rest of the half in the outer one,
# and the capacitors above both, their tabs turned down to the devices.
# The other half is this cell placed flipped.
proc ag2::opamp::half {name opamp devices capacitors rails} {
    variable column_gap
    variable row_gap
    variable cap_gap

    set widest 0
    foreach device {m3a m4a m5a m6a m7a} {
        set rows($device) {}
        foreach spec [ag2::opamp::parts $opamp $device 1] {
            set cell ${name}_[dict get $spec name]
            set geometry [ag2::opamp::row $cell [dict get $spec type] [dict get $spec body] [list $spec]]
            lappend rows($device) [list $cell $geometry]
            lassign [dict get $geometry outline] x0 - x1 -
            set widest [expr {max($widest, $x1 - $x0)}]
        }
    }
    set rest [lmap device $devices {expr {$device in {m3a m4a m5a m6a m7a} ? [continue] : $device}}]
    set inner [concat $rows(m3a) $rows(m4a) $rows(m5a)]

    # rows of a kind kept together, so that they stand close
    set outer $rows(m6a)
    lappend outer {*}[ag2::opamp::rows_of ${name}_n $opamp $rest [expr {$widest - 600}] n]
    lappend outer {*}$rows(m7a)
    lappend outer {*}[ag2::opamp::rows_of ${name}_p $opamp $rest [expr {$widest - 600}] p]
    set caps {}
    set cap_height 0
    foreach item [ag2::opamp::cap_pieces $name $opamp $capacitors] {
        lassign $item cell geometry
        lassign [dict get $geometry outline] - y0 - y1
        set cap_height [expr {max($cap_height, $y1 - $y0)}]
        lappend caps [list $cell [ag2::opamp::turned $geometry]]
    }

    # PLACEMENT
    ag2::new_cell ${name}_build
    set top [expr {$cap_height ? -$cap_height - $row_gap : 0}]
    set placed [ag2::opamp::stack $inner 0 $top e]
    lassign [ag2::opamp::extent_of $placed] inner_x0 - - -
    lappend placed {*}[ag2::opamp::stack $outer [expr {$inner_x0 - $column_gap}] $top e]
    set x [lindex [ag2::opamp::extent_of $placed] 0]
    foreach item $caps {
        set geometry [ag2::opamp::place $item $x 0 nw]
        lappend placed $geometry
        set x [expr {[lindex [dict get $geometry outline] 2] + $cap_gap}]
    }
    set parts [lmap item [concat $inner $outer $caps] {lindex $item 0}]
    ag2::flatten_into $name ${name}_build $parts

    # ROUTING
    set outline [ag2::opamp::extent_of $placed]
    ag2::route::reset $outline
    set terminals [ag2::opamp::gathered $placed]
    # Only the nets on sources, drains and plates are joined here. Bias and
    # clock nets are left to the cell above, which can reach any of their
    # bars; routed here, they could wall one another in.
    set nets {}
    foreach device $devices {
        lassign [dict get [ag2::opamp::device $opamp $device] pins] drain - source
        lappend nets $drain $source
    }
    foreach capacitor $capacitors {
        lappend nets {*}[dict get $opamp capacitors $capacitor pins]
    }
    lappend nets {*}$rails
    lassign [ag2::opamp::route_all $terminals $nets $rails half: 1] terminals
    set blocks [ag2::route::taken]
    ag2::write_cell $name $outline
    return [dict create outline $outline terminals $terminals blocks $blocks]
}

# Terminals of placed rows and capacitors, their keep-outs taken on the way.
proc ag2::opamp::gathered {placed} {
    set terminals {}
    foreach geometry $placed {
        lappend terminals {*}[dict get $geometry terminals]
        if {[dict exists $geometry blocks]} {
            foreach block [dict get $geometry blocks] {
                lassign $block layer net clearance rect
                ag2::route::take $layer $net $rect $clearance
            }
        }
    }
    return $terminals
}

# OPAMP

# The a half and its mirror image either side of the centre column, which
# holds the input pair and the folding sinks in common centroid, the first
# loop's sensing devices and the tail source. Gate capacitors, with drain
# and source on one net, lie in a strip under them; the other shared
# devices and capacitors stand west of the a half. The inputs, outputs,
# stage one's outputs and the nets of the gate capacitors leave on the
# north side, every other port on the south.
proc ag2::opamp::draw {name opamp ports} {
    variable device_gap
    variable line_gap
    variable longest_row
    variable row_gap
    variable column_gap
    variable edge_margin
    variable drop_half
    variable small_row
    ag2::opamp::check_sizes $opamp
    foreach device {m0 m1a m1b m2a m2b m3a m3b m4a m5a m6a m6b m7a} {
        ag2::opamp::device $opamp $device
    }
    lassign [dict get [ag2::opamp::device $opamp m1a] pins] fold_a in_a tail
    lassign [dict get [ag2::opamp::device $opamp m1b] pins] fold_b in_b
    lassign [dict get [ag2::opamp::device $opamp m3a] pins] stage_a
    lassign [dict get [ag2::opamp::device $opamp m3b] pins] stage_b
    lassign [dict get [ag2::opamp::device $opamp m6a] pins] out_a - foot
    lassign [dict get [ag2::opamp::device $opamp m6b] pins] out_b
    set vss [lindex [dict get [ag2::opamp::device $opamp m2a] pins] 3]
    set vdd [lindex [dict get [ag2::opamp::device $opamp m0] pins] 3]

    # HALVES
    # Nets of the b half follow from the pins of stage one's and stage two's
    # b devices. Another pair named a and b joins the halves only if it
    # mirrors them; a pair on the folding nodes joins the centre instead.
    set flip [dict create]
    foreach first {m3a m4a m5a m6a m7a} {
        set flip [ag2::opamp::mirrored $opamp devices $first $flip]
        if {$flip eq {}} {
            error "$first and [ag2::opamp::twin $first] are not mirror images"
        }
    }
    set half_devices {m3a m4a m5a m6a m7a}
    set pairs {m1a m2a}
    foreach first [ag2::opamp::halves $opamp devices {m1a m2a m3a m4a m5a m6a m7a}] {
        lassign [dict get [ag2::opamp::device $opamp $first] pins] drain_a - source_a
        lassign [dict get [ag2::opamp::device $opamp [ag2::opamp::twin $first]] pins] drain_b - source_b
        set mapped [ag2::opamp::mirrored $opamp devices $first $flip]
        if {$drain_a eq $fold_a && $drain_b eq $fold_b && $source_a eq $source_b} {
            lappend pairs $first
        } elseif {$mapped ne {}} {
            set flip $mapped
            lappend half_devices $first
        }
    }
    set half_capacitors {}
    foreach first [ag2::opamp::halves $opamp capacitors {}] {
        set mapped [ag2::opamp::mirrored $opamp capacitors $first $flip]
        if {$mapped ne {}} {
            set flip $mapped
            lappend half_capacitors $first
        }
    }
    set placed_elsewhere [concat m0 $pairs [lmap d $pairs {ag2::opamp::twin $d}] \
        $half_devices [lmap d $half_devices {ag2::opamp::twin $d}]]
    set shared {}
    foreach device [lsort -dictionary [dict keys [dict get $opamp devices]]] {
        if {$device ni $placed_elsewhere} {
            lappend shared $device
        }
    }
    # gate capacitors, drain and source on one net
    set gate_capacitors {}
    foreach device $shared {
        lassign [dict get [ag2::opamp::device $opamp $device] pins] drain - source
        if {$drain eq $source} {
            lappend gate_capacitors $device
        }
    }
    set shared [lmap device $shared {expr {$device in $gate_capacitors ? [continue] : $device}}]
    set shared_capacitors {}
    foreach capacitor [lsort -dictionary [dict keys [dict get $opamp capacitors]]] {
        if {$capacitor ni $half_capacitors && $capacitor ni [lmap c $half_capacitors {ag2::opamp::twin $c}]} {
            lappend shared_capacitors $capacitor
        }
    }

    # A shared switch with an even finger count on stage two's source node
    # (a header or a foot) is split between the halves, so that the long join
    # between them carries only the difference of the two outputs' currents.
    # LVS merges the parts again.
    set stage_two {}
    foreach device {m6a m7a} {
        set source [lindex [dict get [ag2::opamp::device $opamp $device] pins] 2]
        if {$source ni [list $vdd $vss] && (![dict exists $flip $source] ||
            [dict get $flip $source] eq $source)} {
            lappend stage_two $source
        }
    }
    set halved $opamp
    set split {}
    foreach device $shared {
        set data [ag2::opamp::device $opamp $device]
        lassign [dict get $data pins] drain - source
        set fingers [dict get $data fingers]
        set qualifies [expr {$fingers % 2 == 0 && ($drain in $stage_two || $source in $stage_two)}]
        foreach pin [dict get $data pins] {
            if {[dict exists $flip $pin] && [dict get $flip $pin] ne $pin} {
                set qualifies 0
            }
        }
        if {$qualifies} {
            dict set halved devices $device fingers [expr {$fingers / 2}]
            lappend split $device
        }
    }
    set shared [lmap device $shared {expr {$device in $split ? [continue] : $device}}]

    set half [ag2::opamp::half ${name}_half $halved [concat $half_devices $split] \
        $half_capacitors [list $vdd $vss]]

    # CENTRE ROWS
    # The pair and the sinks, the first loop's input devices near stage
    # one's outputs, the tail source and the shared capacitors.
    set items {}
    foreach first $pairs {
        set second [ag2::opamp::twin $first]
        set specs [ag2::opamp::pair $opamp $first $second [expr {3 * $longest_row / 2}]]
        set kind [dict get [lindex $specs 0] type]
        set k 0
        foreach spec $specs {
            set cell ${name}_$first$second$k
            lappend items [list $cell [ag2::opamp::row $cell $kind [dict get $spec body] [list $spec]]]
            incr k
        }
    }
    set width 0
    foreach item $items {
        lassign [dict get [lindex $item 1] outline] x0 - x1 -
        set width [expr {max($width, $x1 - $x0)}]
    }
    # devices sensing stage one's outputs, and those on their sources
    set loop {}
    set sources {}
    foreach device $shared {
        lassign [dict get [ag2::opamp::device $opamp $device] pins] - gate source
        if {$gate in [list $stage_a $stage_b]} {
            lappend loop $device
            lappend sources $source
        }
    }
    foreach device $shared {
        lassign [dict get [ag2::opamp::device $opamp $device] pins] drain - source
        if {$device ni $loop && ($drain in $sources || $source in $sources)} {
            lappend loop $device
        }
    }
    lappend items {*}[ag2::opamp::rows_of ${name}_c $opamp $loop [expr {$width - 600}]]
    foreach spec [ag2::opamp::parts $opamp m0] {
        set cell ${name}_[dict get $spec name]
        lappend items [list $cell [ag2::opamp::row $cell [dict get $spec type] [dict get $spec body] [list $spec]]]
    }
    set caps [ag2::opamp::cap_pieces $name $opamp $shared_capacitors]

    # the other shared devices
    set rest(n) {}
    set rest(p) {}
    foreach prefix {mc me mb {}} {
        foreach device $shared {
            if {$device ni $loop && [string match $prefix* $device] &&
                $device ni $rest(n) && $device ni $rest(p)} {
                lappend rest([dict get [ag2::opamp::device $opamp $device] type]) $device
            }
        }
    }

    # PLACEMENT
    # The centre column with a half either side of it, hung from one top
    # line, the gate capacitors under them, and west of them a block of the
    # shared capacitors over the rows of the other shared devices.
    ag2::new_cell ${name}_build
    set placed {}
    set y 0
    set above {}
    foreach item $items {
        if {$above ne {}} {
            set y [expr {$y - [ag2::opamp::gap $above [lindex $item 1]]}]
        }
        set geometry [ag2::opamp::place $item 0 $y n]
        lappend placed $geometry
        set y [lindex [dict get $geometry outline] 1]
        set above [lindex $item 1]
    }
    lassign [ag2::opamp::extent_of $placed] cx0 cy0 cx1 -
    lassign [dict get $half outline] hx0 hy0 hx1 hy1
    set west [expr {$cx0 - $column_gap - $hx1}]
    set east [expr {$cx1 + $column_gap + $hx1}]
    set a_outline [list [expr {$west + $hx0}] $hy0 [expr {$west + $hx1}] $hy1]
    set b_outline [list [expr {$east - $hx1}] $hy0 [expr {$east - $hx0}] $hy1]
    set bottom [expr {min($cy0, $hy0)}]

    # GATE CAPACITORS
    # Rows under the halves, centred on the centre column. Where they are
    # longer, the west block moves out of their way.
    set strip {}
    foreach device $gate_capacitors {
        lappend strip {*}[ag2::opamp::strip_rows ${name}_$device $opamp $device \
            [expr {[lindex $b_outline 2] - [lindex $a_outline 0]}]]
    }
    load ${name}_build
    snap internal
    set y [expr {$bottom - $row_gap}]
    set above {}
    set strip_x0 [lindex $a_outline 0]
    foreach item $strip {
        if {$above ne {}} {
            set y [expr {$y - [ag2::opamp::gap $above [lindex $item 1]]}]
        }
        set geometry [ag2::opamp::place $item [expr {($cx0 + $cx1) / 2}] $y n]
        lappend placed $geometry
        lassign [dict get $geometry outline] gx0 y
        set strip_x0 [expr {min($strip_x0, $gx0)}]
        set above [lindex $item 1]
    }
    set bottom [expr {min($bottom, $y)}]

    set x1 [expr {$strip_x0 - $column_gap}]
    set x $x1
    set cap_bottom 0
    foreach item $caps {
        lassign $item cell geometry
        set geometry [ag2::opamp::place [list $cell [ag2::opamp::turned $geometry]] $x 0 ne]
        lappend placed $geometry
        lassign [dict get $geometry outline] gx0 gy0 - -
        set x [expr {$gx0 - $column_gap}]
        set cap_bottom [expr {min($cap_bottom, $gy0)}]
    }
    set top [expr {$cap_bottom - $row_gap}]
    set length 0
    foreach type {n p} {
        foreach device $rest($type) {
            incr length [expr {[ag2::opamp::estimate [ag2::opamp::plain $opamp $device]] + $device_gap}]
        }
    }

    # LINES OF SMALL ROWS
    # Under the capacitors. The rows are built for each line width that one
    # to twelve lines would need, and the width that gives the least area
    # is kept.
    set caps_width [expr {$x1 - $x - $column_gap}]
    set east_edge [lindex [ag2::union [list [ag2::opamp::extent_of $placed] $b_outline]] 2]
    set best {}
    set tried {}
    for {set lines 1} {$lines <= 12} {incr lines} {
        set width [expr {max($caps_width, $length / $lines + $small_row)}]
        if {$width in $tried} {
            continue
        }
        lappend tried $width
        set band {}
        foreach type {n p} {
            lappend band {*}[ag2::opamp::rows_of ${name}_${lines}$type $opamp $rest($type) $width]
        }
        lassign [ag2::opamp::filled $band $width] filled used height
        set low [expr {min($bottom, $top - $height)}]
        set area [expr {double($east_edge - $x1 + max($used, $caps_width)) * -$low}]
        if {$best eq {} || $area < [lindex $best 0]} {
            if {$best ne {}} {
                foreach item [lindex $best 1] {
                    cellname delete [lindex $item 0]
                }
            }
            set best [list $area $band $filled $used]
        } else {
            foreach item $band {
                cellname delete [lindex $item 0]
            }
        }
    }
    lassign $best - band filled used
    load ${name}_build
    snap internal
    set x0 [expr {$x1 - $used}]
    set y $top
    foreach line $filled {
        set x $x0
        set next $y
        foreach item $line {
            set geometry [ag2::opamp::place $item $x $y nw]
            lappend placed $geometry
            lassign [dict get $geometry outline] - gy0 gx1 -
            set x [expr {$gx1 + $column_gap}]
            set next [expr {min($next, $gy0 - $line_gap)}]
        }
        set y $next
    }

    set inside [ag2::union [list [ag2::opamp::extent_of $placed] $a_outline $b_outline]]

    # GUARD RING
    # The ring generator fills the ring with substrate paint, which would
    # replace the n-wells of the rows; it is taken out inside the ring.
    set ring [ag2::ring p {*}[ag2::grown $inside $edge_margin]]
    lassign $ring rx0 ry0 rx1 ry1
    box values {*}[ag2::grown $ring -60]
    erase pwell
    set guard {}
    foreach y [list $ry0 $ry1] {
        set rect [list [expr {$rx0 + 57}] [expr {$y - 32}] [expr {$rx1 - 57}] [expr {$y + 32}]]
        ag2::rect m1 {*}$rect
        ag2::rect via1 [expr {$rx0 + 63}] [expr {$y - 26}] [expr {$rx1 - 63}] [expr {$y + 26}]
        ag2::rect m2 {*}$rect
        lappend guard [ag2::opamp::bar $vss $rect guard]
    }
    set outline [ag2::grown $ring 42]

    set parts [lmap item [concat $items $caps $band $strip] {lindex $item 0}]
    ag2::flatten_into $name ${name}_build $parts
    getcell ${name}_half child 0 0 parent $west 0
    getcell ${name}_half child 0 0 parent $east 0 h

    # ROUTING
    ag2::route::reset $outline
    set terminals [concat $guard [ag2::opamp::gathered $placed]]
    foreach terminal [dict get $half terminals] {
        lappend terminals [ag2::opamp::moved $terminal $west 0 a:]
        lappend terminals [ag2::opamp::flipped $terminal $east b: $flip]
    }
    foreach block [dict get $half blocks] {
        lassign $block layer net clearance x0 y0 x1 y1 touch
        ag2::route::take $layer $net [list [expr {$x0 + $west}] $y0 [expr {$x1 + $west}] $y1] \
            $clearance $touch
        set mapped [expr {[dict exists $flip $net] ? [dict get $flip $net] : $net}]
        ag2::route::take $layer $mapped [list [expr {$east - $x1}] $y0 [expr {$east - $x0}] $y1] \
            $clearance $touch
    }

    # pins: the signal nets on the north side, the rest on the south
    set north [list $in_a $in_b $out_a $out_b $stage_a $stage_b]
    foreach device $gate_capacitors {
        lappend north [lindex [dict get [ag2::opamp::device $opamp $device] pins] 0]
    }
    lassign $outline ox0 oy0 ox1 oy1
    foreach net $ports {
        set y [expr {$net in $north ? $oy1 : $oy0}]
        lappend terminals [dict create net $net kind edge group pin:$net \
            lo [expr {$ox0 + 200}] hi [expr {$ox1 - 200}] y $y rect {}]
    }
    set order [list $fold_a $fold_b $in_a $in_b $stage_a $stage_b $out_a $out_b $tail $foot $vdd $vss]
    lassign [ag2::opamp::route_all $terminals $order [list $vdd $vss]] - drops

    # PORTS
    foreach net $ports {
        set pin {}
        if {[dict exists $drops $net]} {
            foreach drop [dict get $drops $net] {
                lassign $drop terminal x
                if {[dict get $terminal kind] eq "edge"} {
                    set y [dict get $terminal y]
                    set pin [list [expr {$x - $drop_half}] [expr {$y == $oy1 ? $y - 2 * $drop_half : $y}] \
                        [expr {$x + $drop_half}] [expr {$y == $oy1 ? $y : $y + 2 * $drop_half}]]
                }
            }
        }
        if {$pin eq {}} {
            error "port $net has no pin"
        }
        ag2::pin $net m3 {*}$pin
    }
    ag2::write_cell $name $outline
}
