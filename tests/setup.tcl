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

# CORNERS
# The kit's models, temperature and supply of tt and of ss_hot, as the
# sign-off writes them, for tests that build their own decks: {process resistors capacitors rescap temp vdd}.
set kit_corners {
    tt     {tt nom nom typical__cap_typical 27 1.8}
    ss_hot {ss high high high__cap_high 125 1.62}
}

proc corner_header {folder corner} {
    global env kit_corners
    if {![info exists env(PDK_ROOT)]} {
        error "tests: PDK_ROOT is not set"
    }
    lassign [dict get $kit_corners $corner] process res cap rescap temp
    set base $env(PDK_ROOT)/sky130A/libs.tech/combined
    set text ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list \
        continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_$rescap.spice rescap/res_${rescap}__lin.spice] {
        if {![file readable $base/$file]} {
            error "tests: $base/$file is missing"
        }
        append text ".include $base/$file\n"
    }
    append text ".temp $temp\n"
    spit [file join $folder header.spice] $text
    return [file join $folder header.spice]
}
