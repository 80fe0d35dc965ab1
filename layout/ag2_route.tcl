namespace eval ag2::route {
    # Drawn sizes in internal units of 5 nm
    variable width 80
    variable space 60
    variable via2_half 28
    variable via3_half 32
    variable patch_half 37
    variable shortest 120
    variable landing 240
    variable step 20
    variable bucket 1000
    variable reach 300
    variable taken {}
    variable index {}
    variable area {}
    variable paint {}
    variable stuck {}
    variable guarded {}
    variable aggressors {}
}

# Third metal runs north and south, fourth metal east and west. A net is a
# set of groups of terminals; the members of a group are joined already, so
# one of them is enough. A terminal is a dict: group, kind (m2 for a bar met
# by via2, m3 for a third-metal tab, m4 for a fourth-metal bar met by via3,
# edge for a pin on the cell's side), lo and hi (the range for the centre of
# a drop) and y (where the drop lands).

# A guarded net is kept at its own wider clearance from every aggressor.
proc ag2::route::reset {bounds {guard {}} {against {}}} {
    variable taken {}
    variable index {}
    variable area $bounds
    variable paint {}
    variable guarded $guard
    variable aggressors $against
}

proc ag2::route::spacing {first second clearance} {
    variable guarded
    variable aggressors
    if {[dict exists $guarded $first] && $second in $aggressors} {
        return [expr {max($clearance, [dict get $guarded $first])}]
    }
    if {[dict exists $guarded $second] && $first in $aggressors} {
        return [expr {max($clearance, [dict get $guarded $second])}]
    }
    return $clearance
}

# Routes are planned first and painted together, so that a plan can be
# dropped and tried again in another order.
proc ag2::route::plan {layer rect} {
    variable paint
    lappend paint [list $layer $rect]
}

proc ag2::route::state {} {
    variable taken
    variable index
    variable paint
    return [list $taken $index $paint]
}

proc ag2::route::restore {state} {
    variable taken
    variable index
    variable paint
    lassign $state taken index paint
}

proc ag2::route::commit {} {
    variable paint
    foreach item $paint {
        lassign $item layer rect
        ag2::rect $layer {*}$rect
    }
    set paint {}
}

# Marks a rectangle of third or fourth metal. Other nets keep the clearance
# off it; net "" keeps every net off, itself the whole keep-out. Its own net
# may touch it where touch is set; drops are taken untouchable, since two
# drops landing on one bar side by side would crowd their vias.
proc ag2::route::take {layer net rect {clearance {}} {touch 1}} {
    variable taken
    variable space
    variable index
    variable bucket
    if {$clearance eq {}} {
        set clearance [expr {$net eq "" ? 0 : $space}]
    }
    set item [list $layer $net $clearance {*}$rect $touch]
    lappend taken $item
    lassign $rect x0 - x1 -
    for {set b [expr {$x0 / $bucket}]} {$b <= $x1 / $bucket} {incr b} {
        dict lappend index $layer,$b $item
    }
}

# Shapes on a layer that may lie near the x range, from the buckets it spans.
proc ag2::route::near {layer x0 x1} {
    variable index
    variable bucket
    variable reach
    set found {}
    for {set b [expr {($x0 - $reach) / $bucket}]} {$b <= ($x1 + $reach) / $bucket} {incr b} {
        if {[dict exists $index $layer,$b]} {
            lappend found {*}[dict get $index $layer,$b]
        }
    }
    return $found
}

proc ag2::route::taken {} {
    variable taken
    return $taken
}

# CONFLICTS

# Closest centre to prefer in lo..hi for a strip of the given half width
# spanning y0..y1, or "" where none is free. A touchable shape of the same
# net may be touched, but not passed closer than the spacing.
proc ag2::route::free_x {layer net y0 y1 lo hi prefer half} {
    set blocked {}
    foreach item [ag2::route::near $layer $lo $hi] {
        lassign $item l n c ix0 iy0 ix1 iy1 touch
        set c [ag2::route::spacing $n $net $c]
        if {$l ne $layer || $iy0 - $c >= $y1 || $iy1 + $c <= $y0} {
            continue
        }
        if {$n eq $net && $touch && $iy0 <= $y1 && $iy1 >= $y0} {
            lappend blocked [list [expr {$ix0 - $c - $half}] [expr {$ix0 - $half}]]
            lappend blocked [list [expr {$ix1 + $half}] [expr {$ix1 + $c + $half}]]
        } else {
            lappend blocked [list [expr {$ix0 - $c - $half}] [expr {$ix1 + $c + $half}]]
        }
    }

    # merged open intervals
    set merged {}
    foreach span [lsort -integer -index 0 $blocked] {
        lassign $span a b
        if {[llength $merged] && $a < [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }

    # free pieces of lo..hi
    set best {}
    set start $lo
    foreach span [concat $merged [list [list [expr {$hi + 1}] [expr {$hi + 2}]]]] {
        lassign $span a b
        set end [expr {min($a, $hi)}]
        if {$end >= $start} {
            set x [expr {min(max($prefer, $start), $end)}]
            if {$best eq {} || abs($x - $prefer) < abs($best - $prefer)} {
                set best $x
            }
        }
        set start [expr {max($start, $b)}]
        if {$start > $hi} {
            break
        }
    }
    return $best
}

proc ag2::route::clear {layer net rect} {
    lassign $rect x0 y0 x1 y1
    foreach item [ag2::route::near $layer $x0 $x1] {
        lassign $item l n c ix0 iy0 ix1 iy1 touch
        if {$l ne $layer} {
            continue
        }
        set c [ag2::route::spacing $n $net $c]
        set near [expr {$ix0 - $c < $x1 && $ix1 + $c > $x0 && $iy0 - $c < $y1 && $iy1 + $c > $y0}]
        if {!$near} {
            continue
        }
        set touching [expr {$ix0 <= $x1 && $ix1 >= $x0 && $iy0 <= $y1 && $iy1 >= $y0}]
        if {$n ne $net || !$touching || !$touch} {
            return 0
        }
    }
    return 1
}

# DROPS

# Vertical extent of a drop from a terminal to the fourth-metal spine at ys.
proc ag2::route::span {terminal ys} {
    variable width
    variable shortest
    set half [expr {$width / 2}]
    set y [dict get $terminal y]
    if {[dict get $terminal kind] eq "edge"} {
        if {$y > $ys} {
            set y0 [expr {min($ys - $half, $y - $shortest)}]
            set y1 $y
        } else {
            set y0 $y
            set y1 [expr {max($ys + $half, $y + $shortest)}]
        }
        return [list $y0 $y1]
    }
    set y0 [expr {min($y, $ys) - $half}]
    set y1 [expr {max($y, $ys) + $half}]
    if {$y1 - $y0 < $shortest} {
        set middle [expr {($y0 + $y1) / 2}]
        set y0 [expr {$middle - $shortest / 2}]
        set y1 [expr {$middle + $shortest / 2}]
    }
    return [list $y0 $y1]
}

proc ag2::route::draw_drop {net drop spine_y} {
    variable width
    variable via2_half
    variable via3_half
    variable patch_half
    lassign $drop terminal x y0 y1
    set half [expr {$width / 2}]
    ag2::route::plan m3 [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
    ag2::route::take m3 $net [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1] {} 0
    if {[dict get $terminal kind] eq "m2"} {
        set y [dict get $terminal y]
        ag2::route::plan m2 [list [expr {$x - $patch_half}] [expr {$y - $via2_half}] \
            [expr {$x + $patch_half}] [expr {$y + $via2_half}]]
        ag2::route::plan via2 [list [expr {$x - $via2_half}] [expr {$y - $via2_half}] \
            [expr {$x + $via2_half}] [expr {$y + $via2_half}]]
    }
    if {[dict get $terminal kind] eq "m4"} {
        set y [dict get $terminal y]
        ag2::route::plan via3 [list [expr {$x - $via3_half}] [expr {$y - $via3_half}] \
            [expr {$x + $via3_half}] [expr {$y + $via3_half}]]
    }
    if {$spine_y ne {}} {
        ag2::route::plan via3 [list [expr {$x - $via3_half}] [expr {$spine_y - $via3_half}] \
            [expr {$x + $via3_half}] [expr {$spine_y + $via3_half}]]
    }
}

# Picks a drop for each group at spine height ys, each kept clear of the
# ones picked before it. Returns the drops, or "" where a group has none;
# that group is then named in stuck, to be tried first at the next height.
proc ag2::route::drops {net groups ys prefer} {
    variable stuck
    variable width
    variable landing
    set half [expr {$width / 2}]
    set saved [ag2::route::state]
    set picked {}
    foreach group [dict keys $groups] {
        set best {}
        foreach terminal [dict get $groups $group] {
            if {[dict get $terminal kind] in {m3 m4} && abs([dict get $terminal y] - $ys) < $landing} {
                continue
            }
            lassign [ag2::route::span $terminal $ys] y0 y1
            set x [ag2::route::free_x m3 $net $y0 $y1 [dict get $terminal lo] \
                [dict get $terminal hi] $prefer $half]
            if {$x eq {}} {
                continue
            }
            set cost [expr {abs([dict get $terminal y] - $ys) + abs($x - $prefer) / 4.0}]
            if {$best eq {} || $cost < [lindex $best 0]} {
                set best [list $cost $terminal $x $y0 $y1]
            }
        }
        if {$best eq {}} {
            ag2::route::restore $saved
            set stuck $group
            return {}
        }
        lassign $best - terminal x y0 y1
        lappend picked [list $terminal $x $y0 $y1]
        ag2::route::take m3 $net [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1] {} 0
    }
    ag2::route::restore $saved
    return $picked
}

# NETS

# Joins the groups of one net: by one third-metal column where every group
# can be reached at one x, else by drops to a fourth-metal spine, tried
# from the median height of the terminals outwards. Returns the drops.
proc ag2::route::connect {net terminals {spine_width {}}} {
    variable stuck
    variable area
    variable width
    variable shortest
    variable step
    if {$spine_width eq {}} {
        set spine_width $width
    }
    set groups [dict create]
    set sum 0.0
    set heights {}
    foreach terminal $terminals {
        dict lappend groups [dict get $terminal group] $terminal
        set sum [expr {$sum + ([dict get $terminal lo] + [dict get $terminal hi]) / 2.0}]
        lappend heights [dict get $terminal y]
    }
    if {[dict size $groups] < 2} {
        return {}
    }
    set prefer [expr {round($sum / [llength $terminals])}]

    # one column, through the member of each group nearest the median height
    set heights [lsort -integer $heights]
    set median [lindex $heights [expr {[llength $heights] / 2}]]
    set lo -1e9
    set hi 1e9
    set column {}
    foreach group [dict keys $groups] {
        set terminal {}
        foreach member [dict get $groups $group] {
            if {$terminal eq {} || abs([dict get $member y] - $median) < abs([dict get $terminal y] - $median)} {
                set terminal $member
            }
        }
        set lo [expr {max($lo, [dict get $terminal lo])}]
        set hi [expr {min($hi, [dict get $terminal hi])}]
        lappend column $terminal
    }
    if {$lo <= $hi} {
        set top [lindex $column 0]
        set bottom [lindex $column 0]
        foreach terminal $column {
            if {[dict get $terminal y] > [dict get $top y]} {set top $terminal}
            if {[dict get $terminal y] < [dict get $bottom y]} {set bottom $terminal}
        }
        set y0 [lindex [ag2::route::span $bottom [dict get $top y]] 0]
        set y1 [lindex [ag2::route::span $top [dict get $bottom y]] 1]
        set x [ag2::route::free_x m3 $net $y0 $y1 [expr {int($lo)}] [expr {int($hi)}] \
            $prefer [expr {$width / 2}]]
        if {$x ne {}} {
            set drops {}
            foreach terminal $column {
                set drop [list $terminal $x $y0 $y1]
                ag2::route::draw_drop $net $drop {}
                lappend drops $drop
            }
            return $drops
        }
    }

    # spine
    lassign $area ax0 ay0 ax1 ay1
    set half [expr {$spine_width / 2}]
    for {set k 0} {$median - $k * $step >= $ay0 + $half || $median + $k * $step <= $ay1 - $half} {incr k} {
        foreach ys [lsort -unique [list [expr {$median + $k * $step}] [expr {$median - $k * $step}]]] {
            if {$ys < $ay0 + $half || $ys > $ay1 - $half} {
                continue
            }
            set stuck {}
            set drops [ag2::route::drops $net $groups $ys $prefer]
            if {$drops eq {}} {
                set groups [dict merge [dict create $stuck [dict get $groups $stuck]] $groups]
                continue
            }
            set xs [lsort -integer [lmap drop $drops {lindex $drop 1}]]
            set x0 [expr {[lindex $xs 0] - $width / 2}]
            set x1 [expr {[lindex $xs end] + $width / 2}]
            if {$x1 - $x0 < $shortest} {
                set x1 [expr {$x0 + $shortest}]
            }
            set spine [list $x0 [expr {$ys - $half}] $x1 [expr {$ys + $half}]]
            if {![ag2::route::clear m4 $net $spine]} {
                continue
            }
            foreach drop $drops {
                ag2::route::draw_drop $net $drop $ys
            }
            ag2::route::plan m4 $spine
            ag2::route::take m4 $net $spine
            return $drops
        }
    }
    error "no route for net $net, stuck at [lindex [dict keys $groups] 0]"
}
