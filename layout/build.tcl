set here [file dirname [info script]]
set sizes_file build/sizes/ag2.tcl

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

# SIZES

# Old layouts go first, so a failed run cannot leave them to be judged.
set cells {ag2_mim_unit ag2_cap_array ag2_opamp ag2_opamp_half ag2_stage}
foreach cell $cells {
    file delete build/gds/$cell.gds build/mag/$cell.mag
}
foreach path [glob -nocomplain build/gds/ag2_switch_*.gds build/mag/ag2_switch_*.mag] {
    file delete $path
}

if {![file readable $sizes_file]} {
    fail "$sizes_file is missing; run the sizer first"
}
if {[catch {source $sizes_file} message]} {
    fail "$sizes_file: $message"
}
if {![info exists ag2]} {
    fail "$sizes_file sets no ag2 dict"
}

proc check_positive {sizes_file where group keys} {
    foreach key $keys {
        if {[catch {dict get $group $key} value]} {
            fail "$sizes_file: $where has no $key"
        }
        if {![string is double -strict $value] || $value <= 0} {
            fail "$sizes_file: $where $key is $value, not a positive number"
        }
    }
}

set wanted {
    unit {w_um l_um}
    array {columns rows spacing_um dummy_ring}
}
dict for {group keys} $wanted {
    if {[catch {dict exists $ag2 $group} present] || !$present} {
        fail "$sizes_file: ag2 has no $group"
    }
    check_positive $sizes_file "ag2 $group" [dict get $ag2 $group] $keys
}

# switch cells
if {[catch {dict get $ag2 switches} switches] || ![dict size $switches]} {
    fail "$sizes_file: ag2 has no switches"
}
dict for {cell sizes} $switches {
    if {![regexp {^ag2_switch_[a-z0-9_]+$} $cell]} {
        fail "$sizes_file: switch cell '$cell' is not named ag2_switch_..."
    }
    if {[catch {dict get $sizes kind} kind] || $kind ni {n tg}} {
        fail "$sizes_file: switch cell $cell has no kind n or tg"
    }
    set keys [expr {$kind eq "n" ? {l_um fingers finger_w_um} : {l_um fingers n_finger_w_um p_finger_w_um}}]
    check_positive $sizes_file "switch cell $cell" $sizes $keys
    if {![string is integer -strict [dict get $sizes fingers]]} {
        fail "$sizes_file: switch cell $cell fingers is not a whole number"
    }
}
foreach key {columns rows dummy_ring} {
    if {![string is integer -strict [dict get $ag2 array $key]]} {
        fail "$sizes_file: ag2 array $key is not a whole number"
    }
}
if {[catch {dict get $ag2 array map} map]} {
    fail "$sizes_file: ag2 array has no map"
}
if {[catch {dict get $ag2 opamp} opamp]} {
    fail "$sizes_file: ag2 has no opamp"
}

# The opamp's ports are those of its schematic, written with the sizes.
set schematic build/netlist/ag2_opamp.spice
if {[catch {open $schematic} channel]} {
    fail "$schematic is missing; run the sizer first"
}
set ports {}
foreach line [split [read $channel] \n] {
    if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq "ag2_opamp"} {
        set ports [lrange $line 2 end]
    }
}
close $channel
if {![llength $ports]} {
    fail "$schematic has no ag2_opamp subcircuit"
}

# CELLS

source $here/ag2_draw.tcl
source $here/ag2_mim_unit.tcl
source $here/ag2_switch.tcl
source $here/ag2_cap_array.tcl
source $here/ag2_route.tcl
source $here/ag2_opamp.tcl
source $here/ag2_plan.tcl
source $here/ag2_stage.tcl

if {[catch {
    set unit [ag2::mim_unit ag2_mim_unit [dict get $ag2 unit]]
    dict for {cell sizes} $switches {
        ag2::switch_[dict get $sizes kind] $cell $sizes
        ag2::stage::check_switch $cell $sizes
    }
    ag2::cap_array ag2_cap_array [dict get $ag2 array] $unit
    ag2::opamp::draw ag2_opamp $opamp $ports
    ag2::stage::draw ag2_stage
} message]} {
    fail $message
}
exit 0
