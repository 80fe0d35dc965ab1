source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root sizer gmid.tcl]
source [file join $root sizer opamp.tcl]

set spec [load_spec spec/ag2.tcl]
set mim [kit::mim [dict get $spec kit]]
set tables [dict create]
set devices [dict create]
foreach corner [dict keys [dict get $spec corners]] {
    dict set tables $corner [ron::load sizer/tables $corner]
    foreach device {nfet pfet} {
        dict set devices $corner $device [gmid::load sizer/tables $device $corner]
    }
}

# The whole sizing, as sizer/size.tcl runs it
set result [sizer::size $spec $mim $tables $devices]
dict set result source spec/ag2.tcl
dict set result mim $mim
set sized [dict get $result spec]

set tau 6e-9
set p1_fall [dict get $sized amplify_window]
set read_time [expr {$p1_fall - 0.1e-9}]
set model [opamp::residue $sized $result [dict get $result opamp] $devices tt $tables $tau]

# BUILD
proc build_capacitors {corner} {
    set path build/sizes/prediction.tcl
    if {![file readable $path]} {
        error "residue: $path is missing, run tclsh sizer/size.tcl spec/ag2.tcl"
    }
    source $path
    foreach key {c_f cf_f} {
        if {![info exists prediction] || ![dict exists $prediction $corner stage $key]} {
            error "residue: $path holds no stage $key for $corner"
        }
    }
    return [list [dict get $prediction $corner stage c_f] [dict get $prediction $corner stage cf_f]]
}

proc device_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

# NGSPICE
proc simulate {folder deck} {
    spit [file join $folder .spiceinit] "set num_threads=1\n"
    spit [file join $folder residue.sp] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b residue.sp >& residue.log} message]
    cd $here
    set log [slurp [file join $folder residue.log]]
    if {$status || [regexp -nocase -line {^\s*error|fatal|could not find|simulation\(s\) aborted} $log]} {
        error "residue: ngspice failed in $folder:\n$log"
    }
    return [file join $folder residue.dat]
}

# The sample phase at tt with the hold edge of time constant tau, writing
# time and x1p - x1n up to the fall of p1.
proc run_sample {name tau c cf} {
    global env sized p1_fall
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set netlist [file normalize build/netlist/ag2_opamp.spice]
    if {![file readable $netlist]} {
        error "residue: $netlist is missing, run tclsh sizer/size.tcl spec/ag2.tcl"
    }
    set corner [dict get $sized corners tt]
    set vdd [dict get $corner vdd]
    set vcm [expr {[dict get $sized vcm_fraction] * $vdd}]
    set body [slurp tests/cases/residue_sample.sp]

    set deck "ag2_opamp sample-phase residue\n"
    append deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]\n"
    append deck ".temp [dict get $corner temp]\n.include $netlist\n"
    append deck ".param vdd=$vdd vcm=$vcm vcmx=0.30 ibias=[dict get $sized ibias]"
    append deck " swing=[dict get $sized output_swing] tau=$tau c=$c cf=$cf\n"
    append deck [string range $body [string first \n $body] end]
    append deck ".control\nset num_threads=1\ntran 10p [format %g $p1_fall] 0 10p\n"
    append deck "let dx1 = v(x1p) - v(x1n)\nset wr_singlescale\noption numdgt=9\nwrdata residue.dat dx1\nquit\n.endc\n.end\n"
    return [simulate [scratch $name] $deck]
}

# X1 ERROR
proc plain_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# Single-ended x1 error at a time, from rows of time and x1p - x1n.
proc x1_error {path time} {
    if {![file readable $path]} {
        error "residue: $path is missing"
    }
    set rows {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2 || ![plain_number [lindex $fields 0]] || ![plain_number [lindex $fields 1]]} {
            error "residue: cannot read line $number of $path"
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "residue: time does not rise at line $number of $path"
        }
        lappend rows $fields
    }
    if {![llength $rows] || [lindex $rows 0 0] > $time} {
        error "residue: $path holds no row at or before [format %g $time] s"
    }
    set previous {}
    foreach row $rows {
        lassign $row at value
        if {$at >= $time} {
            if {![llength $previous]} {
                return [expr {abs($value) / 2.0}]
            }
            lassign $previous before earlier
            set value [expr {$earlier + ($value - $earlier) * ($time - $before) / ($at - $before)}]
            return [expr {abs($value) / 2.0}]
        }
        set previous $row
    }
    error "residue: $path ends before [format %g $time] s"
}

# COMPARISON
# The simulated residue against the model's, both in percent of the previous
# output. The window is a factor of 2 either way.
proc compare_residue {path model_pct c cf swing} {
    global read_time
    if {![plain_number $model_pct] || $model_pct <= 0.0} {
        error "residue: the model's residue '$model_pct' is not a positive figure"
    }
    set x1 [x1_error $path $read_time]
    set sim_pct [expr {100.0 * $cf * $x1 / ($c * $swing)}]
    set ratio [expr {$sim_pct / $model_pct}]
    return [dict create x1_mv [expr {$x1 * 1e3}] sim_pct $sim_pct model_pct $model_pct ratio $ratio \
        within [expr {$ratio > 0.5 && $ratio < 2.0}]]
}

# Rows of x1p - x1n that hold a given single-ended error through the read time.
proc steady_rows {name x1} {
    set path [file join [scratch $name] residue.dat]
    set text ""
    foreach time {0 40e-9 47e-9 48e-9} {
        append text [format " %.9e %.9e \n" $time [expr {-2.0 * $x1}]]
    }
    spit $path $text
    return $path
}

test residue-build-1 {the built opamp netlist and stage capacitors are those of the current sizing} -body {
    set folder [scratch residue_netlist]
    write::opamp_netlist $folder $sized $result $tables
    lassign [build_capacitors tt] c cf
    list [expr {[device_lines [slurp build/netlist/ag2_opamp.spice]] eq [device_lines [slurp [file join $folder ag2_opamp.spice]]]}] \
        [expr {abs($c / [dict get $result cap tt c] - 1.0) < 1e-9}] \
        [expr {abs($cf / [dict get $result cap tt cf] - 1.0) < 1e-9}]
} -result {1 1 1}

# MODEL AGAINST SIMULATION
test residue-sim-1 {with a 6 ns hold at tt the simulated sample-phase residue is within a factor of 2 of the model} -body {
    lassign [build_capacitors tt] c cf
    set path [run_sample residue_edge $tau $c $cf]
    set out [compare_residue $path [dict get $model residue_pct] $c $cf [dict get $sized output_swing]]
    puts [format "residue-sim-1: model x1 %.4f mV, residue %.4f%%; simulated x1 %.4f mV, residue %.4f%%; ratio %.2f" \
        [dict get $model x1_mv] [dict get $model residue_pct] [dict get $out x1_mv] [dict get $out sim_pct] [dict get $out ratio]]
    dict get $out within
} -result 1

# A time constant of a second leaves the outputs where they start, so x1 must
# stay at the numerical floor.
test residue-sim-2 {without the hold edge x1 moves by less than 1% of the model's x1 error} -body {
    lassign [build_capacitors tt] c cf
    set path [run_sample residue_flat 1.0 $c $cf]
    set x1 [x1_error $path $read_time]
    puts [format "residue-sim-2: x1 %.6f mV without the edge" [expr {$x1 * 1e3}]]
    expr {$x1 * 1e3 < 0.01 * [dict get $model x1_mv]}
} -result 1

# COMPARISON CHECKS
test residue-compare-1 {an x1 error equal to the model's passes, and a model off by 2.5 either way fails} -body {
    set c [dict get $result cap tt c]
    set cf [dict get $result cap tt cf]
    set swing [dict get $sized output_swing]
    set path [steady_rows residue_steady [expr {[dict get $model x1_mv] * 1e-3}]]
    set pct [dict get $model residue_pct]
    set same [compare_residue $path $pct $c $cf $swing]
    list [expr {abs([dict get $same ratio] - 1.0) < 1e-6}] [dict get $same within] \
        [dict get [compare_residue $path [expr {2.5 * $pct}] $c $cf $swing] within] \
        [dict get [compare_residue $path [expr {$pct / 2.5}] $c $cf $swing] within]
} -result {1 1 0 0}

test residue-compare-2 {a missing, garbled, NaN or short ngspice output fails the comparison} -body {
    set c [dict get $result cap tt c]
    set cf [dict get $result cap tt cf]
    set pct [dict get $model residue_pct]
    set short [file join [scratch residue_short] residue.dat]
    spit $short " 0.000000000e+00 0.0 \n 4.000000000e-08 -2.095492903e-03 \n"
    lmap path [list [file join [scratch residue_missing] residue.dat] tests/cases/residue_garbled.dat \
        tests/cases/residue_nan.dat $short] {
        error_of {compare_residue $path $pct $c $cf 0.5}
    }
} -match glob -result {{*residue.dat is missing} {*cannot read line 5 of*} {*cannot read line 5 of*} {*ends before 4.79e-08 s}}

test residue-compare-3 {a model figure that is zero or not a number fails the comparison} -body {
    set path [steady_rows residue_model [expr {[dict get $model x1_mv] * 1e-3}]]
    list [error_of {compare_residue $path 0.0 1e-12 2e-12 0.5}] [error_of {compare_residue $path nan 1e-12 2e-12 0.5}]
} -match glob -result {{*'0.0' is not a positive figure} {*'nan' is not a positive figure}}

test residue-compare-4 {an ngspice run that cannot find the opamp fails before any output is read} -body {
    set folder [scratch residue_no_opamp]
    set deck "ag2_opamp sample-phase residue\n.include [file join $folder absent.spice]\n"
    append deck "Xdut a b c ag2_opamp\nV1 a 0 1\n.control\ntran 1n 2n\nwrdata residue.dat v(a)\nquit\n.endc\n.end\n"
    list [error_of {simulate $folder $deck}] [file exists [file join $folder residue.dat]]
} -match glob -result {{residue: ngspice failed in *} 0}

cleanupTests
