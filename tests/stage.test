source [file join [file dirname [file normalize [info script]]] setup.tcl]

# The stage bench runs here on the sizer's own stage and array netlists, with
# ideal switches, ideal 1 pF units and an ideal opamp, where the gain is known.
set ideal_cells {
.model idealsw sw vt=0.9 vh=0.1 ron=1 roff=1e12
.subckt ag2_mim_unit top bot
C1 top bot 1p
.ends
.subckt ag2_switch_n a b en vss
S1 a b en vss idealsw
.ends
.subckt ag2_switch_tg a b en enb vdd vss
S1 a b en vss idealsw
.ends
}

# Each summing node is held at vx1 by its own half, as the closed form assumes:
# stage 1 drives the CF plates in sample, stage 2 the outputs in amplify.
set pinned_opamp {
.subckt ag2_opamp inp inn op on x1p x1n vx1 vcm ibias p1 p1b p2 p2b vdd vss
Vx1 vx1 vss 0.6
Ex1n x1n vss vol='v(vx1) - 1e5 * (v(inn) - v(vx1))'
Ex1p x1p vss vol='v(vx1) - 1e5 * (v(inp) - v(vx1))'
Bop op vss v = v(p2) > 0.9 ? v(vcm) - 1e5 * (v(inn) - v(vx1)) : v(vcm)
Bon on vss v = v(p2) > 0.9 ? v(vcm) - 1e5 * (v(inp) - v(vx1)) : v(vcm)
Rbias ibias vdd 90k
.ends
}

# A fully differential opamp: the input common mode floats and the output
# common mode is held at vcm.
set differential_opamp {
.subckt ag2_opamp inp inn op on x1p x1n vx1 vcm ibias p1 p1b p2 p2b vdd vss
Vx1 vx1 vss 0.6
Ex1n x1n vss vol='v(vx1) - 0.5e5 * (v(inn) - v(inp))'
Ex1p x1p vss vol='v(vx1) + 0.5e5 * (v(inn) - v(inp))'
Bop op vss v = v(p2) > 0.9 ? v(vcm) + 0.5e5 * (v(inp) - v(inn)) : v(vcm)
Bon on vss v = v(p2) > 0.9 ? v(vcm) - 0.5e5 * (v(inp) - v(inn)) : v(vcm)
Rbias ibias vdd 90k
.ends
}

# Set 2 gets extra capacitance across C1 inside the array, so the two sets
# have different ratios and a swapped set shows.
proc run_ideal {name opamp cmis extra} {
    global env ideal_cells
    set folder [scratch $name]
    set array [slurp build/netlist/ag2_cap_array.spice]
    set array [string map [list "\n.ends" "\nCextra s2_c1_top s2_c1_bot $extra\n.ends"] $array]
    set cells "$ideal_cells\n$opamp\n$array\n[slurp build/netlist/ag2_stage.spice]"
    spit [file join $folder cells.spice] $cells
    spit [file join $folder header.spice] "* ideal elements only\n"
    spit [file join $folder prediction.tcl] {set prediction {tt {stage {c_f 4e-12 cf_f 7e-12}}}}
    spit [file join $folder sizes.tcl] {set ag2 {vcmx 0.3 ibias 20e-6}}
    set settings [list SIGNOFF_CORNER tt SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_CLOAD 2e-12 \
        SIGNOFF_CMIS $cmis SIGNOFF_VID 0.5 SIGNOFF_FS 10e6 \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] \
        AG2_PREDICTION [file join $folder prediction.tcl] AG2_SIZES [file join $folder sizes.tcl]]
    foreach {key value} $settings {
        set env($key) $value
    }
    set status [catch {exec [info nameofexecutable] benches/stage.tcl stage 2>@1} output]
    foreach {key value} $settings {
        unset -nocomplain env($key)
    }
    set figures [dict create status $status output $output]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

proc closed_form {ratio} {
    return [expr {1.0 + ($ratio + 1.0 / $ratio) / 2.0}]
}

test stage-ideal-1 {with each summing node held, each set reads 1 + (C1/C4 + C4/C1)/2 for its own ratio} -body {
    # C = 4 pF of 1 pF units; cmis 0.2 makes C1 4.8 pF in both sets, and
    # 0.8 pF more in set 2 makes it 5.6 pF there.
    set out [run_ideal ideal_pinned $pinned_opamp 0.2 0.8p]
    set want1 [closed_form 1.2]
    set want2 [closed_form 1.4]
    list [dict get $out status] \
        [expr {abs([dict get $out gain_s1] - $want1) < 2e-4}] \
        [expr {abs([dict get $out gain_s2] - $want2) < 2e-4}] \
        [expr {abs([dict get $out gain_error_pct] - 100.0 * ($want2 - 2.0) / 2.0) < 0.01}]
} -result {0 1 1 1}

test stage-ideal-2 {with a fully differential opamp the sampled error cancels and both sets read 2} -body {
    set out [run_ideal ideal_differential $differential_opamp 0.2 0.8p]
    list [dict get $out status] \
        [expr {abs([dict get $out gain_s1] - 2.0) < 2e-4}] \
        [expr {abs([dict get $out gain_s2] - 2.0) < 2e-4}]
} -result {0 1 1}

cleanupTests
