source [file join [file dirname [file normalize [info script]]] setup.tcl]
source benches/common.tcl
source benches/stage_math.tcl

# Samples of periods 3 to 10 with each set's own slope and an output added by period.
proc samples {vid slope1 slope2 {added {}}} {
    set samples {}
    foreach entry [stage::schedule 10 3] {
        set period [dict get $entry period]
        set slope [expr {[dict get $entry set] eq "s1" ? $slope1 : $slope2}]
        set vout [expr {$slope * [dict get $entry sign] * $vid}]
        if {[dict exists $added $period]} {
            set vout [expr {$vout + [dict get $added $period]}]
        }
        lappend samples [dict replace $entry vout $vout]
    }
    return $samples
}

proc without {samples periods} {
    set kept {}
    foreach sample $samples {
        if {[dict get $sample period] ni $periods} {
            lappend kept $sample
        }
    }
    return $kept
}

proc altered {samples period key value} {
    set changed {}
    foreach sample $samples {
        if {[dict get $sample period] == $period} {
            dict set sample $key $value
        }
        lappend changed $sample
    }
    return $changed
}

proc percent {value} {
    return [format %.4f $value]
}

# Rows of a waveform at times index * step, for index 0 to count.
proc waveform {step count script} {
    set rows {}
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend rows [list $t [eval $script]]
    }
    return $rows
}

# SCHEDULE
test stage-math-signs-1 {the sequence covers exactly ten periods} -body {
    list [stage::signs 10] [string match {bench:*} [error_of {stage::signs 9}]] \
        [string match {bench:*} [error_of {stage::signs 11}]]
} -result {{-1 1 1 1 -1 -1 1 -1 -1 1} 1 1}

test stage-math-schedule-1 {each set meets every sign and previous sign once} -body {
    set seen {}
    foreach entry [stage::schedule 10 3] {
        dict lappend seen [dict get $entry set] [list [dict get $entry sign] [dict get $entry previous]]
    }
    list [lsort [dict get $seen s1]] [lsort [dict get $seen s2]]
} -result {{{-1 -1} {-1 1} {1 -1} {1 1}} {{-1 -1} {-1 1} {1 -1} {1 1}}}

test stage-math-schedule-2 {periods alternate between the sets} -body {
    set order {}
    foreach entry [stage::schedule 10 3] {
        lappend order [dict get $entry period] [dict get $entry set]
    }
    set order
} -result {3 s1 4 s2 5 s1 6 s2 7 s1 8 s2 9 s1 10 s2}

test stage-math-schedule-3 {a first period without a previous one fails} -body {
    list [error_of {stage::schedule 10 1}] [string match {bench:*} [error_of {stage::schedule 10 11}]]
} -result {{bench: the first measured period must lie in 2 to 10, not '1'} 1}

# GAIN
test stage-math-gains-1 {a slope of +2 reads no error and a slope of -2 reads 200 %} -body {
    set result [stage::gains [samples 0.1 2 -2] 0.1]
    list [percent [dict get $result s1 gain]] [percent [dict get $result s1 error_pct]] \
        [percent [dict get $result s2 gain]] [percent [dict get $result s2 error_pct]] \
        [percent [dict get $result error_pct]] [dict get $result worst_set] \
        [lmap {key value} [dict get $result s2 history] {percent $value}]
} -result {2.0000 0.0000 -2.0000 200.0000 200.0000 s2 {200.0000 200.0000 200.0000 200.0000}}

test stage-math-gains-2 {the negative slope in the first set is the worst} -body {
    set result [stage::gains [samples 0.1 -2 2] 0.1]
    list [percent [dict get $result error_pct]] [dict get $result worst_set] \
        [percent [dict get $result history_pct]] [string range [dict get $result worst_history] 0 1]
} -result {200.0000 s1 200.0000 s1}

test stage-math-gains-3 {the first set has the larger error} -body {
    set result [stage::gains [samples 0.1 2.002 1.999] 0.1]
    list [percent [dict get $result s1 error_pct]] [percent [dict get $result s2 error_pct]] \
        [percent [dict get $result error_pct]] [dict get $result worst_set]
} -result {0.1000 0.0500 0.1000 s1}

test stage-math-gains-4 {the second set has the larger error} -body {
    set result [stage::gains [samples 0.1 1.999 2.004] 0.1]
    list [percent [dict get $result s1 error_pct]] [percent [dict get $result s2 error_pct]] \
        [percent [dict get $result error_pct]] [dict get $result worst_set]
} -result {0.0500 0.2000 0.2000 s2}

test stage-math-gains-5 {just past 0.1 % reads above the limit} -body {
    set result [stage::gains [samples 0.1 2.002002 2] 0.1]
    set error [dict get $result error_pct]
    list [percent $error] [expr {$error > 0.1}] [percent [dict get $result history_pct]]
} -result {0.1001 1 0.1001}

test stage-math-gains-6 {just inside 0.1 % reads below the limit} -body {
    set result [stage::gains [samples 0.1 2 1.998002] 0.1]
    set error [dict get $result error_pct]
    list [percent $error] [expr {$error < 0.1}] [dict get $result worst_set]
} -result {0.0999 1 s2}

# HISTORY
test stage-math-history-1 {+vid after - with -vid after + is the worst pairing of the first set} -body {
    set result [stage::gains [samples 0.1 2 2 {7 0.0001 5 -0.0001}] 0.1]
    list [lmap {key value} [dict get $result s1 history] {list $key [percent $value]}] \
        [percent [dict get $result history_pct]] [dict get $result worst_history] \
        [percent [dict get $result s1 error_pct]]
} -result {{{+,+ 0.0250} {+,- 0.0000} {-,+ 0.0500} {-,- 0.0250}} 0.0500 {s1 -,+} 0.0250}

test stage-math-history-2 {+vid after + with -vid after - is the worst pairing of the second set} -body {
    set result [stage::gains [samples 0.1 2 2 {4 0.0002 6 -0.0002}] 0.1]
    list [lmap {key value} [dict get $result s2 history] {list $key [percent $value]}] \
        [percent [dict get $result history_pct]] [dict get $result worst_history]
} -result {{{+,+ 0.0500} {+,- 0.1000} {-,+ 0.0000} {-,- 0.0500}} 0.1000 {s2 +,-}}

test stage-math-history-3 {a low pairing in the first set beats a smaller one in the second} -body {
    set result [stage::gains [samples 0.1 2 2 {7 -0.0002 9 0.0002 10 0.0001 6 -0.0001}] 0.1]
    list [percent [dict get $result history_pct]] [dict get $result worst_history] \
        [percent [dict get $result s2 history -,-]]
} -result {0.1000 {s1 -,-} 0.0500}

test stage-math-history-4 {a larger pairing in the second set beats one in the first} -body {
    set result [stage::gains [samples 0.1 2 2 {3 0.0001 5 -0.0001 10 0.0003 6 -0.0003}] 0.1]
    list [percent [dict get $result history_pct]] [dict get $result worst_history] \
        [percent [dict get $result s1 history +,+]]
} -result {0.1500 {s2 -,-} 0.0500}

test stage-math-history-5 {the first set wins when the sizes are swapped} -body {
    set result [stage::gains [samples 0.1 2 2 {3 0.0003 5 -0.0003 10 0.0001 6 -0.0001}] 0.1]
    list [percent [dict get $result history_pct]] [dict get $result worst_history]
} -result {0.1500 {s1 +,+}}

# OFFSET
test stage-math-offset-1 {the positive offset of the first set is the larger} -body {
    set result [stage::gains [samples 0.1 2 2 {3 0.003 5 0.003 7 0.003 9 0.003
        4 -0.002 6 -0.002 8 -0.002 10 -0.002}] 0.1]
    list [percent [dict get $result s1 offset_v]] [percent [dict get $result s2 offset_v]] \
        [percent [dict get $result offset_v]] [percent [dict get $result error_pct]]
} -result {0.0030 -0.0020 0.0030 0.0000}

test stage-math-offset-2 {the negative offset of the second set is the larger} -body {
    set result [stage::gains [samples 0.1 2 2 {3 0.001 5 0.001 7 0.001 9 0.001
        4 -0.002 6 -0.002 8 -0.002 10 -0.002}] 0.1]
    percent [dict get $result offset_v]
} -result -0.0020

test stage-math-offset-3 {the negative offset of the first set is the larger} -body {
    set result [stage::gains [samples 0.1 2 2 {3 -0.003 5 -0.003 7 -0.003 9 -0.003
        4 0.002 6 0.002 8 0.002 10 0.002}] 0.1]
    percent [dict get $result offset_v]
} -result -0.0030

# BAD SAMPLES
test stage-math-gains-fail-1 {a missing period fails} -body {
    error_of {stage::gains [without [samples 0.1 2 2] 10] 0.1}
} -result {bench: set s2 has no +vid sample after a - output}

test stage-math-gains-fail-2 {a missing set fails} -body {
    error_of {stage::gains [without [samples 0.1 2 2] {4 6 8 10}] 0.1}
} -result {bench: no samples for set s2}

test stage-math-gains-fail-3 {a missing pairing fails} -body {
    error_of {stage::gains [without [samples 0.1 2 2] {7 9}] 0.1}
} -result {bench: set s1 has no +vid sample after a - output}

test stage-math-gains-fail-4 {a set without -vid samples fails} -body {
    error_of {stage::gains [without [samples 0.1 2 2] {5 9}] 0.1}
} -result {bench: set s1 has no -vid sample}

test stage-math-gains-fail-5 {two samples with the same sign and previous sign fail} -body {
    error_of {stage::gains [altered [samples 0.1 2 2] 7 previous 1] 0.1}
} -result {bench: set s1 has two +vid samples after a + output (period 7)}

test stage-math-gains-fail-6 {a zero, negative or garbled vid fails} -body {
    list [error_of {stage::gains [samples 0.1 2 2] 0}] [error_of {stage::gains [samples 0.1 2 2] -0.1}] \
        [error_of {stage::gains [samples 0.1 2 2] abc}]
} -result {{bench: vid must be a positive number, not '0'} {bench: vid must be a positive number, not '-0.1'} {bench: vid must be a positive number, not 'abc'}}

test stage-math-gains-fail-7 {an output that is not a number fails} -body {
    list [error_of {stage::gains [altered [samples 0.1 2 2] 8 vout abc] 0.1}] \
        [error_of {stage::gains [altered [samples 0.1 2 2] 8 vout nan] 0.1}]
} -result {{bench: the output of period 8 'abc' is not a number} {bench: the output of period 8 'nan' is not a number}}

test stage-math-gains-fail-8 {a sample without an output or with a bad sign fails} -body {
    set sample [dict remove [lindex [samples 0.1 2 2] 0] vout]
    list [string match {bench: sample * has no vout} [error_of {stage::gains [list $sample] 0.1}]] \
        [error_of {stage::gains [altered [samples 0.1 2 2] 4 sign 0] 0.1}] \
        [error_of {stage::gains {} 0.1}]
} -result {1 {bench: the sign of period 4 '0' is neither +1 nor -1} {bench: no samples for set s1}}

# WAVEFORMS
set steps {{0 0 10} {1e-9 1 20} {3e-9 3 0} {4e-9 3 0}}

test stage-math-value-at-1 {values between rows are interpolated} -body {
    lmap {time column} {2e-9 1 2e-9 2 0 2 4e-9 1 0.5e-9 2} {
        format %.6g [stage::value_at $steps $time $column]
    }
} -result {2 10 10 3 15}

test stage-math-value-at-2 {a time outside the rows, no rows or a missing column fails} -body {
    list [string match {bench:*outside*} [error_of {stage::value_at $steps -1e-12 1}]] \
        [string match {bench:*outside*} [error_of {stage::value_at $steps 4.001e-9 1}]] \
        [error_of {stage::value_at {} 0 1}] [error_of {stage::value_at $steps 1e-9 3}]
} -result {1 1 {bench: no rows to read at 0 s} {bench: row '0 0 10' has no column 3}}

test stage-math-average-1 {a ramp on uneven points averages to its midpoint} -body {
    set rows {}
    foreach t {0 0.1 0.5 0.55 1.3 2.0} {
        lappend rows [list $t [expr {3 * $t + 1}]]
    }
    list [percent [stage::average $rows 1 0.2 1.7]] [percent [stage::average $rows 1 0 2.0]]
} -result {3.8500 4.0000}

test stage-math-average-2 {a step on uneven points averages by the time spent at each level} -body {
    set rows {{0 0} {0.5 0} {0.5001 1} {1.2 1} {2.0 1}}
    list [format %.6f [stage::average $rows 1 0 2.0]] [format %.6f [stage::average $rows 1 0.25 1.0]]
} -result {0.749975 0.666600}

test stage-math-average-3 {a window outside the rows or an empty window fails} -body {
    set rows {{0 0} {1 1} {2 2}}
    list [string match {bench:*outside*} [error_of {stage::average $rows 1 -0.5 1}]] \
        [string match {bench:*outside*} [error_of {stage::average $rows 1 1 2.5}]] \
        [string match {bench:*empty} [error_of {stage::average $rows 1 1 1}]] \
        [string match {bench:*empty} [error_of {stage::average $rows 1 1.5 1}]]
} -result {1 1 1 1}

# GARBLED OUTPUT
test stage-math-garbled-1 {a garbled line in the middle of the output fails} -body {
    set path [file join [scratch stage_math] garbled]
    spit $path "time v1 v2 v3\n0 0.1 0.2 0.3\n1e-9 0.5 abc 3\n2e-9 0.5 0.5 3\n"
    error_of {stage::value_at [read_columns $path 4] 0.5e-9 1}
} -match glob -result {bench: cannot read line '1e-9 0.5 abc 3' of *garbled}

test stage-math-garbled-2 {an empty or missing output fails} -body {
    set folder [scratch stage_math]
    spit [file join $folder empty] ""
    list [string match {bench:*holds no data} [error_of {stage::average [read_columns [file join $folder empty] 2] 1 0 1}]] \
        [string match {bench:*missing*} [error_of {stage::average [read_columns [file join $folder none] 2] 1 0 1}]]
} -result {1 1}

test stage-math-garbled-3 {a garbled row handed over directly fails} -body {
    set rows {{0 0.1} {1e-9 abc} {2e-9 0.3}}
    list [error_of {stage::average $rows 1 0 2e-9}] [error_of {stage::slew $rows 1 0 2e-9}] \
        [error_of {stage::recovery $rows 1 0 3e-9 0.01}] [error_of {stage::value_at $rows 1e-9 1}]
} -result [lrepeat 4 {bench: value 'abc' is not a number}]

test stage-math-garbled-4 {rows that go back in time fail} -body {
    error_of {stage::slew {{0 0} {2e-9 1} {1e-9 2}} 1 0 3e-9}
} -result {bench: the rows go back in time at 1e-09 s}

# SETTLING
test stage-math-settle-error-1 {the first output is the worst} -body {
    lassign [stage::settle_error {1.001 2.001} {1 2}] pct index
    list [percent $pct] $index
} -result {0.1000 0}

test stage-math-settle-error-2 {the second output is the worst} -body {
    lassign [stage::settle_error {1.0005 -2.004} {1 -2}] pct index
    list [percent $pct] $index
} -result {0.2000 1}

test stage-math-settle-error-3 {a zero reference, unequal lengths or a missing reference run fails} -body {
    list [error_of {stage::settle_error {1 2} {1 0}}] [error_of {stage::settle_error {1 2 3} {1 2}}] \
        [error_of {stage::settle_error {1 2} {}}] [error_of {stage::settle_error {} {}}] \
        [error_of {stage::settle_error {1 x} {1 2}}]
} -result {{bench: reference output 1 is zero} {bench: 3 outputs cannot be compared with 2 reference outputs} {bench: no reference outputs} {bench: no reference outputs} {bench: output 1 'x' is not a number}}

# SLEW
test stage-math-slew-1 {a ramp reads back its slope} -body {
    set rows [waveform 1e-9 20 {expr {0.2 * $t / 1e-9}}]
    format %.4g [stage::slew $rows 1 2e-9 15e-9]
} -result 2e+08

test stage-math-slew-2 {the steepest segment is found first or last, rising or falling} -body {
    set early {{0 0} {1e-9 0.3} {2e-9 0.4} {3e-9 0.5}}
    set late {{0 0} {1e-9 0.1} {2e-9 0.2} {3e-9 -0.3}}
    list [format %.4g [stage::slew $early 1 0 3e-9]] [format %.4g [stage::slew $late 1 0 3e-9]]
} -result {3e+08 5e+08}

test stage-math-slew-3 {a window with one row fails} -body {
    set rows [waveform 1e-9 20 {expr {0.2 * $t / 1e-9}}]
    error_of {stage::slew $rows 1 2.5e-9 3.5e-9}
} -result {bench: fewer than two rows between 2.5e-09 and 3.5e-09 s}

# RECOVERY
test stage-math-recovery-1 {a decay is timed at its first row inside 10 mV} -body {
    set rows [waveform 1e-10 500 {expr {0.1 * exp(-$t / 5e-9)}}]
    format %.2f [expr {[stage::recovery $rows 1 0 48e-9 0.01] * 1e9}]
} -result 11.60

test stage-math-recovery-2 {a deviation that never recovers reads as the whole window} -body {
    set rows [waveform 1e-9 50 {expr {-0.05}}]
    format %.2f [expr {[stage::recovery $rows 1 2e-9 48e-9 0.01] * 1e9}]
} -result 46.00

test stage-math-recovery-3 {a last row just outside 10 mV reads as the whole window} -body {
    set outside {{0 0.05} {1e-9 0.02} {2e-9 0.009} {3e-9 -0.01001} {4e-9 0}}
    set inside {{0 0.05} {1e-9 0.02} {2e-9 0.009} {3e-9 -0.00999} {4e-9 0}}
    list [format %.2f [expr {[stage::recovery $outside 1 0 4e-9 0.01] * 1e9}]] \
        [format %.2f [expr {[stage::recovery $inside 1 0 4e-9 0.01] * 1e9}]]
} -result {4.00 2.00}

test stage-math-recovery-4 {a window without rows fails} -body {
    error_of {stage::recovery {{0 0} {1e-9 0}} 1 0.2e-9 0.8e-9 0.01}
} -result {bench: no rows between 2e-10 and 8e-10 s}

# COMMON MODE
test stage-math-cm-end-1 {the largest magnitude is kept with its sign in either order} -body {
    list [stage::cm_end {0.001 -0.003 0.002}] [stage::cm_end {-0.001 0.002 0.003}]
} -result {-0.003 0.003}

test stage-math-cm-end-2 {no values or a garbled value fails} -body {
    list [error_of {stage::cm_end {}}] [error_of {stage::cm_end {0.001 x}}]
} -result {{bench: no common-mode values to compare} {bench: common-mode value 'x' is not a number}}


# RESIDUE
# An ideal gain of two at vid 0.1 V, so the output before each period is 0.2 V
# times its sign, and each output carries a share of it, by set and input sign.
proc carried {shares} {
    set carried {}
    foreach sample [samples 0.1 2 2] {
        set before [expr {0.2 * [dict get $sample previous]}]
        set key "[dict get $sample set] [expr {[dict get $sample sign] > 0 ? "+" : "-"}]"
        set share [expr {[dict exists $shares $key] ? [dict get $shares $key] : 0.0}]
        set vout [expr {[dict get $sample vout] + $share * $before}]
        lappend carried [dict replace $sample before $before vout $vout]
    }
    return $carried
}

test stage-math-residue-1 {a share of the previous output reads as that percentage, for its own set and sign} -body {
    set result [stage::residue [carried {{s1 +} 0.0005}]]
    list [percent [dict get $result pct]] [dict get $result worst] [percent [dict get $result s1 -]] \
        [percent [dict get $result s2 +]]
} -result {0.0500 {s1 +vid} 0.0000 0.0000}

test stage-math-residue-2 {the step between the previous outputs is taken as it was, not as twice one of them} -body {
    # s1 at +vid: period 3 follows +0.25 V and period 7 follows -0.15 V
    set samples [altered [altered [carried {}] 3 before 0.25] 7 before -0.15]
    set samples [altered [altered $samples 3 vout 0.2003] 7 vout 0.1999]
    set result [stage::residue $samples]
    list [percent [dict get $result pct]] [dict get $result worst]
} -result {0.1000 {s1 +vid}}

test stage-math-residue-3 {a larger residue in the second set beats the first, and the other way round} -body {
    set second [stage::residue [carried {{s1 -} 0.0002 {s2 +} 0.0003}]]
    set first [stage::residue [carried {{s1 -} 0.0003 {s2 +} 0.0002}]]
    list [percent [dict get $second pct]] [dict get $second worst] [percent [dict get $first pct]] [dict get $first worst]
} -result {0.0300 {s2 +vid} 0.0300 {s1 -vid}}

test stage-math-residue-4 {within a set the larger of the two signs wins in either order} -body {
    set minus [stage::residue [carried {{s2 +} 0.0001 {s2 -} 0.0004}]]
    set plus [stage::residue [carried {{s2 +} 0.0004 {s2 -} -0.0001}]]
    list [percent [dict get $minus pct]] [dict get $minus worst] [percent [dict get $plus pct]] [dict get $plus worst] \
        [percent [dict get $plus s2 -]]
} -result {0.0400 {s2 -vid} 0.0400 {s2 +vid} 0.0100}

test stage-math-residue-fail-1 {a missing pairing or a missing set fails} -body {
    list [error_of {stage::residue [without [carried {}] 7]}] [error_of {stage::residue [without [carried {}] 6]}] \
        [error_of {stage::residue [without [carried {}] {4 6 8 10}]}] [error_of {stage::residue {}}]
} -result {{bench: set s1 has no +vid sample after a - output} {bench: set s2 has no -vid sample after a - output} {bench: set s2 has no +vid sample after a + output} {bench: set s1 has no +vid sample after a + output}}

test stage-math-residue-fail-2 {equal outputs before a pairing fail rather than divide by zero} -body {
    error_of {stage::residue [altered [carried {}] 9 before 0.2]}
} -result {bench: set s1 has equal outputs before its -vid samples, so no residue can be read}

test stage-math-residue-fail-3 {a sample without an earlier output, a garbled one or a repeated pairing fails} -body {
    set sample [dict remove [lindex [carried {}] 0] before]
    list [string match {bench: sample * has no before} [error_of {stage::residue [list $sample]}]] \
        [error_of {stage::residue [altered [carried {}] 5 before abc]}] \
        [error_of {stage::residue [altered [carried {}] 8 vout nan]}] \
        [error_of {stage::residue [altered [carried {}] 7 previous 1]}]
} -result {1 {bench: the output before period 5 'abc' is not a number} {bench: the output of period 8 'nan' is not a number} {bench: set s1 has two +vid samples after a + output (period 7)}}

# PREDICTION
proc prediction_run {opamp} {
    return [dict create corner tt expect [dict create stage {c_f 4e-12} opamp $opamp]]
}

test stage-math-expected-1 {a predicted figure is read from the corner's opamp entry} -body {
    stage::expected [prediction_run {residue_pct 0.015 supply_ma 0.9}] residue_pct
} -result 0.015

test stage-math-expected-2 {a missing key, a missing opamp entry, or a garbled, zero or negative figure fails} -body {
    list [error_of {stage::expected [prediction_run {supply_ma 0.9}] residue_pct}] \
        [error_of {stage::expected [dict create corner ss_hot expect {stage {c_f 4e-12}}] supply_ma}] \
        [error_of {stage::expected [prediction_run {supply_ma abc}] supply_ma}] \
        [error_of {stage::expected [prediction_run {supply_ma 0}] supply_ma}] \
        [error_of {stage::expected [prediction_run {supply_ma -0.9}] supply_ma}]
} -result {{bench: the prediction for corner tt holds no opamp residue_pct} {bench: the prediction for corner ss_hot holds no opamp supply_ma} {bench: the predicted opamp supply_ma 'abc' is not a number} {bench: the predicted opamp supply_ma is 0, not a positive number} {bench: the predicted opamp supply_ma is -0.9, not a positive number}}

test stage-math-ratio-1 {a ratio reads measured over predicted, and a zero or garbled prediction fails} -body {
    list [format %.4f [stage::ratio 1.1 0.88]] [stage::ratio 0.0 0.015] [error_of {stage::ratio 1.1 0}] \
        [error_of {stage::ratio 1.1 x}]
} -result {1.2500 0.0 {bench: a measured value cannot be compared with a prediction of zero} {bench: predicted value 'x' is not a number}}

cleanupTests
