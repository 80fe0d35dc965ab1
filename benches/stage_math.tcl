namespace eval stage {
    variable sequence {-1 1 1 1 -1 -1 1 -1 -1 1} ;# input sign of periods 1 to 10
    variable ideal_gain 2.0
}

# INPUTS
proc stage::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "bench: $what '$value' is not a number"
    }
    return $value
}

proc stage::point {row column} {
    if {![string is integer -strict $column] || $column < 1 || $column >= [llength $row]} {
        error "bench: row '$row' has no column $column"
    }
    return [list [number [lindex $row 0] time] [number [lindex $row $column] value]]
}

# Time and value pairs of the rows that fall within [start, stop].
proc stage::window {rows column start stop} {
    set points {}
    set last -Inf
    foreach row $rows {
        lassign [point $row $column] time value
        if {$time < $last} {
            error "bench: the rows go back in time at [format %g $time] s"
        }
        set last $time
        if {$time > $stop} {
            break
        }
        if {$time >= $start} {
            lappend points $time $value
        }
    }
    return $points
}

proc stage::span {start stop} {
    number $start "window start"
    number $stop "window stop"
    if {$start >= $stop} {
        error "bench: the window [format %g $start] to [format %g $stop] s is empty"
    }
}

proc stage::symbol {sign what} {
    switch -- $sign {
        1 - +1 {return +}
        -1 {return -}
    }
    error "bench: $what '$sign' is neither +1 nor -1"
}

# SCHEDULE
proc stage::signs {periods} {
    variable sequence
    if {$periods ne [llength $sequence]} {
        error "bench: the input sequence is defined for [llength $sequence] periods, not '$periods'"
    }
    return $sequence
}

proc stage::schedule {periods first} {
    set signs [signs $periods]
    if {![string is integer -strict $first] || $first < 2 || $first > $periods} {
        error "bench: the first measured period must lie in 2 to $periods, not '$first'"
    }
    set schedule {}
    for {set k $first} {$k <= $periods} {incr k} {
        lappend schedule [dict create period $k set [expr {$k % 2 ? "s1" : "s2"}] \
            sign [lindex $signs $k-1] previous [lindex $signs $k-2]]
    }
    return $schedule
}

# WAVEFORMS
proc stage::value_at {rows time column} {
    number $time time
    if {![llength $rows]} {
        error "bench: no rows to read at [format %g $time] s"
    }
    lassign [point [lindex $rows 0] $column] first
    lassign [point [lindex $rows end] $column] last
    if {$time < $first || $time > $last} {
        error "bench: [format %g $time] s lies outside the rows, [format %g $first] to [format %g $last] s"
    }

    # bisect to the rows either side
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[number [lindex $rows $middle 0] time] < $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [point [lindex $rows $low] $column] t0 v0
    lassign [point [lindex $rows $high] $column] t1 v1
    if {$t0 > $t1} {
        error "bench: the rows go back in time at [format %g $t1] s"
    }
    if {$time == $t1} {
        return $v1
    }
    return [expr {$v0 + ($time - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
}

proc stage::average {rows column from to} {
    span $from $to
    set end [value_at $rows $to $column]
    set time $from
    set value [value_at $rows $from $column]

    set area 0.0
    foreach {next level} [window $rows $column $from $to] {
        set area [expr {$area + ($next - $time) * ($level + $value) / 2.0}]
        set time $next
        set value $level
    }
    set area [expr {$area + ($to - $time) * ($end + $value) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

proc stage::slew {rows column start stop} {
    span $start $stop
    set points [window $rows $column $start $stop]
    if {[llength $points] < 4} {
        error "bench: fewer than two rows between [format %g $start] and [format %g $stop] s"
    }

    set fastest 0.0
    lassign $points time value
    foreach {next level} [lrange $points 2 end] {
        if {$next == $time} {
            error "bench: two rows share the time [format %g $time] s"
        }
        set rate [expr {abs(($level - $value) / ($next - $time))}]
        if {$rate > $fastest} {
            set fastest $rate
        }
        set time $next
        set value $level
    }
    return $fastest
}

# Row times, not interpolated crossings, so the figure reads the same as the
# turn-on bench. A column still outside the band at the end reads as the whole
# window, the least the recovery can take.
proc stage::recovery {rows column start stop band} {
    span $start $stop
    number $band band
    if {$band <= 0} {
        error "bench: a band of $band holds nothing"
    }
    set settled {}
    set count 0
    foreach {time value} [window $rows $column $start $stop] {
        if {$time >= $stop} {
            break
        }
        incr count
        if {abs($value) > $band} {
            set settled {}
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {!$count} {
        error "bench: no rows between [format %g $start] and [format %g $stop] s"
    }
    if {$settled eq ""} {
        set settled $stop
    }
    return [expr {$settled - $start}]
}

# GAIN
proc stage::error_pct {gain} {
    variable ideal_gain
    return [expr {abs($gain - $ideal_gain) / $ideal_gain * 100.0}]
}

# Checked fields of one sample, in the order asked for.
proc stage::fields {sample keys} {
    if {[catch {dict size $sample}]} {
        error "bench: sample '$sample' is not a dict"
    }
    foreach key $keys {
        if {![dict exists $sample $key]} {
            error "bench: sample '$sample' has no $key"
        }
    }
    set period [dict get $sample period]
    set name [dict get $sample set]
    if {$name ni {s1 s2}} {
        error "bench: period $period names an unknown set '$name'"
    }
    set values [list $period $name [symbol [dict get $sample sign] "the sign of period $period"] \
        [symbol [dict get $sample previous] "the previous sign of period $period"] \
        [number [dict get $sample vout] "the output of period $period"]]
    if {"before" in $keys} {
        lappend values [number [dict get $sample before] "the output before period $period"]
    }
    return $values
}

# Each sample is a dict of period, set, sign, previous and vout.
proc stage::gains {samples vid} {
    if {![string is double -strict $vid] || [catch {expr {$vid > 0 && $vid < Inf}} positive] || !$positive} {
        error "bench: vid must be a positive number, not '$vid'"
    }

    # outputs by set, then by sign and previous sign
    set outputs [dict create]
    foreach sample $samples {
        lassign [fields $sample {period set sign previous vout}] period name sign previous vout
        if {[dict exists $outputs $name $sign$previous]} {
            error "bench: set $name has two ${sign}vid samples after a $previous output (period $period)"
        }
        dict set outputs $name $sign$previous $vout
    }

    set result [dict create error_pct -1.0 history_pct -1.0 offset_v 0.0]
    foreach name {s1 s2} {
        if {![dict exists $outputs $name]} {
            error "bench: no samples for set $name"
        }
        set found [dict get $outputs $name]
        foreach sign {+ -} {
            if {![llength [dict filter $found key $sign?]]} {
                error "bench: set $name has no ${sign}vid sample"
            }
        }
        foreach sign {+ -} {
            foreach previous {+ -} {
                if {![dict exists $found $sign$previous]} {
                    error "bench: set $name has no ${sign}vid sample after a $previous output"
                }
            }
        }

        set plus [expr {([dict get $found ++] + [dict get $found +-]) / 2.0}]
        set minus [expr {([dict get $found -+] + [dict get $found --]) / 2.0}]
        set gain [expr {($plus - $minus) / (2.0 * $vid)}]
        set offset [expr {($plus + $minus) / 2.0}]
        set gain_error [error_pct $gain]

        # +vid after one sign against -vid after either
        set history [dict create]
        foreach before_plus {+ -} {
            foreach before_minus {+ -} {
                set pair [expr {([dict get $found +$before_plus] - [dict get $found -$before_minus]) / (2.0 * $vid)}]
                set pct [error_pct $pair]
                dict set history $before_plus,$before_minus $pct
                if {$pct > [dict get $result history_pct]} {
                    dict set result history_pct $pct
                    dict set result worst_history "$name $before_plus,$before_minus"
                }
            }
        }

        dict set result $name [dict create gain $gain error_pct $gain_error offset_v $offset history $history]
        if {$gain_error > [dict get $result error_pct]} {
            dict set result error_pct $gain_error
            dict set result worst_set $name
        }
        if {abs($offset) > abs([dict get $result offset_v])} {
            dict set result offset_v $offset
        }
    }
    return $result
}

# SETTLING AND COMMON MODE
proc stage::cm_end {values} {
    if {![llength $values]} {
        error "bench: no common-mode values to compare"
    }
    set largest {}
    foreach value $values {
        number $value "common-mode value"
        if {$largest eq "" || abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

proc stage::settle_error {measured reference} {
    if {![llength $reference]} {
        error "bench: no reference outputs"
    }
    if {[llength $measured] != [llength $reference]} {
        error "bench: [llength $measured] outputs cannot be compared with [llength $reference] reference outputs"
    }
    set worst -1.0
    set index 0
    foreach m $measured r $reference {
        number $m "output $index"
        number $r "reference output $index"
        if {$r == 0} {
            error "bench: reference output $index is zero"
        }
        set pct [expr {abs($m - $r) / abs($r) * 100.0}]
        if {$pct > $worst} {
            set worst $pct
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# RESIDUE
# Each sample also holds before, the output at the end of the previous period's
# amplify window. A set's output for one input sign is compared after a previous
# + and a previous - output, as a share of the step between those outputs.
proc stage::residue {samples} {
    set outputs [dict create]
    foreach sample $samples {
        lassign [fields $sample {period set sign previous vout before}] period name sign previous vout before
        if {[dict exists $outputs $name $sign $previous]} {
            error "bench: set $name has two ${sign}vid samples after a $previous output (period $period)"
        }
        dict set outputs $name $sign $previous [list $vout $before]
    }

    set result [dict create pct -1.0]
    foreach name {s1 s2} {
        foreach sign {+ -} {
            foreach previous {+ -} {
                if {![dict exists $outputs $name $sign $previous]} {
                    error "bench: set $name has no ${sign}vid sample after a $previous output"
                }
            }
            lassign [dict get $outputs $name $sign +] out_plus before_plus
            lassign [dict get $outputs $name $sign -] out_minus before_minus
            if {$before_plus == $before_minus} {
                error "bench: set $name has equal outputs before its ${sign}vid samples, so no residue can be read"
            }
            set pct [expr {abs($out_plus - $out_minus) / abs($before_plus - $before_minus) * 100.0}]
            dict set result $name $sign $pct
            if {$pct > [dict get $result pct]} {
                dict set result pct $pct
                dict set result worst "$name ${sign}vid"
            }
        }
    }
    return $result
}

# PREDICTION
proc stage::expected {run key} {
    set corner [dict get $run corner]
    set expect [dict get $run expect]
    if {[catch {dict exists $expect opamp $key} found] || !$found} {
        error "bench: the prediction for corner $corner holds no opamp $key"
    }
    set value [number [dict get $expect opamp $key] "the predicted opamp $key"]
    if {$value <= 0} {
        error "bench: the predicted opamp $key is $value, not a positive number"
    }
    return $value
}

proc stage::ratio {measured predicted} {
    number $measured "measured value"
    number $predicted "predicted value"
    if {$predicted == 0} {
        error "bench: a measured value cannot be compared with a prediction of zero"
    }
    return [expr {$measured / $predicted}]
}
