namespace eval bench {
    variable root [pwd]
}

proc root {} {
    return $bench::root
}


proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "bench: $name is not set"
    }
    return $env($name)
}

proc slurp {path} {
    if {![file readable $path]} {
        error "bench: $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# PREDICTION
proc predicted {corner} {
    global env
    set path build/sizes/prediction.tcl
    if {[info exists env(AG2_PREDICTION)]} {
        set path $env(AG2_PREDICTION)
    }
    eval [slurp $path]
    if {![info exists prediction] || ![dict exists $prediction $corner]} {
        error "bench: $path holds no prediction for corner $corner"
    }
    return [dict get $prediction $corner]
}

# NGSPICE
proc simulate {folder deck} {
    spit [file join $folder .spiceinit] "set num_threads=1\n"
    spit [file join $folder bench.sp] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b bench.sp > bench.out 2>@1} message]
    cd $here
    set log [slurp [file join $folder bench.out]]
    if {$status || [regexp -nocase {\n\s*error|fatal|could not find|simulation\(s\) aborted} $log]} {
        error "bench: ngspice failed in $folder:\n$log"
    }
}

# Rows of numbers written by wrdata with a single scale.
proc read_columns {path count} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != $count || ![string is double -strict [lindex $line 0]]} {
            if {![llength $rows]} {
                continue
            }
            error "bench: cannot read line '$line' of $path"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "bench: cannot read line '$line' of $path"
            }
        }
        lappend rows $line
    }
    if {![llength $rows]} {
        error "bench: $path holds no data"
    }
    return $rows
}

proc sizes {} {
    global env
    set path build/sizes/ag2.tcl
    if {[info exists env(AG2_SIZES)]} {
        set path $env(AG2_SIZES)
    }
    eval [slurp $path]
    if {![info exists ag2]} {
        error "bench: $path sets no ag2"
    }
    return $ag2
}

# What the sign-off hands every bench run, and the sizer's figures for it.
proc context {} {
    set corner [need SIGNOFF_CORNER]
    set header [file normalize [need SIGNOFF_HEADER]]
    set netlist [file normalize [need SIGNOFF_NETLIST]]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "bench: $path is missing"
        }
    }
    return [dict create corner $corner folder [need SIGNOFF_DIR] header $header netlist $netlist \
        vdd [need SIGNOFF_VDD] expect [predicted $corner]]
}

# Runs main and turns any error into a message and a non-zero exit.
proc run {main} {
    if {[catch {$main} message]} {
        puts stderr $message
        exit 1
    }
}
