source [file join [file dirname [file normalize [info script]]] common.tcl]

# SWITCH
# On-resistance across the cell's signal range with 1 mV between its ends, the
# gates fully on and the bodies at the rails; the worst point is reported.
proc switch_bench {cell folder header netlist vdd expect} {
    if {![dict exists $expect switches $cell]} {
        error "bench: the prediction holds no switch cell $cell"
    }
    set expect [dict get $expect switches $cell]
    set lo [dict get $expect lo_v]
    set hi [dict get $expect hi_v]
    switch -- [dict get $expect kind] {
        n {set instance "X1 d s vdd 0 $cell"}
        tg {set instance "X1 d s vdd 0 vdd 0 $cell"}
        default {error "bench: switch cell $cell has kind '[dict get $expect kind]', expected n or tg"}
    }
    set step 0.005
    set points [expr {max(1, int(ceil(($hi - $lo) / $step - 1e-9)))}]
    set deck "ag2 switch bench\n.include $header\n.include $netlist\n"
    append deck "Vsupply vdd 0 $vdd\nVpass mid 0 $lo\n"
    append deck "Vdrain d mid 0.5m\nVsource mid s 0.5m\n$instance\n"
    append deck ".control\n"
    if {$points > 1 || $hi > $lo} {
        append deck "dc vpass $lo $hi [expr {($hi - $lo) / $points}]\n"
    } else {
        append deck "dc vpass $lo $lo 0.01\n"
    }
    append deck "let through = -(i(vdrain) + i(vsource)) / 2\n"
    append deck "let ohm = (v(d) - v(s)) / through\n"
    append deck "let leak = abs(i(vsource) - i(vdrain)) / 2\n"
    append deck "set wr_singlescale\noption numdgt=7\nwrdata ron.dat ohm leak through\nquit\n.endc\n.end\n"
    simulate $folder $deck
    set worst {}
    foreach row [read_columns [file join $folder ron.dat] 4] {
        lassign $row volts ohms leak through
        if {$volts < $lo - 1e-6 || $volts > $hi + 1e-6} {
            continue
        }
        if {$ohms <= 0} {
            error "bench: non-positive on-resistance $ohms Ohm at $volts V"
        }

        # Current that leaves one end and not the other has not passed the switch.
        if {$leak > 0.01 * abs($through)} {
            error "bench: [format %.3g $leak] A of the end currents does not pass the switch at $volts V"
        }
        if {![llength $worst] || $ohms > [lindex $worst 1]} {
            set worst [list $volts $ohms]
        }
    }
    lassign $worst volts ohms
    set want [dict get $expect ohm]
    puts [format "ron_ohm = %.4g" $ohms]
    puts [format "worst_v = %.3f" $volts]
    puts [format "predicted_ohm = %.4g" $want]
    puts [format "ron_ratio = %.4f" [expr {$ohms / $want}]]
}

# MIM UNIT
# Plate-to-plate capacitance from the current into the grounded bottom plate, so
# that each plate's capacitance to the substrate stays out of the figure.
proc mim_bench {folder header netlist expect} {
    set frequency 1e6
    set deck "ag2 MiM unit bench\n.include $header\n.include $netlist\n"
    append deck "Vtop top 0 dc 0 ac 1\nVbottom bot 0 dc 0\nX1 top bot ag2_mim_unit\n"
    append deck ".control\nac lin 1 $frequency $frequency\n"
    append deck "let farad = mag(i(vbottom)) / (2 * pi * $frequency)\n"
    append deck "set wr_singlescale\noption numdgt=7\nwrdata cap.dat farad\nquit\n.endc\n.end\n"
    simulate $folder $deck
    set rows [read_columns [file join $folder cap.dat] 2]
    set farad [lindex $rows 0 1]
    set want [dict get $expect unit_f]
    puts [format "unit_ff = %.4g" [expr {$farad * 1e15}]]
    puts [format "predicted_ff = %.4g" [expr {$want * 1e15}]]
    puts [format "unit_ratio = %.4f" [expr {$farad / $want}]]
}

proc main {} {
    global argv
    if {[llength $argv] != 1} {
        error "usage: tclsh benches/cell.tcl switch_NAME|mim_unit"
    }
    set run [context]
    dict with run {}
    set name [lindex $argv 0]
    if {$name eq "mim_unit"} {
        mim_bench $folder $header $netlist $expect
    } elseif {[string match switch_* $name]} {
        switch_bench ag2_$name $folder $header $netlist $vdd $expect
    } else {
        error "bench: unknown cell bench '$name'"
    }
}

run main
