source [file join [file dirname [file normalize [info script]]] setup.tcl]
source benches/turnon.tcl

# Level of a pulse source line at a time.
proc pulse_level {line time} {
    regexp {pulse\(([^)]*)\)} $line -> arguments
    lassign $arguments low high delay rise fall width period
    if {$time < $delay} {
        return $low
    }
    set t [expr {fmod($time - $delay, $period)}]
    if {$t < $rise} {
        return [expr {$low + ($high - $low) * $t / $rise}]
    }
    if {$t < $rise + $width} {
        return $high
    }
    if {$t < $rise + $width + $fall} {
        return [expr {$high + ($low - $high) * ($t - $rise - $width) / $fall}]
    }
    return $low
}

proc levels {order name times} {
    set sources [dict create]
    foreach line [split [turnon::phase_sources 1.8 $order] \n] {
        if {$line ne ""} {
            dict set sources [lindex $line 1] $line
        }
    }
    return [lmap time $times {pulse_level [dict get $sources $name] [expr {200e-9 + $time}]}]
}

# CLOCK
test turnon-clock-1 {in the normal order p1 falls 2 ns before p2 rises, and peq covers the first 20 ns} -body {
    list [levels normal p1 {47.9e-9 48.3e-9 99.9e-9}] [levels normal p1b {47.9e-9 48.3e-9}] \
        [levels normal p2 {49.9e-9 50.3e-9 97.9e-9 98.3e-9}] [levels normal p2b {49.9e-9 50.3e-9}] \
        [levels normal peq {0.3e-9 19.9e-9 20.3e-9 50.3e-9}] [levels normal peqb {0.3e-9 20.3e-9}]
} -result {{1.8 0 0} {0 1.8} {0 1.8 1.8 0} {1.8 0} {1.8 1.8 0 0} {0 1.8}}

test turnon-clock-2 {in the wrong order p1 falls 1 ns after p2 rises, and p2 and peq keep their edges} -body {
    list [levels wrong_order p1 {48.3e-9 50.9e-9 51.3e-9 99.9e-9}] [levels wrong_order p1b {50.9e-9 51.3e-9}] \
        [levels wrong_order p2 {49.9e-9 50.3e-9 97.9e-9 98.3e-9}] [levels wrong_order peq {19.9e-9 20.3e-9}]
} -result {{1.8 1.8 0 0} {0 1.8} {0 1.8 1.8 0} {1.8 0}}

test turnon-clock-3 {an unknown edge order or a second argument fails} -body {
    list [turnon::order {}] [turnon::order wrong_order] [error_of {turnon::order right_order}] \
        [error_of {turnon::order {wrong_order wrong_order}}] [error_of {turnon::phase_sources 1.8 early}]
} -result {normal wrong_order {usage: tclsh benches/turnon.tcl ?wrong_order?} {usage: tclsh benches/turnon.tcl ?wrong_order?} {bench: unknown edge order 'early'}}

# WRONG ORDER ON THE SCHEMATIC
# The sizer's own opamp at tt with the edges in the wrong order. The output
# common mode must still end amplify within 10 mV of vcm.
test turnon-wrong-order-1 {with the header closed after the vg2 tie lets go, the common mode still ends within 10 mV} -body {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [scratch turnon_wrong_order]
    spit [file join $folder header.spice] \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.option seed=1\n"
    set settings [list SIGNOFF_CORNER tt SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_CLOAD 2e-12 \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file normalize build/netlist/ag2_opamp.spice] \
        AG2_PREDICTION [file normalize build/sizes/prediction.tcl] AG2_SIZES [file normalize build/sizes/ag2.tcl]]
    foreach {key value} $settings {
        set env($key) $value
    }
    set status [catch {exec [info nameofexecutable] benches/turnon.tcl wrong_order 2>@1} output]
    foreach {key value} $settings {
        unset -nocomplain env($key)
    }
    if {$status || ![regexp -line {^cm_error_end_mv = (\S+)$} $output -> error_mv]} {
        puts "turnon-wrong-order-1: the bench failed:\n$output"
        error "the wrong-order turn-on bench did not run"
    }
    puts "turnon-wrong-order-1: [join [regexp -all -inline -line {^\w+ = \S+$} $output] {, }]"
    expr {abs($error_mv) <= 10.0}
} -result 1

cleanupTests
