set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder common.tcl]

namespace eval crossings {
    variable ranges {vdd {1.62 1.98} temp {-40 125}}
    variable processes {ss tt ff}

    # Each crossing runs at a signed-off corner moved by --at, or at a corner
    # of signoff/crossings.toml for the passive corners, which --at cannot move.
    # {name config corner at process vdd temp cap}
    variable list {
        ss_1v62_cold   ag2       ss_hot          {temp=-40}          ss 1.62 -40 high
        ss_1v98_cold   ag2       ss_hot          {temp=-40 vdd=1.98} ss 1.98 -40 high
        ff_1v62_hot    ag2       ff_cold         {temp=125 vdd=1.62} ff 1.62 125 low
        ff_1v98_hot    ag2       ff_cold         {temp=125}          ff 1.98 125 low
        ss_1v98_hot    ag2       ss_hot          {vdd=1.98}          ss 1.98 125 high
        ff_1v62_cold   ag2       ff_cold         {vdd=1.62}          ff 1.62 -40 low
        ss_passive_low crossings ss_passive_low  {}                  ss 1.8  27  low
        ff_passive_high crossings ff_passive_high {}                 ff 1.8  27  high
    }

    # The shortest bench of every block.
    variable benches {
        switch_n switch_n_reset switch_tg switch_tg_input switch_tg_reference
        switch_tg_bottom_reset switch_tg_error switch_tg_vx1 opamp turnon cmloop stage settle
    }

    # Figures printed in the table for each bench
    variable shown {
        switch {ron_ohm worst_v}
        opamp {dc_gain_db unity_gain_mhz phase_margin_deg}
        turnon {cm_recovery_ns cm_error_end_mv}
        cmloop {sample_margin_deg sample_crossover_mhz}
        stage {gain_error_pct gain_error_history_pct idd_ma cm_end_mv}
        settle {settle_error_pct settle_time_ns}
    }
}

# CROSSING LIST
# Every crossing must lie inside the specification's ranges.
proc crossings::check {entries} {
    variable ranges
    variable processes
    set names {}
    foreach {name config corner at process vdd temp cap} $entries {
        if {$process ni $processes} {
            error "crossings: $name has process '$process', outside ss to ff"
        }
        foreach key {vdd temp} {
            lassign [dict get $ranges $key] low high
            set value [set $key]
            if {![string is double -strict $value] || $value < $low || $value > $high} {
                error "crossings: $name has $key $value, outside the specification's $low to $high"
            }
        }
        if {$cap ni {low nom high}} {
            error "crossings: $name has MiM corner '$cap'"
        }
        if {$name in $names} {
            error "crossings: $name is listed twice"
        }
        lappend names $name
    }
    return $names
}

# SIGNOFF SIM OUTPUT
# The figures of the first line ("BENCH CORNER: name=value, ...") and the
# verdict of every row.
proc crossings::parse {text bench} {
    set figures [dict create]
    set rows [dict create]
    set found 0
    foreach line [split $text \n] {
        if {[regexp "^$bench \[^:\]+: (.*)$" $line -> list]} {
            if {[string match "the command of bench*" $list]} {
                error "crossings: $line"
            }
            set found 1
            foreach item [split $list ,] {
                set item [string trim $item]
                if {![regexp {^(\w+)=(\S+)$} $item -> key value] || ![string is double -strict $value]} {
                    error "crossings: cannot read '$item' of bench $bench"
                }
                dict set figures $key $value
            }
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row verdict detail]} {
            dict set rows $row [list $verdict $detail]
        }
    }
    if {!$found || ![dict size $figures]} {
        error "crossings: bench $bench printed no figure"
    }
    return [dict create figures $figures rows $rows]
}

# One bench at one crossing.
proc crossings::run {config corner at bench} {
    set command [list signoff sim signoff/$config.toml $bench --corner $corner --samples 0]
    foreach item $at {
        lappend command --at $item
    }
    set status [catch {exec {*}$command 2>@1} text]
    if {$status && ![regexp -line {^row } $text]} {
        error "crossings: [join $command] failed:\n$text"
    }
    return [parse $text $bench]
}

# PREDICTION
# The passive crossings have no prediction of their own. Each takes the one of
# the signed-off corner of its process, with the capacitors and the unit at
# its own MiM corner, since the stage bench sets the mismatch from C.
proc crossings::prediction {path entries} {
    source [file join [root] sizer kit.tcl]
    source [file join [root] sizer core.tcl]
    set source [slurp build/sizes/prediction.tcl]
    eval $source
    set sizes [sizes]
    set mim [kit::mim [dict get $sizes kit]]
    set side [dict get $sizes unit w_um]
    set units [dict get $sizes array units_c]
    set cf_units [dict get $sizes array units_cf]
    foreach {name config corner at process vdd temp cap} $entries {
        if {[dict exists $prediction $corner]} {
            continue
        }
        set base [dict get {ss ss_hot tt tt ff ff_cold} $process]
        set entry [dict get $prediction $base]
        set unit [sizer::unit_c $mim $cap $side]
        dict set entry stage c_f [expr {$units * $unit}]
        dict set entry stage cf_f [expr {$cf_units * $unit}]
        dict set entry unit_f [sizer::unit_extracted $mim $cap $side]
        dict set prediction $corner $entry
    }
    spit $path "set prediction [list $prediction]\n"
}

# TABLE
proc crossings::table {results entries commit} {
    variable benches
    variable shown
    set text "Crossings of the specification's ranges\n=======================================\n\n"
    append text "Generated by benches/crossings.tcl (make crossings) on the layout of commit $commit, with signoff sim at "
    append text "each crossing and no mismatch samples. A crossing of temperature and supply is a signed-off corner moved by --at. "
    append text "The passive crossings are corners of signoff/crossings.toml, with the prediction of the signed-off corner "
    append text "of the same process and the capacitors at their own MiM corner. Prediction rows (the ratios) compare with "
    append text "the figures the sizer predicts for the signed-off corners, so they say little at a crossing.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n   * - crossing\n     - process, supply, temperature, MiM\n     - moved from\n"
    foreach {name config corner at process vdd temp cap} $entries {
        append text "   * - $name\n     - $process, $vdd V, $temp C, $cap\n     - $corner [join $at { }]\n"
    }
    foreach bench $benches {
        set keys [dict get $shown [expr {[string match switch* $bench] ? "switch" : $bench}]]
        append text "\n$bench\n[string repeat - [string length $bench]]\n\n"
        append text ".. list-table::\n   :header-rows: 1\n\n   * - crossing\n"
        foreach key $keys {
            append text "     - $key\n"
        }
        append text "     - rows\n"
        foreach {name - - - - - - -} $entries {
            set result [dict get $results $name $bench]
            append text "   * - $name\n"
            if {[dict exists $result failure]} {
                foreach key $keys {
                    append text "     -\n"
                }
                append text "     - no figure: [dict get $result failure]\n"
                continue
            }
            foreach key $keys {
                set figures [dict get $result figures]
                append text "     - [expr {[dict exists $figures $key] ? [dict get $figures $key] : {}}]\n"
            }
            set parts {}
            dict for {row verdict} [dict get $result rows] {
                lappend parts "$row [lindex $verdict 0]"
            }
            append text "     - [expr {[llength $parts] ? [join $parts {, }] : {none}}]\n"
        }
    }
    return $text
}

proc main {} {
    global argv env
    set entries $crossings::list
    if {[llength $argv] && [lindex $argv 0] eq "--check"} {
        puts [join [crossings::check $entries] \n]
        return
    }
    crossings::check $entries
    set path [file normalize build/crossings/prediction.tcl]
    file mkdir [file dirname $path]
    crossings::prediction $path $entries
    set env(AG2_PREDICTION) $path

    set results [dict create]
    set failed 0
    foreach {name config corner at process vdd temp cap} $entries {
        foreach bench $crossings::benches {
            if {[catch {crossings::run $config $corner $at $bench} result]} {
                set result [dict create failure [lindex [split $result \n] 0]]
                incr failed
            }
            dict set results $name $bench $result
            puts "$name $bench: [expr {[dict exists $result failure] ? [dict get $result failure] : [dict get $result rows]}]"
        }
    }
    set commit [string trim [exec git describe --always --dirty]]
    spit doc/crossings.rst [crossings::table $results $entries $commit]
    if {$failed} {
        error "crossings: $failed bench runs gave no figure"
    }
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    run main
}
