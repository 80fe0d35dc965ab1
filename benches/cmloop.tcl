set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder common.tcl]
source [file join $bench_folder noise.tcl]
source [file join $bench_folder cmloop_math.tcl]

namespace eval cmloop {
    variable sweep {dec 40 1e3 1e10}
}

# DECK
# The stage held in sample by DC levels, as the noise bench holds it, with the
# loop broken at the sensing gates. T is the return at x1's common mode for
# one volt at the gates. Amplify is not run: its floating nets get their DC
# through inductors that are open over the sweep, so below a few MHz the
# stage would show a state that the 50 ns window never reaches.
proc cmloop::deck {run sizes configuration names broken {measure {}}} {
    variable sweep
    dict with run {}
    dict with names {}
    set body [slurp [file join [root] benches cmloop.sp]]
    set deck "ag2_stage stage-1 loop bench, $configuration\n.include $header\n.include $broken\n"
    append deck ".param vdd=$vdd vcmx=[dict get $sizes vcmx] ibias=[dict get $sizes ibias]\n"
    append deck [string range $body [string first \n $body] end]
    append deck [noise::phase_sources $configuration $vdd]
    append deck [noise::dc_loops $configuration $names]
    append deck ".control\nset num_threads=1\nset wr_singlescale\noption numdgt=7\n"
    if {$measure eq ""} {
        set measure "-(v(xdut.$x1p) + v(xdut.$x1n)) / 2"
    }
    append deck "ac $sweep\nlet t = $measure\nwrdata loop.dat real(t) imag(t)\n"
    append deck "op\n[join [noise::op_vectors $configuration $names] \n]\nwrdata op.dat difference common summing\n"
    append deck "quit\n.endc\n.end\n"
    return $deck
}

proc cmloop::configuration {run sizes configuration names netlist {measure {}}} {
    set folder [file join [dict get $run folder] $configuration]
    file mkdir $folder
    simulate $folder [deck $run $sizes $configuration $names $netlist $measure]
    noise::op_check [file join $folder op.dat] $configuration
    return [figures [read_columns [file join $folder loop.dat] 3]]
}

proc cmloop::cmloop_bench {run sizes} {
    set text [slurp [dict get $run netlist]]
    set names [dict create]
    foreach name {x1p x1n vx1 vg2} {
        dict set names $name [noise::net $text $name]
    }
    set netlist [file join [dict get $run folder] broken.spice]
    spit $netlist [broken $text]
    set figures [configuration $run $sizes sample $names $netlist]
    puts [format "sample_dc_gain_db = %.2f" [dict get $figures dc_db]]
    puts [format "sample_pole_khz = %.2f" [expr {[dict get $figures pole_hz] * 1e-3}]]
    puts [format "sample_crossover_mhz = %.2f" [expr {[dict get $figures crossover_hz] * 1e-6}]]
    puts [format "sample_margin_deg = %.2f" [dict get $figures margin_deg]]
    set expect [dict get $run expect cmloop]
    foreach name {sample_dc_gain_db sample_pole_khz sample_crossover_mhz sample_margin_deg loop_fingers} {
        puts [format "predicted_%s = %.4g" $name [dict get $expect $name]]
    }
}

proc main {} {
    set run [context]
    cmloop::cmloop_bench $run [sizes]
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    run main
}
