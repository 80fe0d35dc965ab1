source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches stage.tcl]

set env(SIGNOFF_CMIS) 0.01
set env(SIGNOFF_CLOAD) 2e-12
set env(SIGNOFF_VID) 0.5

# The kit's tt models at 27 C.
proc tt_header {folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "startup test: PDK_ROOT is not set"
    }
    set base $env(PDK_ROOT)/sky130A/libs.tech/combined
    set text ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        append text ".include $base/$file\n"
    }
    append text ".temp 27\n"
    spit [file join $folder header.spice] $text
    return [file join $folder header.spice]
}

# Outputs at the end of the amplify windows of periods 3 to 6, after two
# lead-in periods from the DC operating point or from the given initial
# conditions, on the stage's extraction at tt.
proc start_run {name levels} {
    set folder [scratch $name]
    set netlist [file normalize build/extract/ag2_stage.spice]
    if {![file readable $netlist]} {
        error "startup test: $netlist is missing, run make layout"
    }
    set x1 [expr {[string first xopamp_x1p [slurp $netlist]] >= 0 ? "xopamp_x1" : "x1"}]
    set run [dict create corner tt folder $folder header [tt_header $folder] netlist $netlist vdd 1.8 \
        expect [predicted tt]]
    set timing [stage::timing 10e6 1]
    set signs [lrange $stage::sequence 0 5]
    set deck [stage::deck $run [sizes] $timing $signs wave.dat]
    if {[llength $levels]} {
        lassign $levels output stage1 summing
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
    set high [start_run startup_high {1.8 1.8 1.8}]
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

cleanupTests
