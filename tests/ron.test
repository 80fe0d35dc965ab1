package require Tcl 8.6
package require tcltest 2
package require fileutil
namespace import ::tcltest::*

namespace eval ron_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tables [file join $root sizer tables]
    variable spot {}
}
source [file join $ron_test::root sizer ron.tcl]

# HELPERS
proc ron_test::same_numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {$want eq "inf" || $got eq "inf"} {
            if {$want ne $got} {
                return 0
            }
        } elseif {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch numbers ron_test::same_numbers

proc ron_test::case {corner} {
    variable cases
    return [ron::load $cases $corner]
}

# Runs ngspice once at tt and keeps the result, so the three kinds share one run.
proc ron_test::ngspice_ohms {} {
    variable spot
    if {$spot ne ""} {
        return $spot
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set run [fileutil::maketempdir -prefix ron_test_]
    fileutil::writeFile [file join $run .spiceinit] "set num_threads=1\n"
    fileutil::writeFile [file join $run spot.sp] [join {
        "Switch on-resistance spot check at tt"
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
        ".temp 27"
        "Vsupply vdd 0 1.8"
        ""
        "* NFET AT 0.3 V"
        "Vn_source n_s 0 0.3"
        "Vn_drain n_d 0 0.301"
        "Xn n_d vdd n_s 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1"
        ""
        "* PFET AT 1.4 V"
        "Vp_source p_s 0 1.4"
        "Vp_drain p_d 0 1.401"
        "Xp p_d 0 p_s vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1"
        ""
        "* TRANSMISSION GATE AT 0.9 V"
        "Vt_source t_s 0 0.9"
        "Vt_drain t_d 0 0.901"
        "Xtn t_d vdd t_s 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1"
        "Xtp t_d 0 t_s vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1"
        ""
        ".control"
        "set num_threads=1"
        "op"
        "let n_ohm = (v(n_d) - v(n_s)) / -i(vn_drain)"
        "let p_ohm = (v(p_d) - v(p_s)) / -i(vp_drain)"
        "let tg_ohm = (v(t_d) - v(t_s)) / -i(vt_drain)"
        "echo spot n $&n_ohm"
        "echo spot p $&p_ohm"
        "echo spot tg $&tg_ohm"
        "quit"
        ".endc"
        ".end"
    } \n]\n

    set here [pwd]
    cd $run
    try {
        set log [exec ngspice -b spot.sp 2>@1]
    } finally {
        cd $here
    }
    set ohms {}
    foreach kind {n p tg} {
        if {![regexp -line "^spot $kind (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
            error "no $kind resistance in the ngspice output of [file join $run spot.sp]:\n$log"
        }
        dict set ohms $kind $value
    }
    file delete -force $run
    set spot $ohms
    return $spot
}

proc ron_test::compare_ngspice {kind v} {
    variable tables
    set table [ron::load $tables tt]
    set expected [dict get [ngspice_ohms] $kind]
    set actual [ron::at $table $kind $v]
    if {$actual eq "inf"} {
        return "table says inf, ngspice $expected ohm"
    }
    set error [expr {abs($actual - $expected) / $expected}]
    if {$error > 0.02} {
        return [format "table %.1f ohm, ngspice %.1f ohm, off by %.2f%%" $actual $expected [expr {100 * $error}]]
    }
    return ok
}

# INTERPOLATION
test ron-1.1 {at returns row values exactly} -body {
    set table [ron_test::case case]
    list [ron::at $table n 0] [ron::at $table n 0.25] [ron::at $table n 1.0] [ron::at $table p 0.75]
} -match numbers -result {300 500 100 600}

test ron-1.2 {at interpolates midway between rows} -body {
    set table [ron_test::case case]
    list [ron::at $table n 0.125] [ron::at $table p 0.625] [ron::at $table tg 0.875]
} -match numbers -result {400 400 150}

test ron-1.3 {at gives inf on and next to an inf row} -body {
    set table [ron_test::case case]
    list [ron::at $table tg 0.25] [ron::at $table tg 0.3] [ron::at $table tg 0.5] [ron::at $table tg 0.75]
} -match numbers -result {200 inf inf 200}

test ron-1.4 {at fails above the table} -body {
    ron::at [ron_test::case case] n 1.01
} -returnCodes error -match glob -result {*outside*}

test ron-1.5 {at fails below the table} -body {
    ron::at [ron_test::case case] n -0.1
} -returnCodes error -match glob -result {*outside*}

test ron-1.6 {at fails for an unknown kind} -body {
    ron::at [ron_test::case case] x 0.5
} -returnCodes error -match glob -result {*unknown switch kind*}

# WORST CASE
test ron-2.1 {worst finds a peak near the low end} -body {
    ron::worst [ron_test::case case] n 0 1
} -match numbers -result {0.25 500}

test ron-2.2 {worst finds a peak near the high end} -body {
    ron::worst [ron_test::case case] p 0 1
} -match numbers -result {0.75 600}

test ron-2.3 {worst takes the upper end of a rising segment} -body {
    ron::worst [ron_test::case case] n 0.1 0.2
} -match numbers -result {0.2 460}

test ron-2.4 {worst takes the lower end of a falling segment} -body {
    ron::worst [ron_test::case case] n 0.3 0.45
} -match numbers -result {0.3 440}

test ron-2.5 {worst returns inf when the range reaches an inf row} -body {
    lindex [ron::worst [ron_test::case case] tg 0 1] 1
} -result inf

test ron-2.6 {worst stays finite short of an inf row} -body {
    ron::worst [ron_test::case case] tg 0 0.25
} -match numbers -result {0.25 200}

test ron-2.7 {worst fails on a reversed range} -body {
    ron::worst [ron_test::case case] n 0.6 0.4
} -returnCodes error -match glob -result {*reversed*}

test ron-2.8 {worst fails outside the table} -body {
    ron::worst [ron_test::case case] n 0.5 1.2
} -returnCodes error -match glob -result {*outside*}

# LOAD ERRORS
test ron-3.1 {load fails on a missing file} -body {
    ron_test::case absent
} -returnCodes error -match glob -result {*ron_absent.txt*not found*}

test ron-3.2 {load fails on a garbled value} -body {
    ron_test::case garbled
} -returnCodes error -match glob -result {*garbled*ron_garbled.txt line 13*}

test ron-3.3 {load fails on a row with a missing field} -body {
    ron_test::case short_row
} -returnCodes error -match glob -result {*garbled row*ron_short_row.txt line 13*}

test ron-3.4 {load fails without a column header} -body {
    ron_test::case no_columns
} -returnCodes error -match glob -result {*column header*ron_no_columns.txt*}

test ron-3.5 {load fails when the header names other columns} -body {
    ron_test::case bad_columns
} -returnCodes error -match glob -result {*ron_bad_columns.txt names columns*}

test ron-3.6 {load fails on a missing row} -body {
    ron_test::case gap
} -returnCodes error -match glob -result {*ron_gap.txt is missing the row for 0.5 V*}

test ron-3.7 {meta reads header values and fails on an absent key} -body {
    set table [ron_test::case case]
    list [ron::meta $table vdd] [ron::meta $table nfet_w_um] [catch {ron::meta $table corner_cap}]
} -result {1.0 4 1}

# COMMITTED TABLES
test ron-4.1 {committed tables carry their corner settings and sizes} -body {
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        set table [ron::load $ron_test::tables $corner]
        set row [list $corner]
        foreach key {process vdd temp nfet_w_um pfet_w_um l_um} {
            lappend row [ron::meta $table $key]
        }
        lappend row [llength [dict get $table v]]
        lappend found $row
    }
    set found
} -result {{tt tt 1.8 27 4 8 0.15 181} {ss_hot ss 1.62 125 4 8 0.15 163} {ff_cold ff 1.98 -40 4 8 0.15 199}}

test ron-4.2 {committed tt table matches ngspice for the nfet at 0.3 V} -body {
    ron_test::compare_ngspice n 0.3
} -result ok

test ron-4.3 {committed tt table matches ngspice for the pfet at 1.4 V} -body {
    ron_test::compare_ngspice p 1.4
} -result ok

test ron-4.4 {committed tt table matches ngspice for the tg at 0.9 V} -body {
    ron_test::compare_ngspice tg 0.9
} -result ok

test ron-4.5 {tt tg peak lies between 1 and 10 kohm near mid-rail} -body {
    set table [ron::load $ron_test::tables tt]
    lassign [ron::worst $table tg 0 [ron::meta $table vdd]] v ohms
    expr {$ohms ne "inf" && $ohms > 1e3 && $ohms < 10e3 && $v >= 0.6 && $v <= 1.2}
} -result 1

::tcltest::cleanupTests
