source [file join [file dirname [file normalize [info script]]] setup.tcl]

set built build/gds/ag2_cap_array.gds
set sizes_file build/sizes/ag2.tcl
source $sizes_file
set units_c [dict get $ag2 array units_c]

# Runs a Python script under PYTHON_EXE and returns its exit status and its
# output, stderr included.
proc python {args} {
    global env
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    if {[catch {exec $env(PYTHON_EXE) {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$args: $output"
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc check {gds args} {
    python checks/layout_check.py $gds {*}$args
}

# A copy of the built array, planted by tests/plant_layout.py.
proc planted {action} {
    global built
    set target [file join [scratch plant_$action] ag2_cap_array.gds]
    lassign [python tests/plant_layout.py $built $target $action] status output
    if {$status} {
        error "plant_layout $action: $output"
    }
    return $target
}

proc dummy_counts {output} {
    if {![regexp {dummies: (\d+) found, (\d+) expected} $output -> found expected]} {
        return "no dummy count in: $output"
    }
    return [list $found $expected]
}

# Ring positions of the grid, from the map's columns and rows.
proc ring_count {} {
    global ag2
    set ring [dict get $ag2 array dummy_ring]
    set columns [dict get $ag2 array columns]
    set rows [dict get $ag2 array rows]
    expr {($columns + 2 * $ring) * ($rows + 2 * $ring) - $columns * $rows}
}

# BUILT ARRAY
test layout-check-1 {the check passes on the built array} -body {
    lassign [check $built] status output
    list $status [string match "*layout check: pass*" $output]
} -result {0 1}

test layout-check-2 {the dummy count printed equals the ring of the sizes file} -body {
    lassign [check $built $sizes_file] status output
    set ring [ring_count]
    list $status [expr {[dummy_counts $output] eq [list $ring $ring]}]
} -result {0 1}

# PLANTED COPIES
test layout-check-3 {a copy with the full ring passes} -body {
    lassign [check [planted copy]] status output
    set ring [ring_count]
    list $status [expr {[dummy_counts $output] eq [list $ring $ring]}] \
        [string match "*guard ring: closed*" $output]
} -result {0 1 1}

test layout-check-4 {a ring dummy missing at a corner fails} -body {
    lassign [check [planted drop-corner]] status output
    set ring [ring_count]
    list $status [expr {[dummy_counts $output] eq [list [expr {$ring - 1}] $ring]}] \
        [string match "*ring dummy missing at grid row 0 column 0 *" $output]
} -result {1 1 1}

test layout-check-5 {a ring dummy missing along an edge fails} -body {
    lassign [check [planted drop-edge]] status output
    set ring [ring_count]
    set last [expr {[dict get $ag2 array columns] + 1}]
    set column -1
    regexp {ring dummy missing at grid row 0 column (\d+) } $output -> column
    list $status [expr {[dummy_counts $output] eq [list [expr {$ring - 1}] $ring]}] \
        [expr {$column > 0 && $column < $last}]
} -result {1 1 1}

test layout-check-6 {an opened guard ring fails} -body {
    lassign [check [planted open-ring]] status output
    list $status [string match "*guard ring open*" $output]
} -result {1 1}

# UNREADABLE INPUTS
test layout-check-7 {a missing layout fails} -body {
    lassign [check [file join [scratch missing] none.gds]] status output
    list $status [string match "*cannot read the layout*" $output]
} -result {1 1}

test layout-check-8 {a garbled layout fails} -body {
    set path [file join [scratch garbled] ag2_cap_array.gds]
    spit $path [string repeat "not a stream file\n" 200]
    lassign [check $path] status output
    list $status [string match "*cannot read the layout*" $output]
} -result {1 1}

test layout-check-9 {a layout without capm fails} -body {
    lassign [check build/gds/ag2_switch_n.gds] status output
    list $status [string match "*no capm layer*" $output]
} -result {1 1}

test layout-check-10 {a missing sizes file fails} -body {
    lassign [check $built [file join [scratch no_sizes] ag2.tcl]] status output
    list $status [string match "*cannot read the sizes file*" $output]
} -result {1 1}

test layout-check-11 {a garbled sizes file fails} -body {
    set path [file join [scratch garbled_sizes] ag2.tcl]
    spit $path "set ag2 \{array \{columns 8 rows 8 dummy_ring 1\}\n"
    lassign [check $built $path] status output
    list $status [string match "*cannot parse*" $output]
} -result {1 1}

test layout-check-12 {a sizes file whose array lacks the ring fails} -body {
    set path [file join [scratch ringless] ag2.tcl]
    spit $path "set ag2 {array {columns 8 rows 8 map {}}}\n"
    lassign [check $built $path] status output
    list $status [string match "*has no dummy_ring*" $output]
} -result {1 1}

# STRIP SIZE AND PLACE
# The check allows 10 nm, so a strip 20 nm narrower or 20 nm farther out fails
# and one 10 nm narrower passes.
test layout-check-13 {a ring strip 20 nm narrower than the sizes file fails} -body {
    lassign [check [planted narrow-edge:0.02]] status output
    list $status [regexp {ring dummy at grid row 0 column \d+ .* is 4\.980 um wide, under the 5\.000 um strip} $output]
} -result {1 1}

test layout-check-14 {a ring strip 10 nm narrower than the sizes file passes} -body {
    lassign [check [planted narrow-edge:0.01]] status output
    list $status [string match "*layout check: pass*" $output]
} -result {0 1}

test layout-check-15 {a ring strip 20 nm farther from the units fails} -body {
    lassign [check [planted shift-edge:0.02]] status output
    list $status [string match "*does not lie at the unit spacing*" $output]
} -result {1 1}

# A sizes file that asks for wider strips than drawn fails the built array,
# and one that asks for narrower strips still fails a missing strip.
proc strip_sizes {name strip} {
    global ag2
    set sizes $ag2
    dict set sizes array strip_um $strip
    set path [file join [scratch $name] ag2.tcl]
    spit $path "set ag2 [list $sizes]\n"
    return $path
}

test layout-check-16 {the built array fails against strips 0.1 um wider than drawn} -body {
    set strip [expr {[dict get $ag2 array strip_um] + 0.1}]
    lassign [check $built [strip_sizes wider $strip]] status output
    list $status [regexp -all {under the [0-9.]+ um strip} $output]
} -result [list 1 [ring_count]]

test layout-check-17 {a missing strip fails against a sizes file with strips of half the width} -body {
    set strip [expr {[dict get $ag2 array strip_um] / 2.0}]
    set sizes [strip_sizes narrower $strip]
    lassign [check $built $sizes] clean_status
    lassign [check [planted drop-edge] $sizes] status output
    list $clean_status $status [string match "*ring dummy missing at grid row 0 column*" $output]
} -result {0 1 1}

test layout-check-18 {a sizes file whose array lacks the strip width fails} -body {
    set path [file join [scratch stripless] ag2.tcl]
    spit $path "set ag2 {array {columns 8 rows 8 dummy_ring 1 spacing_um 2.00 map {}}}\n"
    lassign [check $built $path] status output
    list $status [string match "*has no strip_um*" $output]
} -result {1 1}

# COMMON CENTROID
# Units are sorted by the pins their plates reach in the drawn layout, so
# the centroids come from the placement as built. Plates on vss are the
# dummies and take no part.
test layout-centroid-1 {C1 and C4 of each set share a centroid within one grid step} -body {
    lassign [python tests/trace_units.py $built] status output
    if {$status} {
        error $output
    }
    set xs {}
    set ys {}
    foreach {- x y - - top bottom} [regexp -all -inline -line {^unit (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $output] {
        if {$top eq "vss"} {
            continue
        }
        lappend xs $x
        lappend ys $y
        dict lappend units $top [list $x $y $bottom]
    }
    set step inf
    foreach values [list [lsort -real -unique $xs] [lsort -real -unique $ys]] {
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            set step [expr {min($step, $b - $a)}]
        }
    }
    set result {}
    foreach set {s1 s2} {
        foreach capacitor {c1 c4} {
            set sum_x 0.0
            set sum_y 0.0
            set members [dict get $units ${set}_${capacitor}_top]
            foreach unit $members {
                lassign $unit x y bottom
                if {$bottom ne "${set}_${capacitor}_bot"} {
                    error "a unit of ${set}_${capacitor}_top has its bottom plate on $bottom"
                }
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
            }
            set centre($capacitor) [list [expr {$sum_x / [llength $members]}] [expr {$sum_y / [llength $members]}]]
            lappend result [llength $members]
        }
        lassign $centre(c1) x1 y1
        lassign $centre(c4) x4 y4
        lappend result [expr {abs($x1 - $x4) <= $step && abs($y1 - $y4) <= $step}]
    }
    list [expr {$step > 20.0}] $result
} -result [list 1 [lrepeat 2 $units_c $units_c 1]]

cleanupTests
