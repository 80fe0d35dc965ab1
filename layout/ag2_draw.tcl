namespace eval ag2 {
    variable per_um [expr {round(1.0 / [magic::i2u 1])}]
}

# UNITS

proc ag2::microns {units} {
    variable per_um
    return [format %.3f [expr {double($units) / $per_um}]]
}

# PAINT AND MEASURE

proc ag2::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc ag2::extent {layer} {
    select top cell
    select area $layer
    set bounds [select bbox]
    select clear
    if {[llength $bounds] != 4 || [lindex $bounds 0] >= [lindex $bounds 2]} {
        error "no $layer drawn in [cellname list self]"
    }
    return $bounds
}

proc ag2::pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# A cell is created rather than loaded, so that no .mag file on the search
# path is read in underneath the new drawing.
proc ag2::new_cell {name} {
    cellname create $name
    load $name
    snap internal
    box values 0 0 0 0
}

# Saving under a path would rename the cell in memory to that path, and a
# later cell could not place it by name, so the file path is set instead.
proc ag2::write_cell {name outline} {
    property FIXED_BBOX [join $outline]
    file mkdir build/mag build/gds
    gds write build/gds/$name.gds
    cellname filepath $name build/mag
    save
    puts "wrote $name: [ag2::microns [expr {[lindex $outline 2] - [lindex $outline 0]}]] x\
        [ag2::microns [expr {[lindex $outline 3] - [lindex $outline 1]}]] um"
}

# GUARD RING

# Draws a tap ring whose contact centrelines follow the given box. Kind p is
# a substrate ring, n an n-well ring. The generator draws the tap and local
# interconnect; the first metal is drawn here as one closed ring, and the mcon
# rows stop short of the corners, since rows meeting there break mcon spacing.
proc ag2::ring {kind x0 y0 x1 y1} {
    set contact_half 17
    set metal_half 23
    set corner_clear 57
    if {($x1 - $x0) % 2} {incr x1}
    if {($y1 - $y0) % 2} {incr y1}
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $sky130::ruleset $types {full_metal 1}]
    box values $cx $cy $cx $cy
    tech unlock *
    sky130::guard_ring [ag2::microns [expr {$x1 - $x0}]] \
        [ag2::microns [expr {$y1 - $y0}]] $parameters
    tech revert

    # mcon rows
    foreach y [list $y0 $y1] {
        ag2::rect mcon [expr {$x0 + $corner_clear}] [expr {$y - $contact_half}] \
            [expr {$x1 - $corner_clear}] [expr {$y + $contact_half}]
    }
    foreach x [list $x0 $x1] {
        ag2::rect mcon [expr {$x - $contact_half}] [expr {$y0 + $corner_clear}] \
            [expr {$x + $contact_half}] [expr {$y1 - $corner_clear}]
    }

    # metal ring
    foreach y [list $y0 $y1] {
        ag2::rect m1 [expr {$x0 - $metal_half}] [expr {$y - $metal_half}] \
            [expr {$x1 + $metal_half}] [expr {$y + $metal_half}]
    }
    foreach x [list $x0 $x1] {
        ag2::rect m1 [expr {$x - $metal_half}] [expr {$y0 - $metal_half}] \
            [expr {$x + $metal_half}] [expr {$y1 + $metal_half}]
    }
    return [list $x0 $y0 $x1 $y1]
}
