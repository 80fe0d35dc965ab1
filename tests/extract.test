source [file join [file dirname [file normalize [info script]]] setup.tcl]
source layout/fingers.tcl
source sizer/parasitics.tcl

# GATHERED FINGERS
set fingered {* made-up extraction
.subckt cell a b g vss
+ vdd
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=6 w=4 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=7 as=4 ps=8 w=4 l=0.15
X2 x/a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=24.48 w=24.48
C0 a b 1.5f
C1 a vss 0 $ **FLOATING
C2 x/a a#1 2f
.ends
}

test extract-fingers-1 {fingers on the same nets become one finger times m, junctions shared out, zero and named capacitors kept right} -body {
    set lines [split [string trim [fingers::merge $fingered]] \n]
    list [lindex $lines 1] [lindex $lines 2] [lrange $lines 3 end]
} -result {{XF1 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.5 as=2.5 pd=6.5 ps=6.5 mult=2 m=2} {XF2 b g x_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1 as=1 pd=5 ps=5 mult=1 m=1} {{X3 a b sky130_fd_pr__cap_mim_m3_1 l=24.48 w=24.48} {C0 a b 1.5e-15} {C2 x_a a_h1 2e-15} .ends}}

test extract-fingers-2 {a garbled line, a finger without w, a stray continuation or no subcircuit fails} -body {
    set a [error_of {fingers::merge ".subckt c a\nC0 a 1f\n.ends\n"}]
    set b [error_of {fingers::merge ".subckt c a\nX0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15 ad=1 as=1 pd=1 ps=1\n.ends\n"}]
    set c [error_of {fingers::merge "+ a b\n.subckt c a\n.ends\n"}]
    set d [error_of {fingers::merge "* nothing\n"}]
    set e [error_of {fingers::merge ".subckt c a\nC0 a b 1x\n.ends\n"}]
    set f [error_of {fingers::main /nonexistent/netlist.spice [file join [scratch fingers] out.spice]}]
    list [string match "*cannot read*" $a] [string match "*has no w*" $b] [string match "*continuation*" $c] \
        [string match "*no subcircuit*" $d] [string match "*no number*" $e] [string match "*missing*" $f]
} -result {1 1 1 1 1 1}

# PARASITIC FIGURES
# One set on each side: inn with s1_c2_top and s1_c4_top, inp with s1_c3_top
# and s1_c1_top; s2 names its plates only through the other set's nets.
proc plates_netlist {extra} {
    set text ".subckt ag2_stage inn inp vss\n"
    set k 0
    foreach set {s1 s2} {
        foreach {top bottom} {c1_top c1_bot c2_top c2_bot c3_top c3_bot c4_top c4_bot c2_top cf1_bot c3_top cf2_bot} {
            append text "XM[incr k] ${set}_$top ${set}_$bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
            append text "C[incr k] ${set}_$top ${set}_$bottom 100f\n"
        }
    }
    append text $extra
    append text ".ends\n"
    return $text
}

test extract-parasitics-3 {summing-node wiring counts other nets once, leaves out the group and its own plates, and junctions count m} -body {
    set extra "C90 inn vss 10f\nC91 s1_c4_top s1_c4_bot 5f\nC92 s1_c2_top inn 7f\nC93 s1_c2_top s2_c2_top 20f\n"
    append extra "C94 s1_c4_top inp 3f\nXF1 s1_c2_top g inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=6\n"
    set figures [parasitics::figures [parasitics::parse [plates_netlist $extra]]]
    list [format %.3g [dict get $figures summing s1_inn]] [dict get $figures junction_w s1_inn] \
        [format %.3g [dict get $figures plates s1_c4]] [llength [dict get $figures mim s1_cf1]]
} -result {3.3e-14 48.0 1.05e-13 1}

test extract-parasitics-4 {a missing plate net, no MiM device or a garbled capacitor fails} -body {
    set a [error_of {parasitics::figures [parasitics::parse ".subckt x a\nC0 a vss 1f\nXM1 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends\n"]}]
    set b [error_of {parasitics::parse ".subckt x a\nC0 a vss 1f\n.ends\n"}]
    set c [error_of {parasitics::parse ".subckt x a\nC0 a vss\nXM1 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends\n"}]
    list [string match "*has no net*" $a] [string match "*no MiM device*" $b] [string match "*cannot read*" $c]
} -result {1 1 1}

# SIZER'S USE OF THEM
test extract-cp-5 {the drawn Cp is the mean wiring plus the mean junction width at the table's cdd_w} -body {
    set spec [load_spec spec/ag2.tcl]
    source sizer/gmid.tcl
    set table [dict create]
    dict set spec drawn [dict create summing {s1_inn 4e-13 s1_inp 6e-13} junction_w {s1_inn 100.0 s1_inp 300.0}]
    set captured {}
    proc gmid::at {args} {
        return {cdd_w 1e-15}
    }
    format %.3g [sizer::drawn_cp $spec {tt {nfet {}}}]
} -result {7e-13}

test extract-cp-6 {a drawn figure with no summing node stops the sizer} -body {
    set spec [load_spec spec/ag2.tcl]
    dict set spec drawn [dict create summing {} junction_w {}]
    error_of {sizer::drawn_cp $spec {tt {nfet {}}}}
} -match glob -result {*name no summing node*}

# OPAMP WIRING
set opamp_netlist {.subckt ag2_opamp op on x1p x1n vg2
XM1 za op sky130_fd_pr__cap_mim_m3_1 l=20 w=20
XM2 za op sky130_fd_pr__cap_mim_m3_1 l=20 w=20
XM3 zb on sky130_fd_pr__cap_mim_m3_1 l=20 w=20
XM4 vg2 op sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XM5 vg2 on sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 x1p vss 100f
C2 x1n vss 140f
C3 x1p x1n 10f
C4 op za 90f
C5 on zb 70f
C6 op vss 200f
C7 on vss 300f
C8 za vss 5f
.ends
}
set opamp_names {x1p x1p x1n x1n op op on on sense vg2}

test extract-opamp-wiring-1 {stage-1 outputs and outputs take the mean of their sides, with each output's coupling to its own Miller node} -body {
    set wiring [parasitics::opamp_wiring [parasitics::parse $opamp_netlist] $opamp_names]
    lmap key {x1 out z_out} {format %.4g [expr {[dict get $wiring $key] * 1e15}]}
} -result {130 330 80}

test extract-opamp-wiring-2 {a missing net or an output with two Miller nodes fails} -body {
    set a [error_of {parasitics::opamp_wiring [parasitics::parse $opamp_netlist] [dict replace $opamp_names x1p x1a]}]
    set b [error_of {parasitics::opamp_wiring [parasitics::parse [string map {"C8 za vss 5f" "C8 za vss 5f\nXM6 zc on sky130_fd_pr__cap_mim_m3_1 l=20 w=20"} $opamp_netlist]] $opamp_names}]
    set c [error_of {parasitics::opamp_wiring [parasitics::parse $opamp_netlist] [dict remove $opamp_names sense]}]
    list $a $b $c
} -result {{parasitics: the extraction has no net x1a} {parasitics: output on has 2 Miller nodes (zb, zc), not one} {parasitics: no net given for sense}}

cleanupTests
