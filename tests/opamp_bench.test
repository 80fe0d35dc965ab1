source [file join [file dirname [file normalize [info script]]] setup.tcl]
source benches/opamp.tcl

# One operating point as the AC bench writes it: a scale, then the output
# common mode from vcm in volts.
proc operating_point {name text} {
    set path [file join [scratch opamp_bench] $name]
    spit $path $text
    return $path
}

proc offsets {values} {
    set offsets [dict create]
    foreach target {mid high low} value $values {
        dict set offsets cm_offset_${target}_mv [cm_offset [operating_point op_$target " 1.8000000e+00  $value \n"]]
    }
    return $offsets
}

# COMMON MODE LIMIT
test opamp-bench-cm-1 {an operating point is read in mV with its sign} -body {
    lmap value [dict values [offsets {9.9e-03 -2.5e-3 0}]] {format %.3f $value}
} -result {9.900 -2.500 0.000}

test opamp-bench-cm-2 {9.9 mV from vcm passes either way} -body {
    list [error_of {cm_check [offsets {9.9e-3 -9.9e-3 0}]}] [error_of {cm_check [offsets {-9.9e-3 0 9.9e-3}]}]
} -result {{no error} {no error}}

test opamp-bench-cm-3 {10.1 mV from vcm fails either way and names the target} -body {
    list [error_of {cm_check [offsets {0 10.1e-3 0}]}] [error_of {cm_check [offsets {0 0 -10.1e-3}]}]
} -result {{bench: the output common mode is more than 10.0 mV from vcm (cm_offset_high_mv 10.10 mV)} {bench: the output common mode is more than 10.0 mV from vcm (cm_offset_low_mv -10.10 mV)}}

test opamp-bench-cm-4 {every target outside the limit is named} -body {
    error_of {cm_check [offsets {-12e-3 9e-3 10.5e-3}]}
} -result {bench: the output common mode is more than 10.0 mV from vcm (cm_offset_mid_mv -12.00 mV, cm_offset_low_mv 10.50 mV)}

test opamp-bench-cm-5 {a missing, empty or garbled operating point fails} -body {
    set folder [scratch opamp_bench]
    list [string match {bench:*missing*} [error_of {cm_offset [file join $folder op_0]}]] \
        [string match {bench:*holds no data} [error_of {cm_offset [operating_point empty ""]}]] \
        [string match {bench: cannot read line*} [error_of {cm_offset [operating_point garbled " 1.8 abc \n"]}]] \
        [string match {bench:*not a number} [error_of {cm_offset [operating_point nan " 1.8 nan \n"]}]] \
        [string match {bench:*2 operating points*} [error_of {cm_offset [operating_point twice " 1.8 0.001 \n 1.8 0.002 \n"]}]]
} -result {1 1 1 1 1}

cleanupTests
