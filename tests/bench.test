source [file join [file dirname [file normalize [info script]]] setup.tcl]

# The cell benches run on ideal elements here, where the answer is known.
proc with_env {settings script} {
    global env
    foreach {key value} $settings {
        set env($key) $value
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {key value} $settings {
            unset -nocomplain env($key)
        }
    }
}

proc run_bench {name cell netlist prediction {corner tt}} {
    set folder [scratch $name]
    spit [file join $folder header.spice] "* no models needed\n"
    spit [file join $folder cell.spice] $netlist
    spit [file join $folder prediction.tcl] $prediction
    with_env [list SIGNOFF_CORNER $corner SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cell.spice] \
        AG2_PREDICTION [file join $folder prediction.tcl]] {
        set status [catch {exec [info nameofexecutable] benches/cell.tcl $cell 2>@1} output]
    }
    set figures [dict create status $status output $output]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

set switch_prediction {set prediction {tt {unit_f 500e-15 switches {
    ag2_switch_n {kind n lo_v 0.3 hi_v 0.3 worst_v 0.3 ohm 1000.0}
    ag2_switch_tg {kind tg lo_v 0.4 hi_v 1.4 worst_v 0.9 ohm 2000.0}
    ag2_switch_tg_vx1 {kind tg lo_v 0.6 hi_v 0.8 worst_v 0.8 ohm 4000.0}
    ag2_switch_tg_garbled {kind p lo_v 0.6 hi_v 0.8 worst_v 0.8 ohm 4000.0}}}}}

test bench-switch-1 {an ideal resistor reads as its value and ratio} -body {
    set out [run_bench ideal_n switch_n ".subckt ag2_switch_n a b en vss\nR1 a b 1234\n.ends\n" $switch_prediction]
    list [dict get $out status] [format %.1f [dict get $out ron_ohm]] [format %.3f [dict get $out ron_ratio]]
} -result {0 1234.0 1.234}

test bench-switch-2 {the worst point is found at the high end of the range} -body {
    set cell ".subckt ag2_switch_tg a b en enb vdd vss\nB1 a b I = v(a,b) / (1000 + 1000 * v(b))\n.ends\n"
    set out [run_bench rising switch_tg $cell $switch_prediction]
    list [dict get $out status] [format %.2f [dict get $out worst_v]] [expr {abs([dict get $out ron_ohm] - 2400) < 2}]
} -result {0 1.40 1}

test bench-switch-3 {the worst point is found at the low end of the range} -body {
    set cell ".subckt ag2_switch_tg a b en enb vdd vss\nB1 a b I = v(a,b) / (3000 - 1000 * v(b))\n.ends\n"
    set out [run_bench falling switch_tg $cell $switch_prediction]
    list [dict get $out status] [format %.2f [dict get $out worst_v]] [expr {abs([dict get $out ron_ohm] - 2600) < 2}]
} -result {0 0.40 1}

test bench-switch-4 {a peak inside the range is found} -body {
    set cell ".subckt ag2_switch_tg a b en enb vdd vss\nB1 a b I = v(a,b) / (3000 - 2000 * abs(v(b) - 0.9))\n.ends\n"
    set out [run_bench peak switch_tg $cell $switch_prediction]
    list [format %.2f [dict get $out worst_v]] [expr {abs([dict get $out ron_ohm] - 3000) < 5}] \
        [format %.2f [dict get $out ron_ratio]]
} -result {0.90 1 1.50}

test bench-switch-5 {a cell named by its position reads against its own prediction and range} -body {
    set cell ".subckt ag2_switch_tg_vx1 a b en enb vdd vss\nB1 a b I = v(a,b) / (1000 + 1000 * v(b))\n.ends\n"
    set out [run_bench position switch_tg_vx1 $cell $switch_prediction]
    list [dict get $out status] [format %.2f [dict get $out worst_v]] [format %.3f [dict get $out ron_ratio]]
} -result {0 0.80 0.450}

test bench-switch-6 {a cell that the prediction does not hold fails} -body {
    set cell ".subckt ag2_switch_tg_error a b en enb vdd vss\nR1 a b 1k\n.ends\n"
    set out [run_bench unpredicted switch_tg_error $cell $switch_prediction]
    list [dict get $out status] [string match {*no switch cell ag2_switch_tg_error*} [dict get $out output]]
} -result {1 1}

test bench-switch-7 {a cell of an unknown kind fails} -body {
    set cell ".subckt ag2_switch_tg_garbled a b en enb vdd vss\nR1 a b 1k\n.ends\n"
    set out [run_bench garbled switch_tg_garbled $cell $switch_prediction]
    list [dict get $out status] [string match {*kind 'p'*} [dict get $out output]]
} -result {1 1}

test bench-mim-1 {plate-to-plate capacitance excludes each plate's capacitance to ground} -body {
    set cell ".subckt ag2_mim_unit top bot\nC1 top bot 600f\nC2 top 0 200f\nC3 bot 0 300f\n.ends\n"
    set out [run_bench mim mim_unit $cell $switch_prediction]
    list [dict get $out status] [format %.1f [dict get $out unit_ff]] [format %.3f [dict get $out unit_ratio]]
} -result {0 600.0 1.200}

test bench-fail-1 {a missing netlist fails} -body {
    set folder [scratch nonetlist]
    spit [file join $folder header.spice] "*\n"
    spit [file join $folder prediction.tcl] $switch_prediction
    with_env [list SIGNOFF_CORNER tt SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder missing.spice] \
        AG2_PREDICTION [file join $folder prediction.tcl]] {
        set status [catch {exec [info nameofexecutable] benches/cell.tcl switch_n 2>@1} output]
    }
    list $status [string match {*missing*} $output]
} -result {1 1}

test bench-fail-2 {an ngspice error fails the bench} -body {
    set cell ".subckt ag2_switch_n a b en vss\nX1 a en b vss nokit_nfet W=1 L=1\n.ends\n"
    set out [run_bench badmodel switch_n $cell $switch_prediction]
    list [dict get $out status] [dict exists $out ron_ohm]
} -result {1 0}

test bench-fail-3 {a prediction without the corner fails} -body {
    set out [run_bench nocorner switch_n ".subckt ag2_switch_n a b en vss\nR1 a b 1k\n.ends\n" \
        $switch_prediction ss_hot]
    list [dict get $out status] [string match {*no prediction for corner ss_hot*} [dict get $out output]]
} -result {1 1}

test bench-fail-4 {an open switch fails rather than reading as a huge resistance} -body {
    set out [run_bench open switch_n ".subckt ag2_switch_n a b en vss\nR1 a 0 1k\nR2 b 0 1k\n.ends\n" $switch_prediction]
    dict get $out status
} -result 1

cleanupTests
