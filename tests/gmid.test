package require Tcl 8.6
package require tcltest 2
package require fileutil
namespace import ::tcltest::*

namespace eval gmid_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tables [file join $root sizer tables]
    variable scratch [file join $root build tests [pid] gmid]
    variable loaded {}
    variable spot {}
}
source [file join $gmid_test::root sizer gmid.tcl]
source [file join $gmid_test::root spec ag2.tcl]

# HELPERS
proc gmid_test::same_numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9 * max(abs($want), 1e-300)} {
            return 0
        }
    }
    return 1
}
customMatch numbers gmid_test::same_numbers

proc gmid_test::within {range actual} {
    lassign $range low high
    return [expr {[string is double -strict $actual] && $actual >= $low && $actual <= $high}]
}
customMatch within gmid_test::within

proc gmid_test::case {} {
    variable cases
    return [gmid::load $cases nfet case]
}

proc gmid_test::values {table vgs vds vsb l} {
    return [dict values [gmid::at $table $vgs $vds $vsb $l]]
}

proc gmid_test::committed {device corner} {
    variable loaded
    variable tables
    if {![dict exists $loaded $device $corner]} {
        dict set loaded $device $corner [gmid::load $tables $device $corner]
    }
    return [dict get $loaded $device $corner]
}

# Writes a copy of the case table for the given corner name with one line changed, and
# returns its folder. The pattern must match exactly one line.
proc gmid_test::variant {name from to} {
    variable cases
    variable scratch
    set text [fileutil::cat [file join $cases gmid_nfet_case.txt]]
    if {[regsub -line {^# corner case$} $text "# corner $name" text] != 1} {
        error "variant: no corner line in the case table"
    }
    set count [regsub -line $from $text $to text]
    if {$count != 1} {
        error "variant: pattern '$from' matched $count lines of the case table"
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    fileutil::writeFile [file join $folder gmid_nfet_$name.txt] $text
    return $folder
}

proc gmid_test::load_variant {name from to} {
    return [gmid::load [variant $name $from $to] nfet $name]
}

# The Vgs where id_w reaches target, solved on the same log-linear segments that
# gmid::at interpolates on.
proc gmid_test::vgs_at_current {table target vds vsb l} {
    set points [gmid::axis $table vgs]
    set previous {}
    foreach vgs $points {
        set id_w [dict get [gmid::at $table $vgs $vds $vsb $l] id_w]
        if {$previous ne "" && $id_w >= $target} {
            lassign $previous vgs_low id_low
            set fraction [expr {log($target / $id_low) / log($id_w / $id_low)}]
            return [expr {$vgs_low + $fraction * ($vgs - $vgs_low)}]
        }
        if {$previous eq "" && $id_w >= $target} {
            error "id_w is already above $target A/um at the lowest Vgs of [gmid::meta $table corner]"
        }
        set previous [list $vgs $id_w]
    }
    error "id_w never reaches $target A/um in [gmid::meta $table corner]"
}

# NGSPICE OPERATING POINTS
# One run at tt gives every device of the comparison, biased as the table header says.
proc gmid_test::ngspice_points {} {
    variable spot
    variable scratch
    if {$spot ne ""} {
        return $spot
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set table [committed nfet tt]
    set w [gmid::meta $table w_um]
    set diffusion [gmid::meta $table diffusion_um]
    set vdd [gmid::meta $table vdd]
    set shape "W=$w L=0.5 nf=1 ad={$w*$diffusion} as={$w*$diffusion} pd={2*($w+$diffusion)} ps={2*($w+$diffusion)}"

    set lines [list \
        "gm/Id spot check at tt" \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice [gmid::meta $table process]" \
        ".temp [gmid::meta $table temp]" \
        "Vsupply vdd 0 $vdd" \
        "Vn_gate n_g 0 0.7" \
        "Vp_gate p_g 0 [expr {$vdd - 0.9}]" \
    ]
    set names {}
    foreach vds {0.2 0.9} suffix {low high} {
        lappend lines \
            "Vn_$suffix n_$suffix 0 $vds" \
            "Xn_$suffix n_$suffix n_g 0 0 sky130_fd_pr__nfet_01v8 $shape" \
            "Vp_$suffix p_$suffix 0 [expr {$vdd - $vds}]" \
            "Xp_$suffix p_$suffix p_g vdd vdd sky130_fd_pr__pfet_01v8 $shape"
        lappend names n_$suffix "m.xn_$suffix.msky130_fd_pr__nfet_01v8"
        lappend names p_$suffix "m.xp_$suffix.msky130_fd_pr__pfet_01v8"
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach {name instance} $names {
        foreach quantity {gm gds id} {
            lappend lines "let ${name}_$quantity = @$instance\[$quantity\]"
        }
        lappend lines "echo spot $name \$&${name}_gm \$&${name}_gds \$&${name}_id"
    }
    lappend lines "quit" ".endc" ".end"

    set run [file join $scratch spot]
    file delete -force $run
    file mkdir $run
    fileutil::writeFile [file join $run .spiceinit] "set num_threads=1\n"
    fileutil::writeFile [file join $run spot.sp] [join $lines \n]\n
    set here [pwd]
    cd $run
    try {
        set log [exec ngspice -b spot.sp 2>@1]
    } finally {
        cd $here
    }

    set points {}
    foreach {name instance} $names {
        if {![regexp -line "^spot $name (\\S+) (\\S+) (\\S+)\\s*\$" $log -> gm gds id]} {
            error "no $name operating point in the ngspice output of [file join $run spot.sp]:\n$log"
        }
        foreach value [list $gm $gds $id] {
            if {![string is double -strict $value] || $value <= 0} {
                error "bad $name operating point '$gm $gds $id' from [file join $run spot.sp]"
            }
        }
        dict set points $name [dict create gm_id [expr {$gm / $id}] id_w [expr {$id / $w}] gm_gds [expr {$gm / $gds}]]
    }
    set spot $points
    return $spot
}

proc gmid_test::compare_ngspice {device vgs vds} {
    set suffix [dict get {0.2 low 0.9 high} $vds]
    set expected [dict get [ngspice_points] [string index $device 0]_$suffix]
    set actual [gmid::at [committed $device tt] $vgs $vds 0 0.5]
    set problems {}
    foreach output {gm_id id_w gm_gds} {
        set want [dict get $expected $output]
        set got [dict get $actual $output]
        set error [expr {abs($got - $want) / $want}]
        if {$error > 0.05} {
            lappend problems [format "%s table %.4g, ngspice %.4g, off by %.1f%%" $output $got $want [expr {100 * $error}]]
        }
    }
    if {[llength $problems]} {
        return [join $problems "; "]
    }
    return ok
}

# INTERPOLATION
test gmid-1.1 {at returns grid values exactly} -body {
    set table [gmid_test::case]
    concat [gmid_test::values $table 0.4 0.1 0 0.5] [gmid_test::values $table 0.6 0.5 0.4 2] \
        [gmid_test::values $table 0.8 0.5 0.4 2]
} -match numbers -result {
    15.2 2e-6 20 0.9e-15 3.6e-16
    14 1e-6 96 1.9e-15 3.2e-16
    12 4e-6 96 2.1e-15 3.2e-16
}

test gmid-1.2 {at interpolates midway along Vgs, with id_w on its logarithm} -body {
    gmid_test::values [gmid_test::case] 0.5 0.1 0 0.5
} -match numbers -result {14.2 4e-6 20 1e-15 3.6e-16}

test gmid-1.3 {at interpolates L on its logarithm} -body {
    gmid_test::values [gmid_test::case] 0.4 0.1 0 1
} -match numbers -result {16.2 1e-6 40 1.4e-15 4.6e-16}

test gmid-1.4 {at interpolates midway along all four axes} -body {
    gmid_test::values [gmid_test::case] 0.5 0.3 0.2 1
} -match numbers -result {14.6 1.4142135623730951e-6 58 1.4e-15 3.4e-16}

test gmid-1.5 {at fails above the Vgs axis} -body {
    gmid::at [gmid_test::case] 0.81 0.3 0 1
} -returnCodes error -match glob -result {*vgs 0.81 is outside 0.4 to 0.8*gmid_nfet_case.txt}

test gmid-1.6 {at fails below the L axis} -body {
    gmid::at [gmid_test::case] 0.5 0.3 0 0.15
} -returnCodes error -match glob -result {*l 0.15 is outside 0.5 to 2*gmid_nfet_case.txt}

test gmid-1.7 {at fails on a negative Vsb and on a word} -body {
    set table [gmid_test::case]
    list [catch {gmid::at $table 0.5 0.3 -0.1 1}] [catch {gmid::at $table 0.5 high 0 1} message] $message
} -result {1 1 {gmid: vds 'high' is not a number}}

test gmid-1.8 {vgs_for finds grid and in-between points} -body {
    set table [gmid_test::case]
    list [gmid::vgs_for $table 13.2 0.1 0 0.5] [gmid::vgs_for $table 14.2 0.1 0 0.5] \
        [gmid::vgs_for $table 14.6 0.3 0.2 1]
} -match numbers -result {0.6 0.5 0.5}

test gmid-1.9 {vgs_for fails when the target is out of reach} -body {
    gmid::vgs_for [gmid_test::case] 20 0.1 0 0.5
} -returnCodes error -match glob -result {*gm/Id 20 1/V is not reached*gmid_nfet_case.txt*11.2 to 15.2*}

test gmid-1.10 {meta reads header values and fails on an absent key} -body {
    set table [gmid_test::case]
    list [gmid::meta $table vdd] [gmid::meta $table w_um] [catch {gmid::meta $table diffusion_um}]
} -result {0.8 5 1}

# LOAD ERRORS
test gmid-2.1 {load fails on a missing file} -body {
    gmid::load $gmid_test::cases nfet absent
} -returnCodes error -match glob -result {*gmid_nfet_absent.txt not found*}

test gmid-2.2 {load fails on a garbled value} -body {
    gmid_test::load_variant garbled {^0.6 0.5 0 0.5 14 } {0.6 0.5 0 0.5 1.4.0 }
} -returnCodes error -match glob -result {*garbled value '1.4.0'*gmid_nfet_garbled.txt line 19*}

test gmid-2.3 {load fails on a row with a missing field} -body {
    gmid_test::load_variant short_row {^(0.4 0.1 0 0.5 .*) 3.6e-16$} {\1}
} -returnCodes error -match glob -result {*garbled row*gmid_nfet_short_row.txt line 15*}

test gmid-2.4 {load fails on a missing grid point} -body {
    gmid_test::load_variant gap {^0.6 0.5 0.4 2 .*\n} {}
} -returnCodes error -match glob -result {*gmid_nfet_gap.txt is missing the point vgs_v 0.6 vds_v 0.5 vsb_v 0.4 l_um 2}

test gmid-2.5 {load fails on a point off the grid} -body {
    gmid_test::load_variant off_grid {^0.6 0.1 0 2 } {0.65 0.1 0 2 }
} -returnCodes error -match glob -result {*vgs 0.65 is off the grid*gmid_nfet_off_grid.txt line 28*}

test gmid-2.6 {load fails on a repeated grid point} -body {
    gmid_test::load_variant repeated {^0.8 0.1 0 2 .*$} {0.6 0.1 0 2 15.2 2e-06 60 2.1e-15 5.6e-16}
} -returnCodes error -match glob -result {*repeated grid point*gmid_nfet_repeated.txt line 29*}

test gmid-2.7 {load fails without a column header} -body {
    gmid_test::load_variant no_columns {^# columns .*\n} {}
} -returnCodes error -match glob -result {*column header*gmid_nfet_no_columns.txt*}

test gmid-2.8 {load fails without an axis header} -body {
    gmid_test::load_variant no_axis {^# vds_v .*\n} {}
} -returnCodes error -match glob -result {*gmid_nfet_no_axis.txt has no 'vds_v' axis header*}

test gmid-2.9 {load fails on a non-positive output} -body {
    gmid_test::load_variant negative {^0.4 0.5 0 0.5 16 2e-06 60 } {0.4 0.5 0 0.5 16 2e-06 -60 }
} -returnCodes error -match glob -result {*gm_gds is not positive*gmid_nfet_negative.txt line 18*}

test gmid-2.10 {load fails when the header names another device} -body {
    gmid_test::load_variant other_device {^# device nfet$} {# device pfet}
} -returnCodes error -match glob -result {*gmid_nfet_other_device.txt is for device 'pfet', expected 'nfet'*}

# COMMITTED TABLES
test gmid-3.1 {committed tables carry the corner settings of the spec and a full grid} -body {
    set found {}
    foreach device {nfet pfet} {
        dict for {corner setting} [dict get $spec corners] {
            set table [gmid_test::committed $device $corner]
            set vdd [dict get $setting vdd]
            lappend found [list $device $corner \
                [expr {[gmid::meta $table process] eq [dict get $setting process]}] \
                [expr {[gmid::meta $table vdd] == $vdd}] \
                [expr {[gmid::meta $table temp] == [dict get $setting temp]}] \
                [expr {[lindex [gmid::axis $table vgs] end] == $vdd}] \
                [expr {[lindex [gmid::axis $table vds] end] == $vdd}] \
                [gmid::meta $table w_um] [gmid::axis $table vsb] [gmid::axis $table l]]
        }
    }
    join $found \n
} -result [join {
    {nfet tt 1 1 1 1 1 5 {0.0 0.2 0.4 0.6 0.8} {0.15 0.25 0.5 1.0 2.0}}
    {nfet ss_hot 1 1 1 1 1 5 {0.0 0.2 0.4 0.6 0.8} {0.15 0.25 0.5 1.0 2.0}}
    {nfet ff_cold 1 1 1 1 1 5 {0.0 0.2 0.4 0.6 0.8} {0.15 0.25 0.5 1.0 2.0}}
    {pfet tt 1 1 1 1 1 5 {0.0 0.2 0.4 0.6 0.8} {0.15 0.25 0.5 1.0 2.0}}
    {pfet ss_hot 1 1 1 1 1 5 {0.0 0.2 0.4 0.6 0.8} {0.15 0.25 0.5 1.0 2.0}}
    {pfet ff_cold 1 1 1 1 1 5 {0.0 0.2 0.4 0.6 0.8} {0.15 0.25 0.5 1.0 2.0}}
} \n]

test gmid-3.2 {committed tables stay under 4 MB together} -body {
    set bytes 0
    foreach path [glob -directory $gmid_test::tables gmid_*.txt] {
        incr bytes [file size $path]
    }
    list [llength [glob -directory $gmid_test::tables gmid_*.txt]] [expr {$bytes < 4000000}]
} -result {6 1}

# AGAINST NGSPICE
test gmid-4.1 {tt nfet table matches ngspice at Vgs 0.7 V, Vds 0.2 V, L 0.5 um} -body {
    gmid_test::compare_ngspice nfet 0.7 0.2
} -result ok

test gmid-4.2 {tt nfet table matches ngspice at Vgs 0.7 V, Vds 0.9 V, L 0.5 um} -body {
    gmid_test::compare_ngspice nfet 0.7 0.9
} -result ok

test gmid-4.3 {tt pfet table matches ngspice at |Vgs| 0.9 V, |Vds| 0.2 V, L 0.5 um} -body {
    gmid_test::compare_ngspice pfet 0.9 0.2
} -result ok

test gmid-4.4 {tt pfet table matches ngspice at |Vgs| 0.9 V, |Vds| 0.9 V, L 0.5 um} -body {
    gmid_test::compare_ngspice pfet 0.9 0.9
} -result ok

test gmid-4.5 {tt intrinsic gain at Vds 0.2 V is under 0.6 of that at 0.9 V, in the table and in ngspice} -body {
    set found {}
    foreach device {nfet pfet} vgs {0.7 0.9} {
        set table [gmid_test::committed $device tt]
        set low [dict get [gmid::at $table $vgs 0.2 0 0.5] gm_gds]
        set high [dict get [gmid::at $table $vgs 0.9 0 0.5] gm_gds]
        set points [gmid_test::ngspice_points]
        set key [string index $device 0]
        set spot_low [dict get $points ${key}_low gm_gds]
        set spot_high [dict get $points ${key}_high gm_gds]
        lappend found $device [expr {$low < 0.6 * $high}] [expr {$spot_low < 0.6 * $spot_high}]
    }
    set found
} -result {nfet 1 1 pfet 1 1}

# THRESHOLDS
test gmid-5.1 {tt pfet |Vgs| at 1e-7 A/um, |Vds| 0.9 V, L 0.5 um lies between 0.6 and 1.2 V} -body {
    gmid_test::vgs_at_current [gmid_test::committed pfet tt] 1e-7 0.9 0 0.5
} -match within -result {0.6 1.2}

test gmid-5.2 {tt nfet Vgs at 1e-7 A/um, Vds 0.9 V, L 0.5 um lies between 0.3 and 0.9 V} -body {
    gmid_test::vgs_at_current [gmid_test::committed nfet tt] 1e-7 0.9 0 0.5
} -match within -result {0.3 0.9}

::tcltest::cleanupTests
