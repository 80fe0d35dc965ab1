namespace eval gmid {
    variable axes {vgs vds vsb l}
    variable axis_keys {vgs vgs_v vds vds_v vsb vsb_v l l_um}
    variable outputs {gm_id id_w gm_gds cgg_w cdd_w}
    variable columns {vgs_v vds_v vsb_v l_um gm_id id_w gm_gds cgg_w cdd_w}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Arguments within this distance of an axis end count as inside, so that a vdd computed
    # in floating point does not fall off the last grid point.
    variable edge 1e-9
}

# LOAD
proc gmid::Numbers {path key text} {
    variable number
    set values {}
    foreach field [regexp -all -inline {\S+} $text] {
        if {![regexp $number $field]} {
            error "gmid: $path has a garbled value '$field' in its $key header"
        }
        lappend values [scan $field %g]
    }
    return $values
}

proc gmid::load {dir device corner} {
    variable axes
    variable axis_keys
    variable outputs
    variable columns
    variable number
    set path [file join $dir gmid_${device}_$corner.txt]
    if {![file isfile $path]} {
        error "gmid: table $path not found"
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
                error "gmid: unparsed comment in $where: $line"
            }
            if {[llength $rows] > 0} {
                error "gmid: comment after the first row in $where: $line"
            }
            dict set meta $key $value
            continue
        }
        if {![dict exists $meta columns]} {
            error "gmid: row before the column header in $where: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "gmid: garbled row in $where, expected [llength $columns] fields: $line"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number $field]} {
                error "gmid: garbled value '$field' in $where: $line"
            }
            lappend row [scan $field %g]
        }
        foreach value [lrange $row 4 end] name $outputs {
            if {$value <= 0} {
                error "gmid: $name is not positive in $where: $line"
            }
        }
        lappend rows [list $where $row]
    }

    # HEADER
    if {![dict exists $meta columns]} {
        error "gmid: $path has no column header"
    }
    if {[regexp -all -inline {\S+} [dict get $meta columns]] ne $columns} {
        error "gmid: $path names columns '[dict get $meta columns]', expected '$columns'"
    }
    foreach key {device corner} expected [list $device $corner] {
        if {![dict exists $meta $key]} {
            error "gmid: $path has no '$key' header line"
        }
        if {[dict get $meta $key] ne $expected} {
            error "gmid: $path is for $key '[dict get $meta $key]', expected '$expected'"
        }
    }

    # AXES
    set table [dict create file $path meta $meta]
    set size 1
    foreach axis $axes {
        set key [dict get $axis_keys $axis]
        if {![dict exists $meta $key]} {
            error "gmid: $path has no '$key' axis header"
        }
        set values [Numbers $path $key [dict get $meta $key]]
        if {[llength $values] < 2} {
            error "gmid: $path axis $key has fewer than two points"
        }
        for {set index 1} {$index < [llength $values]} {incr index} {
            if {[lindex $values $index] <= [lindex $values $index-1]} {
                error "gmid: $path axis $key does not rise: [dict get $meta $key]"
            }
        }
        if {$axis eq "l" && [lindex $values 0] <= 0} {
            error "gmid: $path axis $key must be positive: [dict get $meta $key]"
        }
        dict set table axis $axis $values
        set size [expr {$size * [llength $values]}]
    }

    # GRID
    # Rows may come in any order but must fill every grid point exactly once.
    set slots [dict create]
    foreach axis $axes {
        set index 0
        foreach point [dict get $table axis $axis] {
            dict set slots $axis $point $index
            incr index
        }
    }
    set filled [lrepeat $size ""]
    foreach entry $rows {
        lassign $entry where row
        set flat 0
        foreach axis $axes value [lrange $row 0 3] {
            if {![dict exists $slots $axis $value]} {
                error "gmid: $axis $value is off the grid in $where"
            }
            set count [llength [dict get $table axis $axis]]
            set flat [expr {$flat * $count + [dict get $slots $axis $value]}]
        }
        if {[lindex $filled $flat] ne ""} {
            error "gmid: repeated grid point in $where"
        }
        lset filled $flat [lrange $row 4 end]
    }
    set index [lsearch -exact $filled ""]
    if {$index >= 0} {
        error "gmid: $path is missing the point [Point $table $index]"
    }

    # VALUES
    # id_w is kept as its logarithm, see gmid::at.
    foreach output $outputs {
        dict set table $output {}
    }
    foreach values $filled {
        foreach output $outputs value $values {
            if {$output eq "id_w"} {
                set value [expr {log($value)}]
            }
            dict lappend table $output $value
        }
    }
    return $table
}

proc gmid::Point {table flat} {
    variable axes
    variable axis_keys
    set parts {}
    foreach axis [lreverse $axes] {
        set points [dict get $table axis $axis]
        set point [format %g [lindex $points [expr {$flat % [llength $points]}]]]
        set parts [linsert $parts 0 [dict get $axis_keys $axis] $point]
        set flat [expr {$flat / [llength $points]}]
    }
    return $parts
}

# LOOKUP
proc gmid::meta {table key} {
    set meta [dict get $table meta]
    if {![dict exists $meta $key]} {
        error "gmid: [dict get $table file] has no '$key' header, it has [dict keys $meta]"
    }
    return [dict get $meta $key]
}

proc gmid::axis {table name} {
    variable axes
    if {$name ni $axes} {
        error "gmid: unknown axis '$name', expected one of $axes"
    }
    return [dict get $table axis $name]
}

# Returns {index fraction} of value between two neighbouring points of an axis.
proc gmid::Locate {table axis value} {
    variable number
    variable edge
    variable axis_keys
    if {![regexp $number $value]} {
        error "gmid: $axis '$value' is not a number"
    }
    set value [scan $value %g]
    set points [dict get $table axis $axis]
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$value < $first - $edge || $value > $last + $edge} {
        error "gmid: $axis $value is outside $first to $last of [dict get $table file]"
    }
    set index [lsearch -bisect -real $points $value]
    set index [expr {max(0, min($index, [llength $points] - 2))}]
    set low [lindex $points $index]
    set high [lindex $points $index+1]

    # L is interpolated on its logarithm, which suits the roughly geometric length axis.
    if {$axis eq "l"} {
        set value [expr {log(max($value, $first))}]
        set low [expr {log($low)}]
        set high [expr {log($high)}]
    }
    set fraction [expr {max(0.0, min(1.0, ($value - $low) / ($high - $low)))}]
    return [list $index $fraction]
}

# Multilinear interpolation over Vgs, Vds, Vsb and log L. id_w is interpolated on its
# logarithm and the result turned back, since it changes by decades in weak inversion.
proc gmid::at {table vgs vds vsb l {wanted ""}} {
    variable axes
    variable outputs
    if {$wanted eq ""} {
        set wanted $outputs
    }
    set corners {{0 1.0}}
    foreach axis $axes value [list $vgs $vds $vsb $l] {
        lassign [Locate $table $axis $value] index fraction
        set count [llength [dict get $table axis $axis]]
        set next {}
        foreach corner $corners {
            lassign $corner flat weight
            set base [expr {$flat * $count + $index}]
            lappend next [list $base [expr {$weight * (1.0 - $fraction)}]]
            lappend next [list [expr {$base + 1}] [expr {$weight * $fraction}]]
        }
        set corners $next
    }

    set result [dict create]
    foreach output $wanted {
        set values [dict get $table $output]
        set sum 0.0
        foreach corner $corners {
            lassign $corner flat weight
            if {$weight != 0.0} {
                set sum [expr {$sum + $weight * [lindex $values $flat]}]
            }
        }
        if {$output eq "id_w"} {
            set sum [expr {exp($sum)}]
        }
        dict set result $output $sum
    }
    return $result
}

# Returns the Vgs at which gm/Id meets the target. The scan runs down from the top of the
# Vgs axis and takes the first crossing, where gm/Id falls as Vgs rises; in weak inversion
# gm/Id flattens and a target might be met again lower down, at less current.
proc gmid::vgs_for {table gm_id vds vsb l} {
    variable number
    if {![regexp $number $gm_id]} {
        error "gmid: gm/Id target '$gm_id' is not a number"
    }
    set points [dict get $table axis vgs]
    set values {}
    foreach vgs $points {
        lappend values [dict get [at $table $vgs $vds $vsb $l] gm_id]
    }
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -1} {
        set low [lindex $values $index]
        set high [lindex $values $index+1]
        if {($gm_id - $low) * ($gm_id - $high) > 0} {
            continue
        }
        set vgs_low [lindex $points $index]
        set vgs_high [lindex $points $index+1]
        if {$high == $low} {
            return $vgs_high
        }
        return [expr {$vgs_low + ($gm_id - $low) / ($high - $low) * ($vgs_high - $vgs_low)}]
    }
    set range [format "%.4g to %.4g" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    error "gmid: gm/Id $gm_id 1/V is not reached at Vds $vds V, Vsb $vsb V, L $l um in [dict get $table file], which spans $range 1/V"
}

# One output along the Vgs axis at fixed Vds, Vsb and L, interpolated as in at;
# far cheaper than calling at for every Vgs point.
proc gmid::curve {table output vds vsb l} {
    variable axes
    set corners {{0 1 1.0}}
    foreach axis [lrange $axes 1 end] value [list $vds $vsb $l] {
        lassign [Locate $table $axis $value] index fraction
        set count [llength [dict get $table axis $axis]]
        set next {}
        foreach corner $corners {
            lassign $corner flat scale weight
            lappend next [list [expr {$flat * $count + $index}] [expr {$scale * $count}] [expr {$weight * (1.0 - $fraction)}]]
            lappend next [list [expr {$flat * $count + $index + 1}] [expr {$scale * $count}] [expr {$weight * $fraction}]]
        }
        set corners $next
    }
    set stride [lindex $corners 0 1]
    set values [dict get $table $output]
    set curve {}
    set count [llength [dict get $table axis vgs]]
    for {set row 0} {$row < $count} {incr row} {
        set sum 0.0
        foreach corner $corners {
            lassign $corner flat - weight
            if {$weight != 0.0} {
                set sum [expr {$sum + $weight * [lindex $values [expr {$row * $stride + $flat}]]}]
            }
        }
        if {$output eq "id_w"} {
            set sum [expr {exp($sum)}]
        }
        lappend curve $sum
    }
    return $curve
}
