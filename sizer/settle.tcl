namespace eval settle_model {
    variable step 5e-12 ;# s, the model's integration step
    variable fit_upper 0.02 ;# fraction of the final value where the fit starts
    variable fit_lower 0.002 ;# and where it ends
}

# FIT AND CROSSING
# The time constant of the decay of the last part of a transient towards its
# final value. The error's envelope is its largest magnitude from each time on,
# which is the error itself for a plain exponential and the peaks for a
# ringing one. ln(envelope) is fitted by least squares between fit_upper and
# fit_lower of the final value: at the envelope's peaks where it has three
# there, and else at every point where it steps down.
# Rows are {time value}, the time rising.
proc settle_model::fit_tau {rows final {upper {}} {lower {}}} {
    variable fit_upper
    variable fit_lower
    if {$upper eq ""} {
        set upper $fit_upper
    }
    if {$lower eq ""} {
        set lower $fit_lower
    }
    if {![string is double -strict $final] || $final == 0} {
        error "settle: the final value '$final' cannot scale a band"
    }
    set errors {}
    set previous -Inf
    foreach row $rows {
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]] || ![string is double -strict [lindex $row 1]]} {
            error "settle: cannot read row '$row'"
        }
        lassign $row time value
        if {$time <= $previous} {
            error "settle: the times do not rise at [format %g $time] s"
        }
        set previous $time
        lappend errors [list $time [expr {abs($value - $final) / abs($final)}]]
    }

    # envelope from the end, and its peaks
    set envelope {}
    set largest 0.0
    set index [llength $errors]
    foreach point [lreverse $errors] {
        incr index -1
        lassign $point time error
        if {$error > $largest} {
            set largest $error
            set before [expr {$index > 0 ? [lindex $errors $index-1 1] : Inf}]
            set after [expr {$index + 1 < [llength $errors] ? [lindex $errors $index+1 1] : Inf}]
            lappend envelope [list $time $error [expr {$error >= $before && $error >= $after}]]
        }
    }
    if {$largest <= $upper} {
        error "settle: the transient never starts outside [expr {$upper * 100}]% of its final value"
    }
    set points {}
    set peaks {}
    foreach point [lreverse $envelope] {
        lassign $point time error peak
        if {$error <= $upper && $error >= $lower} {
            lappend points $time [expr {log($error)}]
            if {$peak} {
                lappend peaks $time [expr {log($error)}]
            }
        }
    }

    # A ringing transient is fitted at its peaks, once there are three.
    if {[llength $peaks] >= 6} {
        set points $peaks
    }
    if {[llength $points] < 6} {
        error "settle: fewer than three points of the envelope lie between [expr {$upper * 100}]% and [expr {$lower * 100}]%"
    }

    # least squares
    set count [expr {[llength $points] / 2}]
    set sum_t 0.0
    set sum_y 0.0
    foreach {t y} $points {
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach {t y} $points {
        set sxy [expr {$sxy + ($t - $mean_t) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($t - $mean_t) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error "settle: the envelope does not decay between [expr {$upper * 100}]% and [expr {$lower * 100}]%"
    }
    return [expr {-1.0 / $slope}]
}

# Time from the first row until the transient stays within band of the final
# value, interpolated on the last step into the band. A transient that ends
# outside the band has no settling time and fails.
proc settle_model::settle_time {rows final band} {
    if {![string is double -strict $final] || $final == 0 || ![string is double -strict $band] || $band <= 0} {
        error "settle: a band of '$band' around '$final' holds nothing"
    }
    set limit [expr {$band * abs($final)}]
    if {[llength $rows] < 2} {
        error "settle: fewer than two rows"
    }
    set start [lindex $rows 0 0]
    if {abs([lindex $rows end 1] - $final) > $limit} {
        error "settle: the transient ends outside [format %g $limit] of [format %g $final]"
    }
    set index [expr {[llength $rows] - 1}]
    while {$index >= 0 && abs([lindex $rows $index 1] - $final) <= $limit} {
        incr index -1
    }
    if {$index < 0} {
        return 0.0
    }
    lassign [lindex $rows $index] t0 v0
    lassign [lindex $rows $index+1] t1 v1
    set edge [expr {$v0 > $final ? $final + $limit : $final - $limit}]
    return [expr {$t0 + ($v0 - $edge) / ($v0 - $v1) * ($t1 - $t0) - $start}]
}

# MODEL TRANSIENT
# The opamp in the amplify loop, both halves of the sizer's small-signal model
# driven by one input pair: its current limited to half the tail either way,
# each stage-2 driver's limited to its bias downward, each stage-1 output held
# within its swing {low high} about its resting level, and the folding pole on
# the pair's current. The outputs start at vcm with stage 2 on, and the loop
# drives their difference to target. The common mode is left free, since its
# own loop is slow against the slewing of the two sides.
proc settle_model::transient {model beta target window tail stage2 swing} {
    variable step
    dict with model {}
    set g1 [expr {1.0 / $r1}]
    set g2 [expr {1.0 / $r2}]
    set gz [expr {1.0 / $rz}]
    set drive [expr {$beta * $target * (1.0 + 1.0 / ($beta * $gm1 * $r1 * $gm2 * $r2))}]
    set limit [expr {$tail / 2.0}]
    set pole [expr {[info exists fold] ? $fold : 0.0}]
    lassign $swing low high

    set half [list apply {{v1 v2 q current gm2 g1 g2 gz c1 c2 cc stage2 low high} {
        set branch [expr {$gz * ($q + $v2 - $v1)}]
        set driver [expr {max(-$stage2, $gm2 * $v1)}]
        set slope [expr {(-$current - $g1 * $v1 + $branch) / $c1}]
        if {($v1 <= $low && $slope < 0) || ($v1 >= $high && $slope > 0)} {
            set slope 0.0
        }
        list $slope [expr {(-$driver - $g2 * $v2 - $branch) / $c2}] [expr {-$branch / $cc}]
    }}]
    set derivative [list apply {{state half gm1 gm2 g1 g2 gz c1 c2 cc beta drive limit stage2 pole low high} {
        lassign $state v1a v2a qa v1b v2b qb current
        set wanted [expr {max(-$limit, min($limit, $gm1 * ($drive - $beta * ($v2a - $v2b)) / 2.0))}]
        set current [expr {$pole > 0 ? $current : $wanted}]
        concat [{*}$half $v1a $v2a $qa $current $gm2 $g1 $g2 $gz $c1 $c2 $cc $stage2 $low $high] \
            [{*}$half $v1b $v2b $qb [expr {-$current}] $gm2 $g1 $g2 $gz $c1 $c2 $cc $stage2 $low $high] \
            [expr {$pole > 0 ? ($wanted - $current) * $pole : 0.0}]
    }}]
    set state [lrepeat 7 0.0]
    set rows [list [list 0.0 0.0]]
    set count [expr {int(round($window / $step))}]
    set every [expr {max(1, $count / 4000)}]
    set arguments [list $half $gm1 $gm2 $g1 $g2 $gz $c1 $c2 $cc $beta $drive $limit $stage2 $pole $low $high]
    for {set index 1} {$index <= $count} {incr index} {
        set k1 [{*}$derivative $state {*}$arguments]
        set k2 [{*}$derivative [lmap x $state k $k1 {expr {$x + 0.5 * $step * $k}}] {*}$arguments]
        set k3 [{*}$derivative [lmap x $state k $k2 {expr {$x + 0.5 * $step * $k}}] {*}$arguments]
        set k4 [{*}$derivative [lmap x $state k $k3 {expr {$x + $step * $k}}] {*}$arguments]
        set state [lmap x $state a $k1 b $k2 c $k3 d $k4 {expr {$x + $step / 6.0 * ($a + 2.0 * $b + 2.0 * $c + $d)}}]
        if {$index % $every == 0} {
            lappend rows [list [expr {$index * $step}] [expr {[lindex $state 1] - [lindex $state 4]}]]
        }
    }
    return $rows
}

# Predicted figures of one corner: the fitted time constant, the time to the
# band, and the slew time, until the output is first within 10% of its target.
proc settle_model::predict {model beta target window tail stage2 swing band} {
    set rows [transient $model $beta $target $window $tail $stage2 $swing]
    set final [lindex $rows end 1]
    set slew {}
    foreach row $rows {
        if {abs([lindex $row 1] - $final) <= 0.1 * abs($final)} {
            set slew [lindex $row 0]
            break
        }
    }
    if {$slew eq ""} {
        error "settle: the model's output never comes within 10% of its target"
    }
    return [dict create tau [fit_tau $rows $final] settle [settle_time $rows $final $band] slew $slew final $final]
}
