namespace eval kit {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# KIT FOLDERS
proc kit::root {kit} {
    global env
    if {$kit ne "sky130"} {
        error "kit: unknown kit '$kit'; only sky130 is supported"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech]
}

proc kit::models {kit} {
    return [file join [root $kit] combined continuous]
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

# EXTRACTION COUPLING
# Magic counts the top-plate metal (metal4) over the bottom plate (metal3) as
# wiring capacitance on top of the MiM model, so a unit extracts about 4% above
# the model. The sizer adds the same area term to predict the extracted unit.
proc kit::tech {kit} {
    return [file join [root $kit] magic sky130A.tech]
}

# The plain ngspice extraction style is the one the sign-off uses, so only
# lines under a variants list that holds () or * count.
proc kit::overlap {kit upper lower {path ""}} {
    variable number
    if {$path eq ""} {
        set path [tech $kit]
    }
    set found {}
    set section ""
    set plain 1
    set wanted [list all$upper metal[string index $upper end] all$lower metal[string index $lower end]]
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            extract - drc - cifoutput - cifinput - styles - plot - mzrouter - wiring - router {
                set section [lindex $words 0]
                set plain 1
            }
            variants {
                set plain [regexp {(^|,)(\(\)|\*)(,|$)} [lindex $words 1]]
            }
        }
        if {$section ne "extract" || !$plain} {
            continue
        }
        if {[lindex $words 0] ne "defaultoverlap" || [lrange $words 1 4] ne $wanted} {
            continue
        }
        if {[llength $found]} {
            error "kit: the $upper over $lower overlap is given twice in $path"
        }
        if {[llength $words] != 6 || ![regexp "^$number$" [lindex $words 5]]} {
            error "kit: cannot read '$line' in $path"
        }
        set found [expr {[lindex $words 5] * 1e-18}]
    }
    if {![llength $found]} {
        error "kit: the $upper over $lower overlap is missing from $path"
    }
    return $found
}

# MIM DATA
# Returns the matching coefficient and, for each capacitor corner, the area
# capacitance in F/um2 and the edge growth in um.
proc kit::mim {kit {folder ""} {tech ""}} {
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
    dict set data m4_over_m3 [overlap $kit m4 m3 $tech]
    return $data
}
