namespace eval opamp {
    variable pi 3.141592653589793
    variable sets 2 ;# capacitor sets, each with its own switches on x1 and the outputs
}

# The opamp's part of the specification and the tables of its sizing corner.
proc opamp::context {spec tables} {
    set o [dict get $spec opamp]
    set sizing [dict get $o sizing_corner]
    return [list $o [dict get $o gm_id] [dict get $o l] $sizing \
        [dict get $tables $sizing nfet] [dict get $tables $sizing pfet]]
}

# DEVICE LOOK-UPS
# Vgs at which a device of the table carries the given current density.
# Vsb beyond the table's last point is held there, which understates the body
# effect of the few devices that sit higher (the nulling resistor and its bias).
proc opamp::vgs_for {table id_w vds vsb l} {
    set axis [gmid::axis $table vgs]
    set vds [expr {min(max($vds, [lindex [gmid::axis $table vds] 0]), [lindex [gmid::axis $table vds] end])}]
    set vsb [expr {min(max($vsb, 0.0), [lindex [gmid::axis $table vsb] end])}]
    set curve [gmid::curve $table id_w $vds $vsb $l]
    if {[lindex $curve end] < $id_w} {
        error "opamp: [format %.3g $id_w] A/um is beyond the strongest bias of [dict get $table file] at L $l um"
    }
    if {[lindex $curve 0] > $id_w} {
        return [lindex $axis 0]
    }
    set index [lsearch -bisect -real $curve $id_w]
    set low [expr {log([lindex $curve $index])}]
    set high [expr {log([lindex $curve $index+1])}]
    set fraction [expr {$high == $low ? 0.0 : (log($id_w) - $low) / ($high - $low)}]
    set v0 [lindex $axis $index]
    return [expr {$v0 + $fraction * ([lindex $axis $index+1] - $v0)}]
}

# A diode-connected device, whose Vds equals its Vgs.
proc opamp::diode_vgs {table id_w vsb l} {
    set vgs 0.8
    for {set step 0} {$step < 8} {incr step} {
        set vgs [vgs_for $table $id_w [expr {min($vgs, [lindex [gmid::axis $table vds] end])}] $vsb $l]
    }
    return $vgs
}

# Current of a mirror output at the given Vgs and its own Vds.
proc opamp::mirror {table w vgs vds l} {
    set vds [expr {min(max($vds, [lindex [gmid::axis $table vds] 0]), [lindex [gmid::axis $table vds] end])}]
    return [expr {$w * [dict get [gmid::at $table $vgs $vds 0 $l id_w] id_w]}]
}

# Small-signal figures of one device at its own bias.
proc opamp::bias {table w l current vds vsb} {
    set planned $vds
    set floor [lindex [gmid::axis $table vds] 0]
    set ceiling [lindex [gmid::axis $table vds] end]
    set vds [expr {min(max($vds, $floor), $ceiling)}]
    set vsb [expr {min(max($vsb, 0.0), [lindex [gmid::axis $table vsb] end])}]
    set vgs [vgs_for $table [expr {$current / $w}] $vds $vsb $l]
    set point [gmid::at $table $vgs $vds $vsb $l]
    set gm [expr {[dict get $point gm_id] * $current}]
    return [dict create vgs $vgs vds $vds vds_planned $planned gm $gm gds [expr {$gm / [dict get $point gm_gds]}] \
        gm_id [dict get $point gm_id] cgg [expr {[dict get $point cgg_w] * $w}] \
        cdd [expr {[dict get $point cdd_w] * $w}]]
}

# Width that carries the current at the gm/Id target, taken at the sizing corner.
proc opamp::width_for {table gm_id current vds vsb l} {
    set vsb [expr {min(max($vsb, 0.0), [lindex [gmid::axis $table vsb] end])}]
    set vgs [gmid::vgs_for $table $gm_id $vds $vsb $l]
    return [expr {$current / [dict get [gmid::at $table $vgs $vds $vsb $l] id_w]}]
}

# Fingers of at most the given width, an even count where there is more than one.
proc opamp::fingers {width widest} {
    set count [expr {int(ceil($width / $widest - 1e-9))}]
    if {$count > 1 && $count % 2} {
        incr count
    }
    set finger [expr {ceil($width / $count * 100.0 - 1e-6) / 100.0}]
    return [list [expr {max($count, 1)}] [expr {max($finger, 0.42)}]]
}

# FEEDBACK NETWORK
# Beta is computed back from the sized network; every later step uses it.
proc opamp::network {spec result cin corner} {
    set cap [dict get $result cap $corner]
    set c [dict get $cap c]
    set cf [dict get $cap cf]
    set cp [sizer::cp $spec]
    set beta [sizer::beta $c $c $cf $cin $cp]

    # C4 in series with the rest of the summing node loads each output.
    set series [expr {$c * ($c + $cf + $cin + $cp) / (2.0 * $c + $cf + $cin + $cp)}]
    return [dict create beta $beta series $series]
}

# SMALL-SIGNAL MODEL
# Nodal solution of the two-stage amplifier with its nulling resistor, at one
# frequency: node 1 is the stage-1 output, node 2 the output, node 3 the tap
# between the nulling resistor and Cc.
proc opamp::gain_at {model frequency} {
    variable pi
    set w [expr {2.0 * $pi * $frequency}]
    dict with model {}
    set g1 [expr {1.0 / $r1}]
    set g2 [expr {1.0 / $r2}]
    set gz [expr {1.0 / $rz}]
    set bc [expr {$w * $cc}]

    # complex 3x3 system, solved by elimination of node 3
    # node 3: gz (v3 - v1) + j bc (v3 - v2) = 0
    # v3 = (gz v1 + j bc v2) / (gz + j bc)
    set dr $gz
    set di $bc
    set den [expr {$dr * $dr + $di * $di}]
    # admittance seen from node 1 to node 2 through the series branch
    # y = gz j bc / (gz + j bc)
    set nr [expr {0.0}]
    set ni [expr {$gz * $bc}]
    set yr [expr {($nr * $dr + $ni * $di) / $den}]
    set yi [expr {($ni * $dr - $nr * $di) / $den}]

    # node 1: (g1 + j w c1 + y) v1 - y v2 = -gm1 vin
    # node 2: (gm2 - y) v1 + (g2 + j w c2 + y) v2 = 0
    set a11r [expr {$g1 + $yr}]
    set a11i [expr {$w * $c1 + $yi}]
    set a12r [expr {-$yr}]
    set a12i [expr {-$yi}]
    set a21r [expr {$gm2 - $yr}]
    set a21i [expr {-$yi}]
    set a22r [expr {$g2 + $yr}]
    set a22i [expr {$w * $c2 + $yi}]

    # determinant
    set detr [expr {$a11r * $a22r - $a11i * $a22i - ($a12r * $a21r - $a12i * $a21i)}]
    set deti [expr {$a11r * $a22i + $a11i * $a22r - ($a12r * $a21i + $a12i * $a21r)}]

    # v2 = (a11 * 0 - a21 * (-gm1)) / det = gm1 a21 / det
    set numr [expr {$gm1 * $a21r}]
    set numi [expr {$gm1 * $a21i}]
    set dd [expr {$detr * $detr + $deti * $deti}]
    set hr [expr {($numr * $detr + $numi * $deti) / $dd}]
    set hi [expr {($numi * $detr - $numr * $deti) / $dd}]

    # the folding node's pole, where the input pair's current meets the cascode
    if {[info exists fold]} {
        set x [expr {$w / $fold}]
        set fr [expr {($hr + $hi * $x) / (1.0 + $x * $x)}]
        set hi [expr {($hi - $hr * $x) / (1.0 + $x * $x)}]
        set hr $fr
    }
    return [list $hr $hi]
}

proc opamp::magnitude {h} {
    return [expr {hypot([lindex $h 0], [lindex $h 1])}]
}

proc opamp::phase_deg {h} {
    variable pi
    return [expr {atan2([lindex $h 1], [lindex $h 0]) * 180.0 / $pi}]
}

# Frequency where the magnitude of scale times A falls to one, and the phase
# margin there; the phase is unwrapped from low frequency.
proc opamp::crossing {model scale} {
    set previous {}
    set unwrap 0.0
    set last_phase {}
    for {set decade 0.0} {$decade <= 10.5} {set decade [expr {$decade + 0.02}]} {
        set frequency [expr {pow(10.0, $decade)}]
        set h [gain_at $model $frequency]
        set phase [phase_deg $h]
        if {[llength $last_phase]} {
            while {$phase + $unwrap - $last_phase > 180} {
                set unwrap [expr {$unwrap - 360}]
            }
            while {$phase + $unwrap - $last_phase < -180} {
                set unwrap [expr {$unwrap + 360}]
            }
        }
        set phase [expr {$phase + $unwrap}]
        set last_phase $phase
        set magnitude [expr {$scale * [magnitude $h]}]
        if {[llength $previous] && $magnitude <= 1.0} {
            lassign $previous f0 m0 p0
            set t [expr {log($m0) / (log($m0) - log($magnitude))}]
            set f [expr {$f0 * pow($frequency / $f0, $t)}]
            set p [expr {$p0 + $t * ($phase - $p0)}]
            return [list $f [expr {180.0 + $p}]]
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "opamp: the loop gain never falls to one below 30 GHz"
}

# OPERATING POINT
# Node voltages and small-signal figures of every device at one corner, with the
# outputs at vout (the output common mode unless given). Currents follow the
# mirrors from ibias, which the bench holds at its nominal value.
proc opamp::operate {spec design tables corner vcmx {vout ""}} {
    set n [dict get $tables $corner nfet]
    set p [dict get $tables $corner pfet]
    set vdd [dict get $spec corners $corner vdd]
    set vcm [expr {[dict get $spec vcm_fraction] * $vdd}]
    if {$vout eq ""} {
        set vout $vcm
    }
    set d [dict get $design devices]

    # bias voltages from the diodes
    set vbn1 [diode_vgs $n [expr {[dict get $d mb3 id] / [dict get $d mb3 w]}] 0 [dict get $d mb3 l]]
    set vbn2 [stack_vbn2 $n $d mb5 mb5b]
    set vref1 [diode_vgs $n [expr {[dict get $d mb9 id] / [dict get $d mb9 w]}] 0 [dict get $d mb9 l]]
    set vbp2 [expr {$vdd - [stack_vbn2 $p $d mb7 mb7b]}]
    set vzb [expr {$vref1 + [diode_vgs $n [expr {[dict get $d mbr id] / [dict get $d mbr w]}] $vref1 [dict get $d mbr l]]}]

    # Mirrored currents at each device's own Vds: the tail and the PMOS loads
    # from their diodes, stage 2 from the stage-1 output level, which the
    # common-mode loop holds at vref1.
    set vsg0 [diode_vgs $p [expr {[dict get $d mb1 id] / [dict get $d mb1 w]}] 0 [dict get $d mb1 l]]
    set vsg5 [diode_vgs $p [expr {[dict get $d mb10 id] / [dict get $d mb10 w]}] 0 [dict get $d mb10 l]]
    set fold 0.3
    set top [expr {$vdd - 0.3}]
    set tail [expr {$vcmx + 1.0}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set i0 [mirror $p [dict get $d m0 w] $vsg0 [expr {$vdd - $tail}] [dict get $d m0 l]]
        set i5 [mirror $p [dict get $d m5 w] $vsg5 [expr {$vdd - $top}] [dict get $d m5 l]]
        set i1 [expr {$i0 / 2.0}]

        # folding node, below the NMOS cascode
        for {set step 0} {$step < 8} {incr step} {
            set vgs3 [vgs_for $n [expr {$i5 / [dict get $d m3 w]}] [expr {max($vref1 - $fold, 0.05)}] $fold [dict get $d m3 l]]
            set fold [expr {0.5 * $fold + 0.5 * max($vbn2 - $vgs3, 0.05)}]
        }

        # PMOS cascode source
        for {set step 0} {$step < 8} {incr step} {
            set vsg4 [vgs_for $p [expr {$i5 / [dict get $d m4 w]}] [expr {max($top - $vref1, 0.05)}] [expr {$vdd - $top}] [dict get $d m4 l]]
            set top [expr {0.5 * $top + 0.5 * min($vbp2 + $vsg4, $vdd - 0.05)}]
        }

        # tail above the input pair
        for {set step 0} {$step < 8} {incr step} {
            set vsg1 [vgs_for $p [expr {$i1 / [dict get $d m1 w]}] [expr {max($tail - $fold, 0.05)}] 0 [dict get $d m1 l]]
            set tail [expr {0.5 * $tail + 0.5 * min($vcmx + $vsg1, $vdd - 0.05)}]
        }
    }
    set i6 [mirror $n [dict get $d m6 w] $vref1 $vout [dict get $d m6 l]]

    # stage-1 common-mode pair sources, above vref1
    set source [expr {$vref1 + 0.9}]
    for {set step 0} {$step < 10} {incr step} {
        set vsg [vgs_for $p [expr {[dict get $d mc2 id] / [dict get $d mc2 w]}] [expr {max($source - $vbn1, 0.05)}] \
            [expr {$vdd - $source}] [dict get $d mc2 l]]
        set source [expr {0.5 * $source + 0.5 * min($vref1 + $vsg, $vdd - 0.02)}]
    }

    set nodes [dict create vdd $vdd vcm $vcm vout $vout vbn1 $vbn1 vbn2 $vbn2 vref1 $vref1 \
        vbp2 $vbp2 vzb $vzb fold $fold top $top tail $tail cmfb1_source $source]

    # devices at their own bias
    set op [dict create]
    dict set op m0 [bias $p [dict get $d m0 w] [dict get $d m0 l] $i0 [expr {$vdd - $tail}] 0]
    dict set op m1 [bias $p [dict get $d m1 w] [dict get $d m1 l] $i1 [expr {$tail - $fold}] 0]
    dict set op m2 [bias $n [dict get $d m2 w] [dict get $d m2 l] [expr {$i1 + $i5}] $fold 0]
    dict set op m3 [bias $n [dict get $d m3 w] [dict get $d m3 l] $i5 [expr {$vref1 - $fold}] $fold]
    dict set op m4 [bias $p [dict get $d m4 w] [dict get $d m4 l] $i5 [expr {$top - $vref1}] [expr {$vdd - $top}]]
    dict set op m5 [bias $p [dict get $d m5 w] [dict get $d m5 l] $i5 [expr {$vdd - $top}] 0]
    dict set op m6 [bias $n [dict get $d m6 w] [dict get $d m6 l] $i6 $vout 0]
    set drop [dict get $spec opamp header_drop]
    dict set op m7 [bias $p [dict get $d m7 w] [dict get $d m7 l] $i6 [expr {$vdd - $drop - $vout}] 0]
    return [dict create nodes $nodes devices $op currents [dict create tail $i0 load $i5 stage2 $i6]]
}

# The sizing model leaves out the folding node's pole and the drawn wiring,
# which the drawn model takes in. The drawn model needs the drawn figures.
proc opamp::drawn {spec} {
    if {![dict exists $spec opamp_model] || [dict get $spec opamp_model] eq "sizing"} {
        return 0
    }
    if {[dict get $spec opamp_model] ne "drawn"} {
        error "opamp: unknown model '[dict get $spec opamp_model]'"
    }
    if {![dict exists $spec drawn opamp_wiring]} {
        error "opamp: the drawn model needs the drawn opamp wiring"
    }
    return 1
}

# Figures of one corner that the benches are compared with: the drawn model's
# once the stage is drawn, the sizing model's before.
proc opamp::predicted {design corner} {
    if {[dict exists $design drawn_corners $corner]} {
        return [dict get $design drawn_corners $corner]
    }
    return [dict get $design corners $corner]
}

# Drawn wiring of the opamp, from the opamp's own extraction (cell) or the
# stage's (stage): on the stage-1 outputs, inside the opamp on its outputs, and
# between each output and its nulling node. Without a drawn stage there is none.
proc opamp::wiring {spec where} {
    if {![drawn $spec]} {
        return {x1 0.0 inside 0.0 z_out 0.0}
    }
    set drawn [dict get $spec drawn opamp_wiring]
    return [dict create x1 [dict get $drawn $where x1] z_out [dict get $drawn cell z_out] \
        inside [expr {[dict get $drawn cell out] - [dict get $drawn cell z_out]}]]
}

# Stage 1's output resistance: the NMOS cascode over the pair's and the sink's
# drains, against the PMOS cascode over the load.
proc opamp::stage1_resistance {devices} {
    foreach name {m1 m2 m3 m4 m5} {
        set $name [dict get $devices $name]
    }
    set down [expr {[dict get $m3 gm] / [dict get $m3 gds] / ([dict get $m1 gds] + [dict get $m2 gds])}]
    set up [expr {[dict get $m4 gm] / [dict get $m4 gds] / [dict get $m5 gds]}]
    return [expr {$down * $up / ($down + $up)}]
}

# Open-loop figures at one corner from its operating point, with the wiring of
# the opamp alone or of the stage.
proc opamp::figures {spec design op load {where cell}} {
    variable pi
    set d [dict get $op devices]
    foreach name {m1 m2 m3 m4 m6 m7} {
        set $name [dict get $d $name]
    }
    set wiring [wiring $spec $where]
    set r1 [stage1_resistance $d]
    set r2 [expr {1.0 / ([dict get $m6 gds] + [dict get $m7 gds])}]
    # the share of the input pair's current that the cascode passes on; the
    # rest goes into the pair's and the sink's output conductance
    set passed [expr {[dict get $m3 gm] / ([dict get $m3 gm] + [dict get $m1 gds] + [dict get $m2 gds])}]
    set gm1 [expr {$passed * [dict get $m1 gm]}]
    set gm2 [dict get $m6 gm]
    set c1 [expr {[dict get $m3 cdd] + [dict get $m4 cdd] + [dict get $m6 cgg] + [dict get $design c1_extra] \
        + [dict get $wiring x1]}]
    set c2 [expr {$load + [dict get $m6 cdd] + [dict get $m7 cdd] + [dict get $design c2_extra] \
        + [dict get $wiring inside]}]
    set cc [dict get $design cc]
    if {[dict exists $design cc_corner]} {
        set cc [dict get $design cc_corner]
    }
    set cc [expr {$cc + [dict get $wiring z_out]}]
    set model [dict create gm1 $gm1 gm2 $gm2 r1 $r1 r2 $r2 c1 $c1 c2 $c2 cc $cc rz [dict get $design rz]]

    # The folding node holds the pair's and the sink's drains and the
    # cascode's source, whose side is taken as its whole gate and a drain's
    # junction again.
    if {[drawn $spec]} {
        dict set model fold [expr {[dict get $m3 gm] / ([dict get $m1 cdd] + [dict get $m2 cdd] + [dict get $m3 cgg] \
            + [dict get $m3 cdd])}]
    }
    set gain [expr {$gm1 * $r1 * $gm2 * $r2}]
    return [dict create model $model dc_gain_db [expr {20.0 * log10($gain)}] \
        stage1_db [expr {20.0 * log10($gm1 * $r1)}] stage2_db [expr {20.0 * log10($gm2 * $r2)}] \
        gbw [expr {[magnitude [gain_at $model 10e6]] * 10e6}] \
        gbw_ideal [expr {$gm1 / (2.0 * $pi * $cc)}]]
}

# SIZING
proc opamp::add {design name type l id w} {
    dict set design devices $name [dict create type $type l $l id $id w $w]
    return $design
}

# Sizes the whole opamp for the stage in result, with the input capacitance
# cin taken in the feedback network; returns the design and its own Cin.
proc opamp::size {spec result tables vcmx cin} {
    set o [dict get $spec opamp]
    set sizing [dict get $o sizing_corner]
    set corners [dict keys [dict get $spec corners]]
    set fold_target [dict get $o fold_v]
    set tau [sizer::tau_closed $spec]
    set celsius [dict get $spec noise_corner temp]
    set gain [dict get $spec gain]
    set v2 [expr {[dict get $spec noise_split opamp_amplify] * [sizer::budget_v2 $spec]}]

    # feedback factor and compensation
    set beta Inf
    foreach corner $corners {
        set beta [expr {min($beta, [dict get [network $spec $result $cin $corner] beta])}]
    }
    set kt [expr {$sizer::boltzmann * [sizer::kelvin $celsius]}]
    # Cc meets its noise share at the noise corner's MiM parameters, so the
    # drawn (nominal) value is larger by the ratio of the two.
    set mim [dict get $result mim]
    set low [dict get $spec noise_corner cap]
    set cc [expr {8.0 / 3.0 * $kt / ($beta * $gain * $gain * $v2) \
        / [sizer::mim_scale $mim $low]}]
    set gm1 [expr {[dict get $o gbw_margin] * $cc / ($beta * $tau)}]

    # gm1 is scaled until the slowest corner's predicted time constant meets the target
    for {set pass 0} {$pass < 6} {incr pass} {
        set design [stage1 $spec $tables $cc $gm1]
        dict set design beta_min $beta
        dict set design gm1_required $gm1
        set design [dict merge $design [stage2 $spec $result $tables $design $cin $vcmx]]
        set slowest 0.0
        dict for {corner figures} [dict get $design corners] {
            set slowest [expr {max($slowest, [dict get $figures tau])}]
        }
        set ratio [expr {$slowest / ($tau / [dict get $o tau_margin])}]
        if {abs($ratio - 1.0) < 0.01} {
            break
        }
        set gm1 [expr {$gm1 * $ratio}]
    }
    set design [quantize $spec $design]
    set design [sinks $spec $design $tables $vcmx]
    dict set design cs [sense_c $spec $design [operate $spec $design $tables $sizing $vcmx]]
    set corners {}
    foreach corner [dict keys [dict get $spec corners]] {
        dict set corners $corner [evaluate $spec $result $tables $design $cin $vcmx $corner]
    }
    dict set design corners $corners
    set design [loop_share $spec $result $tables $design]
    dict set design cin [dict get [bias [dict get $tables $sizing pfet] [dict get $design devices m1 w] \
        [dict get $design devices m1 l] [dict get $design devices m1 id] [expr {0.9 - $fold_target}] 0] cgg]
    dict set design supply [supply $spec $design]
    dict set design decoupling [vx1_decoupling $spec $result $tables $design]
    headroom $spec $design
    gain_check $spec $design
    supply_check $spec $design
    return $design
}

proc opamp::supply_check {spec design} {
    set average [dict get $design supply average]
    if {$average > [dict get $spec supply_max]} {
        sizer::stop supply_current "the opamp needs [format %.3f [expr {$average * 1e3}]] mA on average, over the [format %.3f [expr {[dict get $spec supply_max] * 1e3}]] mA allowed"
    }
}

# Folded-cascode first stage for the given Cc and gm1.
proc opamp::stage1 {spec tables cc gm1} {
    lassign [context $spec $tables] o target length sizing n p
    set fold_target [dict get $o fold_v]
    set load_drop [dict get $o load_vds]
    set design [dict create devices {} cc $cc]

    # input pair: density from the sizing corner, current from the weakest corner
    set l1 [dict get $length input]
    set vsd1 [expr {0.9 - $fold_target}]
    set vgs [gmid::vgs_for $p [dict get $target input] $vsd1 0 $l1]
    set density [dict get [gmid::at $p $vgs $vsd1 0 $l1] id_w]
    set weakest Inf
    foreach corner [dict keys [dict get $spec corners]] {
        set table [dict get $tables $corner pfet]
        set v [vgs_for $table $density $vsd1 0 $l1]
        set weakest [expr {min($weakest, [dict get [gmid::at $table $v $vsd1 0 $l1] gm_id])}]
    }
    set tail_current [expr {2.0 * $gm1 / $weakest}]
    set branch_current [expr {[dict get $o branch_ratio] * $tail_current}]
    set sink_current [expr {$tail_current / 2.0 + $branch_current}]
    set design [add $design m1 p $l1 [expr {$tail_current / 2.0}] [expr {$tail_current / 2.0 / $density}]]
    set design [add $design m0 p [dict get $length tail] $tail_current \
        [width_for $p [dict get $target tail] $tail_current 0.5 0 [dict get $length tail]]]
    set design [add $design m2 n [dict get $length sink] $sink_current \
        [width_for $n [dict get $target sink] $sink_current $fold_target 0 [dict get $length sink]]]
    set design [add $design m3 n [dict get $length ncasc] $branch_current \
        [width_for $n [dict get $target ncasc] $branch_current 0.45 $fold_target [dict get $length ncasc]]]
    set design [add $design m4 p [dict get $length pcasc] $branch_current \
        [width_for $p [dict get $target pcasc] $branch_current 0.6 $load_drop [dict get $length pcasc]]]
    set design [add $design m5 p [dict get $length load] $branch_current \
        [width_for $p [dict get $target load] $branch_current $load_drop 0 [dict get $length load]]]
    dict set design tail_current $tail_current
    dict set design branch_current $branch_current

    return $design
}

# Every device of the signal path must stay in saturation with the outputs at
# their common mode, taking Vdsat as 2 Id/gm; the stacked replica under the
# nulling resistor's gate needs the same from its PMOS feed.
proc opamp::headroom {spec design} {
    dict for {corner figures} [dict get $design corners] {
        set op [dict get $figures operating]
        dict for {name device} [dict get $op devices] {
            set vdsat [expr {2.0 / [dict get $device gm_id]}]
            if {[dict get $device vds_planned] < $vdsat} {
                sizer::stop opamp_dc_gain "$name leaves saturation at $corner: Vds [format %.2f [dict get $device vds_planned]] V under [format %.2f $vdsat] V"
            }
        }
        set feed [expr {[dict get $op nodes vdd] - [dict get $op nodes vzb]}]
        if {$feed < 0.15} {
            sizer::stop opamp_dc_gain "the nulling resistor's gate bias leaves [format %.2f $feed] V for its feed at $corner"
        }
        set feed [expr {[dict get $op nodes vdd] - [dict get $op nodes cmfb1_source]}]
        if {$feed < 0.2} {
            sizer::stop opamp_dc_gain "the stage-1 common-mode pairs leave [format %.2f $feed] V for their tails at $corner"
        }
    }
}

# MIRROR FAMILIES
# Devices that share a gate are drawn from one finger, so each carries a whole
# number of bias_branch currents and the mirror ratios are exact. The unit
# finger is the width that carries bias_branch at the family's main device.
namespace eval opamp {
    variable families {
        m0 p {mb1 2 mb2 1 mb4 id mb8 vx1 mc5 cmfb1 mc6 cmfb1}
        m2 n {mb3 1 mb6 id mb11 1 mc7 cmfb1 mc8 cmfb1}
        m5 p {mb10 1}
        m7 p {mr7 replica}
        m6 n {mb9 vx1 mbr vx1 mr6a half_replica mr6b half_replica}
    }
}

proc opamp::quantize {spec design} {
    variable families
    set o [dict get $spec opamp]
    set unit [dict get $o bias_branch]
    set counts [dict create 1 1 2 2 cmfb1 [expr {round([dict get $o cmfb1_tail] / $unit)}] \
        replica [expr {2 * max(1, round([dict get $o replica_current] / 2.0 / $unit))}] \
        vx1 [expr {max(1, round([dict get $o vx1_current] / $unit))}] \
        half_replica [expr {max(1, round([dict get $o replica_current] / 2.0 / $unit))}]]
    set d [dict get $design devices]

    # whole numbers of units, with the tail even so that it splits between the pair
    set n0 [expr {2 * max(1, round([dict get $d m0 id] / $unit / 2.0))}]
    set n5 [expr {max(1, round([dict get $d m5 id] / $unit))}]
    set n2 [expr {$n0 / 2 + $n5}]
    set n6 [expr {max(1, round([dict get $d m6 id] / $unit))}]
    set main [dict create m0 $n0 m2 $n2 m5 $n5 m7 $n6 m6 $n6]

    foreach {leader - members} $families {
        set finger [expr {[dict get $d $leader w] * $unit / [dict get $d $leader id]}]
        set finger [expr {ceil($finger * 100.0 - 1e-6) / 100.0}]
        foreach {name count} [concat [list $leader [dict get $main $leader]] $members] {
            if {[string is integer -strict $count]} {
                set n $count
            } elseif {$count eq "id"} {
                set n [expr {max(1, round([dict get $d $name id] / $unit))}]
            } else {
                set n [dict get $counts $count]
            }
            dict set d $name fingers $n
            dict set d $name finger $finger
            dict set d $name w [expr {$n * $finger}]
            dict set d $name id [expr {$n * $unit}]
        }
    }
    dict set d mb5 id [dict get $d mb4 id]
    dict set d mb7 id [dict get $d mb6 id]
    dict set d mb7b id [dict get $d mb6 id]
    dict set d m1 id [expr {$n0 * $unit / 2.0}]
    dict set d m3 id [expr {$n5 * $unit}]
    dict set d m4 id [expr {$n5 * $unit}]
    dict set design devices $d
    dict set design tail_current [expr {$n0 * $unit}]
    dict set design branch_current [expr {$n5 * $unit}]
    return $design
}

# The folding sinks carry the tail's half and the load's current as the
# mirrors give them at their own Vds; the stage-1 loop trims the rest.
proc opamp::sinks {spec design tables vcmx} {
    set o [dict get $spec opamp]
    set sizing [dict get $o sizing_corner]
    set op [operate $spec $design $tables $sizing $vcmx]
    set need [expr {[dict get $op currents tail] / 2.0 + [dict get $op currents load]}]
    set d [dict get $design devices m2]
    set finger [dict get $d finger]
    set each [mirror [dict get $tables $sizing nfet] $finger [dict get $op nodes vbn1] [dict get $op nodes fold] [dict get $d l]]
    set count [expr {max(1, round($need / $each))}]
    dict set design devices m2 fingers $count
    dict set design devices m2 w [expr {$count * $finger}]
    dict set design devices m2 id [expr {$count * [dict get $o bias_branch]}]
    dict set design sink_need $need
    dict set design sink_finger $each
    return $design
}

# STAGE-1 COMMON-MODE LOOP
# The loop in sample at one corner with the given number of sink fingers on
# vcf. The sensing device over the vcf diode carries x1's common mode to the
# sinks' gates; x1's conductance and capacitance set the first pole and the
# diode against the gates on vcf the second.
proc opamp::cm_loop {spec result tables design corner fingers} {
    variable pi
    set p [dict get $tables $corner pfet]
    set n [dict get $tables $corner nfet]
    set devices [dict get $design devices]
    set op [dict get $design corners $corner operating]
    set d [dict get $op devices]
    foreach name {m0 m2 m3 m4 m6} {
        set $name [dict get $d $name]
    }
    set count [dict get $devices m2 fingers]
    if {$fingers < 1 || $fingers > $count} {
        error "opamp: $fingers sink fingers under the stage-1 loop, where the sink has $count"
    }
    set share [expr {double($fingers) / $count}]
    set device [dict get $devices mc1]
    set sense [bias $p [dict get $device w] [dict get $device l] [dict get $device id] 0.6 0.3]
    set device [dict get $devices mc2]
    set feed [bias $p [dict get $device w] [dict get $device l] [dict get $device id] 0.6 0.3]
    set device [dict get $devices mc7]
    set diode [bias $n [dict get $device w] [dict get $device l] [dict get $device id] [dict get $op nodes vbn1] 0]

    # x1 in sample: the cascodes' output conductance and the input pair's
    # common-mode path, where CF over C1 and C2 moves the summing nodes
    set cap [dict get $result cap $corner]
    set c [dict get $cap c]
    set cf [dict get $cap cf]
    set conductance [expr {1.0 / [stage1_resistance $d] + $cf / ($cf + 2.0 * $c) * [dict get $m0 gds] / 2.0}]
    set node [expr {[dict get $m3 cdd] + [dict get $m4 cdd] + [dict get $m6 cgg] + [dict get $sense cgg] \
        + [dict get $design corners $corner cc] + $cf * 2.0 * $c / ($cf + 2.0 * $c)}]
    set vcf [expr {[dict get $diode cgg] + [dict get $diode cdd] + 2.0 * [dict get $feed cdd] \
        + 2.0 * $share * [dict get $m2 cgg]}]

    set gain [expr {[dict get $sense gm] * $share * [dict get $m2 gm] / [dict get $diode gm] / $conductance}]
    set first [expr {$conductance / $node}]
    set second [expr {[dict get $diode gm] / $vcf}]

    # crossover of the two-pole loop
    set a [expr {1.0 / ($first * $first * $second * $second)}]
    set b [expr {1.0 / ($first * $first) + 1.0 / ($second * $second)}]
    set constant [expr {1.0 - $gain * $gain}]
    if {$constant >= 0.0} {
        error "opamp: the stage-1 loop's gain is [format %.3g $gain], which never crosses one"
    }
    set square [expr {(-$b + sqrt($b * $b - 4.0 * $a * $constant)) / (2.0 * $a)}]
    set crossover [expr {sqrt($square)}]
    set margin [expr {180.0 - (atan($crossover / $first) + atan($crossover / $second)) * 180.0 / $pi}]
    return [dict create fingers $fingers dc_gain_db [expr {20.0 * log10($gain)}] \
        pole_hz [expr {$first / (2.0 * $pi)}] vcf_pole_hz [expr {$second / (2.0 * $pi)}] \
        crossover_hz [expr {$crossover / (2.0 * $pi)}] margin_deg $margin]
}

# The most sink fingers on vcf that leave the loop its margin at every
# corner. The rest take their gate from vbn1, the diode at the sinks' own
# density, so they carry their share without the loop.
proc opamp::loop_share {spec result tables design} {
    set o [dict get $spec opamp]
    if {![dict exists $o cmfb1_margin]} {
        error "opamp: the specification gives no margin for the stage-1 loop (opamp cmfb1_margin)"
    }
    set want [dict get $o cmfb1_margin]
    set count [dict get $design devices m2 fingers]
    for {set fingers $count} {$fingers >= 1} {incr fingers -1} {
        set loops [dict create]
        set least Inf
        foreach corner [dict keys [dict get $design corners]] {
            set loop [cm_loop $spec $result $tables $design $corner $fingers]
            dict set loops $corner $loop
            set least [expr {min($least, [dict get $loop margin_deg])}]
        }
        if {$least >= $want} {
            dict set design devices m2 loop_fingers $fingers
            dict for {corner loop} $loops {
                dict set design corners $corner cmloop $loop
            }
            return $design
        }
    }
    sizer::stop own_stage1_loop_margin "even one sink finger on vcf leaves the stage-1 loop [format %.1f $least] deg, under the $want deg designed for"
}

# The residue of the previous output against its share of the gain error.
proc opamp::residue_check {spec design} {
    set budget [dict get $spec opamp residue_pct]
    dict for {corner figures} [dict get $design corners] {
        set residue [dict get $figures residue residue_pct]
        if {$residue > $budget} {
            sizer::stop gain_error "the sample-phase residue is [format %.4f $residue]% of the previous output at $corner, over the $budget% budget"
        }
    }
}

# Gain at the output extremes against the design target, at every corner.
proc opamp::gain_check {spec design} {
    set want [dict get $spec opamp gain_db]
    dict for {corner figures} [dict get $design corners] {
        foreach key {dc_gain_low_db dc_gain_high_db} {
            if {[dict get $figures $key] < $want} {
                sizer::stop opamp_dc_gain "the gain at the output extremes is [format %.1f [dict get $figures $key]] dB at $corner, under the $want dB designed for"
            }
        }
    }
}

# Average supply current. Stage 2 runs while p1 is low, from the sampling
# edge to the end of the period; p1 is as wide as the amplify window.
proc opamp::supply {spec design} {
    set o [dict get $spec opamp]
    set d [dict get $design devices]
    set always [expr {[dict get $d m0 id] + 2.0 * [dict get $d m5 id] + [dict get $spec ibias] \
        + [dict get $d mb2 id] + [dict get $d mb4 id] + [dict get $d mb7 id] + [dict get $d mb8 id] \
        + [dict get $d mb10 id] + 2.0 * [dict get $o cmfb1_tail] + [dict get $d mr7 id]}]
    set amplify [expr {2.0 * [dict get $d m6 id]}]
    set duty [expr {1.0 - [dict get $spec amplify_window] * [dict get $spec fs]}]
    return [dict create always $always amplify $amplify duty $duty average [expr {$always + $duty * $amplify}]]
}

# Bias branches mirror the devices they bias at equal current density, so each
# bias voltage follows its device over the corners.
proc opamp::bias_network {spec tables design} {
    lassign [context $spec $tables] o target length sizing n p
    set ib [dict get $spec ibias]
    set branch [dict get $o bias_branch]
    set d [dict get $design devices]
    foreach name {m0 m2 m3 m4 m5 m6 m7} {
        set w($name) [dict get $d $name w]
        set l($name) [dict get $d $name l]
        set i($name) [dict get $d $name id]
    }

    # reference and mirrors
    set design [add $design mb1 p $l(m0) $ib [expr {$w(m0) * $ib / $i(m0)}]]
    foreach name {mb2 mb4 mb8} {
        set design [add $design $name p $l(m0) $branch [expr {$w(m0) * $branch / $i(m0)}]]
    }
    foreach name {mb3 mb6} {
        set design [add $design $name n $l(m2) $branch [expr {$w(m2) * $branch / $i(m2)}]]
    }

    # cascode gates: a diode as tall as the cascode's Vgs plus the headroom below it
    set fold [dict get $o fold_v]
    set drop [dict get $o load_vds]
    # The NMOS cascode gate comes from a replica of the cascode at its own
    # density, stacked on a device of the sink's length whose gate is that same
    # node, so it sits in triode at the folding node's voltage. Both follow their
    # originals over the corners better than one tall diode would.
    set vgs3 [vgs_for $n [expr {$i(m3) / $w(m3)}] 0.45 $fold $l(m3)]
    set vbn2 [expr {$fold + $vgs3}]
    set density [dict get [gmid::at $n $vbn2 $fold 0 $l(m2) id_w] id_w]
    set current [expr {$branch * max(1, int(ceil(0.42 * $density / $branch - 1e-9)))}]
    set design [add $design mb4 p $l(m0) $current [expr {$w(m0) * $current / $i(m0)}]]
    set design [add $design mb5 n $l(m3) $current [expr {$w(m3) * $current / $i(m3)}]]
    set design [add $design mb5b n $l(m2) $current [expr {$current / $density}]]
    # The PMOS cascode gate is built the same way from a replica of the
    # cascode over a device of the load's length.
    set vsg4 [vgs_for $p [expr {$i(m4) / $w(m4)}] 0.6 $drop $l(m4)]
    set vbp2 [expr {$drop + $vsg4}]
    set density [dict get [gmid::at $p $vbp2 $drop 0 $l(m5) id_w] id_w]
    set current [expr {$branch * max(1, int(ceil(0.42 * $density / $branch - 1e-9)))}]
    set design [add $design mb7 p $l(m4) $current [expr {$w(m4) * $current / $i(m4)}]]
    set design [add $design mb7b p $l(m5) $current [expr {$current / $density}]]
    set design [add $design mb6 n $l(m2) $current [expr {$w(m2) * $current / $i(m2)}]]

    # stage-1 output level from a replica of the stage-2 device, and above it a
    # second replica whose Vgs drives the nulling resistor's gate
    set design [add $design mb9 n $l(m6) $branch [expr {$w(m6) * $branch / $i(m6)}]]
    set design [add $design mbr n $l(m6) $branch [expr {$w(m6) * $branch / $i(m6)}]]

    # PMOS load gate from its own diode, fed by an nfet of the vbn1 family
    set design [add $design mb10 p $l(m5) $branch [expr {$w(m5) * $branch / $i(m5)}]]
    set design [add $design mb11 n $l(m2) $branch [expr {$w(m2) * $branch / $i(m2)}]]

    # Stage-1 common-mode loop: PMOS pairs compare x1p and x1n with vref1, whose
    # level leaves no room under an NMOS pair; their vref1 halves feed the nfet
    # diode that sets the folding sinks. The other halves go to a matching diode,
    # so both sides of each short-channel pair see the same drain voltage.
    set cm1 [dict get $o cmfb1_tail]
    foreach name {mc5 mc6} {
        set design [add $design $name p $l(m0) $cm1 [expr {$w(m0) * $cm1 / $i(m0)}]]
    }
    set pair [width_for $p [dict get $target cmfb1] [expr {$cm1 / 2.0}] 0.6 0.3 [dict get $length cmfb1]]
    foreach name {mc1 mc2 mc3 mc4} {
        set design [add $design $name p [dict get $length cmfb1] [expr {$cm1 / 2.0}] $pair]
    }
    foreach name {mc7 mc8} {
        set design [add $design $name n $l(m2) $cm1 [expr {$w(m2) * $cm1 / $i(m2)}]]
    }

    # Replica of stage 2 for the load-gate bias vb2: two nfets of the m6
    # family on x1p and x1n carry the stage's pull-down current scaled down, and
    # a diode of the m7 family takes it, so vb2 is the load gate that balances
    # stage 2 at the present stage-1 level. Header and foot replicas follow.
    set replica [dict get $o replica_current]
    foreach name {mr6a mr6b} {
        set design [add $design $name n $l(m6) [expr {$replica / 2.0}] [expr {$w(m6) * $replica / 2.0 / $i(m6)}]]
    }
    set design [add $design mr7 p $l(m7) $replica [expr {$w(m7) * $replica / $i(m7)}]]
    return $design
}

# Gate voltage of a cascode-bias stack, from its source rail: the top
# replica's Vgs over the bottom device's Vds, found together.
proc opamp::stack_vbn2 {table d top bottom} {
    set current [dict get $d $top id]
    set lo [lindex [gmid::axis $table vds] 0]
    set hi 0.8
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($lo + $hi) / 2.0}]
        set gate [expr {$middle + [vgs_for $table [expr {$current / [dict get $d $top w]}] 0.3 $middle [dict get $d $top l]]}]
        if {[mirror $table [dict get $d $bottom w] $gate $middle [dict get $d $bottom l]] < $current} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    set middle [expr {($lo + $hi) / 2.0}]
    return [expr {$middle + [vgs_for $table [expr {$current / [dict get $d $top w]}] 0.3 $middle [dict get $d $top l]]}]
}

# Nulling resistor: an nfet in triode whose Vgs is that of a saturated replica
# of the stage-2 device, so Rz follows 1/gm6 over the corners. Taken from the
# table's lowest Vds point.
proc opamp::rz_ohm {spec design tables corner op} {
    set n [dict get $tables $corner nfet]
    set vref1 [dict get $op nodes vref1]
    set vgs [expr {[dict get $op nodes vzb] - $vref1}]
    return [triode_ohm $n [dict get $design rz_w] [dict get $design rz_l] $vgs $vref1]
}

proc opamp::triode_ohm {table w l vgs vsb} {
    set vsb [expr {min(max($vsb, 0.0), [lindex [gmid::axis $table vsb] end])}]
    set vds [lindex [gmid::axis $table vds] 0]
    return [expr {$vds / ([dict get [gmid::at $table $vgs $vds $vsb $l] id_w] * $w)}]
}

# Wiring on each output outside the opamp: in the drawn model the stage's less
# the opamp's own, in the sizing model the stated placeholder.
proc opamp::output_wiring {spec} {
    if {![drawn $spec]} {
        return [dict get $spec opamp output_wiring]
    }
    set drawn [dict get $spec drawn opamp_wiring]
    return [expr {[dict get $drawn stage out] - [dict get $drawn cell out]}]
}

# Capacitance on each output beyond the stage-2 devices and the load: outside
# the opamp the feedback switch's junctions and the wiring, inside it the
# common-mode sense capacitor and the hold switch. The sense node is a virtual
# ground for differential signals, so Cs loads each output whole.
proc opamp::output_extra {spec result tables corner {part both} {cs 0.0}} {
    set junction [tg_junction $spec $tables $corner]
    set outside [expr {[output_wiring $spec] + [sizer::output_fingers $result] * $junction}]
    set inside [expr {$cs + [dict get $spec hold_fingers] * $junction}]
    switch -- $part {
        outside {return $outside}
        inside {return $inside}
        both {return [expr {$outside + $inside}]}
    }
    error "opamp: unknown part '$part'"
}

# Stage 2 grows until the loop keeps its phase margin at every corner.
proc opamp::stage2 {spec result tables design cin vcmx} {
    lassign [context $spec $tables] o target length sizing n p
    set vdd [dict get $spec corners $sizing vdd]
    set vcm [expr {[dict get $spec vcm_fraction] * $vdd}]
    set l6 [dict get $length stage2]
    set l7 [dict get $length stage2_load]
    set vgs [gmid::vgs_for $n [dict get $target stage2] $vcm 0 $l6]
    set density6 [dict get [gmid::at $n $vgs $vcm 0 $l6] id_w]
    set vgs [gmid::vgs_for $p [dict get $target stage2_load] [expr {$vdd - $vcm}] 0 $l7]
    set density7 [dict get [gmid::at $p $vgs [expr {$vdd - $vcm}] 0 $l7] id_w]
    set margin [dict get $o phase_margin]
    set limit [dict get $o stage2_max]

    # the load side of stage 2 must slew the output across its swing in time
    set low 0.0
    foreach corner [dict keys [dict get $spec corners]] {
        set load [expr {[dict get $spec load] + [dict get [network $spec $result $cin $corner] series] \
            + [output_extra $spec $result $tables $corner]}]
        set low [expr {max($low, $load * [dict get $spec output_swing] / [dict get $o slew_time])}]
    }
    set trial [stage2_trial $spec $result $tables $design $cin $vcmx $low $density6 $density7]
    if {[dict get $trial worst_pm] >= $margin} {
        return $trial
    }
    set high $limit
    set trial [stage2_trial $spec $result $tables $design $cin $vcmx $high $density6 $density7]
    if {[dict get $trial worst_pm] < $margin} {
        sizer::stop settling "stage 2 needs over [format %.2f [expr {$limit * 1e3}]] mA per side for a $margin degree phase margin"
    }
    set best $trial
    while {$high / $low > 1.02} {
        set current [expr {sqrt($low * $high)}]
        set trial [stage2_trial $spec $result $tables $design $cin $vcmx $current $density6 $density7]
        if {[dict get $trial worst_pm] >= $margin} {
            set high $current
            set best $trial
        } else {
            set low $current
        }
    }
    return $best
}

proc opamp::stage2_trial {spec result tables design cin vcmx current density6 density7} {
    set o [dict get $spec opamp]
    set length [dict get $o l]
    set sizing [dict get $o sizing_corner]
    set n [dict get $tables $sizing nfet]
    set vdd [dict get $spec corners $sizing vdd]
    set trial [add $design m6 n [dict get $length stage2] $current [expr {$current / $density6}]]
    set trial [add $trial m7 p [dict get $length stage2_load] $current [expr {$current / $density7}]]
    set trial [bias_network $spec $tables $trial]

    # sense capacitors for the loop gain sense_gain on the load-gate node
    set op [operate $spec $trial $tables $sizing $vcmx]
    dict set trial cs [sense_c $spec $trial $op]

    # nulling resistor at rz_factor over gm6, set at the sizing corner
    dict set trial c1_extra 0.0
    dict set trial c2_extra 0.0
    dict set trial rz_w 1.0
    dict set trial rz_l [dict get $o rz_l]
    set op [operate $spec $trial $tables $sizing $vcmx]
    set unit [rz_ohm $spec $trial $tables $sizing $op]
    dict set trial rz_w [expr {max(0.42, $unit * [dict get $op devices m6 gm] / [dict get $o rz_factor])}]

    set worst Inf
    set corners {}
    foreach corner [dict keys [dict get $spec corners]] {
        set evaluated [evaluate $spec $result $tables $trial $cin $vcmx $corner]
        dict set corners $corner $evaluated
        set worst [expr {min($worst, [dict get $evaluated loop_pm])}]
    }
    dict set trial corners $corners
    dict set trial worst_pm $worst
    return $trial
}

# Figures of one corner, with the corner's own caps, beta and nulling resistor.
proc opamp::evaluate {spec result tables design cin vcmx corner} {
    set n [dict get $tables $corner nfet]
    set vdd [dict get $spec corners $corner vdd]
    set op [operate $spec $design $tables $corner $vcmx]
    dict set design rz [rz_ohm $spec $design $tables $corner $op]
    set cap [dict get $spec corners $corner cap]
    set mim [dict get $result mim]
    dict set design cc_corner [expr {[dict get $design cc] * [sizer::mim_scale $mim $cap]}]
    set d [dict get $op devices]
    dict set design c1_extra [expr {[dict get [bias [dict get $tables $corner pfet] [dict get $design devices mc1 w] \
        [dict get $design devices mc1 l] [dict get $design devices mc1 id] 0.6 0.3] cgg]}]
    set network [network $spec $result $cin $corner]
    set extra [output_extra $spec $result $tables $corner both [dict get $design cs]]
    dict set design c2_extra $extra
    set load [expr {[dict get $spec load] + [dict get $network series]}]
    set figures [figures $spec $design $op $load]
    set model [dict get $figures model]
    lassign [crossing $model 1.0] unity pm
    set loop_model [dict get [figures $spec $design $op $load stage] model]
    if {[drawn $spec]} {
        set junctions [stage_junctions $spec $result $tables $corner]
        dict set loop_model c1 [expr {[dict get $loop_model c1] + [dict get $junctions x1]}]
        dict set loop_model c2 [expr {[dict get $loop_model c2] + [dict get $junctions output]}]
    }
    lassign [crossing $loop_model [dict get $network beta]] loop loop_pm
    set output [dict get $spec output_swing]
    set vcm [dict get $op nodes vcm]
    set low_op [operate $spec $design $tables $corner $vcmx [expr {$vcm - $output}]]
    set high_op [operate $spec $design $tables $corner $vcmx [expr {$vcm + $output}]]
    set low [figures $spec $design $low_op $load]
    set high [figures $spec $design $high_op $load]
    set m7 [dict get $op devices m7]
    return [dict create beta [dict get $network beta] load [expr {$load + $extra}] \
        cc [dict get $design cc_corner] vb2 [expr {$vdd - [dict get $spec opamp header_drop] - [dict get $m7 vgs]}] \
        replica_gm [expr {[dict get $m7 gm_id] * [dict get $design devices mr7 id]}] \
        bench_load [expr {$load + [output_extra $spec $result $tables $corner outside]}] rz [dict get $design rz] \
        gbw [dict get $figures gbw] gbw_ideal [dict get $figures gbw_ideal] \
        dc_gain_db [dict get $figures dc_gain_db] \
        dc_gain_low_db [dict get $low dc_gain_db] dc_gain_high_db [dict get $high dc_gain_db] \
        unity $unity pm $pm loop $loop loop_pm $loop_pm \
        tau [expr {1.0 / (2.0 * 3.141592653589793 * $loop)}] nodes [dict get $op nodes] model $model \
        loop_model $loop_model \
        operating $op stages [list [dict get $figures stage1_db] [dict get $figures stage2_db] \
            [dict get $low stage1_db] [dict get $low stage2_db] [dict get $high stage1_db] [dict get $high stage2_db]] \
        extremes [list $low_op $high_op]]
}

# SWITCHES AND CAPACITORS OF THE OPAMP
# Fingers of a switch kind whose on-resistance, at its passed voltage and the
# worst corner, charges the load plus the switch's own junctions within tau.
proc opamp::switch_fingers {spec ron kind volts load tau {junction 0.0}} {
    set need 1
    dict for {corner table} $ron {
        set v [expr {[llength $volts] > 1 ? [dict get $volts $corner] : $volts}]
        set ohms [ron::at $table $kind $v]
        if {$ohms eq "inf" || $tau <= $ohms * $junction} {
            sizer::stop settling "the $kind switch at [format %.2f $v] V cannot reach [format %.2g $tau] s at $corner"
        }
        set c [expr {[llength $load] > 1 ? [dict get $load $corner] : $load}]
        set need [expr {max($need, int(ceil($ohms * $c / ($tau - $ohms * $junction) - 1e-9)))}]
    }
    return $need
}

# Drain junction and overlap of one transmission-gate finger at vcm.
proc opamp::tg_junction {spec tables corner} {
    set n [dict get $tables $corner nfet]
    set p [dict get $tables $corner pfet]
    set vdd [dict get $spec corners $corner vdd]
    set vcm [expr {[dict get $spec vcm_fraction] * $vdd}]
    return [expr {4.0 * [dict get [gmid::at $n 0.3 $vcm 0 0.15] cdd_w] \
        + 8.0 * [dict get [gmid::at $p 0.3 [expr {$vdd - $vcm}] 0 0.15] cdd_w]}]
}

# Switch junctions that the stage hangs on the opamp beyond its own load:
# the error gates of both sets on each stage-1 output, and the idle set's
# feedback gates on each output, whose active twin the load already counts.
proc opamp::stage_junctions {spec result tables corner} {
    variable sets
    set junction [tg_junction $spec $tables $corner]
    return [dict create \
        x1 [expr {$sets * [sizer::position_fingers $result error] * $junction}] \
        output [expr {($sets - 1) * [sizer::output_fingers $result] * $junction}]]
}

# Output capacitance while the hold is on: Cc to the stage-1 output, Cs to the
# tied sense node, the stage-2 drains and what hangs outside the opamp.
proc opamp::hold_load {spec result tables design corner} {
    set op [dict get $design corners $corner operating]
    set devices [dict get $op devices]
    return [expr {[dict get $design corners $corner cc] + [dict get $design cs] \
        + [dict get $devices m6 cdd] + [dict get $devices m7 cdd] \
        + [output_extra $spec $result $tables $corner outside]}]
}

# Power-down, hold, tie and equalizer switches, and the replicas of the
# header and foot in the vb2 branch.
proc opamp::switches {spec design ron result tables} {
    set o [dict get $spec opamp]
    set l [dict get $spec switch_l]
    set wn [ron::meta [dict get $ron tt] nfet_w_um]
    set wp [ron::meta [dict get $ron tt] pfet_w_um]
    set current [expr {2.0 * [dict get $design devices m6 id]}]

    # foot and header at their drops, from their rails
    set foot 0.0
    set header 0.0
    dict for {corner table} $ron {
        set foot [expr {max($foot, [ron::at $table n 0.0])}]
        set header [expr {max($header, [ron::at $table p [ron::meta $table vdd]])}]
    }
    set width [expr {$wn * $foot * $current / [dict get $o foot_drop]}]
    dict set design devices mf [dict create type n l $l id $current w $width]
    set width [expr {$wp * $header * $current / [dict get $o header_drop]}]
    dict set design devices mhd [dict create type p l $l id $current w $width]
    set replica [dict get $design devices mr7 id]
    foreach {name leader} {mrf mf mrh mhd} {
        set device [dict get $design devices $leader]
        dict set design devices $name [dict create type [dict get $device type] l $l id $replica \
            w [expr {max(0.42, [dict get $device w] * $replica / $current)}]]
    }
    # output hold and equalizer to their time constants at every corner
    set vcm {}
    set x1 {}
    set hold {}
    set node {}
    set junction 0.0
    foreach corner [dict keys $ron] {
        set vdd [dict get $spec corners $corner vdd]
        dict set vcm $corner [expr {[dict get $spec vcm_fraction] * $vdd}]
        dict set x1 $corner [dict get $design corners $corner nodes vref1]
        dict set hold $corner [hold_load $spec $result $tables $design $corner]
        set junction [expr {max($junction, [tg_junction $spec $tables $corner])}]
        set cap [dict get $result cap $corner]
        set summing [expr {2.0 * [dict get $cap c] + [dict get $design cin] + [sizer::cp $spec]}]
        set cf [dict get $cap cf]
        set x1_load [expr {[dict get $design corners $corner cc] + $cf * $summing / ($cf + $summing)}]
        dict set node $corner [expr {$x1_load / 2.0}]
    }
    dict set design hold_fingers [switch_fingers $spec $ron tg $vcm $hold [dict get $o hold_tau] $junction]
    dict set design equalizer_fingers [switch_fingers $spec $ron tg $x1 $node [dict get $o equalizer_tau]]

    # The tie brings the sense node back to vb2 early in sample, so the
    # replica's own recovery sets the rest.
    set tie {}
    set vb2 {}
    foreach corner [dict keys $ron] {
        dict set tie $corner [sense_node $spec $design $tables $corner]
        dict set vb2 $corner [dict get $design corners $corner vb2]
    }
    dict set design tie_fingers [switch_fingers $spec $ron tg $vb2 $tie [dict get $o tie_time]]
    return $design
}

# Cs against the gates of the loads and the tie, for the loop gain sense_gain
# from the output common mode to the load-gate node.
proc opamp::sense_c {spec design op} {
    set k [dict get $spec opamp sense_gain]
    if {$k <= 0.0 || $k >= 1.0} {
        sizer::stop opamp_dc_gain "the sense divider $k must lie between 0 and 1"
    }
    set other [expr {2.0 * [dict get $op devices m7 cgg]}]
    return [expr {$k * $other / (2.0 * (1.0 - $k))}]
}

# Capacitance on the load-gate node apart from Cs.
proc opamp::sense_node {spec design tables corner} {
    set op [dict get $design corners $corner operating]
    return [expr {2.0 * [dict get $design cs] + 2.0 * [dict get $op devices m7 cgg]}]
}

# The vb2 MiM is a multiple of the sense node, so that the charge the node
# brings back at the tie moves vb2 by a fraction of its own error. The replica
# then pulls both back; what is left at the release is reported.
proc opamp::vb2_decoupling {spec design tables} {
    set o [dict get $spec opamp]
    set sizing [dict get $o sizing_corner]
    set node [sense_node $spec $design $tables $sizing]
    set cb2 [expr {[dict get $o vb2_decoupling] * $node}]
    set recovery {}
    dict for {corner figures} [dict get $design corners] {
        set node [sense_node $spec $design $tables $corner]
        set gm [dict get $figures replica_gm]
        set time [expr {1.0 / [dict get $spec fs] - [dict get $spec amplify_window]}]
        dict set recovery $corner [expr {$node / ($node + $cb2) * exp(-$time * $gm / ($node + $cb2))}]
    }
    return [list $cb2 $recovery]
}

# SAMPLE-PHASE RESIDUE
# The hold pulls each output from the previous level back to vcm with its time
# constant, and Cc carries that edge into the stage-1 output as a current. The
# equalizer takes it until it opens; stage 1 slews while the current is above
# its tail. From the later of the two, x1 starts at zero and the sample loop
# (stage 1 closed by CF, first order) chases the offset i / (beta gm1) that the
# decaying current needs. CF keeps the x1 error at the fall of p1 as charge into
# amplify, which moves the output by CF / C4 of it. The result is a fraction of
# the previous output, in percent.
proc opamp::residue {spec result design tables corner ron {tau_hold {}}} {
    set o [dict get $spec opamp]
    set figures [dict get $design corners $corner]
    set vdd [dict get $spec corners $corner vdd]
    set vcm [expr {[dict get $spec vcm_fraction] * $vdd}]
    set table [dict get $ron $corner]
    set hold_ohm [expr {[ron::at $table tg $vcm] / [dict get $design hold_fingers]}]
    if {$tau_hold eq ""} {
        set tau_hold [expr {$hold_ohm * [hold_load $spec $result $tables $design $corner]}]
    }
    set cc [dict get $figures cc]
    set swing [dict get $spec output_swing]
    set kick [expr {$cc * $swing / $tau_hold}]
    set slew [dict get $design tail_current]
    set slewing [expr {$kick > $slew ? $tau_hold * log($kick / $slew) : 0.0}]
    set start [expr {max([dict get $o equalizer_time], $slewing)}]
    set fall [dict get $spec amplify_window]

    # sample loop
    set cap [dict get $result cap $corner]
    set c [dict get $cap c]
    set cf [dict get $cap cf]
    set summing [expr {2.0 * $c + [dict get $design cin] + [sizer::cp $spec]}]
    set beta [expr {$cf / ($cf + $summing)}]
    set gm1 [dict get $figures model gm1]
    set load [expr {$cc + $cf * (1.0 - $beta) + [dict get $figures model c1]}]
    set tau_loop [expr {$load / ($beta * $gm1)}]

    set offset [expr {$kick * exp(-$start / $tau_hold) / ($beta * $gm1)}]
    set span [expr {$fall - $start}]
    if {abs($tau_hold - $tau_loop) < 1e-3 * $tau_loop} {
        set x1 [expr {$offset * $span / $tau_loop * exp(-$span / $tau_loop)}]
    } else {
        set x1 [expr {$offset * $tau_hold / ($tau_hold - $tau_loop) \
            * (exp(-$span / $tau_hold) - exp(-$span / $tau_loop))}]
    }
    return [dict create residue_pct [expr {100.0 * $cf * $x1 / ($c * $swing)}] tau_hold $tau_hold \
        tau_loop $tau_loop slewing $slewing start $start x1_mv [expr {$x1 * 1e3}] beta $beta gm1 $gm1]
}

# The CF outer plates of both sets meet on vx1, so their differential charges
# cancel there, but each period still moves the common-mode charge of the
# stage-1 output offset and of the summing-node shift in amplify. An nfet
# with its gate on vdd and its source and drain on vx1 holds the step this
# charge makes to vx1_step. Its gate capacitance is read at each corner's vx1
# moved up by one step, where it is least, and the fingers are counted at
# the weakest corner. The tables start at 0.05 V of Vds, the nearest point to
# the capacitor's zero.
proc opamp::vx1_decoupling {spec result tables design} {
    set o [dict get $spec opamp]
    set cf 0.0
    dict for {corner cap} [dict get $result cap] {
        set cf [expr {max($cf, [dict get $cap cf])}]
    }
    set step [dict get $o vx1_step]
    set charge [expr {2.0 * $cf * ([dict get $o x1_offset] + [dict get $o sum_cm_shift])}]
    set need [expr {$charge / $step}]

    # longest length of the tables, widest finger of the opamp
    set sizing [dict get $tables [dict get $o sizing_corner] nfet]
    set l [lindex [gmid::axis $sizing l] end]
    set finger [dict get $o finger_max]
    set weakest Inf
    set per_finger {}
    dict for {corner figures} [dict get $design corners] {
        set table [dict get $tables $corner nfet]
        set level [dict get $figures nodes vref1]
        if {![string is double -strict $level]} {
            error "opamp: the vx1 level at $corner is '$level', not a number"
        }
        set vx1 [expr {$level + $step}]
        set vgs [expr {[dict get $spec corners $corner vdd] - $vx1}]
        set point [gmid::at $table $vgs [lindex [gmid::axis $table vds] 0] $vx1 $l cgg_w]
        set farad [expr {[dict get $point cgg_w] * $finger}]
        dict set per_finger $corner [dict create vgs $vgs farad $farad]
        set weakest [expr {min($weakest, $farad)}]
    }
    set fingers [expr {int(ceil($need / $weakest - 1e-9))}]
    set corners [dict map {corner entry} $per_finger {
        dict create vgs [dict get $entry vgs] c [expr {$fingers * [dict get $entry farad]}] \
            per_um2 [expr {[dict get $entry farad] / ($finger * $l)}]
    }]
    return [dict create need $need type n l $l finger $finger fingers $fingers \
        w [expr {$fingers * $finger}] corners $corners]
}

# MiM side for a capacitance at the nominal corner.
proc opamp::mim_side {mim farad} {
    set side [expr {sqrt($farad / [dict get $mim nom ca]) - [dict get $mim nom dw_um]}]
    return [expr {ceil($side * 100.0) / 100.0}]
}
