set here [file dirname [file normalize [info script]]]
source [file join $here kit.tcl]
source [file join $here ron.tcl]
source [file join $here gmid.tcl]
source [file join $here opamp.tcl]
source [file join $here core.tcl]
source [file join $here noise.tcl]
source [file join $here write.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizer/size.tcl SPEC.tcl \[-out BUILD_FOLDER\] \[-tables TABLE_FOLDER\]"
    exit 2
}

# One variable set by a Tcl file, read in a safe interpreter.
proc load_variable {path name what} {
    if {![file readable $path]} {
        error "sizer: $what $path is missing or unreadable"
    }
    set interp [interp create -safe]
    try {
        $interp invokehidden source $path
        if {![$interp eval [list info exists $name]]} {
            error "sizer: $path does not set the variable $name"
        }
        return [$interp eval [list set $name]]
    } on error message {
        error "sizer: cannot read $path: $message"
    } finally {
        interp delete $interp
    }
}

proc load_spec {path} {
    return [load_variable $path spec specification]
}

# Parasitic figures of the drawn stage, written by sizer/parasitics.tcl.
proc load_drawn {path} {
    set drawn [load_variable $path drawn "drawn parasitics"]
    foreach key {summing junction_w plates mim source} {
        if {![dict exists $drawn $key]} {
            error "sizer: $path has no $key"
        }
    }
    return $drawn
}

proc load_tables {folder spec} {
    set tables [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        set table [ron::load $folder $corner]
        foreach key {vdd temp} {
            set want [dict get $spec corners $corner $key]
            if {abs([ron::meta $table $key] - $want) > 1e-6} {
                error "sizer: table of $corner has $key = [ron::meta $table $key], the specification $want"
            }
        }
        dict set tables $corner $table
    }
    return $tables
}

proc load_devices {folder spec} {
    set devices [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        foreach device {nfet pfet} {
            dict set devices $corner $device [gmid::load $folder $device $corner]
        }
    }
    return $devices
}

proc main {argv} {
    global here
    if {![llength $argv]} {
        usage
    }
    set spec_path [lindex $argv 0]
    set out build
    set table_folder [file join $here tables]
    foreach {flag value} [lrange $argv 1 end] {
        switch -- $flag {
            -out {set out $value}
            -tables {set table_folder $value}
            default {usage}
        }
    }
    set spec [load_spec $spec_path]
    set mim [kit::mim [dict get $spec kit]]
    set tables [load_tables $table_folder $spec]
    set devices [load_devices $table_folder $spec]
    if {[dict exists $spec drawn_parasitics]} {
        set path [file join [file dirname $spec_path] [dict get $spec drawn_parasitics]]
        dict set spec drawn [load_drawn $path]
        dict set spec drawn_cp [sizer::drawn_cp $spec $devices]
        switch -- [dict get $spec cp_source] {
            drawn {dict set spec cp [dict get $spec drawn_cp]}
            placeholder {}
            default {error "sizer: cp_source is [dict get $spec cp_source], not drawn or placeholder"}
        }
    }
    set result [sizer::size $spec $mim $tables $devices]
    dict set result source $spec_path
    set gamma [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        dict set gamma $corner [noise_model::load $table_folder $corner]
    }
    dict set result noise_prediction [noise_model::prediction [dict get $result spec] $result $gamma]
    dict set result mim $mim

    write::sizes [file join $out sizes ag2.tcl] $spec $result $tables
    write::prediction [file join $out sizes prediction.tcl] $result
    write::netlists [file join $out netlist] $spec $result $tables
    if {[dict exists $result opamp]} {
        write::opamp_netlist [file join $out netlist] [dict get $result spec] $result $tables
        write::stage_netlist [file join $out netlist] $result
    }
    set report [write::report $spec $result]
    write::file [file join $out sizes report.txt] $report\n
    puts $report
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
