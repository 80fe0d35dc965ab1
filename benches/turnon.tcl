source [file join [file dirname [file normalize [info script]]] common.tcl]

# The third period is measured: p2 rises at 250 ns and falls at 298 ns.
proc main {} {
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
    puts [format "cm_error_end_mv = %.2f" [expr {[lindex $rows [end_index $rows $stop] 1] * 1e3}]]
    puts [format "idd_sample_ma = %.4f" [expr {[mean $sample] * 1e3}]]
    puts [format "idd_amplify_ma = %.4f" [expr {[mean $amplify] * 1e3}]]
}

proc end_index {rows time} {
    set index 0
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            return [expr {max(0, $index - 1)}]
        }
        incr index
    }
    error "bench: the transient ends before [format %g $time] s"
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

run main
