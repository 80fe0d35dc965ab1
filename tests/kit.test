source [file join [file dirname [file normalize [info script]]] setup.tcl]

# COPIES OF THE KIT'S MODEL FILES
# Each case copies the four files the reader uses and changes one line.
proc kit_copy {name {edit {}}} {
    set folder [scratch $name]
    set source [kit::models sky130]
    foreach file {models_global.spice parameters_cap_nom.spice parameters_cap_low.spice parameters_cap_high.spice} {
        file copy [file join $source $file] [file join $folder $file]
    }
    if {[llength $edit]} {
        lassign $edit file from to
        set path [file join $folder $file]
        set text [slurp $path]
        set count [regsub -line $from $text $to text]
        if {$count != 1} {
            error "kit_copy: pattern '$from' matched $count lines of $file"
        }
        spit $path $text
    }
    return $folder
}

test kit-corners-1 {the three MiM corners are ordered low, nominal, high} -body {
    set mim [kit::mim sky130]
    list [expr {[dict get $mim low ca] < [dict get $mim nom ca]}] \
        [expr {[dict get $mim nom ca] < [dict get $mim high ca]}] \
        [expr {[dict get $mim low dw_um] < [dict get $mim nom dw_um]}] \
        [expr {[dict get $mim nom dw_um] < [dict get $mim high dw_um]}]
} -result {1 1 1 1}

test kit-copy-1 {an unchanged copy reads as the kit} -body {
    expr {[kit::mim sky130 [kit_copy same]] eq [kit::mim sky130]}
} -result 1

test kit-sigma-1 {a copy with another sw_mm_cmim moves the sigma by its ratio} -body {
    set kit [kit::mim sky130]
    set folder [kit_copy doubled {models_global.spice {sw_mm_cmim = [0-9.eE+-]+} {sw_mm_cmim = 9.4e-3}}]
    set copy [kit::mim sky130 $folder]
    set ratio [expr {[sizer::mismatch_sigma $copy 4 20.0] / [sizer::mismatch_sigma $kit 4 20.0]}]
    expr {abs($ratio - 9.4e-3 / [dict get $kit mm]) < 1e-9}
} -result 1

test kit-sigma-2 {the sigma of C1 against C4 follows the kit's area law} -body {
    set mim [kit::mim sky130]
    set plate [expr {pow(20.0 + [dict get $mim nom dw_um], 2)}]
    set hand [expr {sqrt(2.0) * [dict get $mim mm] / sqrt(4 * $plate)}]
    expr {abs([sizer::mismatch_sigma $mim 4 20.0] / $hand - 1.0) < 1e-9}
} -result 1

test kit-missing-1 {a model file without sw_mm_cmim stops the reader} -body {
    set folder [kit_copy missing {models_global.spice {^\+ sw_mm_cmim = .*$} {+ sw_mm_cvpp_spare = 1.0e-03}}]
    error_of {kit::mim sky130 $folder}
} -match glob -result {*sw_mm_cmim is missing*}

test kit-garbled-1 {a garbled coefficient stops the reader} -body {
    set folder [kit_copy garbled {models_global.spice {sw_mm_cmim = [0-9.eE+-]+} {sw_mm_cmim = 4.7e-0q3}}]
    error_of {kit::mim sky130 $folder}
} -match glob -result {*cannot read sw_mm_cmim*}

test kit-garbled-2 {a garbled area capacitance stops the reader} -body {
    set folder [kit_copy garbled_ca {parameters_cap_low.spice {sw_cap_mim_ca = \{[^\}]*\}} {sw_cap_mim_ca = {2e-15+corner_factor*}}}]
    error_of {kit::mim sky130 $folder}
} -match glob -result {*cannot read sw_cap_mim_ca*}

test kit-missing-2 {a missing model file stops the reader} -body {
    set folder [kit_copy nofile]
    file delete [file join $folder parameters_cap_high.spice]
    error_of {kit::mim sky130 $folder}
} -match glob -result {*parameters_cap_high.spice is missing*}

test kit-name-1 {a kit other than sky130 stops the reader} -body {
    error_of {kit::mim nokit}
} -match glob -result {*unknown kit 'nokit'*}

test kit-name-2 {the sizer stops with a non-zero exit on the kit nokit} -body {
    set folder [scratch nokit]
    set spec [file join $folder nokit.tcl]
    spit $spec "[slurp spec/ag2.tcl]\ndict set spec kit nokit\n"
    list [catch {exec [info nameofexecutable] sizer/size.tcl $spec -out $folder} message] \
        [string match "*unknown kit 'nokit'*" $message]
} -result {1 1}

# EXTRACTION COUPLING
test kit-overlap-1 {the plain extraction style's metal4 over metal3 coupling is taken} -body {
    format %.1f [expr {[kit::overlap sky130 m4 m3 tests/cases/tech_overlap.tech] * 1e18}]
} -result 80.0

test kit-overlap-2 {another pair of layers in the same block is told apart} -body {
    format %.1f [expr {[kit::overlap sky130 m4 m2 tests/cases/tech_overlap.tech] * 1e18}]
} -result 20.0

test kit-overlap-3 {a missing coupling stops the reader} -body {
    error_of {kit::overlap sky130 m5 m3 tests/cases/tech_overlap.tech}
} -match glob -result {*m5 over m3 overlap is missing*}

test kit-overlap-4 {a garbled coupling stops the reader} -body {
    set folder [scratch garbled_tech]
    set path [file join $folder garbled.tech]
    spit $path [string map {"metal3 80.0" "metal3 8O.0"} [slurp tests/cases/tech_overlap.tech]]
    error_of {kit::overlap sky130 m4 m3 $path}
} -match glob -result {*cannot read*}

test kit-overlap-5 {the kit's own tech file gives one plain coupling, a small fraction of the MiM area capacitance} -body {
    set mim [kit::mim sky130]
    set ratio [expr {[dict get $mim m4_over_m3] / [dict get $mim nom ca]}]
    expr {$ratio > 0.01 && $ratio < 0.1}
} -result 1

cleanupTests
