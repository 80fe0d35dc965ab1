namespace eval ron {
    variable columns {v_v nfet_ohm pfet_ohm tg_ohm}
    variable kinds {n p tg}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Voltages within this distance of the table ends count as inside, so that a vdd
    # computed in floating point does not fall off the last row.
    variable edge_v 1e-9
}

# LOAD
proc ron::load {dir corner} {
    variable columns
    variable number
    set path [file join $dir ron_$corner.txt]
    if {![file isfile $path]} {
        error "ron: table $path not found"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set meta [dict create]
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where "$path line $line_number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {![regexp {^#\s*(\S+)\s*(.*?)\s*$} $line -> key value]} {
                error "ron: unparsed comment in $where: $line"
            }
            if {[llength $rows] > 0} {
                error "ron: comment after the first row in $where: $line"
            }
            dict set meta $key $value
            continue
        }
        if {![dict exists $meta columns]} {
            error "ron: row before the column header in $where: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "ron: garbled row in $where, expected 4 fields: $line"
        }
        if {![regexp $number [lindex $fields 0]]} {
            error "ron: garbled voltage in $where: $line"
        }
        set row [list [scan [lindex $fields 0] %g]]
        foreach field [lrange $fields 1 end] {
            if {$field eq "inf"} {
                lappend row inf
                continue
            }
            if {![regexp $number $field] || [scan $field %g] <= 0} {
                error "ron: garbled resistance '$field' in $where: $line"
            }
            lappend row [scan $field %g]
        }
        lappend rows $row
    }

    # HEADER
    if {![dict exists $meta columns]} {
        error "ron: $path has no column header"
    }
    if {[regexp -all -inline {\S+} [dict get $meta columns]] ne $columns} {
        error "ron: $path names columns '[dict get $meta columns]', expected '$columns'"
    }
    foreach key {corner vdd step_v} {
        if {![dict exists $meta $key]} {
            error "ron: $path has no '$key' header line"
        }
    }
    if {[dict get $meta corner] ne $corner} {
        error "ron: $path is for corner '[dict get $meta corner]', expected '$corner'"
    }
    foreach key {vdd step_v} {
        set value [dict get $meta $key]
        if {![regexp $number $value] || [scan $value %g] <= 0} {
            error "ron: $path has a garbled $key header: $value"
        }
    }

    # ROWS
    # Rows must sit on every step from 0 to vdd, which catches a dropped or repeated row.
    set vdd [scan [dict get $meta vdd] %g]
    set step [scan [dict get $meta step_v] %g]
    set count [expr {round($vdd / $step) + 1}]
    if {abs(($count - 1) * $step - $vdd) > 1e-6} {
        error "ron: $path vdd $vdd is not a whole number of $step V steps"
    }
    for {set index 0} {$index < $count} {incr index} {
        set expected [expr {$index * $step}]
        if {$index >= [llength $rows]} {
            error "ron: $path is missing the row for [format %g $expected] V"
        }
        set v [lindex $rows $index 0]
        if {abs($v - $expected) > 1e-6} {
            error "ron: $path is missing the row for [format %g $expected] V, found $v V"
        }
    }
    if {[llength $rows] > $count} {
        error "ron: $path has [llength $rows] rows, expected $count from 0 to $vdd V"
    }

    set table [dict create file $path meta $meta v {} n {} p {} tg {}]
    foreach row $rows {
        lassign $row v nfet pfet tg
        dict lappend table v $v
        dict lappend table n $nfet
        dict lappend table p $pfet
        dict lappend table tg $tg
    }
    return $table
}

# LOOKUP
proc ron::meta {table key} {
    set meta [dict get $table meta]
    if {![dict exists $meta $key]} {
        error "ron: [dict get $table file] has no '$key' header, it has [dict keys $meta]"
    }
    return [dict get $meta $key]
}

proc ron::Check {table kind args} {
    variable kinds
    variable number
    variable edge_v
    if {$kind ni $kinds} {
        error "ron: unknown switch kind '$kind', expected one of $kinds"
    }
    set vs [dict get $table v]
    set first [lindex $vs 0]
    set last [lindex $vs end]
    set checked {}
    foreach v $args {
        if {![regexp $number $v]} {
            error "ron: voltage '$v' is not a number"
        }
        set value [scan $v %g]
        if {$value < $first - $edge_v || $value > $last + $edge_v} {
            error "ron: $v V is outside $first to $last V of [dict get $table file]"
        }
        lappend checked $value
    }
    return $checked
}

# Returns ohms at v by linear interpolation, or inf where either neighbouring row is inf.
proc ron::at {table kind v} {
    set v [Check $table $kind $v]
    set vs [dict get $table v]
    set ohms [dict get $table $kind]
    set index [lsearch -bisect -real $vs $v]
    if {$index < 0} {
        set index 0
    }
    set left [lindex $vs $index]
    set right_index [expr {min($index + 1, [llength $vs] - 1)}]
    if {$index == $right_index || $v <= $left} {
        return [lindex $ohms $index]
    }
    set low [lindex $ohms $index]
    set high [lindex $ohms $right_index]
    if {$low eq "inf" || $high eq "inf"} {
        return inf
    }
    set fraction [expr {($v - $left) / ([lindex $vs $right_index] - $left)}]
    return [expr {$low + $fraction * ($high - $low)}]
}

# Returns {v ohms} for the largest resistance over lo to hi. Linear interpolation peaks at a
# row or at an end, so those are the only points tried. An ohms of inf means the switch is
# open somewhere in the range and the caller must treat it as a failure, not as a number.
proc ron::worst {table kind lo hi} {
    lassign [Check $table $kind $lo $hi] lo hi
    if {$lo > $hi} {
        error "ron: range $lo to $hi V is reversed"
    }
    set points [list $lo]
    foreach v [dict get $table v] {
        if {$v > $lo && $v < $hi} {
            lappend points $v
        }
    }
    lappend points $hi

    set worst {}
    foreach v $points {
        set ohms [at $table $kind $v]
        if {$ohms eq "inf"} {
            return [list $v inf]
        }
        if {$worst eq "" || $ohms > [lindex $worst 1]} {
            set worst [list $v $ohms]
        }
    }
    return $worst
}
