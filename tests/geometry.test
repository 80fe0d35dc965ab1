source [file join [file dirname [file normalize [info script]]] setup.tcl]

set spec [load_spec spec/ag2.tcl]
source build/sizes/ag2.tcl
set unit_sizes [dict get $ag2 unit]
set array_sizes [dict get $ag2 array]

# Area of the top cell's bounding box in the built layout, in um2.
proc drawn_area {gds} {
    global env
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set script "import sys, klayout.db as db\nl = db.Layout()\nl.read(sys.argv\[1\])\n"
    append script "tops = l.top_cells()\nassert len(tops) == 1, 'not one top cell'\n"
    append script "b = tops\[0\].dbbox()\nprint(b.width() * b.height())\n"
    if {[catch {exec $env(PYTHON_EXE) -c $script $gds 2>@1} output]} {
        error "cannot read the layout $gds: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# The estimate agrees with the drawn cell when it is within 3% of it.
proc agrees {estimate drawn} {
    if {![string is double -strict $estimate] || ![string is double -strict $drawn] || $drawn <= 0} {
        error "cannot compare an estimate of '$estimate' with a drawn area of '$drawn'"
    }
    expr {abs($estimate / $drawn - 1.0) <= 0.03}
}

# ESTIMATE AGAINST THE DRAWN ARRAY
test geometry-area-1 {the sizer's array estimate is within 3% of the drawn array} -body {
    set side [dict get $unit_sizes w_um]
    set area [sizer::area $spec [dict get $array_sizes units_c] [dict get $array_sizes units_cf] $side]
    set drawn [drawn_area build/gds/ag2_cap_array.gds]
    list [agrees [dict get $area array] $drawn] [expr {$drawn > 40000 && $drawn < 60000}]
} -result {1 1}

test geometry-area-2 {estimates 3.1% over and 3.1% under the drawn area fail, 2.9% either way pass} -body {
    list [agrees 1031.0 1000.0] [agrees 969.0 1000.0] [agrees 1029.0 1000.0] [agrees 971.0 1000.0]
} -result {0 0 1 1}

test geometry-area-3 {a missing or garbled drawn area fails the comparison} -body {
    list [error_of {agrees 1000.0 {}}] [error_of {agrees 1000.0 0}] \
        [string match "*cannot read*" [error_of {drawn_area [file join [scratch none] none.gds]}]]
} -match glob -result {{cannot compare*} {cannot compare*} 1}

# INPUTS
test geometry-input-1 {a missing geometry input stops the outline naming it} -body {
    list [error_of {ag2::geometry::outline $unit_sizes [dict remove $array_sizes strip_um]}] \
        [error_of {ag2::geometry::outline [dict remove $unit_sizes l_um] $array_sizes}] \
        [error_of {ag2::geometry::outline $unit_sizes [dict replace $array_sizes spacing_um 2,0]}]
} -result {{geometry: the array sizes have no strip_um} {geometry: the unit sizes have no l_um} {geometry: the array spacing_um is '2,0', not a positive number}}

test geometry-input-2 {the sizer's area stops without a strip width in the specification} -body {
    error_of {sizer::area [dict remove $spec strip_width] 4 7 24.48}
} -match glob -result {*strip_width*}

test geometry-input-3 {a plate off the 10 nm grid stops the generator arithmetic} -body {
    error_of {ag2::geometry::generator 24.485 24.48}
} -match glob -result {*10 nm steps*}

# MIM GENERATOR
# Extents that Magic's generator drew for w = l = 24.48 um, in 5 nm units.
test geometry-generator-1 {the generator arithmetic gives the rectangles Magic drew at 24.48 um} -body {
    set drawn [ag2::geometry::generator 24.48 24.48]
    list [dict get $drawn capm] [dict get $drawn mimcc] [dict get $drawn m3] [dict get $drawn via3] \
        [dict get $drawn column_m4]
} -result {{-2594 -2448 2302 2448} {-2554 -2408 2262 2408} {-2634 -2488 2634 2488} {2550 -2460 2614 2460} {2534 -2476 2630 2476}}

# The unit script is run in Magic against a generator prediction moved by
# one grid step, which must stop it before the cell is written.
test geometry-generator-2 {the unit script stops when the generator draws other than predicted} -body {
    global env
    set folder [scratch drift]
    set script [file join $folder drift.tcl]
    spit $script [string map [list @ROOT@ [pwd]] {
        cd [file dirname [info script]]
        source @ROOT@/layout/ag2_draw.tcl
        source @ROOT@/layout/ag2_mim_unit.tcl
        rename ag2::geometry::generator ag2::geometry::generator_as_drawn
        proc ag2::geometry::generator {w l} {
            set drawn [ag2::geometry::generator_as_drawn $w $l]
            dict set drawn capm [ag2::geometry::moved [dict get $drawn capm] 1 0]
            return $drawn
        }
        if {[catch {ag2::mim_unit ag2_mim_unit {w_um 24.48 l_um 24.48}} message]} {
            puts "stopped: $message"
        } else {
            puts "drawn"
        }
        quit -noprompt
    }]
    set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
    set output [exec {*}$magic $script < /dev/null 2>@1]
    list [regexp {stopped: ag2_mim_unit: the generator's mimcap spans \{-2594 -2448 2302 2448\}} $output] \
        [file exists [file join $folder build gds ag2_mim_unit.gds]]
} -result {1 0}

# PLAN
# Every top-plate port reaches the west edge and every bottom-plate port the
# east edge, on fourth or third metal at least 0.5 um wide.
test geometry-pins-1 {each plate port is a pin at its edge of the outline, 0.5 um wide or more} -body {
    set plan [ag2::geometry::plan $unit_sizes $array_sizes]
    lassign [dict get $plan outline] ox0 - ox1 -
    set wrong {}
    set names {}
    foreach pin [dict get $plan pins] {
        lassign $pin name layer x0 y0 x1 y1
        lappend names $name
        if {$name eq "vss"} {
            continue
        }
        set edge [expr {[string match *_top $name] ? $x0 == $ox0 : $x1 == $ox1}]
        if {!$edge || $layer ni {m3 m4} || $y1 - $y0 < 100} {
            lappend wrong $name
        }
    }
    list $wrong [lsort $names]
} -result [list {} [lsort [write::array_ports]]]

test geometry-plan-1 {a map column of eight plate nets has too few lanes and stops} -body {
    set map [dict get $array_sizes map]
    set nets {s1_c1 s1_c2 s1_c3 s1_c4 s2_c1 s2_c2 s2_c3 s2_c4}
    for {set row 0} {$row < 8} {incr row} {
        lset map $row 2 [lindex $nets $row]
    }
    error_of {ag2::geometry::plan $unit_sizes [dict replace $array_sizes map $map]}
} -match glob -result {*map column 2 holds 8 plate nets*}

test geometry-plan-2 {a dummy away from the east and west strips stops} -body {
    set map [dict get $array_sizes map]
    lset map 0 3 dummy
    error_of {ag2::geometry::plan $unit_sizes [dict replace $array_sizes map $map]}
} -match glob -result {*not beside the east or west strips*}

cleanupTests
