set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder common.tcl]

namespace eval area {}

# Outline of a drawn cell, from its .mag file, in units of 5 nm.
proc area::drawn {path} {
    foreach line [split [slurp $path] \n] {
        if {[lindex $line 0] eq "string" && [lindex $line 1] eq "FIXED_BBOX"} {
            set outline [lrange $line 2 5]
        }
    }
    if {![info exists outline] || [llength $outline] != 4} {
        error "bench: $path gives no outline"
    }
    foreach value $outline {
        if {![string is integer -strict $value]} {
            error "bench: $path gives the outline '$outline'"
        }
    }
    lassign $outline x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "bench: $path gives an empty outline"
    }
    return [expr {($x1 - $x0) * ($y1 - $y0) / 40000.0}]
}

proc area::planned {expect} {
    if {![dict exists $expect stage area_um2]} {
        error "bench: the prediction has no planned stage area"
    }
    set planned [dict get $expect stage area_um2]
    if {![string is double -strict $planned] || $planned <= 0} {
        error "bench: the planned stage area is '$planned'"
    }
    return $planned
}

# The netlist the sign-off hands over must be the stage's, so the outline
# read is the one of the circuit being judged.
proc area::stage {path} {
    foreach line [split [slurp $path] \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq "ag2_stage"} {
            return
        }
    }
    error "bench: $path holds no ag2_stage"
}

proc main {} {
    set expect [predicted [need SIGNOFF_CORNER]]
    area::stage [need SIGNOFF_NETLIST]
    set drawn [area::drawn build/mag/ag2_stage.mag]
    set planned [area::planned $expect]
    puts [format "area_drawn_um2 = %.0f" $drawn]
    puts [format "area_planned_um2 = %.0f" $planned]
    puts [format "area_ratio = %.4f" [expr {$planned / $drawn}]]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    run main
}
