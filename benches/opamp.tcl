source [file join [file dirname [file normalize [info script]]] common.tcl]

# Sweep rows: frequency, gain in dB, phase in degrees, gain times frequency.
proc read_sweep {path} {
    set rows [read_columns $path 4]
    if {[llength $rows] < 10} {
        error "bench: $path holds only [llength $rows] points"
    }
    return $rows
}

proc at_frequency {rows frequency column} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $frequency} {
            if {![llength $previous]} {
                return [lindex $row $column]
            }
            set t [expr {log($frequency / [lindex $previous 0]) / log([lindex $row 0] / [lindex $previous 0])}]
            return [expr {[lindex $previous $column] + $t * ([lindex $row $column] - [lindex $previous $column])}]
        }
        set previous $row
    }
    error "bench: the sweep ends below [format %g $frequency] Hz"
}

# First fall through 0 dB, with the phase unwrapped from the low end.
proc unity {rows} {
    set unwrap 0.0
    set previous {}
    foreach row $rows {
        lassign $row frequency db degrees
        if {[llength $previous]} {
            set last [lindex $previous 2]
            while {$degrees + $unwrap - $last > 180} {set unwrap [expr {$unwrap - 360}]}
            while {$degrees + $unwrap - $last < -180} {set unwrap [expr {$unwrap + 360}]}
        }
        set degrees [expr {$degrees + $unwrap}]
        if {[llength $previous] && $db <= 0 && [lindex $previous 1] > 0} {
            lassign $previous f0 d0 p0
            set t [expr {$d0 / ($d0 - $db)}]
            return [list [expr {$f0 * pow($frequency / $f0, $t)}] [expr {180.0 + $p0 + $t * ($degrees - $p0)}]]
        }
        set previous [list $frequency $db $degrees]
    }
    error "bench: the gain never falls through 0 dB"
}

# COMMON MODE
# The output common mode of one operating point, from vcm in mV.
proc cm_offset {path} {
    set rows [read_columns $path 2]
    if {[llength $rows] != 1} {
        error "bench: $path holds [llength $rows] operating points, not one"
    }
    set value [lindex $rows 0 1]
    if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "bench: the common mode '$value' in $path is not a number"
    }
    return [expr {$value * 1e3}]
}

# A common mode far from vcm would measure another operating point.
proc cm_check {offsets} {
    set limit 10.0
    set outside {}
    dict for {name offset} $offsets {
        if {abs($offset) > $limit} {
            lappend outside [format "%s %.2f mV" $name $offset]
        }
    }
    if {[llength $outside]} {
        error "bench: the output common mode is more than $limit mV from vcm ([join $outside {, }])"
    }
}

proc main {} {
    set run [context]
    dict with run {}
    set load [need SIGNOFF_CLOAD]
    set expect [dict get $expect opamp]
    set sizes [sizes]

    # the load of the amplify phase: the bench's cload and the stage's network
    set total [expr {$load + [dict get $expect network_f]}]
    set body [slurp [file join [root] benches opamp.sp]]
    set deck "ag2_opamp open-loop AC bench\n.include $header\n.include $netlist\n"
    append deck ".param vdd=$vdd vcmx=[dict get $sizes vcmx] ibias=[dict get $sizes ibias] load=$total target=0\n"
    append deck [string range $body [string first \n $body] end]
    simulate $folder $deck

    set offsets [dict create]
    foreach target {0 1 -1} name {mid high low} {
        dict set offsets cm_offset_${name}_mv [cm_offset [file join $folder op_$target]]
    }
    dict for {name offset} $offsets {
        puts [format "%s = %.3f" $name $offset]
    }
    cm_check $offsets

    set figures [dict create]
    foreach target {0 1 -1} name {dc_gain_db dc_gain_high_db dc_gain_low_db} {
        set rows [read_sweep [file join $folder ac_$target]]
        dict set figures $name [lindex $rows 0 1]
        if {$target == 0} {
            dict set figures gbw_mhz [expr {[at_frequency $rows 10e6 3] / 1e6}]
            lassign [unity $rows] frequency margin
            dict set figures unity_gain_mhz [expr {$frequency / 1e6}]
            dict set figures phase_margin_deg $margin
        }
    }
    foreach name {dc_gain_db dc_gain_high_db dc_gain_low_db gbw_mhz unity_gain_mhz phase_margin_deg} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
    puts [format "predicted_unity_gain_mhz = %.4g" [dict get $expect unity_gain_mhz]]
    puts [format "predicted_phase_margin_deg = %.4g" [dict get $expect phase_margin_deg]]
    puts [format "phase_margin_delta_deg = %.3f" [expr {[dict get $figures phase_margin_deg] - [dict get $expect phase_margin_deg]}]]
    puts [format "predicted_gbw_mhz = %.4g" [dict get $expect gbw_mhz]]
    puts [format "predicted_dc_gain_db = %.4g" [dict get $expect dc_gain_db]]
    puts [format "gbw_ratio = %.4f" [expr {[dict get $figures gbw_mhz] / [dict get $expect gbw_mhz]}]]
    puts [format "dc_gain_delta_db = %.3f" [expr {[dict get $figures dc_gain_db] - [dict get $expect dc_gain_db]}]]
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    run main
}
