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

# One opamp sized for the stage at the placeholder Cin, shared by the tests.
set base [dict replace $spec cin [dict get $spec cin_placeholder] supply_max 2e-3 hold_fingers 12]
set stage [sizer::size_stage $base $mim $tables]
set design [opamp::size $base $stage $devices [dict get $stage vcmx] [dict get $spec cin_placeholder]]

# LIMITS
test opamp-supply-1 {a supply row 1% under the opamp's need stops the sizer naming the row} -body {
    set need [dict get $design supply average]
    set tight [dict replace $base supply_max [expr {0.99 * $need}]]
    error_of {opamp::size $tight $stage $devices [dict get $stage vcmx] [dict get $spec cin_placeholder]}
} -match glob -result {*row supply_current*}

test opamp-supply-2 {a supply row 1% over the opamp's need passes} -body {
    set need [dict get $design supply average]
    set loose [dict replace $base supply_max [expr {1.01 * $need}]]
    set again [opamp::size $loose $stage $devices [dict get $stage vcmx] [dict get $spec cin_placeholder]]
    expr {abs([dict get $again supply average] - $need) < 1e-12}
} -result 1

test opamp-gain-1 {a gain target just above the worst output extreme stops the sizer naming the row} -body {
    set worst Inf
    dict for {corner figures} [dict get $design corners] {
        set worst [expr {min($worst, [dict get $figures dc_gain_low_db], [dict get $figures dc_gain_high_db])}]
    }
    set opamp [dict replace [dict get $base opamp] gain_db [expr {$worst + 0.1}]]
    set tight [dict replace $base opamp $opamp]
    set under [error_of {opamp::size $tight $stage $devices [dict get $stage vcmx] [dict get $spec cin_placeholder]}]
    set opamp [dict replace [dict get $base opamp] gain_db [expr {$worst - 0.1}]]
    set loose [dict replace $base opamp $opamp]
    list [string match {*row opamp_dc_gain*} $under] \
        [catch {opamp::size $loose $stage $devices [dict get $stage vcmx] [dict get $spec cin_placeholder]}]
} -result {1 0}

# MIRRORS
test opamp-mirror-1 {mirror families carry whole bias currents, the tail an even number, the sinks the mirrored need} -body {
    set d [dict get $design devices]
    set unit [dict get $spec opamp bias_branch]
    list [expr {[dict get $d m0 fingers] % 2}] \
        [expr {abs([dict get $d m0 id] - [dict get $d m0 fingers] * $unit) < 1e-12}] \
        [expr {abs([dict get $design sink_need] / [dict get $design sink_finger] - [dict get $d m2 fingers]) <= 0.5}] \
        [expr {[dict get $d m0 finger] == [dict get $d mb1 finger]}]
} -result {0 1 1 1}

test opamp-beta-1 {the opamp takes beta from the sized network, not the specified quarter} -body {
    set network [opamp::network $base $stage 0.5e-12 tt]
    set cap [dict get $stage cap tt]
    set hand [expr {[dict get $cap c] / (2.0 * [dict get $cap c] + [dict get $cap cf] + 0.5e-12 + [dict get $spec cp_placeholder])}]
    expr {abs([dict get $network beta] - $hand) < 1e-12 && abs($hand - 0.25) > 1e-4}
} -result 1

# SMALL-SIGNAL MODEL
test opamp-model-1 {the two-stage model gives gm1 over 2 pi Cc at mid frequencies} -body {
    set model [dict create gm1 1e-3 gm2 20e-3 r1 1e6 r2 1e5 c1 0.1e-12 c2 1e-12 cc 1e-12 rz 50.0]
    set gbw [expr {[opamp::magnitude [opamp::gain_at $model 10e6]] * 10e6}]
    set hand [expr {1e-3 / (2.0 * 3.141592653589793 * 1e-12)}]
    expr {abs($gbw / $hand - 1.0) < 0.01}
} -result 1

test opamp-model-2 {the model's DC gain is gm1 r1 gm2 r2} -body {
    set model [dict create gm1 1e-3 gm2 20e-3 r1 1e6 r2 1e5 c1 0.1e-12 c2 1e-12 cc 1e-12 rz 50.0]
    expr {abs([opamp::magnitude [opamp::gain_at $model 1e-3]] / 2e6 - 1.0) < 1e-3}
} -result 1

test opamp-model-3 {the folding pole takes 3 dB and 45 degrees more at its own frequency} -body {
    set model [dict create gm1 1e-3 gm2 20e-3 r1 1e6 r2 1e5 c1 0.1e-12 c2 1e-12 cc 1e-12 rz 50.0]
    set f 300e6
    set folded [dict replace $model fold [expr {2.0 * 3.141592653589793 * $f}]]
    set plain [opamp::gain_at $model $f]
    set pole [opamp::gain_at $folded $f]
    list [format %.4f [expr {[opamp::magnitude $pole] / [opamp::magnitude $plain]}]] \
        [format %.2f [expr {[opamp::phase_deg $pole] - [opamp::phase_deg $plain]}]]
} -result {0.7071 -45.00}

test opamp-model-4 {the drawn model needs its figures, and an unknown model fails} -body {
    list [opamp::drawn $base] [opamp::drawn [dict replace $base opamp_model sizing]] \
        [error_of {opamp::drawn [dict replace $base opamp_model drawn]}] \
        [error_of {opamp::drawn [dict replace $base opamp_model full]}] \
        [opamp::drawn [dict replace $base opamp_model drawn drawn {opamp_wiring {cell {x1 1 out 2 z_out 1} stage {x1 2 out 3 z_out 1}}}]]
} -result {0 0 {opamp: the drawn model needs the drawn opamp wiring} {opamp: unknown model 'full'} 1}

test opamp-model-5 {the drawn model adds the wiring: x1 of its place, the output's inside the opamp, and the Miller node's coupling to Cc} -body {
    set drawn [dict replace $base opamp_model drawn drawn {opamp_wiring {cell {x1 1e-13 out 3e-13 z_out 1e-13} stage {x1 4e-13 out 7e-13 z_out 1e-13}}}]
    set figures {}
    foreach where {cell stage} {
        lappend figures {*}[lmap value [dict values [opamp::wiring $drawn $where]] {format %.3g $value}]
    }
    list $figures [format %.3g [opamp::output_wiring $drawn]] [opamp::wiring $base stage] [format %.3g [opamp::output_wiring $base]]
} -result {{1e-13 1e-13 2e-13 4e-13 1e-13 2e-13} 4e-13 {x1 0.0 inside 0.0 z_out 0.0} 1e-13}

test opamp-model-6 {the drawn loop model carries both sets' error gates on x1 and the idle set's feedback gates on each output} -body {
    set junction [opamp::tg_junction $base $devices tt]
    set drawn [dict replace $base opamp_model drawn drawn {opamp_wiring {cell {x1 1e-13 out 3e-13 z_out 1e-13} stage {x1 4e-13 out 7e-13 z_out 1e-13}}}]
    set cin [dict get $spec cin_placeholder]
    set before [opamp::evaluate $drawn $stage $devices $design $cin [dict get $stage vcmx] tt]
    # four more fingers in the error and the feedback cells
    set more $stage
    foreach position {error feedback} {
        set cell [dict get $stage switches positions $position cell]
        dict set more switches cells $cell fingers [expr {[dict get $stage switches cells $cell fingers] + 4}]
    }
    set after [opamp::evaluate $drawn $more $devices $design $cin [dict get $stage vcmx] tt]
    set step [expr {4.0 * $junction}]
    set changes {}
    foreach {model node factor} {loop_model c1 2 loop_model c2 2 model c1 0 model c2 1} {
        set change [expr {[dict get $after $model $node] - [dict get $before $model $node]}]
        lappend changes [expr {abs($change - $factor * $step) < 1e-18}]
    }
    set changes
} -result {1 1 1 1}

test opamp-model-7 {a stage without an error position or an output position stops the junction count} -body {
    set no_error [dict remove $stage switches]
    dict set no_error switches [dict remove [dict get $stage switches] positions]
    dict set no_error switches positions [dict remove [dict get $stage switches positions] error]
    set no_output $stage
    dict set no_output switches positions [dict remove [dict get $stage switches positions] feedback]
    list [error_of {opamp::stage_junctions $base $no_error $devices tt}] [error_of {opamp::stage_junctions $base $no_output $devices tt}]
} -result {{sizer: no switch position 'error'} {sizer: no switch position passes the output}}

# STAGE-1 LOOP
proc least_margin {design fingers} {
    global base stage devices
    set least Inf
    foreach corner [dict keys [dict get $design corners]] {
        set loop [opamp::cm_loop $base $stage $devices $design $corner $fingers]
        set least [expr {min($least, [dict get $loop margin_deg])}]
    }
    return $least
}

proc loop_fingers_for {margin} {
    global base stage devices design
    set opamp [dict replace [dict get $base opamp] cmfb1_margin $margin]
    set shared [opamp::loop_share [dict replace $base opamp $opamp] $stage $devices $design]
    return [dict get $shared devices m2 loop_fingers]
}

test opamp-cmloop-1 {the sinks keep the most fingers on vcf whose loop holds its margin at every corner} -body {
    set fingers [dict get $design devices m2 loop_fingers]
    set want [dict get $base opamp cmfb1_margin]
    list [expr {$fingers < [dict get $design devices m2 fingers]}] \
        [expr {[least_margin $design $fingers] >= $want}] [expr {[least_margin $design [expr {$fingers + 1}]] < $want}]
} -result {1 1 1}

test opamp-cmloop-2 {a margin just over the chosen count's least takes a finger off the loop, and one just under keeps it} -body {
    set fingers [dict get $design devices m2 loop_fingers]
    set least [least_margin $design $fingers]
    list [expr {[loop_fingers_for [expr {$least + 0.01}]] < $fingers}] [loop_fingers_for [expr {$least - 0.01}]]
} -result [list 1 [dict get $design devices m2 loop_fingers]]

test opamp-cmloop-3 {the least margin is found whichever corner comes first} -body {
    set forward [dict get $design corners]
    set backward [dict create]
    foreach corner [lreverse [dict keys $forward]] {
        dict set backward $corner [dict get $forward $corner]
    }
    set fingers [dict get $design devices m2 loop_fingers]
    list [least_margin $design $fingers] [least_margin [dict replace $design corners $backward] $fingers] \
        [dict get [opamp::loop_share $base $stage $devices [dict replace $design corners $backward]] devices m2 loop_fingers]
} -match glob -result [list [least_margin $design [dict get $design devices m2 loop_fingers]] \
    [least_margin $design [dict get $design devices m2 loop_fingers]] [dict get $design devices m2 loop_fingers]]

test opamp-cmloop-4 {half the fingers on vcf halve the loop's gain and shorten vcf's gate load} -body {
    set all [dict get $design devices m2 fingers]
    set half [expr {$all / 2}]
    set whole [opamp::cm_loop $base $stage $devices $design tt [expr {2 * $half}]]
    set part [opamp::cm_loop $base $stage $devices $design tt $half]
    list [format %.2f [expr {[dict get $whole dc_gain_db] - [dict get $part dc_gain_db]}]] \
        [expr {[dict get $part vcf_pole_hz] > 1.5 * [dict get $whole vcf_pole_hz]}] \
        [expr {[dict get $part margin_deg] > [dict get $whole margin_deg]}]
} -result {6.02 1 1}

test opamp-cmloop-5 {no margin target, a finger count outside the sink, or a margin no count meets fails} -body {
    set opamp [dict remove [dict get $base opamp] cmfb1_margin]
    set none [error_of {opamp::loop_share [dict replace $base opamp $opamp] $stage $devices $design}]
    set over [error_of {opamp::cm_loop $base $stage $devices $design tt [expr {[dict get $design devices m2 fingers] + 1}]}]
    set zero [error_of {opamp::cm_loop $base $stage $devices $design tt 0}]
    set opamp [dict replace [dict get $base opamp] cmfb1_margin 179]
    set never [error_of {opamp::loop_share [dict replace $base opamp $opamp] $stage $devices $design}]
    list [string match {*cmfb1_margin*} $none] [string match {*sink fingers under the stage-1 loop*} $over] \
        [string match {*sink fingers under the stage-1 loop*} $zero] [string match {*row own_stage1_loop_margin*} $never]
} -result {1 1 1 1}

test opamp-cmloop-6 {the written sink puts its loop fingers on vcf and the rest on vbn1, and a sink wholly on the loop fails} -body {
    set sink [dict get $design devices m2]
    set parts [write::sink_parts $sink]
    set whole [dict replace $sink loop_fingers [dict get $sink fingers]]
    list [expr {[dict get $parts m2 fingers] == [dict get $sink loop_fingers]}] \
        [expr {[dict get $parts m2 fingers] + [dict get $parts m8 fingers] == [dict get $sink fingers]}] \
        [expr {abs([dict get $parts m2 w] + [dict get $parts m8 w] - [dict get $sink w]) < 1e-9}] \
        [expr {abs([dict get $parts m2 id] + [dict get $parts m8 id] - [dict get $sink id]) < 1e-12}] \
        [lindex [dict get $write::opamp_terminals m2a] 1] [lindex [dict get $write::opamp_terminals m8a] 1] \
        [string match {*without fingers*} [error_of {write::sink_parts $whole}]]
} -result {1 1 1 1 vcf vbn1 1}

# VX1
test opamp-vx1-1 {the vx1 capacitor holds the step of both sets' CF charge to vx1_step at its weakest corner} -body {
    # ss_hot has the largest CF; 9.54 pF moved by 10 mV of offset and 21 mV of
    # summing-node shift, twice, is 0.59 pC, which makes 50 mV on 11.8 pF.
    set cf [dict get $stage cap ss_hot cf]
    set need [expr {2.0 * $cf * (0.01 + 0.021) / 0.05}]
    set decoupling [dict get $design decoupling]
    set short {}
    set least Inf
    dict for {corner figures} [dict get $design corners] {
        set vx1 [expr {[dict get $figures nodes vref1] + 0.05}]
        set vgs [expr {[dict get $spec corners $corner vdd] - $vx1}]
        set cgg [dict get [gmid::at [dict get $devices $corner nfet] $vgs 0.05 $vx1 2.0 cgg_w] cgg_w]
        set least [expr {min($least, $cgg * 5.0)}]
    }
    set fingers [dict get $decoupling fingers]
    list [expr {abs([dict get $decoupling need] / $need - 1.0) < 1e-9}] [expr {$cf > [dict get $stage cap tt cf]}] \
        [expr {$fingers * $least >= $need && ($fingers - 1) * $least < $need}] \
        [dict get $decoupling type] [dict get $decoupling l] [dict get $decoupling finger]
} -result {1 1 1 n 2.0 5.0}

proc decoupling_design {first second {order {tt ss_hot}}} {
    set levels [dict create tt $first ss_hot $second]
    set corners {}
    foreach corner $order {
        dict set corners $corner [dict create nodes [dict create vref1 [dict get $levels $corner]]]
    }
    return [dict create corners $corners]
}

proc weakest_corner {decoupling} {
    set least Inf
    set name {}
    dict for {corner entry} [dict get $decoupling corners] {
        if {[dict get $entry c] < $least} {
            set least [dict get $entry c]
            set name $corner
        }
    }
    return $name
}

test opamp-vx1-3 {the vx1 capacitor is counted at the corner of least gate capacitance, in either order} -body {
    # At one vx1 ss_hot's lower vdd leaves less Vgs, so it is the weaker
    # corner; a tt vdd of 1.45 V makes tt the weaker one.
    set low_tt [dict replace $base corners [dict replace [dict get $base corners] tt \
        [dict replace [dict get $base corners tt] vdd 1.45]]]
    set found {}
    foreach order {{tt ss_hot} {ss_hot tt}} {
        foreach case [list $base $low_tt] {
            set decoupling [opamp::vx1_decoupling $case $stage $devices [decoupling_design 0.70 0.70 $order]]
            set corner [weakest_corner $decoupling]
            set least [dict get $decoupling corners $corner c]
            set per_finger [expr {$least / [dict get $decoupling fingers]}]
            lappend found $corner [expr {$least >= [dict get $decoupling need] &&
                $least - $per_finger < [dict get $decoupling need]}]
        }
    }
    set found
} -result {ss_hot 1 tt 1 ss_hot 1 tt 1}

test opamp-vx1-4 {a missing, garbled or out-of-table vx1 level stops the vx1 capacitor's sizing} -body {
    set missing [dict create corners [dict create tt [dict create nodes {}]]]
    list [error_of {opamp::vx1_decoupling $base $stage $devices $missing}] \
        [error_of {opamp::vx1_decoupling $base $stage $devices [decoupling_design 0.70 abc]}] \
        [error_of {opamp::vx1_decoupling $base $stage $devices [decoupling_design 0.70 0.76]}] \
        [error_of {opamp::vx1_decoupling $base $stage $devices [decoupling_design 0.70 0.74]}]
} -match glob -result {{*vref1*} {*ss_hot*'abc'*} {*vsb 0.81 is outside*ss_hot*} {no error}}

proc level_design {first second} {
    return [dict create corners [dict create tt [dict create nodes [dict create vref1 $first]] \
        ss_hot [dict create nodes [dict create vref1 $second]]]]
}

test opamp-vx1-2 {a vx1 just outside the stage-1 level stops the sizer, whichever corner is outside} -body {
    set spec_level [dict replace $base stage1_level {0.66 0.80}]
    list [error_of {sizer::stage1_level_check $spec_level [level_design 0.70 0.659]}] \
        [error_of {sizer::stage1_level_check $spec_level [level_design 0.659 0.70]}] \
        [error_of {sizer::stage1_level_check $spec_level [level_design 0.661 0.799]}] \
        [error_of {sizer::stage1_level_check $spec_level [level_design 0.70 0.801]}]
} -match glob -result {{*row settling*ss_hot*} {*row settling*tt*} {no error} {*row settling*ss_hot*}}

# BENCH ON A MACRO MODEL
# An ideal two-stage amplifier with known gm1 and Cc, measured by the opamp
# bench's own method; the same parameters go through the sizer's model. Its
# output common mode is vcm + 1.2 V - vg2, falling as vg2 rises like the
# real load's.
set macro {
.subckt ag2_opamp inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss
Rvx1 vx1 vcm 1meg
Rvg2 vg2 vss 1g
Bcmp vcm op i = 10u * (1.2 - v(vg2))
Bcmn vcm on i = 10u * (1.2 - v(vg2))
G1p x1p vcm inp inn 0.5m
G1n x1n vcm inn inp 0.5m
R1p x1p vcm 1meg
R1n x1n vcm 1meg
C1p x1p vcm 0.1p
C1n x1n vcm 0.1p
G2p op vcm x1p vcm 20m
G2n on vcm x1n vcm 20m
R2p op vcm 100k
R2n on vcm 100k
Rzp x1p zp 50
Rzn x1n zn 50
Ccp zp op 1p
Ccn zn on 1p
Rbias ibias 0 1k
.ends
}

proc run_macro {name {netlist {}}} {
    global macro env
    if {$netlist eq ""} {
        set netlist $macro
    }
    set folder [scratch $name]
    spit [file join $folder header.spice] "* ideal elements only\n"
    spit [file join $folder cell.spice] $netlist
    spit [file join $folder prediction.tcl] {set prediction {tt {opamp {gbw_mhz 159.155 dc_gain_db 126.02 unity_gain_mhz 100.0 phase_margin_deg 60.0 network_f 0.0 beta 0.25}}}}
    spit [file join $folder sizes.tcl] {set ag2 {vcmx 0.3 ibias 20e-6}}
    foreach {key value} [list SIGNOFF_CORNER tt SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_CLOAD 1e-12 \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cell.spice] \
        AG2_PREDICTION [file join $folder prediction.tcl] AG2_SIZES [file join $folder sizes.tcl]] {
        set env($key) $value
    }
    set status [catch {exec [info nameofexecutable] benches/opamp.tcl 2>@1} output]
    foreach key {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CLOAD SIGNOFF_HEADER SIGNOFF_NETLIST AG2_PREDICTION AG2_SIZES} {
        unset -nocomplain env($key)
    }
    set figures [dict create status $status output $output]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

test opamp-bench-1 {the bench measures gm1 over 2 pi Cc on the macro model within 2%} -body {
    set out [run_macro macro_gbw]
    list [dict get $out status] [expr {abs([dict get $out gbw_mhz] / 159.155 - 1.0) < 0.02}] \
        [expr {abs([dict get $out gbw_ratio] - 1.0) < 0.02}]
} -result {0 1 1}

test opamp-bench-2 {the bench's DC gain of the macro model is gm1 r1 gm2 r2 within 0.2 dB} -body {
    set out [run_macro macro_gain]
    expr {abs([dict get $out dc_gain_db] - 20.0 * log10(0.5e-3 * 2 * 1e6 * 20e-3 * 1e5)) < 0.2}
} -result 1

test opamp-bench-3 {the bench's unity gain and margin agree with the sizer's model of the same circuit} -body {
    set out [run_macro macro_unity]
    # the bench's load is cload on each output, in parallel with the model's C2
    set model [dict create gm1 1e-3 gm2 20e-3 r1 1e6 r2 1e5 c1 0.1e-12 c2 1e-12 cc 1e-12 rz 50.0]
    lassign [opamp::crossing $model 1.0] unity margin
    list [expr {abs([dict get $out unity_gain_mhz] / ($unity / 1e6) - 1.0) < 0.03}] \
        [expr {abs([dict get $out phase_margin_deg] - $margin) < 2.0}]
} -result {1 1}

# The bench drives vg2 to vdd/2 + 1000 times the common mode's offset, so
# the macro settles 0.3 V / 1001 above vcm. With the wrong sign it would
# settle as far below.
test opamp-bench-5 {the load-gate loop is negative feedback and holds the common mode at vcm} -body {
    set out [run_macro macro_loop]
    list [dict get $out status] \
        [lmap name {cm_offset_mid_mv cm_offset_high_mv cm_offset_low_mv} {
            expr {abs([dict get $out $name] - 300.0 / 1001.0) < 0.002}
        }]
} -result {0 {1 1 1}}

# A fixed current on each output's 100 kOhm sets the common mode whatever vg2 does.
proc fixed_cm {current} {
    global macro
    return [string map [list {10u * (1.2 - v(vg2))} $current] $macro]
}

test opamp-bench-6 {a common mode 10.1 mV from vcm either way fails the bench after printing its offset} -body {
    set above [run_macro macro_above [fixed_cm 101n]]
    set below [run_macro macro_below [fixed_cm -101n]]
    list [dict get $above status] [dict get $above cm_offset_mid_mv] [string match {*more than 10.0 mV*} [dict get $above output]] \
        [dict exists $above gbw_mhz] [dict get $below status] [dict get $below cm_offset_high_mv]
} -result {1 10.100 1 0 1 -10.100}

test opamp-bench-7 {a common mode 9.9 mV from vcm either way passes} -body {
    set above [run_macro macro_near_above [fixed_cm 99n]]
    set below [run_macro macro_near_below [fixed_cm -99n]]
    list [dict get $above status] [dict get $above cm_offset_low_mv] [dict get $below status] [dict get $below cm_offset_mid_mv]
} -result {0 9.900 0 -9.900}

test opamp-bench-4 {a prediction without the opamp figures fails the bench} -body {
    global env
    set folder [scratch macro_none]
    spit [file join $folder header.spice] "*\n"
    spit [file join $folder cell.spice] $macro
    spit [file join $folder prediction.tcl] {set prediction {tt {unit_f 1e-12}}}
    spit [file join $folder sizes.tcl] {set ag2 {vcmx 0.3 ibias 20e-6}}
    foreach {key value} [list SIGNOFF_CORNER tt SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_CLOAD 1e-12 \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cell.spice] \
        AG2_PREDICTION [file join $folder prediction.tcl] AG2_SIZES [file join $folder sizes.tcl]] {
        set env($key) $value
    }
    set status [catch {exec [info nameofexecutable] benches/opamp.tcl 2>@1} output]
    foreach key {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CLOAD SIGNOFF_HEADER SIGNOFF_NETLIST AG2_PREDICTION AG2_SIZES} {
        unset -nocomplain env($key)
    }
    set status
} -result 1

# TURN-ON BENCH ON A MACRO MODEL
# The outputs' common mode leaves vcm by 50 mV at p2 and returns with a 2 ns
# time constant, so it is within 10 mV after 2 ln 5 = 3.22 ns. The supply draws
# 0.5 mA always and 1 mA more while p1 is low, as stage 2 does through its
# header and foot.
set turnon_macro {
.subckt ag2_opamp inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss
Rvx1 vx1 vcm 1meg
Rvg2 vg2 vss 1g
Bkick kick 0 v = v(p2) > 0.9 ? 0.05 : 0
Rkick kick slow 2k
Ckick slow 0 1p
Bfollow fast 0 v = v(p2) > 0.9 ? (v(kick) - v(slow)) : 0
Eop op vcm fast 0 1
Eon on vcm fast 0 1
Ralways vdd vss 3.6k
Gamplify vdd vss cur = v(p1) < 0.9 ? 1m : 0
Rx1p x1p vcm 1meg
Rx1n x1n vcm 1meg
Rbias ibias 0 1k
.ends
}

proc run_turnon {name netlist {order {}}} {
    global env
    set folder [scratch $name]
    spit [file join $folder header.spice] "* ideal elements only\n"
    spit [file join $folder cell.spice] $netlist
    spit [file join $folder prediction.tcl] {set prediction {tt {opamp {network_f 1e-12 beta 0.25}}}}
    spit [file join $folder sizes.tcl] {set ag2 {vcmx 0.3 ibias 20e-6}}
    foreach {key value} [list SIGNOFF_CORNER tt SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_CLOAD 1e-12 \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cell.spice] \
        AG2_PREDICTION [file join $folder prediction.tcl] AG2_SIZES [file join $folder sizes.tcl]] {
        set env($key) $value
    }
    set status [catch {exec [info nameofexecutable] benches/turnon.tcl {*}$order 2>@1} output]
    foreach key {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CLOAD SIGNOFF_HEADER SIGNOFF_NETLIST AG2_PREDICTION AG2_SIZES} {
        unset -nocomplain env($key)
    }
    set figures [dict create status $status output $output]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

test opamp-turnon-1 {the turn-on bench reads a 2 ns recovery from 50 mV as 3.2 ns, and the supply in each phase} -body {
    set out [run_turnon turnon_macro $turnon_macro]
    list [dict get $out status] [expr {abs([dict get $out cm_recovery_ns] - 2.0 * log(5.0)) < 0.15}] \
        [expr {abs([dict get $out idd_sample_ma] - 0.5) < 0.01}] [expr {abs([dict get $out idd_amplify_ma] - 1.5) < 0.02}]
} -result {0 1 1 1}

# p1 crosses mid-supply 1.1 ns into the window, so stage 2 draws its 1 mA for
# 46.9 of the 48 ns.
test opamp-turnon-3 {the wrong-order run holds the header off for the first 1.1 ns of amplify} -body {
    set out [run_turnon turnon_wrong $turnon_macro wrong_order]
    list [dict get $out status] [expr {abs([dict get $out idd_amplify_ma] - (0.5 + 46.9 / 48.0)) < 0.005}] \
        [expr {abs([dict get $out idd_sample_ma] - 0.5) < 0.01}] [string match {*wrong_order*} [dict get $out output]]
} -result {0 1 1 1}

test opamp-turnon-4 {an unknown edge order fails the turn-on bench} -body {
    set out [run_turnon turnon_order $turnon_macro right_order]
    list [dict get $out status] [string match {*usage*} [dict get $out output]] [dict exists $out cm_recovery_ns]
} -result {1 1 0}

test opamp-turnon-2 {a common mode that never returns reads as the whole window, not as a pass} -body {
    set stuck [string map {{Rkick kick slow 2k} {Rkick kick slow 1e12}} $turnon_macro]
    set out [run_turnon turnon_stuck $stuck]
    list [dict get $out status] [dict get $out cm_recovery_ns]
} -result {0 48.000}

cleanupTests
