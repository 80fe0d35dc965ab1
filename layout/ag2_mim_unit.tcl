source [file join [file dirname [file normalize [info script]]] ag2_geometry.tcl]

# Stops when a layer of the cell does not have the extent the geometry file
# gives for it, so that a change in the kit's generator cannot shift the
# array's arithmetic unnoticed.
proc ag2::expect_extent {layer rect what} {
    set drawn [ag2::extent $layer]
    if {$drawn ne $rect} {
        error "ag2_mim_unit: $what $layer spans {$drawn}, the geometry file expects {$rect}"
    }
}

proc ag2::mim_unit {name sizes} {
    set unit [ag2::geometry::unit $sizes]
    set drawn [dict get $unit generator]

    ag2::new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w [dict get $sizes w_um] l [dict get $sizes l_um] nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

    # GENERATOR CHECK
    foreach {layer key} {mimcap capm mimcc mimcc m3 m3 via3 via3} {
        ag2::expect_extent $layer [dict get $drawn $key] "the generator's"
    }
    lassign [dict get $drawn top] x0 - - -
    lassign [dict get $drawn column_m4] - y0 x1 y1
    ag2::expect_extent m4 [list $x0 $y0 $x1 $y1] "the generator's"

    # REDRAW CONTACTS
    # The via3 column and its metals go, and the contacts are drawn again
    # clear of the landing band and the north and south edges.
    box values {*}[dict get $unit clear]
    erase mimcc
    erase via3
    erase m4
    erase m3
    ag2::rect m3 {*}[dict get $unit plate]
    ag2::rect mimcap {*}[dict get $unit capm]
    ag2::rect m4 {*}[dict get $unit island]
    foreach piece [dict get $unit mimcc] {
        ag2::rect mimcc {*}$piece
    }

    # RESULT CHECK
    ag2::expect_extent mimcap [dict get $unit capm] "the redrawn"
    ag2::expect_extent m3 [dict get $unit plate] "the redrawn"
    ag2::expect_extent m4 [dict get $unit island] "the redrawn"
    set contacts [dict get $unit mimcc]
    ag2::expect_extent mimcc [list {*}[lrange [lindex $contacts 0] 0 1] {*}[lrange [lindex $contacts 1] 2 3]] "the redrawn"

    # pins
    lassign [dict get $unit capm] cx0 cy0 cx1 cy1
    lassign [dict get $unit plate] px0 py0 px1 py1
    lassign [dict get $unit island] ix0 - ix1 -
    set middle [dict get $unit middle]
    ag2::pin top m4 $ix0 [expr {$middle - 100}] $ix1 [expr {$middle + 100}]
    ag2::pin bot m3 $px0 [expr {$middle - 100}] $cx0 [expr {$middle + 100}]

    ag2::write_cell $name [dict get $unit outline]
    return $sizes
}
