source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval turnon {
    variable period 100e-9
    # The stage bench's phase-line edge (benches/stage.tcl)
    variable edge 0.1e-9
}

# CLOCK
# p1 is high from 0 to 48 ns, p2 from 50 to 98 ns and peq from 0 to 20 ns of
# each period. In the wrong order the opamp's p1 falls 1 ns after p2 rises, so
# the header and foot close after the vg2 tie has let go.
proc turnon::p1_end {order} {
    switch -- $order {
        normal {return 48e-9}
        wrong_order {return 51e-9}
    }
    error "bench: unknown edge order '$order'"
}

proc turnon::pulse {name vdd start stop {inverted 0}} {
    variable period
    variable edge
    lassign [expr {$inverted ? [list $vdd 0] : [list 0 $vdd]}] low high
    return [format "V%s %s 0 pulse(%s %s %.6g %.6g %.6g %.6g %.6g)\n" $name $name $low $high \
        $start $edge $edge [expr {$stop - $start - $edge}] $period]
}

proc turnon::phase_sources {vdd order} {
    set p1_end [p1_end $order]
    set text ""
    append text [pulse p1 $vdd 0 $p1_end]
    append text [pulse p1b $vdd 0 $p1_end 1]
    append text [pulse p2 $vdd 50e-9 98e-9]
    append text [pulse p2b $vdd 50e-9 98e-9 1]
    append text [pulse peq $vdd 0 20e-9]
    append text [pulse peqb $vdd 0 20e-9 1]
    return $text
}

proc turnon::order {arguments} {
    switch -- [llength $arguments] {
        0 {return normal}
        1 {
            if {[lindex $arguments 0] eq "wrong_order"} {
                return wrong_order
            }
        }
    }
    error "usage: tclsh benches/turnon.tcl ?wrong_order?"
}

proc turnon::end_index {rows time} {
    set index 0
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            return [expr {max(0, $index - 1)}]
        }
        incr index
    }
    error "bench: the transient ends before [format %g $time] s"
}

proc turnon::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# The third period is measured: p2 rises at 250 ns and falls at 298 ns.
proc main {} {
    global argv
    set order [turnon::order $argv]
    set run [context]
    dict with run {}
    set cload [need SIGNOFF_CLOAD]
    set expect [dict get $expect opamp]
    set sizes [sizes]

    set body [slurp [file join [root] benches turnon.sp]]
    set deck "ag2_opamp turn-on bench\n.include $header\n.include $netlist\n"
    append deck ".param vdd=$vdd vcmx=[dict get $sizes vcmx] ibias=[dict get $sizes ibias]"
    append deck " load=[dict get $expect network_f] cload=$cload beta=[dict get $expect beta]\n"
    append deck [string range $body [string first \n $body] end]
    append deck "\n* PHASES\n" [turnon::phase_sources $vdd $order]
    append deck ".control\nset num_threads=1\nset wr_singlescale\noption numdgt=7\n"
    append deck "tran 0.02n 300n 0 0.02n\nlet cm = (v(op) + v(on)) / 2 - v(vcm)\nlet idd = -i(vdd)\n"
    append deck "wrdata turnon cm idd\nquit\n.endc\n.end\n"
    simulate $folder $deck

    set rows [read_columns [file join $folder turnon] 3]
    set start 250e-9
    set stop 298e-9
    set settled {}
    set sample {}
    set amplify {}
    foreach row $rows {
        lassign $row time cm idd
        if {$time >= 200e-9 && $time < 248e-9} {
            lappend sample $idd
        }
        if {$time >= $start && $time < $stop} {
            lappend amplify $idd
            if {abs($cm) > 0.01} {
                set settled {}
            } elseif {![llength $settled]} {
                set settled $time
            }
        }
    }
    if {![llength $sample] || ![llength $amplify]} {
        error "bench: the transient does not cover the third period"
    }
    # A common mode still outside the band at the end of the window reads as
    # the whole window, the least the recovery can take.
    if {![llength $settled]} {
        set settled $stop
    }
    puts [format "cm_recovery_ns = %.3f" [expr {($settled - $start) * 1e9}]]
    puts [format "cm_error_end_mv = %.2f" [expr {[lindex $rows [turnon::end_index $rows $stop] 1] * 1e3}]]
    puts [format "idd_sample_ma = %.4f" [expr {[turnon::mean $sample] * 1e3}]]
    puts [format "idd_amplify_ma = %.4f" [expr {[turnon::mean $amplify] * 1e3}]]
    if {$order ne "normal"} {
        puts "# edges in the order $order"
    }
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    run main
}
