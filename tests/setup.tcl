package require tcltest
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
set root [file dirname $tests_folder]
cd $root
foreach part {kit ron core write} {
    source [file join $root sizer $part.tcl]
}

# Scratch folders live under build/, one per test file and process.
proc scratch {name} {
    global root
    set folder [file join $root build tests [pid] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc slurp {path} {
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

proc load_spec {path} {
    source $path
    return $spec
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}
