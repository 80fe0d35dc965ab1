source [file join [file dirname [file normalize [info script]]] setup.tcl]

set spec [load_spec spec/ag2.tcl]
set mim [kit::mim sky130]
set tables [dict create]
foreach corner {tt ss_hot ff_cold} {
    dict set tables $corner [ron::load sizer/tables $corner]
}

# Writes a small on-resistance table whose columns are given as lists over
# 0, 0.5, 1.0, 1.5 and 2.0 V.
proc flat_table {name corner n p tg} {
    set folder [scratch $name]
    set text "# corner $corner\n# vdd 2.0\n# step_v 0.5\n# temp 27\n# nfet_w_um 4\n# pfet_w_um 8\n# l_um 0.15\n"
    append text "# columns v_v nfet_ohm pfet_ohm tg_ohm\n"
    foreach v {0.00 0.50 1.00 1.50 2.00} a $n b $p c $tg {
        append text "$v $a $b $c\n"
    }
    spit [file join $folder ron_$corner.txt] $text
    return [ron::load $folder $corner]
}

# NOISE
test sizer-c-1 {C from the noise budget matches a calculation of the three charge terms at 398 K} -body {
    set kt [expr {1.380649e-23 * 398.15}]
    set budget [expr {0.45 * pow(120e-6, 2)}]
    set parasitic [expr {0.8e-12 + 0.4e-12}]
    # 2kT/C + kT (2C + CF) / 2C^2 with CF = 2C - Cin - Cp, solved for C
    set a $budget
    set b [expr {-4.0 * $kt}]
    set c [expr {$kt * $parasitic / 2.0}]
    set hand [expr {(-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a)}]
    set sized [sizer::size_c $spec]
    list [format %.2f [expr {$hand * 1e12}]] [expr {abs($sized / $hand - 1.0) < 0.001}]
} -result {3.24 1}

test sizer-c-2 {the reset term keeps CF at C/2 when the placeholders would take it lower} -body {
    set wide [dict replace $spec cin_placeholder 3e-12 cp_placeholder 3e-12]
    set c 3e-12
    expr {[sizer::cf_for $wide $c] == $c / 2.0}
} -result 1

test sizer-c-3 {the drawn capacitors meet the charge share at 125 C with low MiM} -body {
    set result [sizer::size $spec $mim $tables]
    set noise [dict get $result noise]
    list [expr {[dict get $noise total] <= 0.45 * pow(120e-6, 2)}] \
        [expr {[dict get $noise vn] <= 120e-6 * (1 + 1e-9)}] \
        [expr {[dict get $result cap ff_cold c] >= [dict get $result c_required]}]
} -result {1 1 1}

test sizer-c-4 {halving the noise budget needs four times the capacitance} -body {
    set tight [dict replace $spec noise_uv 60]
    set ratio [expr {[sizer::size_c $tight] / [sizer::size_c $spec]}]
    expr {$ratio > 3.8 && $ratio < 4.2}
} -result 1

# UNIT CAPACITOR
test sizer-unit-1 {the unit stays within 30 um and C holds whole, even units} -body {
    set unit [sizer::size_unit $spec $mim 12e-12]
    list [expr {[dict get $unit side] <= 30.0}] [expr {[dict get $unit units] % 2}] \
        [expr {[dict get $unit units] * [sizer::unit_c $mim low [dict get $unit side]] >= 12e-12}]
} -result {1 0 1}

test sizer-unit-2 {a unit under the minimum side stops the sizer naming the noise row} -body {
    error_of {sizer::size_unit $spec $mim 0.05e-12}
} -match glob -result {*row noise*}

# FEEDBACK FACTOR
test sizer-beta-1 {beta from unequal capacitors, in both orders} -body {
    list [sizer::beta 4.0 2.0 1.0 0.5 0.5] [sizer::beta 2.0 4.0 1.0 0.5 0.5]
} -result {0.5 0.25}

test sizer-beta-2 {beta from the sized network lies near the specified quarter} -body {
    set result [sizer::size $spec $mim $tables]
    expr {abs([dict get $result beta] - 0.25) < 0.01}
} -result 1

# LEVELS
test sizer-levels-1 {vcm is half the supply at every corner} -body {
    set out {}
    foreach corner {tt ss_hot ff_cold} {
        lappend out [format %.3f [lindex [dict get [sizer::levels $spec $corner 0.3] vcm] 0]]
    }
    set out
} -result {0.900 0.810 0.990}

test sizer-levels-2 {the output range is vcm plus and minus half a volt} -body {
    lassign [dict get [sizer::levels $spec ss_hot 0.3] output] lo hi
    format "%.3f %.3f" $lo $hi
} -result {0.310 1.310}

# WORST ON-RESISTANCE
test sizer-worst-1 {the worst corner is taken when it comes first} -body {
    set pick [dict create \
        a [flat_table worst_a a {100 100 100 100 100} {inf inf inf inf inf} {90 300 90 90 90}] \
        b [flat_table worst_b b {100 100 100 100 100} {inf inf inf inf inf} {90 200 90 90 90}]]
    lassign [sizer::worst_case $pick tg {{a 0.0 2.0} {b 0.0 2.0}}] corner volts ohms
    list $corner [format %.2f $volts] [format %.1f $ohms]
} -result {a 0.50 300.0}

test sizer-worst-2 {the worst corner is taken when it comes last} -body {
    set pick [dict create \
        a [flat_table worst_c a {100 100 100 100 100} {inf inf inf inf inf} {90 90 90 200 90}] \
        b [flat_table worst_d b {100 100 100 100 100} {inf inf inf inf inf} {90 90 90 300 90}]]
    lassign [sizer::worst_case $pick tg {{a 0.0 2.0} {b 0.0 2.0}}] corner volts ohms
    list $corner [format %.2f $volts] [format %.1f $ohms]
} -result {b 1.50 300.0}

test sizer-worst-3 {a switch that does not conduct in its range stops the sizer} -body {
    set pick [dict create a [flat_table worst_e a {100 100 inf inf inf} {inf inf inf inf inf} {90 90 90 90 90}]]
    error_of {sizer::worst_case $pick n {{a 0.0 1.5}}}
} -match glob -result {*row settling*does not conduct*}

set switch_cap [dict create tt {c 3e-12 cf 5e-12} ss_hot {c 4e-12 cf 6e-12} ff_cold {c 3e-12 cf 5e-12}]

test sizer-switch-1 {a cell takes the fingers of its most demanding position, in either order} -body {
    set first [dict replace $spec switches {
        heavy {kind tg signal output phase amplify load c cell ag2_switch_tg_shared}
        light {kind tg signal output phase sample load c cell ag2_switch_tg_shared}
        node {kind n signal vcmx phase amplify load c cell ag2_switch_n}
    }]
    set last [dict replace $spec switches {
        light {kind tg signal output phase sample load c cell ag2_switch_tg_shared}
        heavy {kind tg signal output phase amplify load c cell ag2_switch_tg_shared}
        node {kind n signal vcmx phase amplify load c cell ag2_switch_n}
    }]
    set one [sizer::size_switches $first $tables $switch_cap 0.3]
    set two [sizer::size_switches $last $tables $switch_cap 0.3]
    set shared [dict get $one cells ag2_switch_tg_shared]
    list [dict get $shared binding] [dict get $two cells ag2_switch_tg_shared binding] \
        [expr {[dict get $shared fingers] == [dict get $two cells ag2_switch_tg_shared fingers]}] \
        [expr {[dict get $shared fingers] == [dict get $one positions heavy fingers]}] \
        [expr {[dict get $one positions heavy fingers] > [dict get $one positions light fingers]}] \
        [lsort [dict get $shared positions]] [dict size [dict get $one cells]]
} -result {heavy heavy 1 1 1 {heavy light} 2}

test sizer-switch-2 {the binding corner of the feedback switch is ss_hot, where R and C are highest} -body {
    set result [sizer::size $spec $mim $tables]
    dict get $result switches positions feedback corner
} -result ss_hot

test sizer-switch-3 {switch R C meets its share of the closed-loop time constant at every corner} -body {
    set result [sizer::size $spec $mim $tables]
    set budget [sizer::tau_budget $spec amplify]
    set worst 0
    foreach corner {tt ss_hot ff_cold} {
        set tau [expr {[dict get $result predict $corner switches ag2_switch_tg ohm] * [dict get $result cap $corner c]}]
        set worst [expr {max($worst, $tau / $budget)}]
    }
    expr {$worst <= 1.0 && $worst > 0.9}
} -result 1

test sizer-switch-4 {a switch over the finger limit stops the sizer naming the settling row} -body {
    error_of {sizer::size [dict replace $spec switch_fingers_max 10] $mim $tables}
} -match glob -result {*row settling*fingers*}

# Sized with the placeholder Cin, without the opamp.
set placeholder [sizer::size $spec $mim $tables]

test sizer-switch-5 {each position gets its own cell, the feedback cell is the largest and the top-plate reset carries C and CF} -body {
    set cells [dict get $placeholder switches cells]
    set fingers {}
    dict for {cell data} $cells {
        lappend fingers [dict get $data fingers]
    }
    set reset [dict get $placeholder switches positions reset]
    set cap [dict get $placeholder cap [dict get $reset corner]]
    list [dict size $cells] [expr {[dict get $cells ag2_switch_tg fingers] == [tcl::mathfunc::max {*}$fingers]}] \
        [expr {[dict get $cells ag2_switch_tg_bottom_reset fingers] < [dict get $cells ag2_switch_tg_reference fingers]}] \
        [expr {abs([dict get $reset load] - [dict get $cap c] - [dict get $cap cf]) < 1e-18}]
} -result {8 1 1 1}

test sizer-switch-10 {the top-plate reset's window ends 1.5 ns before the bottom plates', and an unknown phase fails} -body {
    set log [expr {log(1.0 / [dict get $spec settling_error_share])}]
    list [format %.3g [expr {[sizer::tau_budget $spec top_reset] * $log / 0.5}]] \
        [format %.3g [expr {([sizer::tau_budget $spec reset] - [sizer::tau_budget $spec top_reset]) * $log / 0.5}]] \
        [error_of {sizer::tau_budget $spec late_reset}]
} -result {9.65e-08 1.5e-09 {sizer: unknown phase 'late_reset'}}

test sizer-switch-6 {the finger limit holds at the largest cell's count and stops one under it} -body {
    set cap [dict get $placeholder cap]
    set vcmx [dict get $placeholder vcmx]
    set most [dict get $placeholder switches cells ag2_switch_tg fingers]
    set at [sizer::size_switches [dict replace $spec switch_fingers_max $most] $tables $cap $vcmx]
    set under [error_of {sizer::size_switches [dict replace $spec switch_fingers_max [expr {$most - 1}]] $tables $cap $vcmx}]
    list [expr {[dict get $at cells ag2_switch_tg fingers] == $most}] \
        [string match "*row settling*ag2_switch_tg needs $most fingers for position feedback*" $under]
} -result {1 1}

test sizer-switch-7 {a position without a cell fails naming the position} -body {
    set lacking [dict replace $spec switches {
        feedback {kind tg signal output phase amplify load c}
    }]
    error_of {sizer::size_switches $lacking $tables $switch_cap 0.3}
} -match glob -result {*position feedback has no cell*}

test sizer-switch-8 {a position of an unknown kind fails} -body {
    set garbled [dict replace $spec switches {
        feedback {kind p signal output phase amplify load c cell ag2_switch_tg}
    }]
    error_of {sizer::size_switches $garbled $tables $switch_cap 0.3}
} -match glob -result {*position feedback has kind 'p'*}

test sizer-switch-9 {one cell cannot serve an nfet and a transmission-gate position, in either order} -body {
    set first [dict replace $spec switches {
        node {kind n signal vcmx phase amplify load c cell ag2_switch_mixed}
        gate {kind tg signal vcm phase amplify load c cell ag2_switch_mixed}
    }]
    set last [dict replace $spec switches {
        gate {kind tg signal vcm phase amplify load c cell ag2_switch_mixed}
        node {kind n signal vcmx phase amplify load c cell ag2_switch_mixed}
    }]
    list [error_of {sizer::size_switches $first $tables $switch_cap 0.3}] \
        [error_of {sizer::size_switches $last $tables $switch_cap 0.3}]
} -match glob -result {{*ag2_switch_mixed serves both tg and n*} {*ag2_switch_mixed serves both n and tg*}}

# The Makefile and the sign-off each keep their own list of switch cells.
proc spec_cells {spec} {
    set cells {}
    dict for {name position} [dict get $spec switches] {
        lappend cells [dict get $position cell]
    }
    return [lsort -unique $cells]
}

test sizer-cells-1 {the Makefile, the sign-off library, its benches and its own rows name exactly the specification's switch cells} -body {
    set want [spec_cells $spec]
    regexp {SWITCHES = ([^\n]*(?:\\\n[^\n]*)*)} [slurp Makefile] -> make
    set make [lsort [regexp -all -inline {ag2_switch_\w+} $make]]
    set toml [slurp signoff/ag2.toml]
    regexp {cells = \[([^\]]*)\]} $toml -> library
    set library [lsort [regexp -all -inline {ag2_switch_\w+} $library]]
    set benches [lsort [lmap line [regexp -all -inline -line {^command = "tclsh benches/cell.tcl switch_\w+"} $toml] {
        regsub {^command = "tclsh benches/cell.tcl (\w+)"$} $line {ag2_\1}
    }]]
    set rows [lsort [lmap row [regexp -all -inline -line {^name = "own_switch_\w+_ron"} $toml] {
        regsub {^name = "own_(\w+)_ron"$} $row {ag2_\1}
    }]]
    list [expr {$make eq $want}] [expr {$library eq $want}] [expr {$benches eq $want}] [expr {$rows eq $want}]
} -result {1 1 1 1}

# Positions that pass the output level load it with their cells' gates.
proc output_result {positions cells} {
    return [dict create switches [dict create positions $positions cells $cells]]
}

test sizer-output-1 {the output load counts the cells of every position passing the output} -body {
    set result [output_result {
        feedback {signal output cell ag2_switch_tg}
        spare {signal output cell ag2_switch_tg_spare}
        reference {signal vcm cell ag2_switch_tg_reference}
    } {
        ag2_switch_tg {fingers 48}
        ag2_switch_tg_spare {fingers 5}
        ag2_switch_tg_reference {fingers 45}
    }]
    sizer::output_fingers $result
} -result 53

test sizer-output-2 {the sized design loads each output with the feedback cell} -body {
    set fingers [dict get $placeholder switches cells ag2_switch_tg fingers]
    list [expr {[sizer::output_fingers $placeholder] == $fingers}] \
        [expr {[sizer::position_fingers $placeholder feedback] == $fingers}]
} -result {1 1}

test sizer-output-3 {a design with no position passing the output fails} -body {
    set result [output_result {reference {signal vcm cell ag2_switch_tg_reference}} {ag2_switch_tg_reference {fingers 45}}]
    error_of {sizer::output_fingers $result}
} -match glob -result {*no switch position passes the output*}

test sizer-output-4 {an unknown position has no fingers} -body {
    set result [output_result {reference {signal vcm cell ag2_switch_tg_reference}} {ag2_switch_tg_reference {fingers 45}}]
    error_of {sizer::position_fingers $result feedback}
} -match glob -result {*no switch position 'feedback'*}

# CLOSED-LOOP TIME CONSTANT
test sizer-tau-1 {36 ns of linear settling to 0.02% gives a time constant of 4.23 ns} -body {
    format %.2f [expr {[sizer::tau_closed $spec] * 1e9}]
} -result 4.23

# AREA LIMIT
# The least noise budget that the area row allows is found by bisection, then
# specifications 1% either side of it are sized. The switch finger limit is
# lifted, because it binds before the area row does.
proc fits {spec noise} {
    global mim tables
    expr {![catch {sizer::size [dict replace $spec noise_uv $noise] $mim $tables}]}
}

test sizer-area-1 {a noise budget 1% under what the area allows fails naming the row, 1% over passes} -body {
    set lifted [dict replace $spec switch_fingers_max 100000]
    set lo 20.0
    set hi 120.0
    for {set step 0} {$step < 40} {incr step} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[fits $lifted $mid]} {
            set hi $mid
        } else {
            set lo $mid
        }
    }
    set under [error_of {sizer::size [dict replace $lifted noise_uv [expr {$hi * 0.99}]] $mim $tables}]
    list [expr {$hi > 60 && $hi < 110}] [string match {*row area*} $under] [fits $lifted [expr {$hi * 1.01}]]
} -result {1 1 1}

test sizer-area-2 {the area estimate of the array counts the units, the strip ring, the guard ring and the pins} -body {
    set area [sizer::area $spec 4 7 20.0]
    # Units of 20 um with 2 um gaps and 5 um strips at 2 um make 188 um a side.
    # The guard ring adds 0.45 um on three sides and the east pins 1.84 um.
    list [dict get $area units] [dict get $area columns] [dict get $area rows] \
        [format %.2f [dict get $area width]] [format %.2f [dict get $area height]] \
        [format %.0f [dict get $area array]]
} -result {60 8 8 190.29 188.90 35946}

# ARRAY ORDER
proc census {map} {
    set count [dict create]
    set sums [dict create]
    set row 0
    foreach line $map {
        set column 0
        foreach net $line {
            dict incr count $net
            dict lappend sums $net [list $row $column]
            incr column
        }
        incr row
    }
    return [list $count $sums]
}

test sizer-array-1 {each capacitor gets its units and the rest are dummies} -body {
    lassign [census [sizer::array_map 4 7 8 8]] count
    list [dict get $count s1_c1] [dict get $count s2_c4] [dict get $count s1_c2] \
        [dict get $count s2_cf1] [dict get $count s1_cf2] [dict get $count dummy]
} -result {4 4 4 7 7 4}

test sizer-array-2 {C1 to C4 of both sets have their centroid on the array centre} -body {
    lassign [census [sizer::array_map 4 7 8 8]] count sums
    set off {}
    foreach net {s1_c1 s1_c2 s1_c3 s1_c4 s2_c1 s2_c2 s2_c3 s2_c4} {
        set row 0.0
        set column 0.0
        foreach place [dict get $sums $net] {
            set row [expr {$row + [lindex $place 0]}]
            set column [expr {$column + [lindex $place 1]}]
        }
        set n [llength [dict get $sums $net]]
        if {abs($row / $n - 3.5) > 1e-9 || abs($column / $n - 3.5) > 1e-9} {
            lappend off $net
        }
    }
    set off
} -result {}

test sizer-array-3 {C1 and C4 sit nearest the centre, with the sets interleaved} -body {
    set map [sizer::array_map 4 7 8 8]
    lsort [list [lindex $map 3 3] [lindex $map 3 4] [lindex $map 4 3] [lindex $map 4 4]]
} -result {s1_c1 s1_c1 s2_c1 s2_c1}

test sizer-array-4 {a grid too small for the units stops the sizer} -body {
    error_of {sizer::array_map 4 7 7 8}
} -match glob -result {*no room*}

test sizer-array-5 {the array schematic holds every unit and a full dummy ring} -body {
    set folder [scratch array]
    exec [info nameofexecutable] sizer/size.tcl spec/ag2.tcl -out $folder
    set text [slurp [file join $folder netlist ag2_cap_array.spice]]
    list [regexp -all {\nXU_} $text] [regexp -all {\nXD_} $text] [regexp -all {\nXD_0_} $text] \
        [regexp -all {\nXU_0_} $text]
} -result {60 40 10 0}

# WHOLE SIZER
test sizer-run-1 {the sizer writes sizes, prediction and schematics for the default specification} -body {
    set folder [scratch run]
    exec [info nameofexecutable] sizer/size.tcl spec/ag2.tcl -out $folder
    set present {}
    foreach file {sizes/ag2.tcl sizes/prediction.tcl sizes/report.txt netlist/ag2_mim_unit.spice
                  netlist/ag2_switch_n.spice netlist/ag2_switch_n_reset.spice netlist/ag2_switch_tg.spice
                  netlist/ag2_switch_tg_input.spice netlist/ag2_switch_tg_reference.spice
                  netlist/ag2_switch_tg_bottom_reset.spice netlist/ag2_switch_tg_error.spice
                  netlist/ag2_switch_tg_vx1.spice} {
        lappend present [file exists [file join $folder $file]]
    }
    set present
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test sizer-run-2 {every number in the report names its unit} -body {
    set folder [scratch units]
    set report [exec [info nameofexecutable] sizer/size.tcl spec/ag2.tcl -out $folder]
    set units {pF fF uV um2 um V V/V ns Ohm % units C columns rows MHz dB deg mA uA}
    set bare {}
    foreach line [split $report \n] {
        set words [regexp -all -inline {[^\s,()]+} $line]
        foreach word $words next [concat [lrange $words 1 end] {{}}] previous [concat {{}} $words] {
            if {![string is double -strict $word]} {
                continue
            }
            if {$next ni $units && $previous ne "fingers"} {
                lappend bare "$word in '$line'"
            }
        }
    }
    set bare
} -result {}

test sizer-run-3 {a missing specification fails with a non-zero exit} -body {
    list [catch {exec [info nameofexecutable] sizer/size.tcl spec/none.tcl -out [scratch none]} message] \
        [string match {*missing*} $message]
} -result {1 1}

test sizer-run-4 {a missing table fails with a non-zero exit} -body {
    set folder [scratch notable]
    list [catch {exec [info nameofexecutable] sizer/size.tcl spec/ag2.tcl -out $folder -tables $folder} message] \
        [string match {*ron_tt.txt*} $message]
} -result {1 1}

test sizer-run-5 {an impossible noise budget exits non-zero naming the area row} -body {
    set folder [scratch impossible]
    set path [file join $folder tight.tcl]
    spit $path "[slurp spec/ag2.tcl]\ndict set spec noise_uv 40\n"
    file copy -force spec/ag2_parasitics.tcl $folder
    list [catch {exec [info nameofexecutable] sizer/size.tcl $path -out $folder} message] \
        [string match {*row area*} $message]
} -result {1 1}

test sizer-run-6 {a specification whose drawn parasitics are missing exits non-zero naming the file} -body {
    set folder [scratch no-drawn]
    set path [file join $folder lone.tcl]
    spit $path [slurp spec/ag2.tcl]
    list [catch {exec [info nameofexecutable] sizer/size.tcl $path -out $folder} message] \
        [string match {*drawn parasitics*ag2_parasitics.tcl is missing*} $message]
} -result {1 1}

cleanupTests
