source [file join [file dirname [file dirname [file normalize [info script]]]] layout ag2_geometry.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout ag2_plan.tcl]
source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval sizer {
    variable boltzmann 1.380649e-23
    variable required {
        kit corners noise_corner amplify_window sample_window reset_window top_reset_window turn_on_slew
        settling_error_share beta noise_uv noise_split vcm_fraction input_swing
        output_swing vcmx_range vcmx_margin stage1_level cin_placeholder cp_placeholder
        switch_tau_share switch_fingers_max switch_l switches
        unit_side_max unit_side_min units_per_c_min unit_spacing dummy_ring strip_width
        area_max other_area supply_max
    }
}

# A stop names the specification row that cannot be met.
proc sizer::stop {row message} {
    return -code error -errorcode [list SIZER $row] "sizer: row $row: $message"
}

proc sizer::check_spec {spec} {
    variable required
    foreach key $required {
        if {![dict exists $spec $key]} {
            return -code error -errorcode {SIZER spec} "sizer: specification lacks '$key'"
        }
    }
    foreach corner {tt ss_hot ff_cold} {
        if {![dict exists $spec corners $corner]} {
            return -code error -errorcode {SIZER spec} "sizer: specification lacks corner $corner"
        }
    }
    set split [dict get $spec noise_split]
    set sum [expr {[dict get $split charge] + [dict get $split opamp_sample] + [dict get $split opamp_amplify]}]
    if {abs($sum - 1.0) > 1e-9} {
        return -code error -errorcode {SIZER spec} "sizer: noise split adds up to $sum, not 1"
    }
}

proc sizer::kelvin {celsius} {
    return [expr {$celsius + 273.15}]
}

# CHARGE NOISE
# Input-referred variances in V2 of the sampling and the reset charge terms.
proc sizer::charge_terms {c cf celsius} {
    variable boltzmann
    set kt [expr {$boltzmann * [kelvin $celsius]}]
    set sampling [expr {2.0 * $kt / $c}]
    set reset [expr {$kt * (2.0 * $c + $cf) / (2.0 * $c * $c)}]
    return [dict create sampling $sampling reset $reset total [expr {$sampling + $reset}]]
}

# Cin is the sized opamp's once it exists, the stated placeholder before.
proc sizer::cin {spec} {
    if {[dict exists $spec cin]} {
        return [dict get $spec cin]
    }
    return [dict get $spec cin_placeholder]
}

# Cp is the drawn stage's once its figures are committed, the stated
# placeholder before.
proc sizer::cp {spec} {
    if {[dict exists $spec cp]} {
        return [dict get $spec cp]
    }
    return [dict get $spec cp_placeholder]
}

# Wiring of the amplify summing nodes of the drawn stage, the mean over both
# sets and sides, with the junctions of the nfet switches on them at vcmx.
proc sizer::drawn_cp {spec devices} {
    set drawn [dict get $spec drawn]
    set wiring 0.0
    set width 0.0
    set count 0
    dict for {node figure} [dict get $drawn summing] {
        set wiring [expr {$wiring + $figure}]
        set width [expr {$width + [dict get $drawn junction_w $node]}]
        incr count
    }
    if {!$count} {
        stop settling "the drawn parasitics name no summing node"
    }
    set vcmx [lindex [dict get $spec vcmx_range] 0]
    set junction [dict get [gmid::at [dict get $devices tt nfet] 0.3 $vcmx 0 [dict get $spec switch_l]] cdd_w]
    return [expr {($wiring + $width * $junction) / $count}]
}

# Beta of set 1's amplify phase from the drawn network: the extracted MiM
# devices at the corner's MiM figures, the wiring between each capacitor's
# own plates and the drawn Cp, whichever Cp the sizing took.
proc sizer::drawn_beta {spec mim corner cin} {
    set spec [dict replace $spec cp [dict get $spec drawn_cp]]
    set drawn [dict get $spec drawn]
    foreach name {c4 c2 cf1} {
        set value 0.0
        foreach device [dict get $drawn mim s1_$name] {
            lassign $device w l
            set value [expr {$value + [unit_c $mim $corner [expr {sqrt($w * $l)}]]}]
        }
        set $name [expr {$value + [dict get $drawn plates s1_$name]}]
    }
    return [beta $c4 $c2 $cf1 $cin [cp $spec]]
}

proc sizer::cf_for {spec c} {
    set beta [dict get $spec beta]
    set parasitic [expr {[cin $spec] + [cp $spec]}]
    set cf [expr {$c * (1.0 / $beta - 2.0) - $parasitic}]
    return [expr {max($cf, $c / 2.0)}]
}

proc sizer::budget_v2 {spec} {
    return [expr {pow([dict get $spec noise_uv] * 1e-6, 2)}]
}

# Least C whose charge terms fit the charge share of the budget, at the noise
# temperature with the capacitance taken at the low MiM corner.
proc sizer::size_c {spec} {
    set celsius [dict get $spec noise_corner temp]
    set allowed [expr {[dict get $spec noise_split charge] * [budget_v2 $spec]}]
    set lo 1e-15
    set hi 1e-8
    set at_hi [dict get [charge_terms $hi [cf_for $spec $hi] $celsius] total]
    if {$at_hi > $allowed} {
        stop noise "no capacitor up to 10 nF meets [dict get $spec noise_uv] uV rms"
    }
    for {set step 0} {$step < 200} {incr step} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[dict get [charge_terms $mid [cf_for $spec $mid] $celsius] total] > $allowed} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $hi
}

# MIM UNIT
proc sizer::unit_c {mim corner side} {
    set ca [dict get $mim $corner ca]
    set dw [dict get $mim $corner dw_um]
    return [expr {$ca * pow($side + $dw, 2)}]
}

# A capacitor's value at one MiM corner over its nominal value, taken for a
# 20 um plate, near the size of the drawn ones.
proc sizer::mim_scale {mim corner} {
    return [expr {[unit_c $mim $corner 20.0] / [unit_c $mim nom 20.0]}]
}

# The unit as extracted, with the extractor's top-metal coupling over the plate.
proc sizer::unit_extracted {mim corner side} {
    return [expr {[unit_c $mim $corner $side] + [dict get $mim m4_over_m3] * $side * $side}]
}

# Fewest units per C (an even count, for the common centroid) whose square
# plate fits the side limit; the side is rounded up to 10 nm.
proc sizer::size_unit {spec mim c_required} {
    set corner [dict get $spec noise_corner cap]
    set ca [dict get $mim $corner ca]
    set dw [dict get $mim $corner dw_um]
    set max [dict get $spec unit_side_max]
    set units [dict get $spec units_per_c_min]
    if {$units % 2} {
        incr units
    }
    while 1 {
        set side [expr {sqrt($c_required / ($units * $ca)) - $dw}]
        set side [expr {ceil($side * 100.0 - 1e-6) / 100.0}]
        if {$side <= $max} {
            break
        }
        incr units 2
    }
    if {$side < [dict get $spec unit_side_min]} {
        stop noise "unit side $side um is under the [dict get $spec unit_side_min] um minimum"
    }
    return [dict create units $units side $side]
}

# Relative sigma of C1 against C4, each of independent units drawn at the
# nominal edge growth.
proc sizer::mismatch_sigma {mim units side} {
    set plate [expr {pow($side + [dict get $mim nom dw_um], 2)}]
    return [expr {sqrt(2.0) * [dict get $mim mm] / sqrt($units * $plate)}]
}

# C and CF in whole units. Rounding CF can raise the reset term, so C grows in
# small steps until the charge terms of the drawn network fit their share.
proc sizer::size_capacitors {spec mim} {
    set celsius [dict get $spec noise_corner temp]
    set corner [dict get $spec noise_corner cap]
    set allowed [expr {[dict get $spec noise_split charge] * [budget_v2 $spec]}]
    set c_required [size_c $spec]
    for {set step 0} {$step < 100} {incr step} {
        set unit [size_unit $spec $mim [expr {$c_required * pow(1.002, $step)}]]
        set units [dict get $unit units]
        set side [dict get $unit side]
        set cu [unit_c $mim nom $side]
        set cf_units [expr {max(int(round([cf_for $spec [expr {$units * $cu}]] / $cu)), $units / 2)}]
        set cu [unit_c $mim $corner $side]
        set terms [charge_terms [expr {$units * $cu}] [expr {$cf_units * $cu}] $celsius]
        if {[dict get $terms total] <= $allowed} {
            return [dict create c_required $c_required units $units side $side cf_units $cf_units]
        }
    }
    stop noise "rounding to whole units keeps the charge noise over its share"
}

# FEEDBACK FACTOR
# Beta of the amplify phase, from the sized network.
proc sizer::beta {c4 c2 cf cin cp} {
    return [expr {$c4 / ($c4 + $c2 + $cf + $cin + $cp)}]
}

# CLOSED-LOOP TIME CONSTANT
proc sizer::tau_closed {spec} {
    set linear [expr {[dict get $spec amplify_window] - [dict get $spec turn_on_slew]}]
    return [expr {$linear / log(1.0 / [dict get $spec settling_error_share])}]
}

# The top plates let go of vcmx on rste, ahead of the bottom plates, so
# their reset has its own window and takes the reset's share of it.
proc sizer::tau_budget {spec phase} {
    set key [expr {$phase eq "top_reset" ? "reset" : $phase}]
    if {![dict exists $spec switch_tau_share $key]} {
        error "sizer: unknown phase '$phase'"
    }
    set share [dict get $spec switch_tau_share $key]
    set log [expr {log(1.0 / [dict get $spec settling_error_share])}]
    switch -- $phase {
        amplify {return [expr {$share * [tau_closed $spec]}]}
        sample {return [expr {$share * [dict get $spec sample_window] / $log}]}
        reset {return [expr {$share * [dict get $spec reset_window] / $log}]}
        top_reset {return [expr {$share * [dict get $spec top_reset_window] / $log}]}
    }
    error "sizer: unknown phase '$phase'"
}

# SIGNAL LEVELS
proc sizer::levels {spec corner vcmx} {
    set vdd [dict get $spec corners $corner vdd]
    set vcm [expr {[dict get $spec vcm_fraction] * $vdd}]
    set in [dict get $spec input_swing]
    set out [dict get $spec output_swing]
    return [dict create \
        vcmx [list $vcmx $vcmx] \
        vcm [list $vcm $vcm] \
        input [list [expr {$vcm - $in}] [expr {$vcm + $in}]] \
        output [list [expr {$vcm - $out}] [expr {$vcm + $out}]] \
        x1 [dict get $spec stage1_level]]
}

proc sizer::pick_vcmx {spec} {
    lassign [dict get $spec vcmx_range] lo hi
    set vcmx [expr {$lo + [dict get $spec vcmx_margin]}]
    if {$vcmx > $hi} {
        stop settling "vcmx $vcmx V lies above its range $lo to $hi V"
    }
    return $vcmx
}

# WORST ON-RESISTANCE
# Over a list of {corner range} cases, the largest on-resistance of one kind.
proc sizer::worst_case {tables kind cases} {
    set worst {}
    foreach case $cases {
        lassign $case corner lo hi
        lassign [ron::worst [dict get $tables $corner] $kind $lo $hi] volts ohms
        if {$ohms eq "inf"} {
            stop settling "the $kind switch does not conduct between $lo and $hi V at $corner"
        }
        if {![llength $worst] || $ohms > [lindex $worst 2]} {
            set worst [list $corner $volts $ohms]
        }
    }
    return $worst
}

# SWITCHES
# Each position needs R C within its share of its phase's time constant at every
# corner. Every position names the cell it is drawn as, and a cell takes the
# fingers of the most demanding position it serves.
proc sizer::switch_position {spec tables cap vcmx name position} {
    foreach key {kind signal phase load cell} {
        if {![dict exists $position $key]} {
            return -code error -errorcode {SIZER spec} "sizer: switch position $name has no $key"
        }
    }
    set kind [dict get $position kind]
    if {$kind ni {n tg}} {
        return -code error -errorcode {SIZER spec} "sizer: switch position $name has kind '$kind', expected n or tg"
    }
    set budget [tau_budget $spec [dict get $position phase]]
    set need 0
    foreach corner [dict keys [dict get $spec corners]] {
        lassign [dict get [levels $spec $corner $vcmx] [dict get $position signal]] lo hi
        lassign [worst_case $tables $kind [list [list $corner $lo $hi]]] - volts ohms
        switch -- [dict get $position load] {
            c {set load [dict get $cap $corner c]}
            cf {set load [dict get $cap $corner cf]}
            c_cf {set load [expr {[dict get $cap $corner c] + [dict get $cap $corner cf]}]}
            default {error "sizer: unknown switch load '[dict get $position load]'"}
        }
        set fingers [expr {int(ceil($ohms * $load / $budget - 1e-9))}]
        if {$fingers > $need} {
            set need $fingers
            set binding [dict create corner $corner volts $volts ohms $ohms load $load]
        }
    }
    return [dict merge $binding [dict create kind $kind cell [dict get $position cell] \
        signal [dict get $position signal] fingers [expr {max($need, 1)}] tau_budget $budget]]
}

proc sizer::size_switches {spec tables cap vcmx} {
    set positions [dict create]
    set cells [dict create]
    dict for {name position} [dict get $spec switches] {
        set sized [switch_position $spec $tables $cap $vcmx $name $position]
        dict set positions $name $sized
        set cell [dict get $sized cell]
        set kind [dict get $sized kind]
        if {![dict exists $cells $cell]} {
            dict set cells $cell [dict create kind $kind fingers 0 binding {} positions {}]
        }
        if {[dict get $cells $cell kind] ne $kind} {
            return -code error -errorcode {SIZER spec} \
                "sizer: cell $cell serves both $kind and [dict get $cells $cell kind] positions"
        }
        dict set cells $cell positions [concat [dict get $cells $cell positions] [list $name]]
        if {[dict get $sized fingers] > [dict get $cells $cell fingers]} {
            dict set cells $cell fingers [dict get $sized fingers]
            dict set cells $cell binding $name
        }
    }
    dict for {cell data} $cells {
        if {[dict get $data fingers] > [dict get $spec switch_fingers_max]} {
            stop settling "$cell needs [dict get $data fingers] fingers for position [dict get $data binding], over the [dict get $spec switch_fingers_max] allowed"
        }
    }
    return [dict create positions $positions cells $cells]
}

# Fingers of the cell drawn for a position.
proc sizer::position_fingers {result name} {
    set switches [dict get $result switches]
    if {![dict exists $switches positions $name]} {
        error "sizer: no switch position '$name'"
    }
    return [dict get $switches cells [dict get $switches positions $name cell] fingers]
}

# Gates on each output that the opamp load counts, from the positions that
# pass the output level.
proc sizer::output_fingers {result} {
    set fingers 0
    dict for {name position} [dict get $result switches positions] {
        if {[dict get $position signal] eq "output"} {
            incr fingers [position_fingers $result $name]
        }
    }
    if {!$fingers} {
        error "sizer: no switch position passes the output"
    }
    return $fingers
}

# AREA
# The array's outline comes from the layout's own geometry procedures; the
# opamp and switches add the stated allowance.
proc sizer::area {spec units_c units_cf side} {
    set units [expr {2 * (4 * $units_c + 2 * $units_cf)}]
    set columns [expr {int(ceil(sqrt($units)))}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    set unit [dict create w_um $side l_um $side]
    set array [dict create columns $columns rows $rows spacing_um [dict get $spec unit_spacing] \
        strip_um [dict get $spec strip_width] dummy_ring [dict get $spec dummy_ring]]
    set outline [ag2::geometry::outline $unit $array]
    set array_area [ag2::geometry::area_um2 $outline]
    lassign $outline x0 y0 x1 y1
    return [dict create units $units columns $columns rows $rows outline $outline \
        width [ag2::geometry::microns [expr {$x1 - $x0}]] height [ag2::geometry::microns [expr {$y1 - $y0}]] \
        array $array_area total [expr {$array_area + [dict get $spec other_area]}]]
}

# The whole stage, placed by the layout's own plan: the array from its
# geometry, the switch cells from their sizes in the drawn column order, and
# the opamp's outline, far-side escapes and channel from the drawn stage,
# since the opamp's placement is found in Magic.
proc sizer::stage_area {spec result tables} {
    if {![dict exists $spec drawn plan]} {
        return {}
    }
    set plan [dict get $spec drawn plan]
    set outline [dict get $result area outline]
    set sizes [write::switch_sizes $spec $result $tables]

    # switches in the order the stage stacks them: by plate net, then name
    set members {}
    foreach set {s1 s2} {
        set count 0
        foreach {position plate net phase} $write::stage_switches {
            incr count
            set cell [dict get $result switches positions $position cell]
            set kind [dict get $result switches positions $position kind]
            set complement [expr {$kind eq "n" ? {} : "[write::complement $phase]_$set"}]
            lappend members [list ${set}_$plate [string tolower "XS${set}_${plate}_$count"] $cell $kind \
                ${phase}_$set $complement]
        }
    }
    set members [lsort -command {apply {{a b} {
        set order [string compare [lindex $a 0] [lindex $b 0]]
        expr {$order ? $order : [string compare [lindex $a 1] [lindex $b 1]]}
    }}} $members]
    set tops {}
    set bottoms {}
    set gates [dict create n {} en {} enb {}]
    foreach member $members {
        lassign $member - - cell kind en enb
        if {$kind eq "n"} {
            lappend tops [ag2::plan::switch_size [dict get $sizes $cell]]
            dict lappend gates n $en
        } else {
            lappend bottoms [ag2::plan::switch_size [dict get $sizes $cell]]
            dict lappend gates en $en
            dict lappend gates enb $enb
        }
    }
    set ports [write::array_ports]
    set parts [dict create array $outline tops $tops bottoms $bottoms opamp [dict get $plan opamp] \
        west_pins [llength [lsearch -all $ports *_top]] east_pins [llength [lsearch -all $ports *_bot]] \
        top_gates [llength [lsort -unique [dict get $gates n]]] \
        bottom_gates [llength [lsort -unique [dict get $gates en]]] \
        complements [llength [lsort -unique [dict get $gates enb]]] \
        escapes [dict get $plan escapes] channel [dict get $plan channel]]
    set stage [ag2::plan::stage $parts]
    return [ag2::geometry::area_um2 [dict get $stage outline]]
}

# ARRAY ORDER
# Units are placed in pairs that mirror through the array centre, so every
# capacitor of even unit count has its centroid on the centre. Pairs are handed
# out from the centre outward: C1 and C4 of both sets first, alternating sets,
# then C2 and C3, then CF1 and CF2, whose odd units pair across the two of
# them. Positions left over are dummies, and a ring of dummy strips surrounds all.
proc sizer::array_map {units_c units_cf columns rows} {
    set positions {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            if {[list $row $column] ne $mirror && [lsort [list [list $row $column] $mirror]] ne [list [list $row $column] $mirror]} {
                continue
            }
            set distance [expr {pow($row - ($rows - 1) / 2.0, 2) + pow($column - ($columns - 1) / 2.0, 2)}]
            lappend positions [list $distance $row $column {*}$mirror]
        }
    }
    set positions [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $positions]]]

    # pairs wanted, in order of placement
    set wanted {}
    foreach group {{c1 c4} {c2 c3}} {
        for {set pair 0} {$pair < $units_c / 2} {incr pair} {
            foreach capacitor $group {
                foreach set {s1 s2} {
                    lappend wanted [list ${set}_$capacitor ${set}_$capacitor]
                }
            }
        }
    }
    for {set pair 0} {$pair < $units_cf / 2} {incr pair} {
        foreach capacitor {cf1 cf2} {
            foreach set {s1 s2} {
                lappend wanted [list ${set}_$capacitor ${set}_$capacitor]
            }
        }
    }
    if {$units_cf % 2} {
        foreach set {s1 s2} {
            lappend wanted [list ${set}_cf1 ${set}_cf2]
        }
    }

    set grid [lrepeat $rows [lrepeat $columns dummy]]
    foreach position $positions {
        lassign $position - row column mirror_row mirror_column
        if {$row == $mirror_row && $column == $mirror_column} {
            continue
        }
        if {![llength $wanted]} {
            break
        }
        set wanted [lassign $wanted pair]
        lset grid $row $column [lindex $pair 0]
        lset grid $mirror_row $mirror_column [lindex $pair 1]
    }
    if {[llength $wanted]} {
        error "sizer: the array of $columns by $rows has no room for [llength $wanted] more unit pairs"
    }
    return $grid
}

# WHOLE SIZING
# Without device tables only the capacitors and switches are sized. With them
# the opamp is sized too, its Cin is fed back into CF until the two agree, and
# the noise split that needs the least supply current is kept.
proc sizer::size {spec mim tables {devices {}}} {
    check_spec $spec
    if {![llength $devices]} {
        return [size_stage $spec $mim $tables]
    }
    set sample [dict get $spec noise_split opamp_sample]
    set best {}
    set tried {}
    set failure {}
    foreach charge [dict get $spec noise_split_charge] {
        set trial [dict replace $spec noise_split [dict create charge $charge \
            opamp_sample $sample opamp_amplify [expr {1.0 - $charge - $sample}]]]
        if {[catch {size_with_opamp $trial $mim $tables $devices} result options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "SIZER"} {
                return -options $options $result
            }
            lappend tried [list $charge {} $result]
            if {$failure eq ""} {
                set failure [list $result $options]
            }
            continue
        }
        set current [dict get $result opamp supply average]
        lappend tried [list $charge $current {}]
        if {![llength $best] || $current < [dict get $best opamp supply average]} {
            set best $result
        }
    }
    if {![llength $best]} {
        lassign $failure message options
        return -options $options $message
    }
    dict set best split_trials $tried

    # The kept design once more in the drawn model, for the predictions, and
    # its amplify transient in the model of the predictions.
    set design [dict get $best opamp]
    set kept [dict get $best spec]
    if {[dict exists $kept drawn opamp_wiring]} {
        set drawn [dict replace $kept opamp_model drawn]
        foreach corner [dict keys [dict get $kept corners]] {
            dict set design drawn_corners $corner [opamp::evaluate $drawn $best $devices $design \
                [dict get $kept cin] [dict get $best vcmx] $corner]
        }
    }
    dict for {corner -} [dict get $design corners] {
        dict set design settle $corner [settle_prediction [dict get $best spec] $design $corner]
    }
    dict set best opamp $design

    # the whole stage, once a drawn stage has given the opamp's outline
    set stage [stage_area $spec $best $tables]
    if {$stage ne {}} {
        dict set best stage_area $stage
        if {$stage > [dict get $spec area_max]} {
            stop area "the stage is planned at [format %.0f $stage] um2, over the [dict get $spec area_max] um2 allowed"
        }
    }
    return $best
}

# The supply row is held against the converged design only, since the first
# passes see the placeholder Cin. The output hold's own junctions load the
# output, so its finger count is carried from pass to pass with Cin.
proc sizer::size_with_opamp {spec mim tables devices} {
    set cin [dict get $spec cin_placeholder]
    set hold 12
    for {set pass 0} {$pass < 8} {incr pass} {
        set trial [dict replace $spec cin $cin hold_fingers $hold]
        set result [size_stage $trial $mim $tables]
        set design [opamp::size [dict replace $trial supply_max Inf] $result $devices [dict get $result vcmx] $cin]
        set design [opamp::switches $trial $design $tables $result $devices]
        set next [dict get $design cin]
        if {abs($next - $cin) <= 0.02 * $cin && [dict get $design hold_fingers] <= $hold} {
            lassign [opamp::vb2_decoupling $trial $design $devices] cb2 recovery
            dict set design cb2 $cb2
            dict set design vb2_recovery $recovery
            foreach corner [dict keys [dict get $trial corners]] {
                dict set design corners $corner residue [opamp::residue $trial $result $design $devices $corner $tables]
            }
            opamp::supply_check $trial $design
            opamp::residue_check $trial $design
            stage1_level_check $trial $design
            dict set result opamp $design
            dict set result spec $trial
            return $result
        }
        set cin $next
        set hold [expr {max($hold, [dict get $design hold_fingers])}]
    }
    stop opamp_dc_gain "the opamp's input capacitance and output hold do not settle with CF"
}

# The output's amplify transient at one corner for the full differential step:
# its fitted time constant, its time to the settling band and its slew time.
# The stage-1 output swings from its resting level down to the folding node
# plus the NMOS cascode's Vdsat, and up to the PMOS cascode's source less its
# Vdsat, with Vdsat taken as 2 Id/gm.
proc sizer::settle_prediction {spec design corner} {
    set figures [opamp::predicted $design $corner]
    set operating [dict get $figures operating]
    set nodes [dict get $operating nodes]
    set devices [dict get $operating devices]
    set swing [list \
        [expr {[dict get $nodes fold] + 2.0 / [dict get $devices m3 gm_id] - [dict get $nodes vref1]}] \
        [expr {[dict get $nodes top] - 2.0 / [dict get $devices m4 gm_id] - [dict get $nodes vref1]}]]
    set model [expr {[dict exists $figures loop_model] ? [dict get $figures loop_model] : [dict get $figures model]}]
    return [settle_model::predict $model [dict get $figures beta] [expr {2.0 * [dict get $spec output_swing]}] \
        [expr {2.0 * [dict get $spec amplify_window]}] [dict get $design tail_current] [dict get $design devices m6 id] \
        $swing [dict get $spec settling_accuracy]]
}

# The switches on the CF outer plates were sized for the stated stage-1 level,
# so the opamp's vx1 must fall inside it at every corner.
proc sizer::stage1_level_check {spec design} {
    lassign [dict get $spec stage1_level] lo hi
    dict for {corner figures} [dict get $design corners] {
        set vx1 [dict get $figures nodes vref1]
        if {$vx1 < $lo || $vx1 > $hi} {
            stop settling "vx1 is [format %.3f $vx1] V at $corner, outside the stage-1 level $lo to $hi V that the CF switches were sized for"
        }
    }
}

proc sizer::size_stage {spec mim tables} {
    set result [dict create mim $mim]
    set vcmx [pick_vcmx $spec]
    dict set result vcmx $vcmx

    # capacitors
    set capacitors [size_capacitors $spec $mim]
    set units [dict get $capacitors units]
    set side [dict get $capacitors side]
    set cf_units [dict get $capacitors cf_units]
    set cin [cin $spec]
    set cp [cp $spec]
    dict set result cin $cin
    dict set result c_required [dict get $capacitors c_required]
    dict set result unit [dict create units $units side $side]
    dict set result cf_units $cf_units

    set cap [dict create]
    dict for {corner data} [dict get $spec corners] {
        set cu [unit_c $mim [dict get $data cap] $side]
        dict set cap $corner [dict create unit $cu c [expr {$units * $cu}] cf [expr {$cf_units * $cu}]]
    }
    dict set result cap $cap
    set c [dict get $cap tt c]
    set cf [dict get $cap tt cf]
    dict set result beta [beta $c $c $cf $cin $cp]

    # noise at the noise corner
    set cu_noise [unit_c $mim [dict get $spec noise_corner cap] $side]
    set terms [charge_terms [expr {$units * $cu_noise}] [expr {$cf_units * $cu_noise}] [dict get $spec noise_corner temp]]
    set budget [budget_v2 $spec]
    dict set terms opamp_sample [expr {[dict get $spec noise_split opamp_sample] * $budget}]
    dict set terms opamp_amplify [expr {[dict get $spec noise_split opamp_amplify] * $budget}]
    dict set terms vn [expr {sqrt([dict get $terms total] + [dict get $terms opamp_sample] + [dict get $terms opamp_amplify])}]
    dict set result noise $terms

    dict set result mismatch_sigma [mismatch_sigma $mim $units $side]

    # area
    set area [area $spec $units $cf_units $side]
    if {[dict get $area total] > [dict get $spec area_max]} {
        stop area "the noise budget needs [format %.0f [dict get $area total]] um2, over the [dict get $spec area_max] um2 allowed"
    }
    dict set result area $area
    dict set result array_map [array_map $units $cf_units [dict get $area columns] [dict get $area rows]]

    # switches
    dict set result tau_closed [tau_closed $spec]
    dict set result switches [size_switches $spec $tables $cap $vcmx]

    # cell predictions
    dict set result predict [predict $spec $mim $result $tables]
    return $result
}

# Figures of the drawn cells that the benches measure at each corner.
proc sizer::predict {spec mim result tables} {
    set predict [dict create]
    foreach corner [dict keys [dict get $spec corners]] {
        set levels [levels $spec $corner [dict get $result vcmx]]
        set side [dict get $result unit side]
        set entry [dict create unit_f [unit_extracted $mim [dict get $spec corners $corner cap] $side]]
        dict for {cell data} [dict get $result switches cells] {
            set lo Inf
            set hi -Inf
            foreach name [dict get $data positions] {
                lassign [dict get $levels [dict get $spec switches $name signal]] a b
                set lo [expr {min($lo, $a)}]
                set hi [expr {max($hi, $b)}]
            }
            set kind [dict get $data kind]
            lassign [worst_case $tables $kind [list [list $corner $lo $hi]]] - volts ohms
            dict set entry switches $cell [dict create kind $kind lo_v $lo hi_v $hi worst_v $volts \
                ohm [expr {$ohms / [dict get $data fingers]}]]
        }
        dict set predict $corner $entry
    }
    return $predict
}
