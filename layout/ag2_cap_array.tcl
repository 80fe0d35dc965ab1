source [file join [file dirname [file normalize [info script]]] ag2_geometry.tcl]

namespace eval ag2 {
    # Contacts go down after the metals they join, so the metals are painted first.
    variable paint_order {m1 m2 m3 mimcap m4 m5 via1 via2 via3 mimcc via4}
}

proc ag2::paint_shapes {shapes} {
    variable paint_order
    foreach layer $paint_order {
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                ag2::rect {*}$shape
            }
        }
    }
}

# CAPACITOR ARRAY

proc ag2::cap_array {name array unit} {
    set plan [ag2::geometry::plan $unit $array]

    ag2::new_cell $name

    # UNITS
    foreach instance [dict get $plan instances] {
        lassign $instance label x y
        getcell ag2_mim_unit child 0 0 parent $x $y
        identify $label
    }

    # RING STRIPS
    foreach strip [dict get $plan strips] {
        ag2::paint_shapes [dict get $strip shapes]
    }

    # ROUTING
    ag2::paint_shapes [dict get $plan shapes]

    # GUARD RING
    set ring [ag2::ring p {*}[dict get $plan ring]]
    if {$ring ne [dict get $plan ring]} {
        error "$name: the guard ring was drawn at {$ring}, the geometry file expects {[dict get $plan ring]}"
    }

    # PINS
    foreach pin [dict get $plan pins] {
        ag2::pin {*}$pin
    }

    ag2::write_cell $name [dict get $plan outline]
    puts "$name: [dict get $plan most_lanes] top-plate lanes and\
        [dict get $plan most_tracks] bottom-plate tracks at most over a column or row,\
        [format %.0f [ag2::geometry::area_um2 [dict get $plan outline]]] um2"
}
