set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder common.tcl]
source [file join $bench_folder noise_math.tcl]

namespace eval noise {
    variable sweep {dec 20 1e3 1e11}
    # Operating point against its target (V). Stage 1 holds its outputs'
    # common mode 18 mV above vx1 at tt, so that limit is wider.
    variable op_limits {difference 0.01 common 0.01 summing 0.01}
    variable x1_common_limit 0.05

    # Phases held high in each configuration. Every other phase is low and
    # every complement the opposite. Set 1 is measured, and set 2 is in the
    # state it has at the same time.
    variable configurations {
        reset   {rst_s1 rste_s1 p2_s2 p2e_s2 p2}
        sample  {p1_s1 p1e_s1 rst_s2 rste_s2 p1}
        amplify {p2_s1 p2e_s1 rst_s2 rste_s2 p2}
    }
    variable phases {p1 p1e p2 p2e rst rste}
    variable complements {p1 p1b p2 p2b rst rstb}
}

# PHASES
proc noise::phase_sources {configuration vdd} {
    variable configurations
    variable phases
    variable complements
    set high [dict get $configurations $configuration]
    set text ""
    set levels {}
    foreach set {s1 s2} {
        foreach phase $phases {
            lappend levels ${phase}_$set [expr {"${phase}_$set" in $high}]
        }
        foreach {phase complement} $complements {
            lappend levels ${complement}_$set [expr {"${phase}_$set" ni $high}]
        }
    }
    foreach phase {p1 p2} {
        lappend levels $phase [expr {$phase in $high}] ${phase}b [expr {$phase ni $high}]
    }
    lappend levels peq 0 peqb 1
    foreach {name level} $levels {
        append text [format "V%s %s 0 %s\n" $name $name [expr {$level ? $vdd : 0}]]
    }
    return $text
}

# DC LOOPS
# The summing nodes and, in amplify, the load-gate node float on capacitors.
# Each gets its DC level through an inductor far too large to pass any
# frequency of the sweep, from a source that closes the same loop at DC as the
# capacitors do in the phase: a level-shifted copy of the net that the
# feedback capacitor joins it to.
proc noise::dc_loops {configuration names} {
    dict with names {}
    set text ""
    if {$configuration eq "sample"} {
        append text "Eloopn loopn 0 vol='v(vcmx) + (v(xdut.$x1n) - v(xdut.$x1p)) / 2'\n"
        append text "Eloopp loopp 0 vol='v(vcmx) + (v(xdut.$x1p) - v(xdut.$x1n)) / 2'\n"
    } else {
        append text "Eloopn loopn 0 vol='v(vcmx) + v(outn) - v(vcm)'\n"
        append text "Eloopp loopp 0 vol='v(vcmx) + v(outp) - v(vcm)'\n"
        append text "Evg2 loopg 0 vol='vdd / 2 + 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))'\n"
        append text "Lvg2 loopg xdut.$vg2 1e15\n"
    }
    append text "Lloopn loopn xdut.inn 1e15\nLloopp loopp xdut.inp 1e15\n"
    return $text
}

# The operating point's distance from what the configuration needs: the
# stage-1 or the stage outputs balanced and at their common mode, and the
# summing nodes at vcmx.
proc noise::op_vectors {configuration names} {
    dict with names {}
    if {$configuration eq "sample"} {
        set a xdut.$x1p
        set b xdut.$x1n
        set reference "v(xdut.$vx1)"
    } else {
        set a outp
        set b outn
        set reference "v(vcm)"
    }
    return [list \
        "let difference = v($a) - v($b)" \
        "let common = (v($a) + v($b)) / 2 - $reference" \
        "let summing = (v(xdut.inn) + v(xdut.inp)) / 2 - v(vcmx)"]
}

proc noise::op_check {path configuration} {
    variable op_limits
    variable x1_common_limit
    set limits $op_limits
    if {$configuration eq "sample"} {
        dict set limits common $x1_common_limit
    }
    set rows [read_columns $path 4]
    if {[llength $rows] != 1} {
        error "bench: $path holds [llength $rows] operating points, not one"
    }
    set outside {}
    foreach name {difference common summing} value [lrange [lindex $rows 0] 1 end] {
        stage::number $value "operating point $name"
        if {abs($value) > [dict get $limits $name]} {
            lappend outside [format "%s %.2f mV against %.0f mV" $name [expr {$value * 1e3}] [expr {[dict get $limits $name] * 1e3}]]
        }
    }
    if {[llength $outside]} {
        error "bench: the $configuration operating point is off ([join $outside {, }])"
    }
}

# DECK
# Outputs of each configuration: {file output}.
proc noise::outputs {configuration} {
    switch -- $configuration {
        reset {return {reset v(xdut.qreset)}}
        sample {return {sample v(xdut.qsample)}}
        amplify {return {amplify v(outp,outn) carried v(xdut.qcarried)}}
    }
    error "bench: unknown configuration '$configuration'"
}

proc noise::deck {run sizes configuration names probed} {
    variable sweep
    dict with run {}
    set body [slurp [file join [root] benches noise.sp]]
    set deck "ag2_stage noise bench, $configuration\n.include $header\n.include $probed\n"
    append deck ".param vdd=$vdd vcmx=[dict get $sizes vcmx] ibias=[dict get $sizes ibias]\n"
    append deck [string range $body [string first \n $body] end]
    append deck [phase_sources $configuration $vdd]
    append deck [dc_loops $configuration $names]
    if {$configuration ne "sample"} {
        append deck "Cloadp outp 0 [need SIGNOFF_CLOAD]\nCloadn outn 0 [need SIGNOFF_CLOAD]\n"
    }
    append deck ".control\nset num_threads=1\nset wr_singlescale\noption numdgt=7\n"
    set plot 1
    foreach {file output} [outputs $configuration] {
        if {$configuration eq "sample"} {
            append deck "noise $output vinp $sweep 1\nsetplot noise$plot\nset filetype=ascii\nwrite $file.raw\n"
        } else {
            append deck "noise $output vinp $sweep\nsetplot noise$plot\nwrdata $file.dat onoise_spectrum\n"
        }
        incr plot 2
    }
    # An operating point ahead of .noise breaks ngspice 45's noise analysis
    # (incomplete CKTunsetup), so it is taken last.
    append deck "op\n[join [op_vectors $configuration $names] \n]\nwrdata op.dat difference common summing\n"
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# RUN
proc noise::configuration {run sizes configuration names netlist} {
    set folder [file join [dict get $run folder] $configuration]
    file mkdir $folder
    simulate $folder [deck $run $sizes $configuration $names $netlist]
    op_check [file join $folder op.dat] $configuration
    set spectra [dict create]
    foreach {file -} [outputs $configuration] {
        if {$configuration eq "sample"} {
            dict set spectra $file [raw [file join $folder $file.raw]]
        } else {
            dict set spectra $file [spectrum [file join $folder $file.dat]]
        }
    }
    return $spectra
}

proc noise::noise_bench {run sizes} {
    set text [slurp [dict get $run netlist]]
    set names [dict create]
    foreach name {x1p x1n vx1 vg2} {
        dict set names $name [net $text $name]
    }
    set netlist [file join [dict get $run folder] probed.spice]
    spit $netlist [probe $text]

    set spectra [dict create]
    foreach configuration {reset sample amplify} {
        set spectra [dict merge $spectra [configuration $run $sizes $configuration $names $netlist]]
    }
    # The sample output is shared between the set's switches and the opamp.
    set shares [shares [dict get $spectra sample] [switches $text]]
    set integrals [dict create \
        reset [integral [dict get $spectra reset] charge] \
        sampling [integral [dict get $shares switch] charge] \
        opamp_sample [integral [dict get $shares other] charge] \
        carried [integral [dict get $spectra carried] charge] \
        amplify [integral [dict get $spectra amplify] voltage]]
    set c [dict get $run expect stage c_f]
    set terms [terms $integrals $c]
    set expect [expected $run]
    dict for {name value} $terms {
        if {$name ne "total"} {
            puts [format "%s_uv = %.3f" $name [uv $value]]
            puts [format "predicted_%s_uv = %.3f" $name [dict get $expect ${name}_uv]]
        }
    }
    set total [uv [dict get $terms total]]
    puts [format "vn_in_uv = %.3f" $total]
    puts [format "predicted_vn_in_uv = %.3f" [dict get $expect total_uv]]
    puts [format "noise_ratio = %.4f" [expr {$total / [dict get $expect total_uv]}]]
    puts "# largest term [noise_model::largest [dict remove $terms total]]"
}

proc main {} {
    set run [context]
    noise::noise_bench $run [sizes]
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    run main
}
