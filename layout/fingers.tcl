namespace eval fingers {
    variable transistors {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
}

# Magic extracts each finger of a transistor as a device of its own, which
# makes a transient of the stage fifteen times slower. The fingers of one
# transistor are gathered here into one instance of a finger, multiplied by
# m and with mult set for the kit's mismatch, and with the junction areas
# shared out evenly. A finger keeps its own width, since the kit's models
# pick their bin and their threshold shift by the instance's w, and a total
# width with nf fingers there moved the stage's supply current by 13%.

proc fingers::node {name} {
    return [string map {/ _ # _h} $name]
}

proc fingers::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set suffix [string tolower [string index $text end]]
    if {[dict exists $scale $suffix]} {
        set number [string range $text 0 end-1]
        set factor [dict get $scale $suffix]
    } else {
        set number $text
        set factor 1.0
    }
    if {![string is double -strict $number]} {
        error "fingers: '$text' is no number"
    }
    return [expr {$number * $factor}]
}

# Logical lines of a SPICE text, continuations joined and comments dropped.
# Magic marks a floating capacitance with an inline comment after a dollar.
proc fingers::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set comment [string first " \$" $line]
        if {$comment >= 0} {
            set line [string range $line 0 [expr {$comment - 1}]]
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "fingers: a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Nodes, model and parameters of an instance line.
proc fingers::instance {line} {
    set nodes {}
    set parameters [dict create]
    foreach token [lrange $line 1 end] {
        if {[string first = $token] > 0} {
            lassign [split $token =] key number
            dict set parameters [string tolower $key] [fingers::value $number]
        } elseif {[dict size $parameters]} {
            error "fingers: cannot read '$line'"
        } else {
            lappend nodes $token
        }
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
}

proc fingers::merge {text} {
    variable transistors
    set out {}
    set groups [dict create]
    set order {}
    set count 0
    set inside 0
    foreach line [fingers::lines $text] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            if {$inside} {
                error "fingers: a subcircuit opens inside another"
            }
            set inside 1
            lappend out [join [lmap token $line {fingers::node $token}]]
            continue
        }
        if {$word eq ".ends"} {
            if {!$inside} {
                error "fingers: .ends without .subckt"
            }
            set inside 0
            continue
        }
        if {!$inside} {
            error "fingers: '$line' stands outside the subcircuit"
        }
        switch -- [string index $word 0] {
            c {
                if {[llength $line] != 4} {
                    error "fingers: cannot read '$line'"
                }
                lassign $line name a b capacitance
                set farads [fingers::value $capacitance]
                if {$farads > 0} {
                    lappend out [format "%s %s %s %.6g" $name [fingers::node $a] [fingers::node $b] $farads]
                }
            }
            x {
                lassign [fingers::instance $line] nodes model parameters
                set nodes [lmap node $nodes {fingers::node $node}]
                if {$model ni $transistors} {
                    lappend out [join [concat [list [lindex $line 0]] $nodes [list $model] \
                        [lmap {key number} $parameters {format %s=%.6g $key $number}]]]
                    continue
                }
                if {[llength $nodes] != 4} {
                    error "fingers: '$line' has [llength $nodes] terminals"
                }
                foreach key {w l ad as pd ps} {
                    if {![dict exists $parameters $key]} {
                        error "fingers: '$line' has no $key"
                    }
                }
                lassign $nodes drain gate source body
                dict with parameters {}
                if {[string compare $drain $source] > 0} {
                    lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
                }
                set key [list $model $drain $gate $source $body [format %.4f $w] [format %.4f $l]]
                if {![dict exists $groups $key]} {
                    dict set groups $key {0 0.0 0.0 0.0 0.0}
                    lappend order $key
                }
                lassign [dict get $groups $key] n sum_ad sum_as sum_pd sum_ps
                dict set groups $key [list [incr n] [expr {$sum_ad + $ad}] [expr {$sum_as + $as}] \
                    [expr {$sum_pd + $pd}] [expr {$sum_ps + $ps}]]
            }
            default {
                error "fingers: cannot read '$line'"
            }
        }
    }
    if {$inside} {
        error "fingers: the subcircuit has no .ends"
    }
    if {![llength $out]} {
        error "fingers: the netlist holds no subcircuit"
    }

    set devices {}
    foreach key $order {
        lassign $key model drain gate source body w l
        lassign [dict get $groups $key] n ad as pd ps
        lappend devices [format "XF%d %s %s %s %s %s w=%.4g l=%.4g ad=%.6g as=%.6g pd=%.6g ps=%.6g mult=%d m=%d" \
            [incr count] $drain $gate $source $body $model $w $l [expr {$ad / $n}] [expr {$as / $n}] \
            [expr {$pd / $n}] [expr {$ps / $n}] $n $n]
    }
    return [join [concat [lrange $out 0 0] $devices [lrange $out 1 end] [list ".ends"]] \n]\n
}

proc fingers::main {input output} {
    if {[catch {open $input} channel]} {
        error "fingers: $input is missing"
    }
    set text [read $channel]
    close $channel
    set merged [fingers::merge $text]
    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    puts -nonewline $channel "* Generated by layout/fingers.tcl from [file tail $input]\n$merged"
    close $channel
    file rename -force $output.tmp $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [catch {fingers::main {*}$argv} message]} {
        puts stderr [expr {[info exists message] ? $message : "usage: tclsh layout/fingers.tcl INPUT OUTPUT"}]
        exit 1
    }
}
