set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder common.tcl]
source [file join $bench_folder stage_math.tcl]
source [file join [file dirname $bench_folder] sizer settle.tcl]

namespace eval stage {
    variable periods 10
    variable first 3
    # Every phase line moves from rail to rail in 0.1 ns, 0.08 ns from 10 to
    # 90%, the edge with which the gain-error rows hold (doc/stage.rst).
    variable edge 0.1e-9
}

# CLOCK
# Edges of one period of T = 1/fs, as fractions of T: p1 high to 0.48 T, p1e
# falling at 0.47 T, peq high to 0.2 T, p2 from 0.5 T for the amplify window
# and p2e with it until 0.005 T before its end. A set's reset covers its idle
# period less 0.01 T at each end. The window may be stretched, which stretches
# the period by the same time.
# The output is read where an identical next stage samples it: that stage's
# sample phase is this one's amplify window, so its p1e falls as long before
# the window ends as p1e falls before p1 here, 0.005 T before p2e lets go of
# the summing nodes.
proc stage::timing {fs stretch} {
    set base [expr {1.0 / $fs}]
    set window [expr {0.48 * $base * $stretch}]
    set p2_start [expr {0.5 * $base}]
    set p1_end [expr {0.48 * $base}]
    set p1e_end [expr {0.47 * $base}]
    return [dict create base $base window $window p2e_window [expr {$window - 0.005 * $base}] \
        p1_end $p1_end p1e_end $p1e_end peq_end [expr {0.2 * $base}] \
        p2_start $p2_start guard [expr {0.01 * $base}] top_early [expr {0.015 * $base}] period [expr {$p2_start + $window + 0.02 * $base}] \
        read [expr {$window - ($p1_end - $p1e_end)}]]
}

proc stage::pulse {name node vdd start width period {inverted 0}} {
    variable edge
    lassign [expr {$inverted ? [list $vdd 0] : [list 0 $vdd]}] low high
    return [format "V%s %s 0 pulse(%s %s %.6g %.6g %.6g %.6g %.6g)\n" $name $node $low $high \
        $start $edge $edge [expr {$width - $edge}] $period]
}

proc stage::phase_sources {timing vdd} {
    dict with timing {}
    set text ""

    # opamp phases, every period
    append text [pulse p1 p1 $vdd 0 $p1_end $period]
    append text [pulse p1b p1b $vdd 0 $p1_end $period 1]
    append text [pulse p2 p2 $vdd $p2_start $window $period]
    append text [pulse p2b p2b $vdd $p2_start $window $period 1]
    append text [pulse peq peq $vdd 0 $peq_end $period]
    append text [pulse peqb peqb $vdd 0 $peq_end $period 1]

    # set phases: s1 active in odd periods, s2 in even ones
    set pair [expr {2.0 * $period}]
    foreach set {s1 s2} offset [list 0.0 $period] {
        set reset [expr {fmod($offset + $period + $guard, $pair)}]
        append text [pulse p1_$set p1_$set $vdd $offset $p1_end $pair]
        append text [pulse p1b_$set p1b_$set $vdd $offset $p1_end $pair 1]
        append text [pulse p1e_$set p1e_$set $vdd $offset $p1e_end $pair]
        append text [pulse p2_$set p2_$set $vdd [expr {$offset + $p2_start}] $window $pair]
        append text [pulse p2b_$set p2b_$set $vdd [expr {$offset + $p2_start}] $window $pair 1]
        append text [pulse p2e_$set p2e_$set $vdd [expr {$offset + $p2_start}] $p2e_window $pair]
        append text [pulse rst_$set rst_$set $vdd $reset [expr {$period - 2.0 * $guard}] $pair]
        append text [pulse rstb_$set rstb_$set $vdd $reset [expr {$period - 2.0 * $guard}] $pair 1]
        append text [pulse rste_$set rste_$set $vdd $reset [expr {$period - 2.0 * $guard - $top_early}] $pair]
    }
    return $text
}

# INPUT
# Each period's input steps in during the amplify phase before it, while no
# input switch is closed: 0.4 T before the period ends.
proc stage::input_change {timing k} {
    return [expr {$k * [dict get $timing period] - 0.4 * [dict get $timing base]}]
}

proc stage::input_sources {timing vcm vid signs} {
    foreach node {vinp vinn} direction {1 -1} {
        set level [expr {$vcm + $direction * [lindex $signs 0] * $vid / 2.0}]
        set points [list 0 $level]
        for {set index 1} {$index < [llength $signs]} {incr index} {
            set at [input_change $timing $index]
            lappend points [format %.6g $at] $level
            set level [expr {$vcm + $direction * [lindex $signs $index] * $vid / 2.0}]
            lappend points [format %.6g [expr {$at + 1e-9}]] $level
        }
        append text "V$node $node 0 pwl([join $points])\n"
    }
    return $text
}

# DECK
proc stage::deck {run sizes timing signs file} {
    dict with run {}
    set c1 [dict get $expect stage c_f]
    set cmis [need SIGNOFF_CMIS]
    set stop [expr {[llength $signs] * [dict get $timing period]}]
    set body [slurp [file join [root] benches stage.sp]]
    set deck "ag2_stage transient bench\n.include $header\n.include $netlist\n"
    append deck ".param vdd=$vdd vcmx=[dict get $sizes vcmx] ibias=[dict get $sizes ibias] cload=[need SIGNOFF_CLOAD]\n"
    append deck [string range $body [string first \n $body] end]

    # C1 of each set is made cmis larger than C4 across its labelled plates
    foreach set {s1 s2} {
        append deck [format "Cmis_%s xdut.%s_c1_top xdut.%s_c1_bot %.6g\n" $set $set $set [expr {$cmis * $c1}]]
    }
    append deck [phase_sources $timing $vdd]
    append deck [input_sources $timing [expr {$vdd / 2.0}] [need SIGNOFF_VID] $signs]
    # Times are printed to 12 digits: 5 us into the long run, 7 digits would
    # print two steps less than 0.1 ps apart at one time.
    append deck ".control\nset num_threads=1\nset wr_singlescale\noption numdgt=12\n"
    # Only the nodes read back are kept, since an extracted stage has
    # thousands and every one would be stored at every step.
    append deck "save outp outn vcm vdd#branch\n"
    append deck [format "tran 0.1n %.6g 0 0.1n\n" $stop]
    append deck "let d = v(outp) - v(outn)\nlet cm = (v(outp) + v(outn)) / 2 - v(vcm)\nlet idd = -i(vdd)\n"
    append deck "wrdata $file d cm idd\nquit\n.endc\n.end\n"
    return $deck
}

# One transient in its own subfolder, read back as rows of time, d, cm, idd.
proc stage::transient {run sizes timing signs name} {
    set folder [file join [dict get $run folder] $name]
    file mkdir $folder
    simulate $folder [deck $run $sizes $timing $signs wave.dat]
    return [read_columns [file join $folder wave.dat] 4]
}

# Start and end of the amplify window of period k.
proc stage::amplify {timing k} {
    dict with timing {}
    set start [expr {($k - 1) * $period + $p2_start}]
    return [list $start [expr {$start + $window}]]
}

# The instant in period k's amplify window where the next stage samples.
proc stage::read_time {timing k} {
    return [expr {[lindex [amplify $timing $k] 0] + [dict get $timing read]}]
}

# Output where the next stage samples it in each measured period, and where
# it sampled the period before.
proc stage::samples {rows timing schedule column} {
    set samples {}
    foreach entry $schedule {
        set period [dict get $entry period]
        set time [read_time $timing $period]
        set before [read_time $timing [expr {$period - 1}]]
        lappend samples [dict merge $entry [dict create vout [value_at $rows $time $column] time $time \
            before [value_at $rows $before $column]]]
    }
    return $samples
}

# BENCHES
proc stage::stage_bench {run sizes fs vid} {
    variable periods
    variable first
    set timing [timing $fs 1]
    set signs [signs $periods]
    set schedule [schedule $periods $first]
    set residue_expected [expected $run residue_pct]
    set idd_expected [expected $run supply_ma]
    set rows [transient $run $sizes $timing $signs stage]

    set samples [samples $rows $timing $schedule 1]
    set figures [gains $samples $vid]
    set residue [residue $samples]
    set period [dict get $timing period]
    set idd [expr {[average $rows 3 [expr {($first - 1) * $period}] [expr {$periods * $period}]] * 1e3}]
    set cm [cm_end [lmap sample [samples $rows $timing $schedule 2] {dict get $sample vout}]]

    puts [format "gain_error_pct = %.5f" [dict get $figures error_pct]]
    puts [format "gain_error_history_pct = %.5f" [dict get $figures history_pct]]
    puts [format "residue_pct = %.5f" [dict get $residue pct]]
    puts [format "predicted_residue_pct = %.4g" $residue_expected]
    puts [format "residue_ratio = %.4g" [ratio [dict get $residue pct] $residue_expected]]
    puts [format "idd_ma = %.4f" $idd]
    puts [format "predicted_idd_ma = %.4f" $idd_expected]
    puts [format "idd_ratio = %.4f" [ratio $idd $idd_expected]]
    puts [format "offset_mv = %.3f" [expr {[dict get $figures offset_v] * 1e3}]]
    puts [format "cm_end_mv = %.2f" [expr {$cm * 1e3}]]
    foreach set {s1 s2} {
        puts [format "gain_%s = %.6f" $set [dict get $figures $set gain]]
        puts [format "gain_error_%s_pct = %.5f" $set [dict get $figures $set error_pct]]
        dict for {pairing pct} [dict get $figures $set history] {
            set key [string map {+ p - m , _} $pairing]
            puts [format "history_%s_%s_pct = %.5f" $set $key $pct]
        }
    }
    puts "# worst set [dict get $figures worst_set], worst history [dict get $figures worst_history],\
        worst residue [dict get $residue worst]"
}

# The output of period k's long amplify window from its start until 2 ns
# before the next input steps in, as rows of time from the start and value.
# The step disturbs the output, so the settled value is taken ahead of it.
proc stage::decay {rows timing k} {
    lassign [amplify $timing $k] start stop
    set end [expr {min($stop, [input_change $timing $k] - 2e-9)}]
    set points [window $rows 1 $start $end]
    if {[llength $points] < 20} {
        error "bench: fewer than ten rows between [format %g $start] and [format %g $end] s"
    }
    set decay {}
    foreach {time value} $points {
        lappend decay [list [expr {$time - $start}] $value]
    }
    return $decay
}

# The reference run repeats the inputs with a window ten times as long.
proc stage::settle_bench {run sizes fs vid} {
    variable periods
    variable first
    set signs [signs $periods]
    set schedule [schedule $periods $first]
    set normal [timing $fs 1]
    set long [timing $fs 10]
    set rows [transient $run $sizes $normal $signs settle]
    set reference [transient $run $sizes $long $signs reference]

    set measured [samples $rows $normal $schedule 1]
    set settled [samples $reference $long $schedule 1]
    lassign [settle_error [lmap s $measured {dict get $s vout}] [lmap s $settled {dict get $s vout}]] error index

    # The slew is read once the feedback switches have closed and the charge
    # they share with the held outputs has passed, which is about 5 RC.
    set slew_delay 2e-9
    set settle 0.0
    set slew 0.0
    set recovery 0.0
    set transients {}
    set times {}
    foreach sample $measured {
        set k [dict get $sample period]
        set transient [decay $reference $long $k]
        lappend transients $transient
        lappend times [settle_model::settle_time $transient [lindex $transient end 1] 1e-3]
        set settle [expr {max($settle, [lindex $times end])}]
        lassign [amplify $normal $k] start stop
        set slew [expr {max($slew, [slew $rows 1 [expr {$start + $slew_delay}] $stop])}]
        set recovery [expr {max($recovery, [recovery $rows 2 $start $stop 0.01])}]
    }
    puts [format "settle_error_pct = %.5f" $error]
    puts [format "settle_time_ns = %.3f" [expr {$settle * 1e9}]]
    puts [format "slew_v_per_us = %.2f" [expr {$slew * 1e-6}]]
    puts [format "cm_recovery_ns = %.3f" [expr {$recovery * 1e9}]]
    set worst [lindex $measured $index]
    puts "# worst settling in period [dict get $worst period], set [dict get $worst set]"

    # The time constant is the slowest of the periods' fits, and a transient
    # that cannot be fitted fails the bench. Each period's figures are printed
    # as a comment, since the first measured period still carries the start.
    set tau 0.0
    foreach transient $transients sample $measured time $times {
        set fitted [settle_model::fit_tau $transient [lindex $transient end 1]]
        set tau [expr {max($tau, $fitted)}]
        puts [format "# period %d: tau %.3f ns, within 0.1%% after %.2f ns" [dict get $sample period] \
            [expr {$fitted * 1e9}] [expr {$time * 1e9}]]
    }
    set predicted_tau [expected $run settle_tau_ns]
    set predicted_settle [expected $run settle_time_ns]
    puts [format "predicted_settle_time_ns = %.3f" $predicted_settle]
    puts [format "settle_time_ratio = %.4f" [ratio [expr {$settle * 1e9}] $predicted_settle]]
    puts [format "tau_ns = %.4f" [expr {$tau * 1e9}]]
    puts [format "predicted_tau_ns = %.4f" $predicted_tau]
    puts [format "tau_ratio = %.4f" [ratio [expr {$tau * 1e9}] $predicted_tau]]
}

proc main {} {
    global argv
    if {[llength $argv] != 1 || [lindex $argv 0] ni {stage settle}} {
        error "usage: tclsh benches/stage.tcl stage|settle"
    }
    set run [context]
    set sizes [sizes]
    set fs [need SIGNOFF_FS]
    set vid [need SIGNOFF_VID]
    stage::[lindex $argv 0]_bench $run $sizes $fs $vid
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    run main
}
