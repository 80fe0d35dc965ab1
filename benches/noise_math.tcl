source [file join [file dirname [file dirname [file normalize [info script]]]] layout fingers.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizer noise.tcl]
source [file join [file dirname [file normalize [info script]]] stage_math.tcl]

namespace eval noise {
    variable pi 3.141592653589793
    variable gain 2.0

    # Charge probes, each a 0 V source between the named net and the device
    # ends that a switch of the given gate joins to it: {probe net far gate}.
    # Each sits on the side of the net that keeps its charge once the switch
    # opens.
    variable probes {
        reset_c1   s1_c1_top vcmx      rste_s1
        reset_c2   s1_c2_top vcmx      rste_s1
        reset_c3   s1_c3_top vcmx      rste_s1
        reset_c4   s1_c4_top vcmx      rste_s1
        sample_c1  s1_c1_top inn       p1e_s1
        sample_c4  s1_c4_top inp       p1e_s1
        carried_n  inn       s1_c4_top p2e_s1
        carried_n2 inn       s1_c2_top p2e_s1
        carried_p  inp       s1_c1_top p2e_s1
        carried_p2 inp       s1_c3_top p2e_s1
    }

    # Outputs built from the probe currents, one volt for each ampere:
    # {output {probe sign ...}}.
    variable outputs {
        qreset   {reset_c3 1 reset_c4 1 reset_c1 -1 reset_c2 -1}
        qsample  {sample_c1 1 sample_c4 -1}
        qcarried {carried_p 1 carried_p2 1 carried_n -1 carried_n2 -1}
    }
}

# NETLIST
# The body of the stage's subcircuit as logical lines, with the index range
# of its lines in the whole list.
proc noise::stage_lines {text} {
    set lines [fingers::lines $text]
    set first -1
    set last -1
    set index 0
    foreach line $lines {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "ag2_stage"} {
            set first $index
        } elseif {$first >= 0 && $last < 0 && [lindex $words 0] eq ".ends"} {
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last < 0} {
        error "bench: the netlist holds no whole subcircuit ag2_stage"
    }
    return [list $lines $first $last]
}

# An inner net of the opamp, as the stage names it: the schematic keeps the
# stage's own name, the extraction the opamp's label under xopamp_.
proc noise::net {text name} {
    lassign [stage_lines $text] lines first last
    set found {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[string index $line 0] ni {x X m M}} {
            continue
        }
        set nodes [lindex [fingers::instance $line] 0]
        foreach candidate [list $name xopamp_$name] {
            if {$candidate in $nodes && $candidate ni $found} {
                lappend found $candidate
            }
        }
    }
    if {[llength $found] != 1} {
        error "bench: the stage has [llength $found] nets named $name or xopamp_$name ([join $found {, }])"
    }
    return [lindex $found 0]
}

# The stage with its charge probes and the sources that turn their currents
# into outputs. Every probe must find at least one device.
proc noise::probe {text} {
    variable probes
    variable outputs
    lassign [stage_lines $text] lines first last
    set body [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
    set added {}
    foreach {probe net far gate} $probes {
        set node ${net}_$probe
        set count 0
        set index 0
        foreach line $body {
            if {[string index $line 0] in {x X m M}} {
                lassign [fingers::instance $line] nodes model
                if {$net in $nodes && $far in $nodes && $gate in $nodes} {
                    set position [lsearch -exact $nodes $net]
                    set nodes [lreplace $nodes $position $position $node]
                    set parameters [lrange $line [expr {[llength $nodes] + 2}] end]
                    lset body $index [join [concat [lindex $line 0] $nodes [list $model] $parameters]]
                    incr count
                }
            }
            incr index
        }
        if {!$count} {
            error "bench: no switch of gate $gate joins $net to $far for probe $probe"
        }
        lappend added "Vprobe_$probe $node $net 0"
    }
    foreach {output terms} $outputs {
        set previous 0
        set step 0
        foreach {probe sign} $terms {
            incr step
            set next [expr {$step == [llength $terms] / 2 ? $output : "${output}_$step"}]
            lappend added "H${output}_$step $next $previous Vprobe_$probe $sign"
            set previous $next
        }
    }
    set lines [concat [lrange $lines 0 $first] $body $added [lrange $lines $last end]]
    return [join $lines \n]\n
}

# SPECTRA
# Rows of frequency and density (V per root Hz) written by wrdata.
proc noise::spectrum {path} {
    set text [noise_model::text $path "bench: the noise output"]
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "bench: cannot read line '$line' of $path"
        }
        lassign $line frequency density
        stage::number $frequency "frequency in $path"
        stage::number $density "density in $path"
        if {$frequency <= 0 || $density < 0} {
            error "bench: line '$line' of $path has a frequency or density out of range"
        }
        if {[llength $rows] && $frequency <= [lindex $rows end 0]} {
            error "bench: the frequencies of $path do not rise at [format %g $frequency] Hz"
        }
        lappend rows [list $frequency $density]
    }
    if {[llength $rows] < 2} {
        error "bench: $path holds [llength $rows] points, too few to integrate"
    }
    return $rows
}

# The integral of density squared times the weight, trapezoidal in the
# logarithm of frequency. A charge output (a current) is weighted by
# 1 / (2 pi f)^2, which turns it into the charge's own spectrum.
proc noise::integral {rows weight} {
    variable pi
    if {$weight ni {voltage charge}} {
        error "bench: unknown weight '$weight'"
    }
    set sum 0.0
    set previous {}
    foreach row $rows {
        lassign $row frequency density
        set value [expr {$density * $density * $frequency}]
        if {$weight eq "charge"} {
            set value [expr {$value / pow(2.0 * $pi * $frequency, 2)}]
        }
        if {[llength $previous]} {
            lassign $previous f0 v0
            set sum [expr {$sum + 0.5 * ($value + $v0) * log($frequency / $f0)}]
        }
        set previous [list $frequency $value]
    }
    return $sum
}

# TERMS
# Input-referred variances from the integrals, by the charge equation of the
# amplify phase: out = (Qp - Qn) / C for the summing-node charges, and the
# stage gain G takes them to the input. The reset and carried outputs already
# hold Qp - Qn. The sample output holds q1 - q4 of C1 and C4, which enters
# both summing nodes with opposite signs.
proc noise::terms {integrals c} {
    variable gain
    stage::number $c "capacitance"
    if {$c <= 0} {
        error "bench: the capacitance $c is not positive"
    }
    foreach key {reset sampling opamp_sample carried amplify} {
        if {![dict exists $integrals $key]} {
            error "bench: the noise term $key is missing"
        }
        stage::number [dict get $integrals $key] "noise integral $key"
    }
    set charge [expr {1.0 / pow($gain * $c, 2)}]
    set terms [dict create \
        reset [expr {[dict get $integrals reset] * $charge}] \
        sampling [expr {[dict get $integrals sampling] * 4.0 * $charge}] \
        opamp_sample [expr {[dict get $integrals opamp_sample] * 4.0 * $charge}] \
        carried [expr {[dict get $integrals carried] * $charge}] \
        amplify [expr {[dict get $integrals amplify] / ($gain * $gain)}]]
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value}]
    }
    dict set terms total $total
    return $terms
}

proc noise::uv {variance} {
    return [expr {sqrt($variance) * 1e6}]
}

# DEVICE SHARES
# Spectra of an ASCII raw file of one noise analysis: frequency, the output
# spectrum and each device's own density, without its parts (.id, .1overf).
proc noise::raw {path} {
    set text [noise_model::text $path "bench: the noise output"]
    set header [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$header < 0 || $values < 0 || ![regexp {No\. Variables: (\d+)} $text -> count] ||
        ![regexp {No\. Points: (\d+)} $text -> points]} {
        error "bench: $path is no ASCII raw file"
    }
    set names {}
    foreach line [split [string range $text [expr {$header + 11}] $values] \n] {
        if {[llength $line] >= 2} {
            lappend names [lindex $line 1]
        }
    }
    if {[llength $names] != $count} {
        error "bench: $path names [llength $names] of its $count variables"
    }
    set numbers [string range $text [expr {$values + 8}] end]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "bench: $path holds [llength $numbers] numbers, not $points points of $count variables"
    }
    set columns [dict create]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $numbers $base] != $point} {
            error "bench: point $point of $path is out of order"
        }
        foreach name $names value [lrange $numbers [expr {$base + 1}] [expr {$base + $count}]] {
            dict lappend columns $name [stage::number $value "$name in $path"]
        }
    }
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $columns $name]} {
            error "bench: $path has no $name"
        }
    }
    # A device's total is onoise.m.xdut... for a MOSFET and onoise_r.xdut...
    # for a resistor. Its parts add a suffix after a dot or an underscore.
    set devices [dict create]
    dict for {name column} $columns {
        if {![regexp {^onoise[._](.+)$} $name -> device] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach separator {. _} {
            set cut [string last $separator $name]
            if {$cut > 0 && [dict exists $columns [string range $name 0 $cut-1]]} {
                set part 1
            }
        }
        if {!$part} {
            dict set devices $device $column
        }
    }
    return [dict create frequency [dict get $columns frequency] total [dict get $columns onoise_spectrum] \
        devices $devices]
}

# The instance of the stage that a device of the bench lies in, from its
# name under xdut (m.xdut.xf12.msky130... or m.xdut.xss1_c1_top_1.x1.m...).
proc noise::instance_of {device} {
    set parts [split [string tolower $device] .]
    set index [lsearch -exact $parts xdut]
    if {$index < 0 || $index + 1 >= [llength $parts]} {
        error "bench: device $device is not in the stage"
    }
    return [lindex $parts $index+1]
}

# Instances of the stage that a set's phase drives: its switches.
proc noise::switches {text} {
    lassign [stage_lines $text] lines first last
    set found {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[string index $line 0] ni {x X m M}} {
            continue
        }
        foreach node [lindex [fingers::instance $line] 0] {
            if {[regexp {^(p1|p1b|p1e|p2|p2b|p2e|rst|rstb|rste)_s[12]$} $node]} {
                lappend found [string tolower [lindex $line 0]]
                break
            }
        }
    }
    if {![llength $found]} {
        error "bench: the stage has no switch of a set"
    }
    return $found
}

# Rows of frequency and density of the set's switches and of the rest, whose
# squares must add up to the output's.
proc noise::shares {spectra switches} {
    set frequency [dict get $spectra frequency]
    set switch [lrepeat [llength $frequency] 0.0]
    set other $switch
    dict for {device column} [dict get $spectra devices] {
        set group [expr {[instance_of $device] in $switches ? "switch" : "other"}]
        set index 0
        foreach density $column {
            lset $group $index [expr {[lindex [set $group] $index] + $density * $density}]
            incr index
        }
    }
    set rows [dict create switch {} other {}]
    foreach f $frequency total [dict get $spectra total] a $switch b $other {
        set sum [expr {$a + $b}]
        if {abs($sum - $total * $total) > 0.01 * $total * $total + 1e-60} {
            error [format "bench: the devices' noise at %g Hz adds up to %.4g of the output's %.4g" $f $sum [expr {$total * $total}]]
        }
        dict lappend rows switch [list $f [expr {sqrt($a)}]]
        dict lappend rows other [list $f [expr {sqrt($b)}]]
    }
    return $rows
}

# PREDICTION
proc noise::expected {run} {
    set corner [dict get $run corner]
    if {[catch {dict get [dict get $run expect] noise} expect]} {
        error "bench: the prediction for corner $corner holds no noise figures"
    }
    foreach name {reset sampling opamp_sample carried amplify total} {
        if {![dict exists $expect ${name}_uv]} {
            error "bench: the prediction for corner $corner holds no noise ${name}_uv"
        }
        set value [stage::number [dict get $expect ${name}_uv] "predicted noise ${name}_uv"]
        if {$value <= 0} {
            error "bench: the predicted noise ${name}_uv is $value, not a positive number"
        }
    }
    return $expect
}
