namespace eval ag2 {
    # Drawn sizes in internal units of 5 nm
    variable contact_half 17
    variable strip_half 23
    variable patch_half 26
    variable via_inset 6
    variable gate_bar 60
    variable gate_bus_extra 14
    variable gate_space 34
    variable ring_space 40
    variable ring_metal_half 23
    variable ring_clear 120
    variable bus_gap 34
    variable well_gap 100
}

# ONE DEVICE IN ITS RING

# Draws one multi-finger device with its tap ring in a cell of its own and
# joins the gate contacts, which the generator alternates top and bottom at
# this length, with a first-metal bar on the side named by gate_side.
proc ag2::switch_device {cell device finger_w l fingers gate_side} {
    variable contact_half
    variable strip_half
    variable patch_half
    variable gate_bar
    variable gate_bus_extra
    variable gate_space
    variable ring_space
    variable ring_metal_half
    variable ring_clear

    ag2::new_cell $cell
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create w $finger_w l $l nf $fingers m 1 guard 0]]
    sky130::${device}_draw $parameters

    # columns and gate pads
    if {$device eq "sky130_fd_pr__nfet_01v8"} {
        set kind p
        set contact ndc
    } else {
        set kind n
        set contact pdc
    }
    lassign [ag2::extent $contact] cx0 cy0 cx1 cy1
    set span [expr {$cx1 - $cx0 - 2 * $contact_half}]
    if {$span % $fingers} {
        error "$cell: contact columns are off the grid"
    }
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$cx0 + $contact_half + $k * $span / $fingers}]
    }
    lassign [ag2::extent pc] - py0 - py1
    set pad_top [expr {$py1 - $contact_half}]
    set pad_bottom [expr {$py0 + $contact_half}]
    set first [lindex $columns 0]
    set last [lindex $columns end]

    # gate bar
    set bus_top [expr {$pad_top + $strip_half + $gate_bus_extra}]
    set bus_bottom [expr {$pad_bottom - $strip_half - $gate_bus_extra}]
    if {$gate_side eq "w"} {
        set bar_x1 [expr {$first - $patch_half - $gate_space}]
        set bar_x0 [expr {$bar_x1 - $gate_bar}]
        set bus_x0 $bar_x0
        set bus_x1 [expr {$last + $strip_half}]
        set ring_x0 [expr {$bar_x0 - $ring_space - $ring_metal_half}]
        set ring_x1 [expr {$last + $ring_clear}]
    } else {
        set bar_x0 [expr {$last + $patch_half + $gate_space}]
        set bar_x1 [expr {$bar_x0 + $gate_bar}]
        set bus_x0 [expr {$first - $strip_half}]
        set bus_x1 $bar_x1
        set ring_x0 [expr {$first - $ring_clear}]
        set ring_x1 [expr {$bar_x1 + $ring_space + $ring_metal_half}]
    }
    ag2::rect m1 $bus_x0 [expr {$pad_top - $strip_half}] $bus_x1 $bus_top
    ag2::rect m1 $bus_x0 $bus_bottom $bus_x1 [expr {$pad_bottom + $strip_half}]
    ag2::rect m1 $bar_x0 $bus_bottom $bar_x1 $bus_top
    set bar [list $bar_x0 $bus_bottom $bar_x1 $bus_top]

    # tap ring
    set ring_y1 [expr {$bus_top + $ring_space + $ring_metal_half}]
    set ring_y0 [expr {$bus_bottom - $ring_space - $ring_metal_half}]
    set ring [ag2::ring $kind $ring_x0 $ring_y0 $ring_x1 $ring_y1]

    return [dict create columns $columns contact [list $cx0 $cy0 $cx1 $cy1] \
        bar $bar ring $ring kind $kind]
}

# Reach of a ring's outermost layer past its centreline: the n-well around
# an n ring, the p+ implant around a p ring.
proc ag2::ring_reach {geometry} {
    if {[dict get $geometry kind] eq "n"} {
        return 53
    }
    return 42
}

# Via1 patches under the two second-metal buses, alternating a and b.
proc ag2::source_drain_vias {geometry x_offset bus} {
    variable patch_half
    variable via_inset
    set k 0
    foreach x [dict get $geometry columns] {
        set net [expr {$k % 2 ? "b" : "a"}]
        lassign [dict get $bus $net] y0 y1
        set x [expr {$x + $x_offset}]
        ag2::rect m1 [expr {$x - $patch_half}] $y0 [expr {$x + $patch_half}] $y1
        ag2::rect via1 [expr {$x - $patch_half}] [expr {$y0 + $via_inset}] \
            [expr {$x + $patch_half}] [expr {$y1 - $via_inset}]
        incr k
    }
}

# Bus rows shared by every device in the cell, from the narrowest finger.
proc ag2::bus_rows {geometries} {
    variable bus_gap
    variable via_inset
    variable patch_half
    set top {}
    foreach geometry $geometries {
        lassign [dict get $geometry contact] - - - cy1
        if {$top eq {} || $cy1 < $top} {set top $cy1}
    }
    if {$top - $bus_gap - 2 * $via_inset < 2 * $patch_half} {
        error "fingers too narrow for the via1 rows"
    }
    return [dict create a [list $bus_gap $top] b [list [expr {-$top}] [expr {-$bus_gap}]]]
}

# South side of the ring's first metal, for the rail port
proc ag2::ring_metal {geometry x_offset} {
    variable ring_metal_half
    lassign [dict get $geometry ring] x0 y0 x1 -
    return [list [expr {$x0 + $ring_metal_half + $x_offset}] [expr {$y0 - $ring_metal_half}] \
        [expr {$x1 - $ring_metal_half + $x_offset}] [expr {$y0 + $ring_metal_half}]]
}

proc ag2::shift {rect dx} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
}

proc ag2::union {rects} {
    lassign [lindex $rects 0] ux0 uy0 ux1 uy1
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set ux0 [expr {min($ux0, $x0)}]
        set uy0 [expr {min($uy0, $y0)}]
        set ux1 [expr {max($ux1, $x1)}]
        set uy1 [expr {max($uy1, $y1)}]
    }
    return [list $ux0 $uy0 $ux1 $uy1]
}

proc ag2::grown {rect by} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

# Flattens the build cell into the named cell and drops the parts.
proc ag2::flatten_into {name build parts} {
    flatten $name
    foreach part [concat [list $build] $parts] {
        cellname delete $part
    }
    load $name
    snap internal
}

# NMOS SWITCH

proc ag2::switch_n {name sizes} {
    set l [dict get $sizes l_um]
    set fingers [dict get $sizes fingers]
    set finger_w [dict get $sizes finger_w_um]

    set nmos [ag2::switch_device ${name}_nmos sky130_fd_pr__nfet_01v8 \
        $finger_w $l $fingers w]
    ag2::new_cell ${name}_build
    getcell ${name}_nmos child 0 0 parent 0 0
    set bus [ag2::bus_rows [list $nmos]]
    ag2::source_drain_vias $nmos 0 $bus
    ag2::flatten_into $name ${name}_build [list ${name}_nmos]

    # second-metal buses and ports
    lassign [dict get $nmos ring] rx0 - rx1 -
    foreach net {a b} {
        lassign [dict get $bus $net] y0 y1
        ag2::rect m2 $rx0 $y0 $rx1 $y1
        ag2::pin $net m2 $rx0 $y0 $rx1 $y1
    }
    ag2::pin en m1 {*}[dict get $nmos bar]
    ag2::pin vss m1 {*}[ag2::ring_metal $nmos 0]

    set outline [ag2::grown [dict get $nmos ring] [ag2::ring_reach $nmos]]
    ag2::write_cell $name $outline
}

# TRANSMISSION GATE

# The nfet sits on the west with its gate bar outside, the pfet on the east
# likewise, so both buses run straight across the two devices.
proc ag2::switch_tg {name sizes} {
    variable well_gap
    set l [dict get $sizes l_um]
    set fingers [dict get $sizes fingers]

    set nmos [ag2::switch_device ${name}_nmos sky130_fd_pr__nfet_01v8 \
        [dict get $sizes n_finger_w_um] $l $fingers w]
    set pmos [ag2::switch_device ${name}_pmos sky130_fd_pr__pfet_01v8 \
        [dict get $sizes p_finger_w_um] $l $fingers e]

    # pfet offset keeps the n-well clear of the substrate ring
    lassign [dict get $nmos ring] - - nmos_x1 -
    lassign [dict get $pmos ring] pmos_x0 - - -
    set offset [expr {$nmos_x1 + [ag2::ring_reach $nmos] + $well_gap \
        + [ag2::ring_reach $pmos] - $pmos_x0}]

    ag2::new_cell ${name}_build
    getcell ${name}_nmos child 0 0 parent 0 0
    getcell ${name}_pmos child 0 0 parent $offset 0
    set bus [ag2::bus_rows [list $nmos $pmos]]
    ag2::source_drain_vias $nmos 0 $bus
    ag2::source_drain_vias $pmos $offset $bus
    ag2::flatten_into $name ${name}_build [list ${name}_nmos ${name}_pmos]

    # second-metal buses and ports
    lassign [dict get $nmos ring] rx0 - - -
    lassign [ag2::shift [dict get $pmos ring] $offset] - - rx1 -
    foreach net {a b} {
        lassign [dict get $bus $net] y0 y1
        ag2::rect m2 $rx0 $y0 $rx1 $y1
        ag2::pin $net m2 $rx0 $y0 $rx1 $y1
    }
    ag2::pin en m1 {*}[dict get $nmos bar]
    ag2::pin enb m1 {*}[ag2::shift [dict get $pmos bar] $offset]
    ag2::pin vss m1 {*}[ag2::ring_metal $nmos 0]
    ag2::pin vdd m1 {*}[ag2::ring_metal $pmos $offset]

    set outline [ag2::union [list \
        [ag2::grown [dict get $nmos ring] [ag2::ring_reach $nmos]] \
        [ag2::grown [ag2::shift [dict get $pmos ring] $offset] [ag2::ring_reach $pmos]]]]
    ag2::write_cell $name $outline
}
