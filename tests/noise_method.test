source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches noise.tcl]

set boltzmann 1.380649e-23
set kt [expr {$boltzmann * 300.15}]

# Ideal model capacitors, as written in tests/cases/noise_ideal_stage.spice
set ideal_c 4e-12
set ideal_cf 7e-12

set env(SIGNOFF_CLOAD) 2e-12

# DECKS
# The kit's tt models at 27 C, and any further includes.
proc kit_header {folder {includes {}}} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A/libs.tech/combined]} {
        error "noise test: PDK_ROOT does not hold sky130A"
    }
    set base $env(PDK_ROOT)/sky130A/libs.tech/combined
    set text ""
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $name=0\n"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        append text ".include $base/$file\n"
    }
    append text ".temp 27\n"
    foreach path $includes {
        append text ".include $path\n"
    }
    set path [file join $folder header.spice]
    spit $path $text
    return $path
}

proc spectrum_rows {spectra} {
    lmap frequency [dict get $spectra frequency] density [dict get $spectra total] {
        list $frequency $density
    }
}

# The one switch line that holds the given nets and the old node, with the old
# node renamed.
proc swap_node {text nets old new} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] in {x X}} {
            set nodes [lindex [fingers::instance $line] 0]
            set found 1
            foreach net [concat $nets [list $old]] {
                if {$net ni $nodes} {
                    set found 0
                }
            }
            if {$found} {
                set position [lsearch -exact $nodes $old]
                set line [join [lreplace $line $position+1 $position+1 $new]]
                incr count
            }
        }
        lappend lines $line
    }
    if {$count != 1} {
        error "noise test: $count switches hold [join $nets {, }] and $old"
    }
    return [join $lines \n]
}

# Lines added just ahead of the stage's .ends.
proc add_to_stage {text added} {
    set index [string first "\n.ends" $text [string first ".subckt ag2_stage" $text]]
    if {$index < 0} {
        error "noise test: the stage has no .ends"
    }
    return "[string range $text 0 $index][join $added \n][string range $text $index end]"
}

# KT/C DECK
# A switch from a source to a capacitor, probed on the capacitor's side.
proc ktc_run {name switch} {
    set folder [scratch $name]
    set deck "switch and capacitor\n.include [kit_header $folder]\n"
    append deck "Vsource source 0 dc 0.3 ac 1\nVgate gate 0 1.8\n$switch\n"
    append deck "Vprobe inner cap 0\nCload cap 0 2p\nHcharge charge 0 Vprobe 1\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\noption numdgt=7\n"
    append deck "noise v(charge) vsource $noise::sweep\nsetplot noise1\nwrdata charge.dat onoise_spectrum\n"
    append deck "noise v(cap) vsource $noise::sweep\nsetplot noise3\nwrdata voltage.dat onoise_spectrum\n"
    append deck "quit\n.endc\n.end\n"
    simulate $folder $deck
    set c 2e-12
    set charge [expr {[noise::integral [noise::spectrum [file join $folder charge.dat]] charge] / ($c * $c)}]
    set voltage [noise::integral [noise::spectrum [file join $folder voltage.dat]] voltage]
    set ktc [expr {$::kt / $c}]
    return [list [expr {$charge / $ktc}] [expr {$voltage / $ktc}]]
}

proc within {ratio tolerance} {
    expr {abs($ratio - 1.0) <= $tolerance}
}

# IDEAL STAGE
proc ideal_run {name} {
    global env
    set folder [scratch $name]
    set path [file join $folder prediction.tcl]
    spit $path "set prediction {tt {stage {c_f $::ideal_c cf_f $::ideal_cf} noise {reset_uv 1 sampling_uv 1 opamp_sample_uv 1 carried_uv 1 amplify_uv 1 total_uv 1}}}\n"
    set env(AG2_PREDICTION) $path
    set status [catch {predicted tt} expect]
    unset env(AG2_PREDICTION)
    if {$status} {
        error $expect
    }
    return [dict create corner tt folder $folder header [kit_header $folder] \
        netlist [file normalize tests/cases/noise_ideal_stage.spice] vdd 1.8 expect $expect prediction $path]
}

# The bench's configurations on a netlist, and its integrals with the sample
# output taken whole.
proc configurations {run} {
    set text [slurp [dict get $run netlist]]
    set names [dict create]
    foreach name {x1p x1n vx1 vg2} {
        dict set names $name [noise::net $text $name]
    }
    set probed [file join [dict get $run folder] probed.spice]
    spit $probed [noise::probe $text]
    set spectra [dict create]
    foreach configuration {reset sample amplify} {
        set spectra [dict merge $spectra [noise::configuration $run [sizes] $configuration $names $probed]]
    }
    set integrals [dict create \
        reset [noise::integral [dict get $spectra reset] charge] \
        sampling [noise::integral [spectrum_rows [dict get $spectra sample]] charge] \
        opamp_sample 0.0 \
        carried [noise::integral [dict get $spectra carried] charge] \
        amplify [noise::integral [dict get $spectra amplify] voltage]]
    return [noise::terms $integrals [dict get $run expect stage c_f]]
}

proc ideal_closed_forms {} {
    global kt ideal_c ideal_cf
    dict create \
        reset [expr {$kt * (2.0 * $ideal_c + $ideal_cf) / (2.0 * $ideal_c * $ideal_c)}] \
        sampling [expr {2.0 * $kt / $ideal_c}]
}

# CHARGE TRANSFER
# PWL levels of a phase high from rise to fall (ns), 0.1 ns edges.
proc phase_level {name rise fall {inverted 0}} {
    set low [expr {$inverted ? 1.8 : 0}]
    set high [expr {$inverted ? 0 : 1.8}]
    set points [list 0 [expr {$rise == 0 ? $high : $low}]]
    if {$rise > 0} {
        lappend points ${rise}n $low [expr {$rise + 0.1}]n $high
    }
    lappend points ${fall}n $high [expr {$fall + 0.1}]n $low
    return "V$name $name 0 pwl([join $points])\n"
}

# Set 1 through reset, sample and amplify with set 2 held in reset, and the
# differential output near the end of amplify.
proc transfer_run {name offset} {
    global ideal_c
    set folder [scratch $name]
    set text [slurp tests/cases/noise_ideal_stage.spice]
    foreach top {s1_c1_top s1_c2_top} {
        set text [swap_node $text [list $top rste_s1] vcmx vcmx_offset]
    }
    set netlist [file join $folder stage.spice]
    spit $netlist [add_to_stage $text [list "Voffset vcmx_offset vcmx $offset"]]
    set body [slurp benches/noise.sp]
    set deck "ag2_stage charge transfer\n.include $netlist\n.param vdd=1.8 vcmx=0.3 ibias=0\n"
    append deck [string range $body [string first \n $body] end]
    foreach {phase rise fall} {rste_s1 0 10 rst_s1 0 10.5 p1e_s1 11.5 30 p1_s1 11.5 30.5 p2e_s1 31.5 61 p2_s1 31.5 61} {
        append deck [phase_level $phase $rise $fall]
    }
    foreach {phase complement} {rst_s1 rstb_s1 p1_s1 p1b_s1 p2_s1 p2b_s1} {
        append deck [phase_level $complement {*}[dict get {rst_s1 {0 10.5} p1_s1 {11.5 30.5} p2_s1 {31.5 61}} $phase] 1]
    }
    foreach {node level} {rst_s2 1.8 rste_s2 1.8 rstb_s2 0 p1_s2 0 p1e_s2 0 p1b_s2 1.8 p2_s2 0 p2e_s2 0 p2b_s2 1.8
        p1 0 p1b 1.8 p2 0 p2b 1.8 peq 0 peqb 1.8} {
        append deck "V$node $node 0 $level\n"
    }
    append deck ".control\nset num_threads=1\ntran 0.01n 60n 0 0.02n\nlet out = v(outp) - v(outn)\n"
    append deck "set wr_singlescale\noption numdgt=9\nwrdata out.dat out\nquit\n.endc\n.end\n"
    simulate $folder $deck
    return [value_at [charge_rows [file join $folder out.dat]] 59e-9]
}

# TRANSIENT ROWS
# Rows of time and value written by wrdata, the time rising.
proc charge_rows {path} {
    if {![file readable $path]} {
        error "noise test: $path is missing"
    }
    set rows {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || [catch {lmap value $line {stage::number $value value}}]} {
            error "noise test: cannot read line $number of $path"
        }
        if {[llength $rows] && [lindex $line 0] <= [lindex $rows end 0]} {
            error "noise test: time does not rise at line $number of $path"
        }
        lappend rows [list [lindex $line 0] [lindex $line 1]]
    }
    if {[llength $rows] < 2} {
        error "noise test: $path holds [llength $rows] rows"
    }
    return $rows
}

proc value_at {rows time} {
    set previous {}
    foreach row $rows {
        lassign $row at value
        if {$at >= $time} {
            if {![llength $previous]} {
                error "noise test: the rows start after [format %g $time] s"
            }
            lassign $previous before earlier
            return [expr {$earlier + ($value - $earlier) * ($time - $before) / ($at - $before)}]
        }
        set previous $row
    }
    error "noise test: the rows end before [format %g $time] s"
}

# Variance of values taken at even intervals, about their least-squares line.
# The line takes out the steady leakage that the probe current carries into
# the integrated charge.
proc detrended_variance {rows lead interval count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [value_at $rows [expr {$lead + $k * $interval}]]
    }
    set mean_k [expr {($count - 1) / 2.0}]
    set mean_v [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sxy 0.0
    set sxx 0.0
    set k 0
    foreach value $values {
        set sxy [expr {$sxy + ($k - $mean_k) * ($value - $mean_v)}]
        set sxx [expr {$sxx + ($k - $mean_k) ** 2}]
        incr k
    }
    set slope [expr {$sxy / $sxx}]
    set sum 0.0
    set k 0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean_v - $slope * ($k - $mean_k)) ** 2}]
        incr k
    }
    return [expr {$sum / ($count - 2)}]
}

# REAL STAGE AGAINST TRANSIENT NOISE
# Series resistors on set 1's reset switches, sized so that every top net
# settles with about the same time constant (267 ns on the schematic's C and
# C + CF).
set series {s1_c1_top 55e3 s1_c2_top 20e3 s1_c3_top 20e3 s1_c4_top 55e3}
set trnoise_step 10e-9
set sample_lead 3e-6
set sample_interval 0.6e-6
set sample_count 250
set seed 41

proc real_text {} {
    set path [file normalize build/netlist/ag2_stage.spice]
    if {![file readable $path]} {
        error "noise test: $path is missing, run make layout"
    }
    return [slurp $path]
}

proc cell_files {} {
    set cells [lmap path [lsort [glob -nocomplain build/netlist/ag2_*.spice]] {
        if {[file tail $path] eq "ag2_stage.spice"} continue
        file normalize $path
    }]
    if {[llength $cells] < 2} {
        error "noise test: build/netlist holds no stage cells"
    }
    return $cells
}

# The probed stage with a series element between each reset switch and vcmx:
# a plain resistor for .noise, or a noiseless one behind a TRNOISE source of
# the same 4kTR.
proc series_stage {probed kind} {
    global series kt trnoise_step
    set added {}
    set number 0
    foreach {top resistance} $series {
        incr number
        set probe_node ${top}_reset_c$number
        set probed [swap_node $probed [list $probe_node rste_s1] vcmx ${top}_series]
        if {$kind eq "noise"} {
            lappend added "Rseries_$number ${top}_series vcmx $resistance"
        } else {
            set amplitude [expr {sqrt(2.0 * $kt * $resistance / $trnoise_step)}]
            lappend added "Rseries_$number ${top}_series ${top}_trnoise $resistance noisy=0"
            lappend added [format "Vtrnoise_%d %s_trnoise vcmx dc 0 trnoise(%.6g %g 0 0)" $number $top $amplitude $trnoise_step]
        }
    }
    return [add_to_stage $probed $added]
}

proc real_run {folder} {
    set run [dict create corner tt folder $folder header [kit_header $folder [cell_files]] \
        netlist [file normalize build/netlist/ag2_stage.spice] vdd 1.8 expect [predicted tt]]
    return $run
}

proc noise_reset_term {run} {
    set text [real_text]
    set names [dict create]
    foreach name {x1p x1n vx1 vg2} {
        dict set names $name [noise::net $text $name]
    }
    set netlist [file join [dict get $run folder] series.spice]
    spit $netlist [series_stage [noise::probe $text] noise]
    set spectra [noise::configuration $run [sizes] reset $names $netlist]
    set integrals [dict create reset [noise::integral [dict get $spectra reset] charge] \
        sampling 0.0 opamp_sample 0.0 carried 0.0 amplify 0.0]
    dict get [noise::terms $integrals [dict get $run expect stage c_f]] reset
}

# The same reset configuration in a transient, with the DC loops held through
# 1e12 ohm: the bench's 1e15 H inductors stop ngspice's transient at its first
# step.
proc transient_reset_term {run} {
    global seed trnoise_step sample_lead sample_interval sample_count
    set folder [file join [dict get $run folder] transient]
    file mkdir $folder
    set text [real_text]
    set names [dict create]
    foreach name {x1p x1n vx1 vg2} {
        dict set names $name [noise::net $text $name]
    }
    set netlist [file join $folder series.spice]
    spit $netlist [series_stage [noise::probe $text] transient]
    set loops [regsub -all -line {^L(\S+) (\S+) (\S+) 1e15$} [noise::dc_loops reset $names] {R\1 \2 \3 1e12 noisy=0}]
    set body [slurp benches/noise.sp]
    set sizes [sizes]
    set deck "ag2_stage reset transient noise\n.include [dict get $run header]\n.include $netlist\n"
    append deck ".option seed=$seed\n"
    append deck ".param vdd=1.8 vcmx=[dict get $sizes vcmx] ibias=[dict get $sizes ibias]\n"
    append deck [string range $body [string first \n $body] end]
    append deck [noise::phase_sources reset 1.8] $loops
    append deck "Cloadp outp 0 $::env(SIGNOFF_CLOAD)\nCloadn outn 0 $::env(SIGNOFF_CLOAD)\n"
    set stop [expr {$sample_lead + ($sample_count - 1) * $sample_interval + 0.0503e-6}]
    append deck ".control\nset num_threads=1\ntran $trnoise_step $stop 0 $trnoise_step\n"
    append deck "let charge = integ(v(xdut.qreset))\nset wr_singlescale\noption numdgt=9\nwrdata charge.dat charge\nquit\n.endc\n.end\n"
    simulate $folder $deck
    set rows [charge_rows [file join $folder charge.dat]]
    set c [dict get $run expect stage c_f]
    expr {[detrended_variance $rows $sample_lead $sample_interval $sample_count] / (4.0 * $c * $c)}
}

# KT/C
test noise-ktc-1 {a kit nfet switch onto 2 pF gives kT/C within 5% by charge and by voltage} -body {
    lassign [ktc_run noise_ktc_kit "XM1 source gate inner 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15"] charge voltage
    puts [format "noise-ktc-1: kit nfet charge %.4f kT/C, voltage %.4f kT/C" $charge $voltage]
    list [within $charge 0.05] [within $voltage 0.05]
} -result {1 1}

test noise-ktc-2 {an ideal 500 ohm switch onto 2 pF gives kT/C within 5% by charge and by voltage} -body {
    lassign [ktc_run noise_ktc_resistor "Rswitch source inner 500"] charge voltage
    puts [format "noise-ktc-2: resistor charge %.4f kT/C, voltage %.4f kT/C" $charge $voltage]
    list [within $charge 0.05] [within $voltage 0.05]
} -result {1 1}

# IDEAL STAGE
test noise-ideal-1 {on the ideal stage the reset and sampling terms meet their closed forms within 2%} -body {
    set terms [configurations [ideal_run noise_ideal_parts]]
    set closed [ideal_closed_forms]
    set reset [expr {[dict get $terms reset] / [dict get $closed reset]}]
    set sampling [expr {[dict get $terms sampling] / [dict get $closed sampling]}]
    puts [format "noise-ideal-1: reset %.4g V2 against %.4g (ratio %.4f), sampling %.4g V2 against %.4g (ratio %.4f)" \
        [dict get $terms reset] [dict get $closed reset] $reset [dict get $terms sampling] [dict get $closed sampling] $sampling]
    puts [format "noise-ideal-1: carried %.3g V2, amplify %.4g V2" [dict get $terms carried] [dict get $terms amplify]]
    list [within $reset 0.02] [within $sampling 0.02]
} -result {1 1}

# The ideal opamp's inputs hold no charge, so nothing is carried. Its infinite
# bandwidth leaves the amplify spectrum flat up to the sweep's end, so that
# term is only checked to be finite and positive.
test noise-ideal-2 {on the ideal stage nothing is carried and the amplify term is finite and positive} -body {
    set terms [configurations [ideal_run noise_ideal_rest]]
    set closed [ideal_closed_forms]
    list [expr {[dict get $terms carried] < 1e-6 * [dict get $closed sampling]}] \
        [expr {[dict get $terms amplify] > 0 && [dict get $terms amplify] < Inf}]
} -result {1 1}

test noise-ideal-3 {the whole bench on the ideal stage prints the closed-form reset and sampling terms and no opamp term} -body {
    set run [ideal_run noise_ideal_bench]
    set closed [ideal_closed_forms]
    set printed [exec env SIGNOFF_CORNER=tt SIGNOFF_HEADER=[dict get $run header] \
        SIGNOFF_NETLIST=[dict get $run netlist] SIGNOFF_DIR=[dict get $run folder] SIGNOFF_VDD=1.8 \
        SIGNOFF_CLOAD=2e-12 AG2_PREDICTION=[dict get $run prediction] \
        [info nameofexecutable] benches/noise.tcl 2>@1]
    foreach name {reset sampling opamp_sample} {
        if {![regexp -line "^${name}_uv = (\\S+)$" $printed -> $name]} {
            error "noise test: the bench printed no ${name}_uv"
        }
    }
    list [within [expr {($reset * 1e-6) ** 2 / [dict get $closed reset]}] 0.02] \
        [within [expr {($sampling * 1e-6) ** 2 / [dict get $closed sampling]}] 0.02] \
        [expr {$opamp_sample == 0}]
} -result {1 1 1}

test noise-ideal-4 {a 1 mV error on the inn group's reset level moves the output by (C1 + C2 + CF1) / C4 times 1 mV within 2%} -body {
    set base [transfer_run noise_transfer_base 0]
    set moved [transfer_run noise_transfer_offset 1e-3]
    set expected [expr {(2.0 * $ideal_c + $ideal_cf) / $ideal_c * 1e-3}]
    set ratio [expr {($moved - $base) / $expected}]
    puts [format "noise-ideal-4: output %.5f mV without and %.5f mV with the error, change %.5f mV against %.5f mV (ratio %.4f)" \
        [expr {$base * 1e3}] [expr {$moved * 1e3}] [expr {($moved - $base) * 1e3}] [expr {$expected * 1e3}] $ratio]
    within $ratio 0.02
} -result 1

# REAL STAGE
# Samples 0.6 us apart, 2.25 of the top nets' time constant, correlate by
# exp(-2.25), which widens the spread of the variance by about 1%. The
# TRNOISE steps of 10 ns, 1/27 of that time constant, lower the transient's
# variance by about 2% against white noise.
test noise-real-1 {the schematic's reset term by .noise meets the transient's sampled variance within 3 sigma} -body {
    set folder [scratch noise_real]
    set run [real_run $folder]
    set noise [noise_reset_term $run]
    set transient [transient_reset_term $run]
    set sigma [expr {sqrt(2.0 / $sample_count)}]
    set ratio [expr {$transient / $noise}]
    puts [format "noise-real-1: .noise %.4g V2, transient %.4g V2 (seed %d, %d samples), ratio %.4f, 3 sigma %.3f" \
        $noise $transient $seed $sample_count $ratio [expr {3.0 * $sigma}]]
    within $ratio [expr {3.0 * $sigma}]
} -result 1

# RAW FILES
# An ASCII raw file with a garbled number, and one whose only noisy device is
# a resistor switch, written into the scratch folder by the readers' tests.
set garbled_raw {Title: ag2_stage noise bench, sample
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	onoise.m.xdut.xss1_c1_top_1.m1	voltage-density
	2	onoise_spectrum	voltage-density
Values:
 0	1.000000000000000e+03
	3.617725420581186e-17
	3.617725420581186e-17

 1	1.122018454301963e+03
	4.05915468#468677e-17
	4.059154684468677e-17
}
set resistor_raw {Title: ag2_stage noise bench, sample
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	voltage-density
	2	onoise_r.xdut.xss1_c1_top_1.r1	voltage-density
	3	onoise_r.xdut.xss1_c1_top_1.r1_1overf	voltage-density
	4	onoise_r.xdut.xss1_c1_top_1.r1_thermal	voltage-density
	5	onoise_spectrum	voltage-density
Values:
 0	1.000000000000000e+03
	2.878894417230336e-09
	3.617725420581186e-17
	0.000000000000000e+00
	3.617725420581186e-17
	3.617725420581186e-17

 1	1.122018454301963e+03
	2.878894417230337e-09
	4.059154684468677e-17
	0.000000000000000e+00
	4.059154684468677e-17
	4.059154684468677e-17
}

proc raw_case {name text} {
    set path [file join [scratch noise_raw_cases] $name]
    spit $path $text
    return $path
}

# READERS
test noise-read-1 {a missing or garbled spectrum fails} -body {
    list [error_of {noise::spectrum [file join [scratch noise_read_missing] reset.dat]}] \
        [error_of {noise::spectrum tests/cases/noise_garbled.dat}]
} -match glob -result {{*reset.dat is missing} {*density in tests/cases/noise_garbled.dat*not a number}}

test noise-read-2 {a missing, garbled or foreign raw file fails} -body {
    list [error_of {noise::raw [file join [scratch noise_raw_missing] sample.raw]}] \
        [error_of {noise::raw [raw_case garbled.raw $garbled_raw]}] \
        [error_of {noise::raw tests/cases/noise_garbled.dat}]
} -match glob -result {{*sample.raw is missing} {*is not a number} {*is no ASCII raw file}}

# A resistor's noise column is onoise_r..., not onoise.r..., in ngspice 45.
test noise-read-3 {a raw file whose only noisy device is a resistor switch gives that device} -body {
    dict keys [dict get [noise::raw [raw_case resistor.raw $resistor_raw]] devices]
} -result {r.xdut.xss1_c1_top_1.r1}

test noise-read-4 {a missing or garbled transient output fails} -body {
    list [error_of {charge_rows [file join [scratch noise_charge_missing] charge.dat]}] \
        [error_of {charge_rows tests/cases/noise_charge_garbled.dat}] \
        [error_of {value_at {{0 0} {1e-8 1}} 2e-8}]
} -match glob -result {{*charge.dat is missing} {*cannot read line 3 of*} {*end before 2e-08 s}}

cleanupTests
