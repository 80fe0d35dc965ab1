source [file join [file dirname [file normalize [info script]]] noise_math.tcl]

namespace eval cmloop {
    variable pi 3.141592653589793

    # Break elements: the inductor holds the sensing gates on x1 at DC and is
    # open over the sweep, and the source drives them through 1 F.
    variable break_lines {
        "Lcmbreakp %X1P% cmgatep 1e12"
        "Lcmbreakn %X1N% cmgaten 1e12"
        "Vcmbreak cmbreak 0 dc 0 ac 1"
        "Ccmbreakp cmbreak cmgatep 1"
        "Ccmbreakn cmbreak cmgaten 1"
    }
}

# NETLIST
# Moves the gates of the stage-1 loop's sensing devices, the pfets whose gate
# is x1p or x1n, onto nodes of their own, and adds the break beside them in
# the same subcircuit. The schematic keeps them in ag2_opamp, the extraction
# in ag2_stage under xopamp_.
proc cmloop::broken {text} {
    variable break_lines
    set lines [fingers::lines $text]
    set subckt ""
    set found [dict create]
    set headers [dict create]
    set index 0
    foreach line $lines {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set subckt [lindex $line 1]
            dict set headers $subckt $index
        } elseif {$word eq ".ends"} {
            set subckt ""
        } elseif {[string index $line 0] in {x X m M}} {
            lassign [fingers::instance $line] nodes model
            if {[llength $nodes] == 4 && [string match -nocase *pfet* $model]} {
                set gate [lindex $nodes 1]
                foreach {side name} {p x1p n x1n} {
                    if {$gate in [list $name xopamp_$name]} {
                        dict lappend found $subckt $index $side $gate
                    }
                }
            }
        }
        incr index
    }
    if {[dict size $found] != 1} {
        error "bench: the sensing pfets on x1p and x1n lie in [dict size $found] subcircuits, not one"
    }
    set subckt [lindex [dict keys $found] 0]
    set nets [dict create]
    foreach {index side gate} [dict get $found $subckt] {
        if {[dict exists $nets $side] && [dict get $nets $side] ne $gate} {
            error "bench: the sensing pfets of side $side have gates [dict get $nets $side] and $gate"
        }
        dict set nets $side $gate
        set line [lindex $lines $index]
        lassign [fingers::instance $line] nodes model
        set parameters [lrange $line [expr {[llength $nodes] + 2}] end]
        lset lines $index [join [concat [lindex $line 0] [lreplace $nodes 1 1 cmgate$side] [list $model] $parameters]]
    }
    foreach side {p n} {
        if {![dict exists $nets $side]} {
            error "bench: no sensing pfet has its gate on x1$side"
        }
    }

    # break lines after the subcircuit's header
    set header [expr {[dict exists $headers $subckt] ? [dict get $headers $subckt] : -1}]
    set added [lmap line $break_lines {string map [list %X1P% [dict get $nets p] %X1N% [dict get $nets n]] $line}]
    set lines [concat [lrange $lines 0 $header] $added [lrange $lines [expr {$header + 1}] end]]
    return [join $lines \n]\n
}

# FIGURES
# Rows of frequency and the loop gain's real and imaginary parts, the
# frequency rising. Returns the gain at the first row (dB), its -3 dB
# frequency, and the least margin over every fall of |T| through one, with
# the frequency of that fall. The phase is unwrapped from the first row.
proc cmloop::figures {rows} {
    variable pi
    if {[llength $rows] < 3} {
        error "bench: the loop gain has fewer than three points"
    }
    set previous_f -Inf
    set points {}
    set last_raw {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "bench: cannot read loop-gain row '$row'"
        }
        foreach value $row {
            stage::number $value "loop gain"
        }
        lassign $row f re im
        if {$f <= $previous_f} {
            error "bench: the loop gain's frequencies do not rise at [format %g $f] Hz"
        }
        set previous_f $f
        set raw [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$last_raw eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - $last_raw}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$phase + $step}]
        }
        set last_raw $raw
        lappend points [list $f [expr {hypot($re, $im)}] $phase]
    }
    lassign [lindex $points 0] - dc dc_phase
    if {$dc <= 1.0} {
        error "bench: the loop gain is [format %.3g $dc] at [format %g [lindex $points 0 0]] Hz, not above one"
    }
    if {abs($dc_phase) > 10.0} {
        error "bench: the loop gain's phase is [format %.1f $dc_phase] deg at [format %g [lindex $points 0 0]] Hz, not near zero: the loop's sense is wrong"
    }

    set pole {}
    set margin {}
    set crossover {}
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] f0 m0 p0
        lassign [lindex $points $k] f1 m1 p1
        if {$pole eq "" && $m1 <= $dc / sqrt(2.0)} {
            set pole [interpolate $f0 $m0 $f1 $m1 [expr {$dc / sqrt(2.0)}]]
        }
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f [interpolate $f0 $m0 $f1 $m1 1.0]
            set p [expr {$p0 + ($p1 - $p0) * log($f / $f0) / log($f1 / $f0)}]
            set here [expr {180.0 + $p}]
            if {$margin eq "" || $here < $margin} {
                set margin $here
                set crossover $f
            }
        }
    }
    if {$margin eq ""} {
        error "bench: the loop gain never falls through one up to [format %g [lindex $points end 0]] Hz"
    }
    if {$pole eq ""} {
        error "bench: the loop gain never falls 3 dB"
    }
    return [dict create dc_db [expr {20.0 * log10($dc)}] pole_hz $pole crossover_hz $crossover margin_deg $margin]
}

# Frequency where the magnitude passes the level, on a log-log line.
proc cmloop::interpolate {f0 m0 f1 m1 level} {
    if {$m0 == $m1} {
        return $f0
    }
    set fraction [expr {log($m0 / $level) / log($m0 / $m1)}]
    return [expr {$f0 * exp($fraction * log($f1 / $f0))}]
}
