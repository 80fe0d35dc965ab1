namespace eval settle_model {
    variable step 5e-12 ;# s, the model's integration step
    variable fit_upper 0.05 ;# fraction of the final value where the fit starts
    variable fit_lower 0.005 ;# and where it ends
}

# FIT AND CROSSING
# The time constant of the decay of the last part of a transient towards its
# final value. The error, as a fraction of the final value, is taken where its
# envelope (its largest magnitude from each time on) lies between fit_upper and
# fit_lower, resampled at even steps, and fitted by linear prediction (Prony's
# method): e(t) = c1 e(t - lag) + c2 e(t - 2 lag) by least squares, with the lag
# a tenth of that span. The roots z of z^2 = c1 z + c2 are exp(s lag) of the
# decay's two slowest modes, and the time constant is -lag / ln|z|: the
# envelope's for a ringing decay, and for two real modes that of the one that
# carries more of the error in the band. Where one mode alone predicts the
# error to within a millionth of its square sum, the two-mode fit is
# ill-posed and the one-mode fit is kept.
# fit_lower sits above the slow differential wave of the extracted stage
# (up to 0.17% of the final value, doc/settling.rst).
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
        lappend errors [list $time [expr {($value - $final) / abs($final)}]]
    }

    # the band, from the end: the envelope falls under upper at first and
    # under lower at last
    set largest 0.0
    set first {}
    set last {}
    for {set index [expr {[llength $errors] - 1}]} {$index >= 0} {incr index -1} {
        set largest [expr {max($largest, abs([lindex $errors $index 1]))}]
        if {$largest <= $lower} {
            set last $index
        }
        if {$largest <= $upper} {
            set first $index
        }
    }
    if {$largest <= $upper} {
        error "settle: the transient never starts outside [expr {$upper * 100}]% of its final value"
    }
    if {$last eq ""} {
        error "settle: the transient never comes within [expr {$lower * 100}]% of its final value"
    }
    if {$last - $first < 2} {
        error "settle: fewer than three rows lie between [expr {$upper * 100}]% and [expr {$lower * 100}]%"
    }

    # even steps, a hundredth of the span
    set start [lindex $errors $first 0]
    set span [expr {[lindex $errors $last 0] - $start}]
    set step [expr {$span / 100.0}]
    set lag 10
    set samples {}
    set index $first
    for {set k 0} {$k <= 100} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $errors $index+1 0] < $time} {
            incr index
        }
        lassign [lindex $errors $index] t0 e0
        lassign [lindex $errors $index+1] t1 e1
        lappend samples [expr {$e0 + ($e1 - $e0) * ($time - $t0) / ($t1 - $t0)}]
    }

    # least squares of one mode and of two
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set s1y 0.0
    set s2y 0.0
    set syy 0.0
    for {set k [expr {2 * $lag}]} {$k <= 100} {incr k} {
        set y [lindex $samples $k]
        set x1 [lindex $samples $k-$lag]
        set x2 [lindex $samples [expr {$k - 2 * $lag}]]
        set s11 [expr {$s11 + $x1 * $x1}]
        set s12 [expr {$s12 + $x1 * $x2}]
        set s22 [expr {$s22 + $x2 * $x2}]
        set s1y [expr {$s1y + $x1 * $y}]
        set s2y [expr {$s2y + $x2 * $y}]
        set syy [expr {$syy + $y * $y}]
    }
    set single [expr {$s1y / $s11}]
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {$syy - $single * $s1y <= 1e-6 * $syy || $det <= 0} {
        set size [expr {abs($single)}]
    } else {
        set c1 [expr {($s22 * $s1y - $s12 * $s2y) / $det}]
        set c2 [expr {($s11 * $s2y - $s12 * $s1y) / $det}]
        set discriminant [expr {$c1 * $c1 + 4.0 * $c2}]
        if {$discriminant < 0} {
            set size [expr {sqrt(-$c2)}]
        } else {
            set size [dominant $samples $lag [expr {($c1 + sqrt($discriminant)) / 2.0}] [expr {($c1 - sqrt($discriminant)) / 2.0}]]
        }
    }
    if {$size <= 0 || $size >= 1} {
        error "settle: the error does not decay between [expr {$upper * 100}]% and [expr {$lower * 100}]%"
    }
    return [expr {-$lag * $step / log($size)}]
}

# Of two real modes, the one that carries more of the error's square sum in
# the band. A small slow tail under a fast decay would otherwise set the time
# constant. A negative root is a mode that changes sign every lag.
proc settle_model::dominant {samples lag first second} {
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set s1y 0.0
    set s2y 0.0
    set bases {}
    for {set k 0} {$k < [llength $samples]} {incr k} {
        set f1 [expr {abs($first) ** ($k / double($lag)) * ($first < 0 ? cos(acos(-1) * $k / $lag) : 1.0)}]
        set f2 [expr {abs($second) ** ($k / double($lag)) * ($second < 0 ? cos(acos(-1) * $k / $lag) : 1.0)}]
        set y [lindex $samples $k]
        set s11 [expr {$s11 + $f1 * $f1}]
        set s12 [expr {$s12 + $f1 * $f2}]
        set s22 [expr {$s22 + $f2 * $f2}]
        set s1y [expr {$s1y + $f1 * $y}]
        set s2y [expr {$s2y + $f2 * $y}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {$det <= 1e-12 * $s11 * $s22} {
        return [expr {max(abs($first), abs($second))}]
    }
    set a [expr {($s22 * $s1y - $s12 * $s2y) / $det}]
    set b [expr {($s11 * $s2y - $s12 * $s1y) / $det}]
    return [expr {$a * $a * $s11 >= $b * $b * $s22 ? abs($first) : abs($second)}]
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
