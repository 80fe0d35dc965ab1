source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches stage.tcl]

set env(SIGNOFF_CMIS) 0.01
set env(SIGNOFF_CLOAD) 2e-12
set env(SIGNOFF_VID) 0.5

# Outputs at the end of the amplify windows of periods 3 to 6, after two
# lead-in periods from the DC operating point or from the given initial
# conditions, on the stage's extraction.
proc start_run {name levels {corner tt}} {
    global kit_corners
    set folder [scratch $name]
    set netlist [file normalize build/extract/ag2_stage.spice]
    if {![file readable $netlist]} {
        error "startup test: $netlist is missing, run make layout"
    }
    set x1 [expr {[string first xopamp_x1p [slurp $netlist]] >= 0 ? "xopamp_x1" : "x1"}]
    set vdd [lindex [dict get $kit_corners $corner] 5]
    set run [dict create corner $corner folder $folder header [corner_header $folder $corner] netlist $netlist vdd $vdd \
        expect [predicted $corner]]
    set timing [stage::timing 10e6 1]
    set signs [lrange $stage::sequence 0 5]
    set deck [stage::deck $run [sizes] $timing $signs wave.dat]
    if {[llength $levels]} {
        lassign [lmap level $levels {expr {$level eq "vdd" ? $vdd : $level}}] output stage1 summing
        set ic ".ic v(outp)=$output v(outn)=$output v(xdut.${x1}p)=$stage1 v(xdut.${x1}n)=$stage1"
        append ic " v(xdut.inp)=$summing v(xdut.inn)=$summing\n"
        set at [string first ".control" $deck]
        set deck "[string range $deck 0 $at-1]$ic[string range $deck $at end]"
    }
    simulate $folder $deck
    set rows [read_columns [file join $folder wave.dat] 4]
    set outputs {}
    for {set k 3} {$k <= 6} {incr k} {
        lappend outputs [stage::value_at $rows [lindex [stage::amplify $timing $k] 1] 1]
    }
    return $outputs
}

proc largest_difference {a b} {
    set largest 0.0
    foreach x $a y $b {
        set largest [expr {max($largest, abs($x - $y))}]
    }
    return $largest
}

set normal [start_run startup_normal {}]

test startup-rails-high {from outputs, stage-1 outputs and summing nodes at vdd the stage reads as from its operating point after two periods} -body {
    set high [start_run startup_high {vdd vdd vdd}]
    puts [format "startup-rails-high: largest difference %.3f mV over periods 3 to 6" [expr {[largest_difference $normal $high] * 1e3}]]
    expr {[largest_difference $normal $high] < 1e-3}
} -result 1

test startup-rails-low {from outputs, stage-1 outputs and summing nodes at ground the stage reads as from its operating point after two periods} -body {
    set low [start_run startup_low {0 0 0}]
    puts [format "startup-rails-low: largest difference %.3f mV over periods 3 to 6" [expr {[largest_difference $normal $low] * 1e3}]]
    expr {[largest_difference $normal $low] < 1e-3}
} -result 1

test startup-normal {the stage from its operating point reads outputs near the ideal 1 V each period} -body {
    lmap value $normal {expr {abs(abs($value) - 1.0) < 0.01}}
} -result {1 1 1 1}

# SLOW AND HOT
# The same starts at ss_hot. Periods 3 and 4 both output +1 V after a +1 V
# period, so in the periodic state they read alike.
set slow [start_run startup_normal_ss_hot {} ss_hot]

test startup-ss_hot-rails {at ss_hot, from either rail the stage reads as from its operating point after two periods} -body {
    set high [start_run startup_high_ss_hot {vdd vdd vdd} ss_hot]
    set low [start_run startup_low_ss_hot {0 0 0} ss_hot]
    puts [format "startup-ss_hot-rails: largest difference %.3f mV from vdd and %.3f mV from ground over periods 3 to 6" \
        [expr {[largest_difference $slow $high] * 1e3}] [expr {[largest_difference $slow $low] * 1e3}]]
    list [expr {[largest_difference $slow $high] < 1e-3}] [expr {[largest_difference $slow $low] < 1e-3}]
} -result {1 1}

test startup-ss_hot-periodic {at ss_hot, from the operating point, period 3 reads as period 4 within 1 mV} -body {
    lassign $slow third fourth
    puts [format "startup-ss_hot-periodic: period 3 %.5f V, period 4 %.5f V" $third $fourth]
    expr {abs($third - $fourth) < 1e-3}
} -result 1

# Periods 11 to 16 repeat the signs of periods 1 to 6 with the same set, so
# in the periodic state period 3 reads as period 13 and period 4 as period 14.
test startup-ss_hot-repeat {at ss_hot, from the operating point, periods 3 and 4 read as periods 13 and 14 within 1 mV} -body {
    set folder [scratch startup_repeat_ss_hot]
    set netlist [file normalize build/extract/ag2_stage.spice]
    set vdd [lindex [dict get $kit_corners ss_hot] 5]
    set run [dict create corner ss_hot folder $folder header [corner_header $folder ss_hot] netlist $netlist vdd $vdd \
        expect [predicted ss_hot]]
    set timing [stage::timing 10e6 1]
    set signs [concat [lrange $stage::sequence 0 9] [lrange $stage::sequence 0 5]]
    simulate $folder [stage::deck $run [sizes] $timing $signs wave.dat]
    set rows [read_columns [file join $folder wave.dat] 4]
    set values {}
    foreach k {3 13 4 14} {
        lappend values [stage::value_at $rows [lindex [stage::amplify $timing $k] 1] 1]
    }
    lassign $values third thirteenth fourth fourteenth
    puts [format "startup-ss_hot-repeat: period 3 %.5f V against period 13 %.5f V, period 4 %.5f V against period 14 %.5f V" \
        $third $thirteenth $fourth $fourteenth]
    list [expr {abs($third - $thirteenth) < 1e-3}] [expr {abs($fourth - $fourteenth) < 1e-3}]
} -result {1 1}

cleanupTests
