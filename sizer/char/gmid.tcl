package require Tcl 8.6
package require fileutil

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set deck [file join $root sizer char gmid.sp]
set table_dir [file join $root sizer tables]
source [file join $root spec ag2.tcl]

# GRID
# The Vgs start and step, the Vds list and the Vsb steps must match the sweep in the deck;
# the grid check below catches a mismatch.
set vgs_start 0.3
set vgs_step 0.05
set vds_list {0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.7 0.9 1.2 1.5}
set vsb_list {0 0.2 0.4 0.6 0.8}
set lengths {0.15 0.25 0.5 1 2}

# REFERENCE DEVICE
# Each diffusion is one unshared contacted strip 0.29 um long, so cdd_w holds a drain
# junction of that shape as well as the intrinsic and overlap parts.
set w_um 5
set diffusion_um 0.29
set devices {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}

set quantities {id gm gds cgg cgso cgdo cgbo cdd capbd}
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set grid_tolerance_v 1e-6

# AXES
proc vgs_axis {vdd} {
    global vgs_start vgs_step
    set axis {}
    set count [expr {int(floor(($vdd - $vgs_start) / $vgs_step + 1e-6))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend axis [format %.2f [expr {$vgs_start + $index * $vgs_step}]]
    }
    if {$vdd - [lindex $axis end] > 1e-6} {
        lappend axis [format %.2f $vdd]
    }
    return $axis
}

proc vds_axis {vdd} {
    global vds_list
    return [concat $vds_list [format %.2f $vdd]]
}

# RUNS
# One ngspice process per length, all lengths of a corner at once, each single-threaded
# in its own folder.
proc start_run {corner setting length} {
    global deck w_um diffusion_um
    set run [fileutil::maketempdir -prefix gmid_${corner}_]
    file copy $deck [file join $run gmid.sp]
    fileutil::writeFile [file join $run .spiceinit] "set num_threads=1\n"
    fileutil::writeFile [file join $run params.spice] [join [list \
        ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice [dict get $setting process]" \
        ".temp [dict get $setting temp]" \
        ".param vdd=[dict get $setting vdd]" \
        ".param width=$w_um length=$length diffusion=$diffusion_um" \
    ] \n]\n

    set here [pwd]
    cd $run
    try {
        set channel [open "|ngspice -b gmid.sp 2>@1" r]
    } finally {
        cd $here
    }
    return [list $run $channel]
}

proc finish_run {corner length run channel} {
    set log [read $channel]
    fileutil::writeFile [file join $run ngspice.log] $log
    try {
        close $channel
    } on error message {
        error "gmid: ngspice failed at $corner, L $length um, see [file join $run ngspice.log]: $message"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $log line]} {
        error "gmid: ngspice reported an error at $corner, L $length um in [file join $run ngspice.log]: $line"
    }
}

# SWEEP DATA
proc expected_header {} {
    global quantities
    set names {v-sweep v(n_g) v(n_d) v(n_b) v(p_s) v(p_g) v(p_d) v(p_b)}
    foreach instance {xn.msky130_fd_pr__nfet_01v8 xp.msky130_fd_pr__pfet_01v8} {
        foreach quantity $quantities {
            lappend names "@m.$instance\[$quantity\]"
        }
    }
    return $names
}

proc on_axis {value axis} {
    global grid_tolerance_v
    foreach point $axis {
        if {abs($value - $point) < $grid_tolerance_v} {
            return $point
        }
    }
    return ""
}

# Returns a dict from device to a dict from {vgs vds vsb} to the raw quantities.
proc read_sweep {path corner length vdd} {
    global number grid_tolerance_v quantities vsb_list
    if {![file exists $path]} {
        error "gmid: ngspice wrote no $path at $corner, L $length um"
    }
    set header [expected_header]
    set vgs_axis [vgs_axis $vdd]
    set vds_axis [vds_axis $vdd]
    set points {nfet {} pfet {}}
    foreach line [split [string trim [fileutil::cat $path]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "v-sweep"} {
            if {$fields ne $header} {
                error "gmid: unexpected header in $path: $line"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "gmid: unparsed line in $path: $line"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "gmid: unparsed value '$field' in $path: $line"
            }
        }
        lassign [lrange $fields 1 7] n_g n_d n_b p_s p_g p_d p_b

        # BIAS CHECK
        set bias [list $n_g $n_d [expr {-$n_b}]]
        set mirror [list [expr {$p_s - $p_g}] [expr {$p_s - $p_d}] [expr {$p_b - $p_s}]]
        foreach a $bias b $mirror {
            if {abs($a - $b) > $grid_tolerance_v} {
                error "gmid: pfet bias $mirror does not mirror nfet bias $bias in $path: $line"
            }
        }
        set key {}
        foreach value $bias axis [list $vgs_axis $vds_axis $vsb_list] name {Vgs Vds Vsb} {
            set point [on_axis $value $axis]
            if {$point eq ""} {
                error "gmid: $name $value V is off the grid in $path: $line"
            }
            lappend key $point
        }

        set values [lrange $fields 8 end]
        set count [llength $quantities]
        foreach device {nfet pfet} offset [list 0 $count] {
            if {[dict exists $points $device $key]} {
                error "gmid: point $key appears twice in $path"
            }
            dict set points $device $key [lrange $values $offset [expr {$offset + $count - 1}]]
        }
    }

    # GRID CHECK
    set expected [expr {[llength $vgs_axis] * [llength $vds_axis] * [llength $vsb_list]}]
    foreach device {nfet pfet} {
        if {[dict size [dict get $points $device]] != $expected} {
            error "gmid: $path has [dict size [dict get $points $device]] $device points at $corner, expected $expected"
        }
    }
    return $points
}

# Turns the raw quantities of one point into the table columns.
proc outputs {raw where} {
    global w_um
    lassign $raw id gm gds cgg cgso cgdo cgbo cdd capbd
    set cgg_total [expr {$cgg + $cgso + $cgdo + $cgbo}]
    set cdd_total [expr {$cdd + $cgdo + $capbd}]
    foreach {name value} [list id $id gm $gm gds $gds cgg $cgg_total cdd $cdd_total] {
        if {$value <= 0} {
            error "gmid: $name is $value at $where, expected a positive value"
        }
    }
    return [list \
        [format %.4g [expr {$gm / $id}]] \
        [format %.4g [expr {$id / $w_um}]] \
        [format %.4g [expr {$gm / $gds}]] \
        [format %.4g [expr {$cgg_total / $w_um}]] \
        [format %.4g [expr {$cdd_total / $w_um}]] \
    ]
}

proc write_table {device corner setting sweeps} {
    global table_dir devices w_um diffusion_um vsb_list lengths
    set vdd [dict get $setting vdd]
    set vgs_axis [vgs_axis $vdd]
    set vds_axis [vds_axis $vdd]
    if {$device eq "nfet"} {
        set bias "source 0, gate vgs_v, drain vds_v, body -vsb_v"
    } else {
        set bias "source vdd, gate vdd - vgs_v, drain vdd - vds_v, body vdd + vsb_v"
    }
    set header [list \
        "Generated by tclsh sizer/char/gmid.tcl from sizer/char/gmid.sp and spec/ag2.tcl" \
        "device $device" \
        "model [dict get $devices $device]" \
        "corner $corner" \
        "process [dict get $setting process]" \
        "vdd $vdd" \
        "temp [dict get $setting temp]" \
        "models \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" \
        "w_um $w_um" \
        "nf 1" \
        "diffusion_um $diffusion_um" \
        "diffusions ad and as are w_um times diffusion_um, pd and ps are 2 (w_um + diffusion_um)" \
        "bias $bias" \
        "vgs_v $vgs_axis" \
        "vds_v $vds_axis" \
        "vsb_v $vsb_list" \
        "l_um $lengths" \
        "gm_id gm / id in 1/V" \
        "id_w id / w_um in A/um" \
        "gm_gds gm / gds in V/V" \
        "cgg_w (cgg + cgso + cgdo + cgbo) / w_um in F/um, the gate capacitance to ac ground" \
        "cdd_w (cdd + cgdo + capbd) / w_um in F/um, the drain capacitance to ac ground" \
        "columns vgs_v vds_v vsb_v l_um gm_id id_w gm_gds cgg_w cdd_w" \
    ]
    set text ""
    foreach line $header {
        append text "# $line\n"
    }
    foreach length $lengths {
        set points [dict get $sweeps $length $device]
        foreach vsb $vsb_list {
            foreach vds $vds_axis {
                foreach vgs $vgs_axis {
                    set where "$device $corner L $length um Vgs $vgs Vds $vds Vsb $vsb"
                    set row [concat $vgs $vds $vsb $length [outputs [dict get $points [list $vgs $vds $vsb]] $where]]
                    append text [join $row " "] \n
                }
            }
        }
    }
    fileutil::writeFile [file join $table_dir gmid_${device}_$corner.txt] $text
}

# CORNERS
if {[auto_execok ngspice] eq ""} {
    error "gmid: ngspice not found on PATH"
}
if {![info exists env(PDK_ROOT)]} {
    error "gmid: PDK_ROOT is not set"
}
set results {}
dict for {corner setting} [dict get $spec corners] {
    puts "gmid: $corner"
    set started {}
    foreach length $lengths {
        dict set started $length [start_run $corner $setting $length]
    }
    dict for {length job} $started {
        lassign $job run channel
        finish_run $corner $length $run $channel
        dict set results $corner $length [read_sweep [file join $run gmid.dat] $corner $length [dict get $setting vdd]]
        file delete -force $run
    }
}
file mkdir $table_dir
dict for {corner sweeps} $results {
    foreach device {nfet pfet} {
        write_table $device $corner [dict get $spec corners $corner] $sweeps
        puts "gmid: wrote [file join sizer tables gmid_${device}_$corner.txt]"
    }
}
