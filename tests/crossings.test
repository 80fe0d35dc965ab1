source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches crossings.tcl]

# CROSSING LIST
test crossings-list {every crossing of the list lies inside the specification's ranges, once each} -body {
    crossings::check $crossings::list
} -result {ss_1v62_cold ss_1v98_cold ff_1v62_hot ff_1v98_hot ss_1v98_hot ff_1v62_cold ss_passive_low ff_passive_high}

test crossings-outside {a supply of 1.5 V, a temperature of 150 C, an unknown process or a twice-listed crossing is refused} -body {
    list [error_of {crossings::check {low ag2 ss_hot {vdd=1.5} ss 1.5 -40 high}}] \
        [error_of {crossings::check {hot ag2 ff_cold {temp=150} ff 1.98 150 low}}] \
        [error_of {crossings::check {skew ag2 tt {} sf 1.8 27 nom}}] \
        [error_of {crossings::check {a ag2 tt {} tt 1.8 27 nom a ag2 tt {} tt 1.8 27 nom}}]
} -result {{crossings: low has vdd 1.5, outside the specification's 1.62 to 1.98} {crossings: hot has temp 150, outside the specification's -40 to 125} {crossings: skew has process 'sf', outside ss to ff} {crossings: a is listed twice}}

test crossings-edges {the ends of the ranges are inside} -body {
    crossings::check {a ag2 ss_hot {temp=-40} ss 1.62 -40 high b ag2 ff_cold {temp=125} ff 1.98 125 low}
} -result {a b}

# SIGNOFF SIM OUTPUT
set printed {stage ss_hot temp=-40.0: gain_error_pct=100, idd_ma=2.6699
row gain_error, missed: 100.0002 % (at most 0.1) at ss_hot temp=-40.0
row supply_current, met: 1.2 mA (at most 1.5) at ss_hot temp=-40.0
Not a sign-off. Extracted netlists; runs in build/signoff/ag2.sim.stage/spec}

test crossings-parse {figures and row verdicts are read from signoff sim's output} -body {
    set result [crossings::parse $printed stage]
    list [dict get $result figures] [dict keys [dict get $result rows]] [lindex [dict get $result rows gain_error] 0]
} -result {{gain_error_pct 100 idd_ma 2.6699} {gain_error supply_current} missed}

test crossings-failed-run {a bench whose command failed gives no figure and fails} -body {
    error_of {crossings::parse {stage ss_hot: the command of bench stage exited with 1: Error; see x
row gain_error, not measured: 1 of 1 runs gave no value} stage}
} -result {crossings: stage ss_hot: the command of bench stage exited with 1: Error; see x}

test crossings-no-figure {output without the bench's figures fails, and never reads as met} -body {
    error_of {crossings::parse {row gain_error, met: 0.05 % (at most 0.1) at tt} stage}
} -result {crossings: bench stage printed no figure}

test crossings-garbled {a garbled figure fails} -body {
    error_of {crossings::parse {stage tt: gain_error_pct=high} stage}
} -result {crossings: cannot read 'gain_error_pct=high' of bench stage}

# TABLE
test crossings-table-failure {a crossing without a figure is written as such in the table} -body {
    set results [dict create]
    foreach bench $crossings::benches {
        dict set results a $bench [dict create failure "no figure at all"]
    }
    set text [crossings::table $results {a ag2 tt {} tt 1.8 27 nom} abc1234]
    list [string match {*commit abc1234*} $text] [regexp -all {no figure: no figure at all} $text]
} -result {1 13}

cleanupTests
