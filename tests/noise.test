source [file join [file dirname [file normalize [info script]]] setup.tcl]
source benches/common.tcl
source benches/noise.tcl

set folder [scratch noise]
set boltzmann 1.380649e-23
set pi 3.141592653589793

proc sweep {low high points density} {
    set rows {}
    set step [expr {pow(10.0, 1.0 / $points)}]
    for {set f $low} {$f <= $high * 1.0001} {set f [expr {$f * $step}]} {
        lappend rows [list $f [apply [list f $density] $f]]
    }
    return $rows
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# INTEGRATION
test noise-flat-voltage {a flat density integrates to S times the bandwidth} {
    set rows [sweep 1e3 1e9 20 {expr {3e-9}}]
    near [noise::integral $rows voltage] [expr {9e-18 * (1e9 - 1e3)}] 0.005
} 1

test noise-rc-kt-over-c {a resistor's noise on a capacitor integrates to kT/C} {
    set kt [expr {$boltzmann * 300.15}]
    set rows [sweep 1e3 1e11 20 [format {expr {sqrt(4.0 * %.6g * 1e3 / (1.0 + pow(2.0 * %.10f * $f * 1e3 * 2e-12, 2)))}} $kt $pi]]
    near [noise::integral $rows voltage] [expr {$kt / 2e-12}] 0.01
} 1

test noise-charge-weight {a current that charges C at a flat voltage density gives (C v)^2 times the bandwidth} {
    set rows [sweep 1e3 1e8 20 [format {expr {2.0 * %.10f * $f * 3e-12 * 1e-8}} $pi]]
    near [noise::integral $rows charge] [expr {pow(3e-12 * 1e-8, 2) * (1e8 - 1e3)}] 0.005
} 1

test noise-weight-unknown {an unknown weight fails} {
    error_of {noise::integral {{1e3 1} {1e4 1}} power}
} {bench: unknown weight 'power'}

# CHARGE EQUATION
test noise-terms-weights {each term is weighted by its own charge equation} {
    set terms [noise::terms {reset 4e-24 sampling 1e-24 opamp_sample 2e-24 carried 8e-24 amplify 4e-9} 1e-12]
    list [format %.4g [dict get $terms reset]] [format %.4g [dict get $terms sampling]] \
        [format %.4g [dict get $terms opamp_sample]] [format %.4g [dict get $terms carried]] \
        [format %.4g [dict get $terms amplify]] [format %.4g [dict get $terms total]]
} {1 1 2 2 1e-09 6}

test noise-terms-missing {a missing term fails} {
    error_of {noise::terms {reset 1 sampling 1 opamp_sample 1 amplify 1} 1e-12}
} {bench: the noise term carried is missing}

test noise-terms-capacitance {a capacitance of zero fails} {
    error_of {noise::terms {reset 1 sampling 1 opamp_sample 1 carried 1 amplify 1} 0}
} {bench: the capacitance 0 is not positive}

# SPECTRUM FILES
test noise-spectrum-read {a wrdata spectrum is read as frequency and density} {
    spit [file join $folder good.dat] " 1.0e3 2.0e-9\n 1.0e4 1.0e-9\n"
    noise::spectrum [file join $folder good.dat]
} {{1.0e3 2.0e-9} {1.0e4 1.0e-9}}

test noise-spectrum-missing {a missing noise output fails} {
    error_of {noise::spectrum [file join $folder none.dat]}
} "bench: the noise output [file join $folder none.dat] is missing"

test noise-spectrum-garbled {a garbled line fails} {
    spit [file join $folder garbled.dat] " 1.0e3 2.0e-9\n 1.0e4 nan\n"
    error_of {noise::spectrum [file join $folder garbled.dat]}
} "bench: density in [file join $folder garbled.dat] 'nan' is not a number"

test noise-spectrum-columns {a line with a third column fails} {
    spit [file join $folder wide.dat] " 1.0e3 2.0e-9 1\n 1.0e4 1e-9\n"
    error_of {noise::spectrum [file join $folder wide.dat]}
} "bench: cannot read line '1.0e3 2.0e-9 1' of [file join $folder wide.dat]"

test noise-spectrum-order {frequencies that do not rise fail} {
    spit [file join $folder order.dat] " 1.0e4 2.0e-9\n 1.0e3 1e-9\n"
    error_of {noise::spectrum [file join $folder order.dat]}
} "bench: the frequencies of [file join $folder order.dat] do not rise at 1000 Hz"

test noise-spectrum-short {a single point fails} {
    spit [file join $folder short.dat] " 1.0e4 2.0e-9\n"
    error_of {noise::spectrum [file join $folder short.dat]}
} "bench: [file join $folder short.dat] holds 1 points, too few to integrate"

# RAW FILES AND DEVICE SHARES
proc raw_text {{count 5} {extra ""}} {
    set text "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: $count\nNo. Points: 2\nVariables:\n"
    append text "\t0\tfrequency\tfrequency grid=3\n\t1\tonoise.m.xdut.xf1.msky130_fd_pr__nfet_01v8\tvoltage-density\n"
    append text "\t2\tonoise.m.xdut.xf1.msky130_fd_pr__nfet_01v8.id\tvoltage-density\n"
    append text "\t3\tonoise.m.xdut.xf9.msky130_fd_pr__pfet_01v8\tvoltage-density\n\t4\tonoise_spectrum\tvoltage-density\n"
    append text "Values:\n 0\t1e3\n\t3e-9\n\t3e-9\n\t4e-9\n\t5e-9\n 1\t1e4\n\t6e-9\n\t6e-9\n\t8e-9\n\t1e-8\n$extra"
    return $text
}

test noise-raw-read {a raw file gives the output and each device's own density} {
    spit [file join $folder good.raw] [raw_text]
    set spectra [noise::raw [file join $folder good.raw]]
    list [dict get $spectra frequency] [dict get $spectra total] [lsort [dict keys [dict get $spectra devices]]]
} {{1e3 1e4} {5e-9 1e-8} {m.xdut.xf1.msky130_fd_pr__nfet_01v8 m.xdut.xf9.msky130_fd_pr__pfet_01v8}}

test noise-raw-garbled {a raw file with a number too many fails} {
    spit [file join $folder long.raw] [raw_text 5 "\t1\n"]
    error_of {noise::raw [file join $folder long.raw]}
} "bench: [file join $folder long.raw] holds 13 numbers, not 2 points of 5 variables"

test noise-raw-count {a raw file that names fewer variables than it counts fails} {
    spit [file join $folder count.raw] [raw_text 6]
    error_of {noise::raw [file join $folder count.raw]}
} "bench: [file join $folder count.raw] names 5 of its 6 variables"

test noise-raw-missing {a missing raw file fails} {
    error_of {noise::raw [file join $folder none.raw]}
} "bench: the noise output [file join $folder none.raw] is missing"

test noise-shares-split {the set's switches and the rest share the output} {
    set spectra [noise::raw [file join $folder good.raw]]
    set rows [noise::shares $spectra {xf1}]
    list [dict get $rows switch] [dict get $rows other]
} {{{1e3 3e-9} {1e4 6e-9}} {{1e3 4e-9} {1e4 8e-9}}}

test noise-shares-sum {devices that do not add up to the output fail} {
    spit [file join $folder short.raw] [string map {"\t5e-9\n" "\t7e-9\n"} [raw_text]]
    error_of {noise::shares [noise::raw [file join $folder short.raw]] {xf1}}
} {bench: the devices' noise at 1000 Hz adds up to 2.5e-17 of the output's 4.9e-17}

test noise-instance {the stage instance of a device is the name under xdut} {
    list [noise::instance_of m.xdut.xf12.msky130_fd_pr__nfet_01v8] \
        [noise::instance_of m.xdut.xss1_c1_top_1.x1.msky130_fd_pr__nfet_01v8]
} {xf12 xss1_c1_top_1}

# NETLIST
set probe_case [slurp tests/cases/noise_probe.spice]

test noise-switches {instances with a set's phase are the set's switches} {
    noise::switches $probe_case
} {xf1 xf2 xf3 xf4 xf5 xf6 xf7 xf8 xf9 xf10 xf11}

test noise-net-extraction {the extraction's opamp nets carry the xopamp prefix} {
    list [noise::net $probe_case x1p] [noise::net $probe_case vg2]
} {xopamp_x1p xopamp_vg2}

test noise-net-missing {a net that is not there fails} {
    error_of {noise::net $probe_case vb2}
} {bench: the stage has 0 nets named vb2 or xopamp_vb2 ()}

test noise-net-both {a net under both names fails} {
    error_of {noise::net [string map {"XF12 xopamp_x1p" "XF12 x1p xopamp_x1p"} $probe_case] x1p}
} {bench: the stage has 2 nets named x1p or xopamp_x1p (x1p, xopamp_x1p)}

test noise-probe-nodes {each probe takes the net's end of its switches} {
    set probed [noise::probe $probe_case]
    set lines [fingers::lines $probed]
    list [lindex [lsearch -inline $lines {XF4 *}] 3] [lindex [lsearch -inline $lines {XF6 *}] 1] \
        [lrange [lsearch -inline $lines {XF10 *}] 1 3] [lrange [lsearch -inline $lines {XF11 *}] 1 3] \
        [lsearch -inline $lines {Vprobe_reset_c4 *}] [lsearch -inline $lines {Hqsample_2 *}]
} {s1_c4_top_reset_c4 s1_c4_top_sample_c4 {inp_carried_p2 p2e_s1 s1_c3_top} {inp_carried_p2 p2e_s1 s1_c3_top} {Vprobe_reset_c4 s1_c4_top_reset_c4 s1_c4_top 0} {Hqsample_2 qsample qsample_1 Vprobe_sample_c4 -1}}

test noise-probe-parameters {a probed line keeps its model and parameters} {
    lsearch -inline [fingers::lines [noise::probe $probe_case]] {XF5 *}
} {XF5 inn p1e_s1 s1_c1_top_sample_c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=6 m=6}

test noise-probe-inside {the probes stand inside the subcircuit} {
    set lines [fingers::lines [noise::probe $probe_case]]
    expr {[lsearch $lines {Hqcarried_4 *}] < [lsearch $lines .ends]}
} 1

test noise-probe-missing {a probe that finds no switch fails} {
    error_of {noise::probe [string map {"XF9 inp p2e_s1" "XF9 inp p2_s1"} $probe_case]}
} {bench: no switch of gate p2e_s1 joins inp to s1_c1_top for probe carried_p}

test noise-probe-no-stage {a netlist without the stage fails} {
    error_of {noise::probe "* nothing\n.subckt other a b\n.ends\n"}
} {bench: the netlist holds no whole subcircuit ag2_stage}

# OPERATING POINT
proc op_file {name values} {
    global folder
    set path [file join $folder $name]
    spit $path " 1.8 [join $values]\n"
    return $path
}

test noise-op-inside {an operating point within its limits passes} {
    noise::op_check [op_file inside.dat {0.0099 -0.0099 0.0099}] amplify
} {}

test noise-op-past {a difference just past 10 mV fails} {
    error_of {noise::op_check [op_file past.dat {0.0101 0 0}] amplify}
} {bench: the amplify operating point is off (difference 10.10 mV against 10 mV)}

test noise-op-sample-common {the stage-1 common mode may sit up to 50 mV from vx1, not more} {
    list [noise::op_check [op_file common.dat {0 0.0499 0}] sample] \
        [error_of {noise::op_check [op_file common2.dat {0 0.0501 0}] sample}]
} {{} {bench: the sample operating point is off (common 50.10 mV against 50 mV)}}

test noise-op-garbled {an operating point that is no number fails} {
    error_of {noise::op_check [op_file nan.dat {0 nan 0}] amplify}
} {bench: operating point common 'nan' is not a number}

# PREDICTION
test noise-expected-missing {a prediction without noise figures fails} {
    error_of {noise::expected {corner tt expect {stage {c_f 1e-12}}}}
} {bench: the prediction for corner tt holds no noise figures}

test noise-expected-term {a prediction without one term fails} {
    error_of {noise::expected {corner tt expect {noise {reset_uv 1 sampling_uv 1 opamp_sample_uv 1 carried_uv 1 total_uv 2}}}}
} {bench: the prediction for corner tt holds no noise amplify_uv}

# LARGEST
test noise-largest-first {the largest is found when it comes first} {
    noise_model::largest {amplify 3e-8 reset 1e-9 sampling 2e-9}
} amplify

test noise-largest-last {the largest is found when it comes last} {
    noise_model::largest {reset 1e-9 sampling 2e-9 amplify 3e-8}
} amplify

test noise-largest-corners {the worst corner is found in both orders} {
    list [noise_model::largest {tt 169.8 ss_hot 182.9 ff_cold 159.3}] \
        [noise_model::largest {ff_cold 159.3 ss_hot 182.9 tt 169.8}]
} {ss_hot ss_hot}

test noise-largest-garbled {a value that is no number fails} {
    error_of {noise_model::largest {tt 1 ss_hot high}}
} {sizer: value 'high' of ss_hot is not a number}

test noise-largest-empty {nothing to compare fails} {
    error_of {noise_model::largest {}}
} {sizer: nothing to compare}

# THE ROW
test noise-verdict-past {a total just past 120 uV is over the row} {
    list [noise_model::verdict 120.01 120] [noise_model::verdict 120 120] [noise_model::verdict 119.99 120]
} {{over the row} {within the row} {within the row}}

cleanupTests
