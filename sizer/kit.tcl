namespace eval kit {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# MODEL FOLDER
proc kit::models {kit} {
    global env
    if {$kit ne "sky130"} {
        error "kit: unknown kit '$kit'; only sky130 is supported"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
}

proc kit::slurp {path} {
    if {![file readable $path]} {
        error "kit: model file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# PARAMETER LINES
# A parameter may be continued on '+' lines; each assignment is taken up to its
# comment, and a value that is not a plain number or a {nominal+corner_factor*delta}
# form is refused rather than guessed.
proc kit::parameter {path name} {
    variable number
    set found {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {![regexp "(?:^|\[\\s+.\])$name\\s*=\\s*(.*)$" $line -> rest]} {
            continue
        }
        if {[llength $found]} {
            error "kit: $name is set twice in $path"
        }
        set rest [string trim [lindex [split $rest ";"] 0]]
        if {[regexp "^($number)$" $rest -> value]} {
            set found [expr {double($value)}]
        } elseif {[regexp "^\\{($number)\\+corner_factor\\*($number)\\}" $rest -> base delta]} {
            set found [expr {double($base) + double($delta)}]
        } else {
            error "kit: cannot read $name in $path: '$line'"
        }
    }
    if {![llength $found]} {
        error "kit: $name is missing from $path"
    }
    return $found
}

# MIM DATA
# Returns the matching coefficient and, for each capacitor corner, the area
# capacitance in F/um2 and the edge growth in um.
proc kit::mim {kit {folder ""}} {
    if {$folder eq ""} {
        set folder [models $kit]
    } elseif {$kit ne "sky130"} {
        error "kit: unknown kit '$kit'; only sky130 is supported"
    }
    set data [dict create]
    set mm [parameter [file join $folder models_global.spice] sw_mm_cmim]
    if {$mm <= 0 || $mm > 0.1} {
        error "kit: sw_mm_cmim = $mm is out of any sensible range"
    }
    dict set data mm $mm
    foreach corner {nom low high} {
        set path [file join $folder parameters_cap_$corner.spice]
        set ca [parameter $path sw_cap_mim_ca]
        set dw [parameter $path sw_cap_mim_dw]
        if {$ca < 0.5e-15 || $ca > 5e-15} {
            error "kit: sw_cap_mim_ca = $ca F/um2 in $path is out of range"
        }
        if {$dw < -1e-6 || $dw > 1e-6} {
            error "kit: sw_cap_mim_dw = $dw m in $path is out of range"
        }
        dict set data $corner [dict create ca $ca dw_um [expr {$dw * 1e6}]]
    }
    return $data
}
