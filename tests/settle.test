source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root sizer gmid.tcl]
source [file join $root sizer opamp.tcl]
source [file join $root sizer settle.tcl]
source [file join $root benches common.tcl]
source [file join $root benches stage_math.tcl]
source [file join $root benches stage.tcl]

set pi 3.141592653589793

proc waveform {step count script} {
    global pi
    set rows {}
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend rows [list $t [eval $script]]
    }
    return $rows
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

set rising [waveform 1e-10 600 {expr {1 - exp(-$t / 4e-9)}}]

# TIME CONSTANT
test settle-fit-exponential {an exponential gives back its time constant} -body {
    near [settle_model::fit_tau $rising 1.0] 4e-9 0.005
} -result 1

test settle-fit-ringing {a ringing decay gives the time constant of its envelope} -body {
    set rows [waveform 2e-11 3000 {expr {1 - exp(-$t / 3e-9) * cos(2.0 * $pi * 500e6 * $t)}}]
    near [settle_model::fit_tau $rows 1.0] 3e-9 0.02
} -result 1

test settle-fit-falling {a falling output to a negative final value gives the same time constant} -body {
    set rows [waveform 1e-10 600 {expr {-1 + exp(-$t / 4e-9)}}]
    near [settle_model::fit_tau $rows -1.0] 4e-9 0.005
} -result 1

test settle-fit-two-poles {a critically damped decay and one of two real poles give the slower pole} -body {
    set critical [waveform 2e-11 3000 {expr {1 - (1 + $t / 3e-9) * exp(-$t / 3e-9)}}]
    set two [waveform 2e-11 3000 {expr {1 - 1.5 * exp(-$t / 3e-9) + 0.5 * exp(-$t / 1e-9)}}]
    list [near [settle_model::fit_tau $critical 1.0] 3e-9 0.02] [near [settle_model::fit_tau $two 1.0] 3e-9 0.005]
} -result {1 1}

test settle-fit-dominant {of two real modes the one with more of the error in the band sets the time constant, in either order} -body {
    set fast [waveform 2e-11 4000 {expr {1 - exp(-$t / 2e-9) - 0.004 * exp(-$t / 30e-9)}}]
    set slow [waveform 2e-11 4000 {expr {1 - 0.3 * exp(-$t / 1e-9) - 0.7 * exp(-$t / 3e-9)}}]
    set tau_fast [settle_model::fit_tau $fast [lindex $fast end 1]]
    set tau_slow [settle_model::fit_tau $slow 1.0]
    puts [format "settle-fit-dominant: %.3f ns against 2 ns, %.3f ns against 3 ns" [expr {$tau_fast * 1e9}] [expr {$tau_slow * 1e9}]]
    list [near $tau_fast 2e-9 0.1] [near $tau_slow 3e-9 0.01]
} -result {1 1}

test settle-fit-slow-wave {a slow wave under the fit band's lower edge moves the fitted decay by little} -body {
    set rows [waveform 2e-11 3000 {expr {1 - exp(-$t / 3e-9) * cos(2.0 * $pi * 50e6 * $t) + 0.0015 * sin(2.0 * $pi * 16e6 * $t)}}]
    set tau [settle_model::fit_tau $rows [lindex $rows end 1]]
    puts [format "settle-fit-slow-wave: %.3f ns against 3 ns" [expr {$tau * 1e9}]]
    near $tau 3e-9 0.05
} -result 1

test settle-fit-flat {an envelope that does not decay fails} -body {
    set rows [waveform 1e-10 600 {expr {1.0 + 0.01 * sin(2.0 * $pi * 100e6 * $t)}}]
    error_of {settle_model::fit_tau $rows 1.0}
} -result {settle: the transient never starts outside 5.0% of its final value}

test settle-fit-never {a transient that never comes within the fit band's lower edge fails} -body {
    set rows [waveform 1e-10 600 {expr {1.006 - exp(-$t / 4e-9)}}]
    error_of {settle_model::fit_tau $rows 1.0}
} -result {settle: the transient never comes within 0.5% of its final value}

test settle-fit-growing {an error that grows inside the fit band fails} -body {
    set rows [waveform 1e-11 1200 {expr {$t < 1e-9 ? 0.0 : ($t <= 8.5e-9 ? 1 - 0.001 * exp(($t - 1e-9) / 2e-9) : 1.0)}}]
    error_of {settle_model::fit_tau $rows 1.0}
} -result {settle: the error does not decay between 5.0% and 0.5%}

test settle-fit-short {an envelope that passes the fit band in fewer than three rows fails} -body {
    error_of {settle_model::fit_tau {{0 0} {1e-9 0.99} {2e-9 1.0}} 1.0}
} -result {settle: fewer than three rows lie between 5.0% and 0.5%}

test settle-fit-garbled {a garbled row, times that do not rise or a zero final value fail} -body {
    list [error_of {settle_model::fit_tau {{0 0} {1e-9 x}} 1.0}] \
        [error_of {settle_model::fit_tau {{0 0} {0 0.5}} 1.0}] \
        [error_of {settle_model::fit_tau $rising 0}]
} -result {{settle: cannot read row '1e-9 x'} {settle: the times do not rise at 0 s} {settle: the final value '0' cannot scale a band}}

# TIME TO THE BAND
test settle-time-exponential {an exponential settles to 0.1 % in tau times ln 1000} -body {
    set time [settle_model::settle_time $rising 1.0 1e-3]
    list [format %.2f [expr {$time * 1e9}]] [expr {abs($time - 4e-9 * log(1000)) < 1e-10}]
} -result {27.63 1}

test settle-time-never {a transient that never enters the band is a miss, never a pass} -body {
    set rows [waveform 1e-10 600 {expr {0.5 * (1 - exp(-$t / 4e-9))}}]
    error_of {settle_model::settle_time $rows 1.0 1e-3}
} -result {settle: the transient ends outside 0.001 of 1}

test settle-time-edge {a last row just outside the band fails and just inside passes} -body {
    set outside [lreplace $rising end end {60e-9 1.0011}]
    set inside [lreplace $rising end end {60e-9 1.0009}]
    list [error_of {settle_model::settle_time $outside 1.0 1e-3}] \
        [format %.2f [expr {[settle_model::settle_time $inside 1.0 1e-3] * 1e9}]]
} -result {{settle: the transient ends outside 0.001 of 1} 27.63}

test settle-time-return {an output that leaves the band again is timed from its return, and from the first row} -body {
    set rows {{0 0} {1 0.5} {2 1.0} {3 1.01} {4 1.0} {5 1.0}}
    list [format %.3f [settle_model::settle_time $rows 1.0 1e-3]] \
        [format %.3f [settle_model::settle_time [lrange $rows 1 end] 1.0 1e-3]] \
        [settle_model::settle_time [lrange $rows 4 end] 1.0 1e-3]
} -result {3.900 2.900 0.0}

test settle-time-band {a zero final value or band fails} -body {
    list [error_of {settle_model::settle_time $rising 0 1e-3}] [error_of {settle_model::settle_time $rising 1.0 0}]
} -result {{settle: a band of '1e-3' around '0' holds nothing} {settle: a band of '0' around '1.0' holds nothing}}

# RATIOS
test settle-ratio-past {ratios just past 1.1 and 0.9 print as past them} -body {
    list [format %.4f [stage::ratio 1.1004 1.0]] [format %.4f [stage::ratio 0.8996 1.0]] \
        [format %.4f [stage::ratio 4.4016 4.0]]
} -result {1.1004 0.8996 1.1004}

test settle-ratio-zero {a prediction of zero fails} -body {
    error_of {stage::ratio 1.0 0}
} -result {bench: a measured value cannot be compared with a prediction of zero}

# MODEL TRANSIENT AGAINST NGSPICE
# The same two-stage model, linear (limits far away), closed by beta and run
# by ngspice as a circuit of controlled sources: both transients must give
# the same fitted time constant and time to the band.
set model {gm1 3e-3 gm2 7e-3 r1 5e5 r2 1.2e4 c1 0.8e-12 c2 6.7e-12 cc 2.1e-12 rz 300.0 fold 3.6e9}
set beta 0.258

proc spice_transient {model beta target window} {
    dict with model {}
    set folder [scratch settle_spice]
    set deck "two-stage model in its amplify loop\n"
    append deck "Vstep x 0 pwl(0 0 1p [expr {$beta * $target}])\n"
    append deck "Bin in 0 v=v(x) - $beta * v(out)\n"
    append deck "Gpair f 0 in 0 $gm1\nRf f 0 1\nCf f 0 [expr {1.0 / $fold}]\n"
    append deck "Gfold 0 n1 f 0 1\n"
    append deck "R1 n1 0 $r1\nC1 n1 0 $c1\nRz n1 n3 $rz\nCc n3 out $cc\n"
    append deck "G2 out 0 n1 0 $gm2\nR2 out 0 $r2\nC2 out 0 $c2\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\noption numdgt=9\n"
    append deck "tran 5p $window 0 5p uic\nwrdata out.dat v(out)\nquit\n.endc\n.end\n"
    simulate $folder $deck
    return [read_columns [file join $folder out.dat] 2]
}

test settle-model-spice {the model's linear transient meets ngspice's of the same circuit in tau and time to 0.1 %} -body {
    set ours [settle_model::transient $model $beta 0.01 60e-9 1.0 1.0 {-10 10}]
    set theirs [spice_transient $model $beta 0.01 60e-9]
    set tau_ours [settle_model::fit_tau $ours [lindex $ours end 1]]
    set tau_theirs [settle_model::fit_tau $theirs [lindex $theirs end 1]]
    set time_ours [settle_model::settle_time $ours [lindex $ours end 1] 1e-3]
    set time_theirs [settle_model::settle_time $theirs [lindex $theirs end 1] 1e-3]
    puts [format "settle-model-spice: tau %.3f ns against %.3f ns, time to 0.1%% %.2f ns against %.2f ns" \
        [expr {$tau_ours * 1e9}] [expr {$tau_theirs * 1e9}] [expr {$time_ours * 1e9}] [expr {$time_theirs * 1e9}]]
    list [near $tau_ours $tau_theirs 0.03] [near $time_ours $time_theirs 0.03]
} -result {1 1}

test settle-model-slew {a limited tail slews the model's difference at twice half the tail over Cc} -body {
    set rows [settle_model::transient [dict remove $model fold] $beta 1.0 20e-9 100e-6 1.0 {-10 10}]
    set a [lsearch -inline -real -sorted -bisect -index 0 $rows 2e-9]
    set b [lsearch -inline -real -sorted -bisect -index 0 $rows 4e-9]
    set rate [expr {([lindex $b 1] - [lindex $a 1]) / ([lindex $b 0] - [lindex $a 0])}]
    puts [format "settle-model-slew: %.1f V/us against %.1f V/us" [expr {$rate * 1e-6}] [expr {2.0 * 50e-6 / 2.1e-12 * 1e-6}]]
    near $rate [expr {2.0 * 50e-6 / 2.1e-12}] 0.15
} -result 1

# STAGE WITH A TWO-POLE OPAMP
# The drawn stage's schematic with ag2_opamp replaced by the ideal two-pole
# stand-in of tests/cases/two_pole_opamp.spice, run as the settle bench's
# ten-times reference run at tt. Its fitted time constant is held against the
# model's, with beta from the sized capacitors (sizer::beta, no opamp input
# and no parasitic capacitance, as the schematic has none drawn), the output
# loaded by the bench's load, C4 in series with the summing node and both
# sets' feedback gates, and x1 by both sets' error gates, as the sizer's drawn
# loop model counts them.
set two_pole {gm1 2.73e-3 r1 5e5 c1 1e-12 gm2 6.7e-3 r2 1.14e4 c2 0.5e-12 cc 2.14e-12 rz 300}

proc two_pole_stage {name macro} {
    global env root
    set folder [scratch $name]
    set text ""
    foreach path [lsort [glob -nocomplain [file join $root build netlist *.spice]]] {
        if {[file tail $path] ne "ag2_opamp.spice"} {
            append text [slurp $path]\n
        }
    }
    if {[string first ".subckt ag2_stage" $text] < 0} {
        error "settle test: build/netlist holds no ag2_stage, run make sizes"
    }
    dict for {key value} $macro {
        append text ".param tp_$key=$value\n"
    }
    append text ".param tp_vx1=0.7\n[slurp [file join $root tests cases two_pole_opamp.spice]]"
    spit [file join $folder netlist.spice] $text

    corner_header $folder tt

    set env(SIGNOFF_CMIS) 0
    set env(SIGNOFF_CLOAD) 2e-12
    set env(SIGNOFF_VID) 0.5
    set run [dict create corner tt folder $folder header [file join $folder header.spice] \
        netlist [file join $folder netlist.spice] vdd 1.8 expect [predicted tt]]
    set timing [stage::timing 10e6 10]
    set rows [stage::transient $run [sizes] $timing [lrange $stage::sequence 0 5] reference]
    set tau 0.0
    set time 0.0
    foreach k {3 4 5 6} {
        set decay [stage::decay $rows $timing $k]
        set final [lindex $decay end 1]
        set tau [expr {max($tau, [settle_model::fit_tau $decay $final])}]
        set time [expr {max($time, [settle_model::settle_time $decay $final 1e-3])}]
    }
    return [list $tau $time]
}

test settle-two-pole-stage {the stage with an ideal two-pole opamp meets the model's time constant within 10%} -body {
    lassign [two_pole_stage settle_two_pole $two_pole] tau time
    set expect [predicted tt]
    set c [dict get $expect stage c_f]
    set cf [dict get $expect stage cf_f]
    set beta [sizer::beta $c $c $cf 0.0 0.0]
    set spec [load_spec spec/ag2.tcl]
    set tables [dict create]
    foreach corner {tt ss_hot ff_cold} {
        dict set tables $corner [ron::load sizer/tables $corner]
    }
    set sized [sizer::size_stage $spec [kit::mim sky130] $tables]
    set devices [dict create tt [dict create nfet [gmid::load sizer/tables nfet tt] pfet [gmid::load sizer/tables pfet tt]]]
    set junctions [opamp::stage_junctions $spec $sized $devices tt]
    set gates [expr {[sizer::output_fingers $sized] * [opamp::tg_junction $spec $devices tt]}]
    set load [expr {2e-12 + $c * ($c + $cf) / (2.0 * $c + $cf) + $gates + [dict get $junctions output]}]
    set model [dict create gm1 [dict get $two_pole gm1] gm2 [dict get $two_pole gm2] r1 [dict get $two_pole r1] \
        r2 [dict get $two_pole r2] c1 [expr {[dict get $two_pole c1] + [dict get $junctions x1]}] \
        c2 [expr {[dict get $two_pole c2] + $load}] cc [dict get $two_pole cc] rz [dict get $two_pole rz]]
    set rows [settle_model::transient $model $beta 1.0 100e-9 1.0 1.0 {-10 10}]
    set predicted [settle_model::fit_tau $rows [lindex $rows end 1]]
    set predicted_time [settle_model::settle_time $rows [lindex $rows end 1] 1e-3]
    puts [format "settle-two-pole-stage: tau %.3f ns against the model's %.3f ns (ratio %.3f), time to 0.1%% %.2f ns against %.2f ns, beta %.4f" \
        [expr {$tau * 1e9}] [expr {$predicted * 1e9}] [expr {$tau / $predicted}] [expr {$time * 1e9}] [expr {$predicted_time * 1e9}] $beta]
    near $tau $predicted 0.1
} -result 1

cleanupTests
