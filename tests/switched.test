source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root sizer gmid.tcl]
source [file join $root sizer opamp.tcl]

set spec [load_spec spec/ag2.tcl]
set mim [kit::mim sky130]
set tables [dict create]
set devices [dict create]
foreach corner {tt ss_hot ff_cold} {
    dict set tables $corner [ron::load sizer/tables $corner]
    foreach device {nfet pfet} {
        dict set devices $corner $device [gmid::load sizer/tables $device $corner]
    }
}

# One stage with its opamp at the least-current noise split, shared by the tests.
set split [dict create charge 0.35 opamp_sample 0.10 opamp_amplify 0.55]
set base [dict replace $spec noise_split $split]
set result [sizer::size_with_opamp $base $mim $tables $devices]
set trial [dict get $result spec]
set design [dict get $result opamp]

# SENSE CAPACITORS
test switched-sense-1 {Cs divides the output common mode onto vg2 by sense_gain against the load gates} -body {
    set op [dict create devices [dict create m7 [dict create cgg 1e-12]]]
    set cs [opamp::sense_c $trial $design $op]
    set k [dict get $trial opamp sense_gain]
    list [format %.4f [expr {$cs * 1e12}]] [format %.4f [expr {2.0 * $cs / (2.0 * $cs + 2e-12)}]] [format %.4f $k]
} -result {1.5000 0.6000 0.6000}

test switched-sense-2 {a divider at 1 or above stops the sizer, one just under it passes} -body {
    set op [dict create devices [dict create m7 [dict create cgg 1e-12]]]
    set over [dict replace $trial opamp [dict replace [dict get $trial opamp] sense_gain 1.0]]
    set under [dict replace $trial opamp [dict replace [dict get $trial opamp] sense_gain 0.999]]
    list [string match {*row opamp_dc_gain*} [error_of {opamp::sense_c $over $design $op}]] \
        [expr {[opamp::sense_c $under $design $op] > 0}]
} -result {1 1}

test switched-sense-3 {a specification without sense_gain fails} -body {
    set op [dict create devices [dict create m7 [dict create cgg 1e-12]]]
    set missing [dict replace $trial opamp [dict remove [dict get $trial opamp] sense_gain]]
    expr {[error_of {opamp::sense_c $missing $design $op}] ne "no error"}
} -result 1

test switched-sense-4 {the sized Cs sits in the output load of every corner} -body {
    set ok 1
    dict for {corner figures} [dict get $design corners] {
        if {[dict get $figures load] < [dict get $spec load] + [dict get $design cs]} {
            set ok 0
        }
    }
    list $ok [expr {[dict get $design cs] > 0}]
} -result {1 1}

# REPLICA
test switched-replica-1 {the vb2 replica runs the stage-2 devices' densities at replica_current} -body {
    set d [dict get $design devices]
    set replica [dict get $trial opamp replica_current]
    set density6 [expr {[dict get $d m6 id] / [dict get $d m6 w]}]
    set density7 [expr {[dict get $d m7 id] / [dict get $d m7 w]}]
    list [expr {abs([dict get $d mr7 id] - $replica) < 1e-12}] \
        [expr {abs([dict get $d mr6a id] + [dict get $d mr6b id] - $replica) < 1e-12}] \
        [expr {abs([dict get $d mr7 id] / [dict get $d mr7 w] / $density7 - 1.0) < 0.01}] \
        [expr {abs([dict get $d mr6a id] / [dict get $d mr6a w] / $density6 - 1.0) < 0.01}]
} -result {1 1 1 1}

test switched-replica-2 {the header and foot replicas keep the header's and foot's current density} -body {
    set d [dict get $design devices]
    list [expr {abs([dict get $d mrh w] / [dict get $d mrh id] / ([dict get $d mhd w] / [dict get $d mhd id]) - 1.0) < 0.01}] \
        [expr {abs([dict get $d mrf w] / [dict get $d mrf id] / ([dict get $d mf w] / [dict get $d mf id]) - 1.0) < 0.01 \
            || [dict get $d mrf w] == 0.42}]
} -result {1 1}

test switched-replica-3 {a specification without replica_current fails} -body {
    set missing [dict replace $trial opamp [dict remove [dict get $trial opamp] replica_current]]
    expr {[error_of {opamp::bias_network $missing $devices $design}] ne "no error"}
} -result 1

# HEADER
test switched-header-1 {the header drops header_drop at ss_hot with both halves' current} -body {
    set d [dict get $design devices mhd]
    set table [dict get $tables ss_hot]
    set finger [ron::at $table p [ron::meta $table vdd]]
    set ohms [expr {$finger * [ron::meta $table pfet_w_um] / [dict get $d w]}]
    set drop [expr {$ohms * 2.0 * [dict get $design devices m6 id]}]
    expr {abs($drop / [dict get $trial opamp header_drop] - 1.0) < 0.01}
} -result 1

# SUPPLY SPLIT
test switched-supply-1 {the average counts stage 2 for the part of the period that p1 is low} -body {
    set supply [dict get $design supply]
    set duty [expr {1.0 - [dict get $spec amplify_window] * [dict get $spec fs]}]
    list [format %.2f $duty] \
        [expr {abs([dict get $supply average] - [dict get $supply always] - $duty * [dict get $supply amplify]) < 1e-12}] \
        [expr {abs([dict get $supply amplify] - 2.0 * [dict get $design devices m6 id]) < 1e-12}]
} -result {0.52 1 1}

test switched-supply-2 {a supply row 1% under the need stops the sizer, 1% over passes} -body {
    set need [dict get $design supply average]
    set tight [dict replace $trial supply_max [expr {0.99 * $need}]]
    set loose [dict replace $trial supply_max [expr {1.01 * $need}]]
    list [string match {*row supply_current*} [error_of {opamp::supply_check $tight $design}]] \
        [error_of {opamp::supply_check $loose $design}]
} -result {1 {no error}}

test switched-supply-3 {the folding branches carry half the tail each} -body {
    expr {abs([dict get $design branch_current] / [dict get $design tail_current] - 0.5) < 0.03}
} -result 1

test switched-supply-4 {a design without the replica fails the supply sum} -body {
    set broken [dict replace $design devices [dict remove [dict get $design devices] mr7]]
    expr {[error_of {opamp::supply $trial $broken}] ne "no error"}
} -result 1

# RESIDUE
test switched-residue-1 {the residue matches the closed-form first-order loop driven by the decaying hold current at tt with a 6 ns hold} -body {
    set r [opamp::residue $trial $result $design $devices tt $tables 6e-9]
    set cap [dict get $result cap tt]
    set cc [dict get $design corners tt cc]
    set kick [expr {$cc * 0.5 / 6e-9}]
    set start [dict get $trial opamp equalizer_time]
    set fall [dict get $trial amplify_window]
    set loop [dict get $r tau_loop]
    set offset [expr {$kick * exp(-$start / 6e-9) / ([dict get $r beta] * [dict get $r gm1])}]
    # first-order loop from zero, driven towards an offset that decays with the hold
    set x1 [expr {$offset * 6e-9 / (6e-9 - $loop) * (exp(-($fall - $start) / 6e-9) - exp(-($fall - $start) / $loop))}]
    set hand [expr {100.0 * [dict get $cap cf] * $x1 / ([dict get $cap c] * 0.5)}]
    expr {abs([dict get $r residue_pct] / $hand - 1.0) < 1e-9}
} -result 1

test switched-residue-2 {a slower hold gives a larger residue} -body {
    set fast [dict get [opamp::residue $trial $result $design $devices tt $tables 4e-9] residue_pct]
    set slow [dict get [opamp::residue $trial $result $design $devices tt $tables 8e-9] residue_pct]
    expr {$slow > 2.0 * $fast}
} -result 1

test switched-residue-3 {a residue just over the budget stops the sizer, one just under passes} -body {
    set residue 0
    dict for {corner figures} [dict get $design corners] {
        set residue [expr {max($residue, [dict get $figures residue residue_pct])}]
    }
    set over [dict replace $trial opamp [dict replace [dict get $trial opamp] residue_pct [expr {0.99 * $residue}]]]
    set under [dict replace $trial opamp [dict replace [dict get $trial opamp] residue_pct [expr {1.01 * $residue}]]]
    list [string match {*row gain_error*} [error_of {opamp::residue_check $over $design}]] \
        [error_of {opamp::residue_check $under $design}]
} -result {1 {no error}}

test switched-residue-4 {the sized design predicts its residue under the budget at every corner} -body {
    set ok 1
    dict for {corner figures} [dict get $design corners] {
        if {[dict get $figures residue residue_pct] > [dict get $trial opamp residue_pct]} {
            set ok 0
        }
    }
    set ok
} -result 1

test switched-residue-5 {a design without hold fingers fails the residue} -body {
    set broken [dict remove $design hold_fingers]
    expr {[error_of {opamp::residue $trial $result $broken $devices tt $tables}] ne "no error"}
} -result 1

# HOLD
test switched-hold-1 {the output hold reaches hold_tau at ss_hot with its own junctions} -body {
    set table [dict get $tables ss_hot]
    set vcm [expr {0.5 * 1.62}]
    set ohms [expr {[ron::at $table tg $vcm] / [dict get $design hold_fingers]}]
    set load [expr {[opamp::hold_load $trial $result $devices $design ss_hot] \
        + [dict get $design hold_fingers] * [opamp::tg_junction $trial $devices ss_hot]}]
    set fewer [expr {[ron::at $table tg $vcm] / ([dict get $design hold_fingers] - 1)}]
    set load_fewer [expr {[opamp::hold_load $trial $result $devices $design ss_hot] \
        + ([dict get $design hold_fingers] - 1) * [opamp::tg_junction $trial $devices ss_hot]}]
    list [expr {$ohms * $load <= [dict get $trial opamp hold_tau] * (1 + 1e-9)}] \
        [expr {$fewer * $load_fewer > [dict get $trial opamp hold_tau]}]
} -result {1 1}

cleanupTests
