set here [file dirname [file normalize [info script]]]
source [file join $here .. layout fingers.tcl]

namespace eval parasitics {
    variable capacitors {
        c1  {c1_top c1_bot}
        c2  {c2_top c2_bot}
        c3  {c3_top c3_bot}
        c4  {c4_top c4_bot}
        cf1 {c2_top cf1_bot}
        cf2 {c3_top cf2_bot}
    }
    # Amplify-phase summing nodes: the opamp input and the top plates on it
    variable summing {
        inn {inn c2_top c4_top}
        inp {inp c3_top c1_top}
    }
    variable transistors {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
    variable mim sky130_fd_pr__cap_mim_m3_1
}

# Wiring capacitance, MiM devices and transistor terminals of a gathered
# extraction, by net.
proc parasitics::parse {text} {
    variable transistors
    variable mim
    set wiring [dict create]
    set mims {}
    set terminals {}
    foreach line [fingers::lines $text] {
        set word [string tolower [lindex $line 0]]
        switch -- [string index $word 0] {
            c {
                if {[llength $line] != 4} {
                    error "parasitics: cannot read '$line'"
                }
                lassign $line - a b value
                set key [lsort [list $a $b]]
                dict set wiring $key [expr {([dict exists $wiring $key] ? [dict get $wiring $key] : 0.0) \
                    + [fingers::value $value]}]
            }
            x {
                lassign [fingers::instance $line] nodes model parameters
                if {$model eq $mim} {
                    foreach key {w l} {
                        if {![dict exists $parameters $key]} {
                            error "parasitics: '$line' has no $key"
                        }
                    }
                    lappend mims [list {*}[lrange $nodes 0 1] [dict get $parameters w] [dict get $parameters l]]
                } elseif {$model in $transistors} {
                    if {![dict exists $parameters w]} {
                        error "parasitics: '$line' has no w"
                    }
                    set copies [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
                    lassign $nodes drain - source
                    lappend terminals [list $model $drain $source [expr {[dict get $parameters w] * $copies}]]
                }
            }
        }
    }
    if {![dict size $wiring] || ![llength $mims]} {
        error "parasitics: the netlist holds no wiring capacitance or no MiM device"
    }
    return [dict create wiring $wiring mims $mims terminals $terminals]
}

# Wiring from a group of nets to every net outside it, less what lies
# between a capacitor's own plates.
proc parasitics::outward {wiring group exclude} {
    set total 0.0
    dict for {pair value} $wiring {
        lassign $pair a b
        set inside [expr {($a in $group) + ($b in $group)}]
        if {$inside != 1} {
            continue
        }
        set other [expr {$a in $group ? $b : $a}]
        if {$other ni $exclude && $other ne ""} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

proc parasitics::figures {netlist} {
    variable capacitors
    variable summing
    variable transistors
    set wiring [dict get $netlist wiring]
    set nets {}
    dict for {pair -} $wiring {
        lappend nets {*}$pair
    }
    set nets [lsort -unique $nets]
    set result [dict create summing {} junction_w {} plates {} mim {}]
    foreach set {s1 s2} {
        dict for {name plates} $capacitors {
            lassign $plates top bottom
            set top ${set}_$top
            set bottom ${set}_$bottom
            foreach net [list $top $bottom] {
                if {$net ni $nets} {
                    error "parasitics: the extraction has no net $net; the stage must label its plates"
                }
            }
            set key [lsort [list $top $bottom]]
            dict set result plates ${set}_$name [expr {[dict exists $wiring $key] ? [dict get $wiring $key] : 0.0}]
            set devices {}
            foreach device [dict get $netlist mims] {
                lassign $device a b w l
                if {[lsort [list $a $b]] eq $key} {
                    lappend devices [list $w $l]
                }
            }
            if {![llength $devices]} {
                error "parasitics: no MiM device joins $top and $bottom"
            }
            dict set result mim ${set}_$name $devices
        }
        dict for {side members} $summing {
            set group {}
            foreach member $members {
                lappend group [expr {$member in {inn inp} ? $member : "${set}_$member"}]
            }
            foreach net $group {
                if {$net ni $nets} {
                    error "parasitics: the extraction has no net $net"
                }
            }
            set bottoms {}
            dict for {name plates} $capacitors {
                lassign $plates top bottom
                if {"${set}_$top" in $group} {
                    lappend bottoms ${set}_$bottom
                }
            }
            dict set result summing ${set}_$side [parasitics::outward $wiring $group $bottoms]
            set width 0.0
            foreach terminal [dict get $netlist terminals] {
                lassign $terminal model drain source w
                if {$model ne [lindex $transistors 0]} {
                    continue
                }
                set width [expr {$width + (($drain in $group) + ($source in $group)) * $w}]
            }
            dict set result junction_w ${set}_$side $width
        }
    }
    return $result
}

# OPAMP WIRING
# Wiring on the opamp's stage-1 outputs and outputs, each the mean of its two
# sides, and the wiring between each output and the nulling node behind its
# Miller capacitor, which adds to that capacitor. The nulling node is the net
# that the output's MiM devices join, other than the sense node.
proc parasitics::opamp_wiring {netlist names} {
    set wiring [dict get $netlist wiring]
    set totals [dict create]
    dict for {pair value} $wiring {
        foreach net $pair {
            dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $value}]
        }
    }
    foreach key {x1p x1n op on sense} {
        if {![dict exists $names $key]} {
            error "parasitics: no net given for $key"
        }
        if {$key ne "sense" && ![dict exists $totals [dict get $names $key]]} {
            error "parasitics: the extraction has no net [dict get $names $key]"
        }
    }
    set x1 [expr {([dict get $totals [dict get $names x1p]] + [dict get $totals [dict get $names x1n]]) / 2.0}]
    set out 0.0
    set coupling 0.0
    foreach side {op on} {
        set output [dict get $names $side]
        set nulling {}
        foreach device [dict get $netlist mims] {
            lassign $device a b
            if {$output ni [list $a $b]} {
                continue
            }
            set other [expr {$a eq $output ? $b : $a}]
            if {$other ne [dict get $names sense] && $other ni $nulling} {
                lappend nulling $other
            }
        }
        if {[llength $nulling] != 1} {
            error "parasitics: output $output has [llength $nulling] Miller nodes ([join $nulling {, }]), not one"
        }
        set key [lsort [list $output [lindex $nulling 0]]]
        set out [expr {$out + [dict get $totals $output] / 2.0}]
        set coupling [expr {$coupling + ([dict exists $wiring $key] ? [dict get $wiring $key] : 0.0) / 2.0}]
    }
    return [dict create x1 $x1 out $out z_out $coupling]
}

proc parasitics::netlist {path} {
    if {[catch {open $path} channel]} {
        error "parasitics: $path is missing; build the layout first"
    }
    set text [read $channel]
    close $channel
    return [parasitics::parse $text]
}

proc parasitics::main {input opamp_input plan_file output source} {
    set stage [parasitics::netlist $input]
    set figures [parasitics::figures $stage]
    dict set figures opamp_wiring [dict create \
        cell [parasitics::opamp_wiring [parasitics::netlist $opamp_input] {x1p x1p x1n x1n op op on on sense vg2}] \
        stage [parasitics::opamp_wiring $stage {x1p xopamp_x1p x1n xopamp_x1n op outn on outp sense xopamp_vg2}]]
    if {[catch {source $plan_file} message] || ![info exists plan]} {
        error "parasitics: the stage plan $plan_file is missing or unreadable"
    }
    foreach key {opamp escapes channel} {
        if {![dict exists $plan $key]} {
            error "parasitics: the stage plan has no $key"
        }
    }
    dict set figures plan $plan
    dict set figures source $source
    set lines [list "# Generated by sizer/parasitics.tcl from the extracted stage ($source)"]
    lappend lines "set drawn {"
    dict for {key value} $figures {
        if {$key in {source plan}} {
            lappend lines "    $key [list $value]"
            continue
        }
        lappend lines "    $key {"
        dict for {name figure} $value {
            lappend lines "        $name [list $figure]"
        }
        lappend lines "    }"
    }
    lappend lines "}"
    set channel [open $output.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $output.tmp $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5 || [catch {parasitics::main {*}$argv} message]} {
        puts stderr [expr {[info exists message] ? $message : "usage: tclsh sizer/parasitics.tcl NETLIST OPAMP_NETLIST PLAN OUTPUT SOURCE"}]
        exit 1
    }
}
