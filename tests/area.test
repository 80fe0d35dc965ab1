source [file join [file dirname [file normalize [info script]]] setup.tcl]
source layout/ag2_plan.tcl
source layout/ag2_stage.tcl
source benches/common.tcl
source benches/area.tcl

set limits [slurp signoff/ag2.toml]
regexp {name = "own_area_estimate"\s+figure = "[^"]+"\s+min = ([0-9.]+)\s+max = ([0-9.]+)} $limits - row_min row_max

proc passes {ratio} {
    global row_min row_max
    expr {$ratio >= $row_min && $ratio <= $row_max}
}

proc outline_mag {folder x0 y0 x1 y1} {
    set path [file join $folder cell.mag]
    spit $path "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX $x0 $y0 $x1 $y1\n<< end >>\n"
    return $path
}

# DRAWN STAGE
test area-stage-1 {the sizer's planned stage area is within 3% of the drawn stage} -body {
    source build/sizes/prediction.tcl
    set planned [area::planned [dict get $prediction tt]]
    set drawn [area::drawn build/mag/ag2_stage.mag]
    list [passes [expr {$planned / $drawn}]] [expr {$drawn > 50000 && $drawn < 200000}]
} -result {1 1}

test area-ratio-2 {a drawn area 3.1% either side of the plan fails the row, 2.9% passes} -body {
    set folder [scratch area-ratio]
    set planned 90000.0
    set results {}
    foreach scale {1.031 0.969 1.029 0.971} {
        set side [expr {round(sqrt($planned * $scale) * 200)}]
        set drawn [area::drawn [outline_mag $folder 0 0 $side $side]]
        lappend results [passes [expr {$planned / $drawn}]]
    }
    set results
} -result {0 0 1 1}

test area-missing-3 {a drawn cell with no outline, a garbled outline, no planned area or a netlist that is not the stage fails} -body {
    set folder [scratch area-missing]
    set path [file join $folder cell.mag]
    spit $path "magic\ntech sky130A\n<< end >>\n"
    set a [error_of {area::drawn $path}]
    set b [error_of {area::drawn [outline_mag $folder 0 0 x 100]}]
    set c [error_of {area::drawn [outline_mag $folder 0 0 0 100]}]
    set d [error_of {area::planned {stage {c_f 1e-12}}}]
    set e [error_of {area::drawn [file join $folder absent.mag]}]
    spit [file join $folder other.spice] ".subckt ag2_opamp a b\n.ends\n"
    set f [error_of {area::stage [file join $folder other.spice]}]
    spit [file join $folder stage.spice] "* stage\n.subckt ag2_stage a b\n.ends\n"
    set g [error_of {area::stage [file join $folder stage.spice]}]
    list [string match "*gives no outline*" $a] [string match "*gives the outline*" $b] \
        [string match "*empty outline*" $c] [string match "*no planned stage area*" $d] \
        [string match "*missing*" $e] [string match "*holds no ag2_stage*" $f] $g
} -result {1 1 1 1 1 1 {no error}}

# PLAN
test area-plan-4 {a missing plan input, a switch without its sizes or of unknown kind fails} -body {
    set parts [dict create array {0 0 1000 1000} tops {} bottoms {} opamp {500 200} west_pins 1 \
        east_pins 1 top_gates 1 bottom_gates 1 complements 1 escapes 0 channel 100]
    set a [catch {ag2::plan::stage $parts}]
    set b [error_of {ag2::plan::stage [dict remove $parts opamp]}]
    set c [error_of {ag2::plan::switch_size {kind tg fingers 4 l_um 0.15}}]
    set d [error_of {ag2::plan::switch_size {kind nokind fingers 4 l_um 0.15}}]
    set e [error_of {ag2::plan::switch_size {kind n l_um 0.15 finger_w_um 4}}]
    list $a [string match "*no opamp*" $b] [string match "*no p_finger_w_um*" $c] \
        [string match "*kind nokind*" $d] [string match "*no fingers*" $e]
} -result {0 1 1 1 1}

test area-plan-5 {every drawn switch cell has the size the plan gives it} -body {
    source build/sizes/ag2.tcl
    set off {}
    dict for {cell sizes} [dict get $ag2 switches] {
        if {[catch {ag2::stage::check_switch $cell $sizes} message]} {
            lappend off $message
        }
    }
    set off
} -result {}

test area-plan-6 {a cell drawn a little over two grid steps off its plan stops the build} -body {
    set folder [scratch area-plan]
    file mkdir [file join $folder build mag]
    lassign [ag2::plan::switch_size {kind n fingers 6 l_um 0.15 finger_w_um 4}] width height
    set here [pwd]
    cd $folder
    spit build/mag/probe.mag "magic\nstring FIXED_BBOX 0 0 [expr {$width + 11}] $height\n"
    set wide [error_of {ag2::stage::check_switch probe {kind n fingers 6 l_um 0.15 finger_w_um 4}}]
    spit build/mag/probe.mag "magic\nstring FIXED_BBOX 0 0 [expr {$width + 9}] $height\n"
    set near [error_of {ag2::stage::check_switch probe {kind n fingers 6 l_um 0.15 finger_w_um 4}}]
    cd $here
    list [string match "*planned*" $wide] $near
} -result {1 {no error}}

test area-stack-7 {east-aligned wells join at the tap spacing, others keep the well spacing, in either order} -body {
    set tall {100 300 1}
    set short {100 200 0}
    set well {80 300 1}
    list [ag2::plan::stack [list $tall $well] e 0 0] [ag2::plan::stack [list $well $tall] e 0 0] \
        [ag2::plan::stack [list $tall $well] w 0 0] [ag2::plan::stack [list $short $tall] w 0 0] \
        [ag2::plan::stack [list $tall $short] w 0 0]
} -result {{{-100 0 0 300} {-80 380 0 680}} {{-80 0 0 300} {-100 380 0 680}} {{0 0 100 300} {0 560 80 860}} {{0 0 100 200} {0 460 100 760}} {{0 0 100 300} {0 560 100 760}}}

cleanupTests
