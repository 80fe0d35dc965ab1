source [file join [file dirname [file normalize [info script]]] setup.tcl]

# The stage bench runs here on the sizer's own stage and array netlists, with
# ideal switches, ideal 1 pF units and an ideal opamp, where the gain is known.
proc switch_cells {} {
    source build/sizes/ag2.tcl
    return [dict get $ag2 switches]
}

# The array's ring strips are kit MiM devices with both plates on vss, so they
# stand empty here.
set ideal_cells ".model idealsw sw vt=0.9 vh=0.1 ron=1 roff=1e12\n"
append ideal_cells ".subckt ag2_mim_unit top bot\nC1 top bot 1p\n.ends\n"
append ideal_cells ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1\n.ends\n"
dict for {cell sizes} [switch_cells] {
    if {[dict get $sizes kind] eq "n"} {
        append ideal_cells ".subckt $cell a b en vss\nS1 a b en vss idealsw\n.ends\n"
    } else {
        append ideal_cells ".subckt $cell a b en enb vdd vss\nS1 a b en vss idealsw\n.ends\n"
    }
}

# Each summing node is held at vx1 by its own half, as the closed form assumes:
# stage 1 drives the CF plates in sample, stage 2 the outputs in amplify. The
# inputs of every macro here carry 0.1 pF so that they hold their level while
# they float between p2e and p2, as a real input pair does.
set pinned_opamp {
.subckt ag2_opamp inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss
Vx1 vx1 vss 0.6
Rvg2 vg2 vss 1g
Cinp inp vss 0.1p
Cinn inn vss 0.1p
Ex1n x1n vss vol='v(vx1) - 1e5 * (v(inn) - v(vx1))'
Ex1p x1p vss vol='v(vx1) - 1e5 * (v(inp) - v(vx1))'
Bop op vss v = v(p2) > 0.9 ? v(vcm) - 1e5 * (v(inn) - v(vx1)) : v(vcm)
Bon on vss v = v(p2) > 0.9 ? v(vcm) - 1e5 * (v(inp) - v(vx1)) : v(vcm)
Rbias ibias vdd 90k
.ends
}

# A fully differential opamp: the input common mode floats and the output
# common mode is held at vcm.
set differential_opamp {
.subckt ag2_opamp inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss
Vx1 vx1 vss 0.6
Rvg2 vg2 vss 1g
Cinp inp vss 0.1p
Cinn inn vss 0.1p
Ex1n x1n vss vol='v(vx1) - 0.5e5 * (v(inn) - v(inp))'
Ex1p x1p vss vol='v(vx1) + 0.5e5 * (v(inn) - v(inp))'
Bop op vss v = v(p2) > 0.9 ? v(vcm) + 0.5e5 * (v(inp) - v(inn)) : v(vcm)
Bon on vss v = v(p2) > 0.9 ? v(vcm) - 0.5e5 * (v(inp) - v(inn)) : v(vcm)
Rbias ibias vdd 90k
Ralways vdd vss 3.6k
Gamplify vdd vss cur = v(p2) > 0.9 ? 1m : 0
.ends
}

# Set 2 gets extra capacitance across C1 inside the array, so the two sets
# have different ratios and a swapped set shows.
proc run_ideal {name opamp cmis extra {bench stage} {prediction {}}} {
    global env ideal_cells
    set folder [scratch $name]
    set array [slurp build/netlist/ag2_cap_array.spice]
    set array [string map [list "\n.ends" "\nCextra s2_c1_top s2_c1_bot $extra\n.ends"] $array]
    set cells "$ideal_cells\n$opamp\n$array\n[slurp build/netlist/ag2_stage.spice]"
    spit [file join $folder cells.spice] $cells
    spit [file join $folder header.spice] "* ideal elements only\n"
    if {$prediction eq ""} {
        set prediction {set prediction {tt {stage {c_f 4e-12 cf_f 7e-12} opamp {residue_pct 0.015 supply_ma 0.8}}}}
    }
    spit [file join $folder prediction.tcl] $prediction
    spit [file join $folder sizes.tcl] {set ag2 {vcmx 0.3 ibias 20e-6}}
    set settings [list SIGNOFF_CORNER tt SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_CLOAD 2e-12 \
        SIGNOFF_CMIS $cmis SIGNOFF_VID 0.5 SIGNOFF_FS 10e6 \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] \
        AG2_PREDICTION [file join $folder prediction.tcl] AG2_SIZES [file join $folder sizes.tcl]]
    foreach {key value} $settings {
        set env($key) $value
    }
    set status [catch {exec [info nameofexecutable] benches/stage.tcl $bench 2>@1} output]
    foreach {key value} $settings {
        unset -nocomplain env($key)
    }
    set figures [dict create status $status output $output]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

# A prediction with the settling figures, for the settle bench
set lag_prediction {set prediction {tt {stage {c_f 4e-12 cf_f 7e-12} opamp {residue_pct 0.015 supply_ma 0.8 settle_tau_ns 4.4 settle_time_ns 25.0}}}}

proc closed_form {ratio} {
    return [expr {1.0 + ($ratio + 1.0 / $ratio) / 2.0}]
}

test stage-ideal-1 {with each summing node held, each set reads 1 + (C1/C4 + C4/C1)/2 for its own ratio} -body {
    # C = 4 pF of 1 pF units; cmis 0.2 makes C1 4.8 pF in both sets, and
    # 0.8 pF more in set 2 makes it 5.6 pF there.
    set out [run_ideal ideal_pinned $pinned_opamp 0.2 0.8p]
    set want1 [closed_form 1.2]
    set want2 [closed_form 1.4]
    # The summing nodes sit at vx1, 0.3 V above the reset level vcmx, which
    # gives set 2 (C1 5.6 pF, C2 = C3 = C4 = 4 pF, CF 7 pF) an output offset of
    # 0.3 (15/5.6 - 16.6/4) V, and at -vid an output common mode of
    # ((4.98 + 1 + 1.4)/4 + (4.5 - 1.4 - 1)/5.6)/2 V above vcm.
    set offset2 [expr {300.0 * (15.0 / 5.6 - 16.6 / 4.0)}]
    set cm2 [expr {500.0 * ((4.98 + 1.0 + 1.4) / 4.0 + (4.5 - 1.4 - 1.0) / 5.6)}]
    list [dict get $out status] \
        [expr {abs([dict get $out gain_s1] - $want1) < 2e-4}] \
        [expr {abs([dict get $out gain_s2] - $want2) < 2e-4}] \
        [expr {abs([dict get $out gain_error_pct] - 100.0 * ($want2 - 2.0) / 2.0) < 0.01}] \
        [expr {abs([dict get $out offset_mv] - $offset2) < 0.5}] [expr {abs([dict get $out cm_end_mv] - $cm2) < 1.0}]
} -result {0 1 1 1 1 1}

# The macro draws ibias, 0.5 mA always and 1 mA more while p2 is high, so
# the supply averages 0.02 + 0.5 + 0.48 mA over whole periods, 1.25 times the
# 0.8 mA predicted. The input capacitance carries the amplify-phase input
# common mode into the next sample, and the large mismatch turns it into about
# 0.003% of the previous output.
test stage-ideal-2 {with a fully differential opamp the sampled error cancels and both sets read 2} -body {
    set out [run_ideal ideal_differential $differential_opamp 0.2 0.8p]
    list [dict get $out status] \
        [expr {abs([dict get $out gain_s1] - 2.0) < 2e-4}] \
        [expr {abs([dict get $out gain_s2] - 2.0) < 2e-4}] \
        [expr {abs([dict get $out idd_ma] - 1.0) < 0.005}] [expr {abs([dict get $out cm_end_mv]) < 0.01}] \
        [dict get $out predicted_idd_ma] [expr {abs([dict get $out idd_ratio] - 1.25) < 0.007}] \
        [expr {[dict get $out residue_pct] < 0.005}] [dict get $out predicted_residue_pct] \
        [expr {abs([dict get $out residue_ratio] - [dict get $out residue_pct] / 0.015) < 1e-3}]
} -result {0 1 1 1 1 0.8000 1 1 0.015 1}

test stage-ideal-3 {the settle bench reads no error, no settling time, no time constant and no common-mode excursion on the ideal stage} -body {
    set out [run_ideal ideal_settle $differential_opamp 0.01 0 settle $lag_prediction]
    list [dict get $out status] [expr {[dict get $out settle_error_pct] < 1e-3}] \
        [expr {[dict get $out settle_time_ns] < 0.5}] [expr {[dict get $out tau_ns] < 0.5}] [dict get $out cm_recovery_ns]
} -result {0 1 1 1 0.000}

test stage-ideal-4 {a prediction without the opamp's residue or supply fails the stage bench} -body {
    set stage {tt {stage {c_f 4e-12 cf_f 7e-12}}}
    set residue [run_ideal no_residue $differential_opamp 0.01 0 stage \
        [list set prediction [dict set stage tt opamp {supply_ma 0.8}]]]
    set supply [run_ideal no_supply $differential_opamp 0.01 0 stage \
        [list set prediction [dict set stage tt opamp {residue_pct 0.015}]]]
    list [dict get $residue status] [string match {*holds no opamp residue_pct*} [dict get $residue output]] \
        [dict exists $residue residue_ratio] [dict get $supply status] \
        [string match {*holds no opamp supply_ma*} [dict get $supply output]] [dict exists $supply idd_ratio]
} -result {1 1 0 1 1 0}

test stage-ideal-5 {with matched capacitors nothing is carried over from the previous output} -body {
    set out [run_ideal ideal_matched $differential_opamp 0 0]
    list [dict get $out status] [expr {[dict get $out residue_pct] < 1e-4}] [expr {[dict get $out residue_ratio] < 0.01}]
} -result {0 1 1}

# In amplify this macro's differential output rises to 1 V with a 4 ns time
# constant and its common mode falls from 50 mV with 2 ns, both starting when
# p2 crosses mid-supply, 0.05 ns after its edge begins. The differential
# output is within 0.1% after 0.05 + 4 ln 1000 = 27.68 ns, its steepest slope
# from 2 ns on is 0.25 exp(-1.95/4) V/ns, and the common mode is within 10 mV
# after 0.05 + 2 ln 5 = 3.27 ns.
set lag_opamp {
.subckt ag2_opamp inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss
Vx1 vx1 vss 0.6
Rvg2 vg2 vss 1g
Cinp inp vss 0.1p
Cinn inn vss 0.1p
Bdrive drive 0 v = v(p2) > 0.9 ? 0.5 : 0
Rlag drive lag 4k
Clag lag 0 1p
Bkick kick 0 v = v(p2) > 0.9 ? 0.05 : 0
Rkick kick fade 2k
Cfade fade 0 1p
Bop op vss v = v(vcm) + 0.05 - v(fade) + v(lag)
Bon on vss v = v(vcm) + 0.05 - v(fade) - v(lag)
Rx1p x1p vx1 1meg
Rx1n x1n vx1 1meg
Rbias ibias vdd 90k
.ends
}

test stage-settle-1 {the settle bench reads a known time constant, slope and common-mode recovery, and prints each period's fit} -body {
    set out [run_ideal lag_settle $lag_opamp 0.01 0 settle $lag_prediction]
    list [dict get $out status] [expr {[dict get $out settle_error_pct] < 1e-3}] \
        [expr {abs([dict get $out settle_time_ns] - (0.05 + 4.0 * log(1000.0))) < 0.15}] \
        [expr {abs([dict get $out slew_v_per_us] / (250.0 * exp(-1.95 / 4.0)) - 1.0) < 0.03}] \
        [expr {abs([dict get $out cm_recovery_ns] - (0.05 + 2.0 * log(5.0))) < 0.15}] \
        [expr {abs([dict get $out tau_ns] - 4.0) < 0.04}] \
        [dict get $out predicted_tau_ns] [expr {abs([dict get $out tau_ratio] - 4.0 / 4.4) < 0.01}] \
        [expr {abs([dict get $out settle_time_ratio] - (0.05 + 4.0 * log(1000.0)) / 25.0) < 0.01}] \
        [lmap {- period tau time} [regexp -all -inline -line {^# period (\d+): tau (\S+) ns, within 0.1% after (\S+) ns$} \
            [dict get $out output]] {expr {abs($tau - 4.0) < 0.04 && abs($time - (0.05 + 4.0 * log(1000.0))) < 0.15 ? $period : "x$period"}}]
} -result {0 1 1 1 1 1 4.4000 1 1 {3 4 5 6 7 8 9 10}}

test stage-settle-2 {a prediction without the settling figures fails the settle bench after its own figures} -body {
    set out [run_ideal lag_settle_bare $lag_opamp 0.01 0 settle]
    list [dict get $out status] [dict exists $out settle_time_ns] [dict exists $out tau_ratio] \
        [string match {*holds no opamp settle_tau_ns*} [dict get $out output]]
} -result {1 1 0 1}

# STAGE SCHEMATIC
proc stage_lines {} {
    set lines {}
    foreach line [split [slurp build/netlist/ag2_stage.spice] \n] {
        if {[string match X* $line] || [string match .subckt* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

test stage-netlist-1 {the stage has the ports of the plan, p1e, p2e and rste without a complement} -body {
    lrange [lindex [stage_lines] 0] 1 end
} -result {ag2_stage vinp vinn outp outn vcm vcmx ibias p1_s1 p1b_s1 p1e_s1 p2_s1 p2b_s1 p2e_s1 rst_s1 rstb_s1 rste_s1 p1_s2 p1b_s2 p1e_s2 p2_s2 p2b_s2 p2e_s2 rst_s2 rstb_s2 rste_s2 p1 p1b p2 p2b peq peqb vdd vss}

test stage-netlist-2 {the opamp's op drives outn and on drives outp, so the stage reads +2} -body {
    set opamp [lsearch -inline [stage_lines] XOPAMP*]
    list [lindex $opamp 3] [lindex $opamp 4] [lindex $opamp 7] [lindex $opamp end]
} -result {outn outp vx1 ag2_opamp}

test stage-netlist-6 {the opamp's vg2 stays inside the stage, and the stage's peq and peqb reach the opamp} -body {
    set ports [lrange [lindex [stage_lines] 0] 2 end]
    set opamp [lsearch -inline [stage_lines] XOPAMP*]
    list [llength $opamp] [expr {[lindex $opamp 8] ni $ports}] [lrange $opamp 11 18]
} -result {20 1 {p1 p1b p2 p2b peq peqb vdd vss}}

# The phase table of the plan, for set 1: the net each plate meets and the
# phase that closes the switch. CF1's inner plate shares C2's top net.
set phase_table {
    s1_c1_top {inn p1e_s1 inp p2e_s1 vcmx rste_s1}
    s1_c4_top {inp p1e_s1 inn p2e_s1 vcmx rste_s1}
    s1_c2_top {inn p1_s1 inn p2e_s1 vcmx rste_s1}
    s1_c3_top {inp p1_s1 inp p2e_s1 vcmx rste_s1}
    s1_c1_bot {vinp p1_s1 outp p2_s1 vcm rst_s1}
    s1_c4_bot {vinn p1_s1 outn p2_s1 vcm rst_s1}
    s1_c2_bot {vinn p1_s1 vcm p1b_s1}
    s1_c3_bot {vinp p1_s1 vcm p1b_s1}
    s1_cf1_bot {x1n p1_s1 vx1 p1b_s1}
    s1_cf2_bot {x1p p1_s1 vx1 p1b_s1}
}

test stage-netlist-3 {every plate of set 1 has the switches of the phase table, and no other} -body {
    set found [dict create]
    foreach line [stage_lines] {
        if {![string match XSS1_* $line]} {
            continue
        }
        dict lappend found [lindex $line 1] [lindex $line 2] [lindex $line 3]
    }
    set wrong {}
    dict for {plate want} $phase_table {
        if {![dict exists $found $plate] || [lsort -stride 2 [dict get $found $plate]] ne [lsort -stride 2 $want]} {
            lappend wrong $plate
        }
    }
    list [lsort [dict keys $found]] $wrong
} -result [list [lsort [dict keys $phase_table]] {}]

test stage-netlist-4 {set 2 mirrors set 1 on its own phases, and CF1 shares C2's top net in the array} -body {
    set one {}
    set two {}
    foreach line [stage_lines] {
        if {[string match XSS1_* $line]} {
            lappend one [string map {_s1 _sN s1_ sN_} [lrange $line 1 end]]
        } elseif {[string match XSS2_* $line]} {
            lappend two [string map {_s2 _sN s2_ sN_} [lrange $line 1 end]]
        }
    }
    set array [lsearch -inline [stage_lines] XARRAY*]
    list [expr {$one eq $two}] [llength $one] [lindex $array 9] [lindex $array 11] [lindex $array 21] [lindex $array 23]
} -result {1 26 s1_c2_top s1_c3_top s2_c2_top s2_c3_top}

test stage-netlist-5 {the stage holds only the project's own cells, no ideal element} -body {
    set others {}
    foreach line [lrange [stage_lines] 1 end] {
        if {[lindex $line end] ni [concat ag2_opamp ag2_cap_array [dict keys [switch_cells]]]} {
            lappend others $line
        }
    }
    set body [regexp -all -line {^[^X*.+\s]} [slurp build/netlist/ag2_stage.spice]]
    list $others $body
} -result {{} 0}

test stage-netlist-7 {each switch of both sets is the cell of its own position} -body {
    set count [dict create]
    set wrong {}
    foreach line [stage_lines] {
        if {![regexp {^XSS[12]_} $line]} {
            continue
        }
        set plate [regsub {^s[12]_} [lindex $line 1] {}]
        set net [lindex $line 2]
        set cell [lindex $line end]
        dict incr count $cell
        switch -glob -- $plate,$net {
            *_top,vcmx {set want ag2_switch_n_reset}
            *_top,* {set want ag2_switch_n}
            *_bot,vin? {set want ag2_switch_tg_input}
            *_bot,out? {set want ag2_switch_tg}
            c1_bot,vcm - c4_bot,vcm {set want ag2_switch_tg_bottom_reset}
            *_bot,vcm {set want ag2_switch_tg_reference}
            cf?_bot,x1? {set want ag2_switch_tg_error}
            cf?_bot,vx1 {set want ag2_switch_tg_vx1}
            default {set want none}
        }
        if {$cell ne $want} {
            lappend wrong [lrange $line 0 2]
        }
    }
    list $wrong [lsort -stride 2 $count]
} -result {{} {ag2_switch_n 16 ag2_switch_n_reset 8 ag2_switch_tg 4 ag2_switch_tg_bottom_reset 4 ag2_switch_tg_error 4 ag2_switch_tg_input 8 ag2_switch_tg_reference 4 ag2_switch_tg_vx1 4}}

test stage-netlist-8 {a stage table position the specification lacks stops the stage netlist} -body {
    set result [dict create source test switches {positions {} cells {}}]
    error_of {write::stage_netlist [scratch lacking] $result}
} -match glob -result {*position 'sum'*lacks*}

# CLOCK
# The pulse sources of the stage bench, read back and evaluated.
source benches/stage.tcl

proc pulse_level {line time} {
    regexp {pulse\(([^)]*)\)} $line -> arguments
    lassign $arguments low high delay rise fall width period
    set t [expr {fmod($time - $delay + 1000.0 * $period, $period)}]
    if {$time < $delay} {
        return $low
    }
    if {$t < $rise} {
        return [expr {$low + ($high - $low) * $t / $rise}]
    }
    if {$t < $rise + $width} {
        return $high
    }
    if {$t < $rise + $width + $fall} {
        return [expr {$high + ($low - $high) * ($t - $rise - $width) / $fall}]
    }
    return $low
}

# Times in steps of 10 ps over four periods at which any of the named
# phases of one set is on while any of the other's is.
proc phase_lines {timing} {
    set sources [dict create]
    foreach line [split [stage::phase_sources $timing 1.8] \n] {
        if {$line ne ""} {
            dict set sources [lindex $line 1] $line
        }
    }
    return $sources
}

proc overlaps {stretch first second} {
    set timing [stage::timing 10e6 $stretch]
    set sources [phase_lines $timing]
    set clash {}
    set stop [expr {4.0 * [dict get $timing period]}]
    for {set time 0.0} {$time < $stop} {set time [expr {$time + 10e-12}]} {
        set a [tcl::mathfunc::max 0 {*}[lmap n $first {pulse_level [dict get $sources $n] $time}]]
        set b [tcl::mathfunc::max 0 {*}[lmap n $second {pulse_level [dict get $sources $n] $time}]]
        if {$a > 0.45 && $b > 0.45} {
            lappend clash $time
        }
    }
    return [llength $clash]
}

test stage-clock-1 {the two sets never meet on the summing nodes, at the normal and the long window} -body {
    list [overlaps 1 {p1e_s1 p1_s1 p2e_s1 p2_s1} {p1e_s2 p1_s2 p2e_s2 p2_s2}] \
        [overlaps 10 {p1e_s1 p1_s1 p2e_s1 p2_s1} {p1e_s2 p1_s2 p2e_s2 p2_s2}]
} -result {0 0}

test stage-clock-2 {a set's resets never meet its sample or amplify phase, and p2 waits for p1} -body {
    list [overlaps 1 rst_s1 {p1_s1 p2_s1 p2e_s1}] [overlaps 1 rst_s2 {p1_s2 p2_s2 p2e_s2}] [overlaps 1 p1_s1 p2_s1] \
        [overlaps 10 rst_s2 {p1_s2 p2_s2 p2e_s2}] [overlaps 1 p1 p2] \
        [overlaps 1 rste_s1 {p1e_s1 p1_s1 p2_s1 p2e_s1}] [overlaps 10 rste_s2 {p1e_s2 p1_s2 p2_s2 p2e_s2}]
} -result {0 0 0 0 0 0 0}

test stage-clock-5 {the idle set's top plates let go before the active set's outputs fall, its bottom plates after} -body {
    set result {}
    foreach stretch {1 10} {
        set timing [stage::timing 10e6 $stretch]
        set sources [phase_lines $timing]
        set fall [expr {[dict get $timing p2_start] + [dict get $timing window]}]
        foreach {name time} [list rste_s2 [expr {$fall - 0.6e-9}] rste_s2 [expr {$fall - 0.3e-9}] \
                p2_s1 [expr {$fall - 0.1e-9}] rst_s2 [expr {$fall + 0.9e-9}]] {
            lappend result [expr {[pulse_level [dict get $sources $name] $time] > 0.9}]
        }
    }
    set result
} -result {1 0 1 1 1 0 1 1}

test stage-clock-3 {p1e falls 1 ns before p1, and set 2 is in reset through the first period} -body {
    set sources [phase_lines [stage::timing 10e6 1]]
    list [pulse_level [dict get $sources p1e_s1] 46.9e-9] [pulse_level [dict get $sources p1e_s1] 47.3e-9] \
        [pulse_level [dict get $sources p1_s1] 47.9e-9] [pulse_level [dict get $sources rst_s2] 1.3e-9] \
        [pulse_level [dict get $sources rst_s2] 98.9e-9] [pulse_level [dict get $sources rst_s2] 99.3e-9]
} -result {1.8 0 1.8 1.8 1.8 0}

test stage-clock-4 {peq is high for the first 20 ns of every period and never meets p2, at the normal and the long window} -body {
    set timing [stage::timing 10e6 10]
    set sources [phase_lines $timing]
    set start [expr {2.0 * [dict get $timing period]}]
    list [overlaps 1 peq p2] [overlaps 10 peq p2] \
        [lmap offset {0.3e-9 19.7e-9 20.3e-9} {pulse_level [dict get $sources peq] [expr {$start + $offset}]}] \
        [lmap offset {0.3e-9 19.7e-9 20.3e-9} {pulse_level [dict get $sources peqb] [expr {$start + $offset}]}]
} -result {0 0 {1.8 1.8 0} {0 0 1.8}}

test stage-clock-5 {p2e rises with p2 and falls 0.5 ns before it, at the normal and the long window} -body {
    set result {}
    foreach stretch {1 10} {
        set timing [stage::timing 10e6 $stretch]
        set sources [phase_lines $timing]
        lassign [stage::amplify $timing 3] start stop
        foreach time [list [expr {$start - 0.1e-9}] [expr {$start + 0.3e-9}] [expr {$stop - 0.6e-9}] [expr {$stop - 0.2e-9}]] {
            lappend result [list [pulse_level [dict get $sources p2e_s1] $time] [pulse_level [dict get $sources p2_s1] $time]]
        }
    }
    set result
} -result {{0 0} {1.8 1.8} {1.8 1.8} {0 1.8} {0 0} {1.8 1.8} {1.8 1.8} {0 1.8}}

test stage-clock-6 {every phase line and complement moves from rail to rail in 0.1 ns, at the normal and the long window} -body {
    set result {}
    foreach stretch {1 10} {
        set timing [stage::timing 10e6 $stretch]
        set sources [phase_lines $timing]
        set fall [expr {[lindex [stage::amplify $timing 3] 1] - 0.5e-9}]
        foreach offset {-0.01e-9 0.01e-9 0.09e-9 0.11e-9} {
            lappend result [format %.3g [pulse_level [dict get $sources p2e_s1] [expr {$fall + $offset}]]]
        }
    }
    set sources [phase_lines [stage::timing 10e6 1]]
    foreach name {p1 p1b} {
        lappend result [format %.3g [pulse_level [dict get $sources $name] 48.05e-9]]
    }
    set result
} -result {1.8 1.62 0.18 0 1.8 1.62 0.18 0 0.9 0.9}

# SAMPLES
test stage-samples-1 {each measured output is read with the output that ended the period before} -body {
    # a waveform that reads k throughout period k
    set rows {}
    for {set index 0} {$index <= 1000} {incr index} {
        lappend rows [list [expr {$index * 1e-9}] [expr {$index / 100 + 1}]]
    }
    set timing [stage::timing 10e6 1]
    lmap sample [stage::samples $rows $timing [stage::schedule 10 3] 1] {
        list [dict get $sample period] [format %g [dict get $sample vout]] [format %g [dict get $sample before]]
    }
} -result {{3 3 2} {4 4 3} {5 5 4} {6 6 5} {7 7 6} {8 8 7} {9 9 8} {10 10 9}}

test stage-deck-1 {the stage deck prints its rows to 12 digits, so steps 0.01 ps apart 5 us into the long run keep their own times} -setup {
    set env(SIGNOFF_CMIS) 0.01
    set env(SIGNOFF_CLOAD) 2e-12
    set env(SIGNOFF_VID) 0.5
} -body {
    set run [dict create corner tt folder [scratch stage_deck] header header.spice netlist cells.spice vdd 1.8 \
        expect {stage {c_f 4e-12}}]
    set deck [stage::deck $run {vcmx 0.3 ibias 20e-6} [stage::timing 10e6 10] $stage::sequence wave.dat]
    regexp -line {^option numdgt=(\d+)$} $deck -> digits
    list $digits [expr {[format %.*e [expr {$digits - 1}] 5.32000000000e-6] ne [format %.*e [expr {$digits - 1}] 5.32000001e-6]}]
} -cleanup {
    unset -nocomplain env(SIGNOFF_CMIS) env(SIGNOFF_CLOAD) env(SIGNOFF_VID)
} -result {12 1}

# An identical next stage samples while this one amplifies: its period starts
# with this one's p2, and its p1e falls 47 ns later.
test stage-read-1 {the output is read where an identical next stage's p1e falls, before p2e starts to fall, at the normal and the long window} -body {
    set result {}
    foreach stretch {1 10} {
        set timing [stage::timing 10e6 $stretch]
        set sources [phase_lines $timing]
        lassign [stage::amplify $timing 3] start stop
        set read [stage::read_time $timing 3]
        lappend result [format %.4g [expr {($read - $start) * 1e9}]] [format %.4g [expr {($stop - $read) * 1e9}]] \
            [pulse_level [dict get $sources p2e_s1] $read] [pulse_level [dict get $sources p2e_s1] [expr {$read + 0.45e-9}]]
    }
    set timing [stage::timing 10e6 1]
    lappend result [expr {abs([stage::read_time $timing 1] - [dict get $timing p2_start] - [dict get $timing p1e_end]) < 1e-15}]
} -result {47 1 1.8 1.8 479 1 1.8 1.8 1}

# A waveform that steps by 0.5 at 97.05 ns of every period is read before the
# step, and one that steps at 96.95 ns after it.
proc stepped_rows {step} {
    set rows {}
    for {set period 0} {$period < 10} {incr period} {
        set base [expr {$period * 100e-9}]
        lappend rows [list [expr {$base + 1e-9}] [expr {$period + 1}]] \
            [list [expr {$base + $step}] [expr {$period + 1}]] \
            [list [expr {$base + $step + 0.01e-9}] [expr {$period + 1.5}]] \
            [list [expr {$base + 99e-9}] [expr {$period + 1.5}]]
    }
    return $rows
}

test stage-read-2 {a step just after the read instant is not read, and one just before it is} -body {
    set timing [stage::timing 10e6 1]
    list [lmap sample [stage::samples [stepped_rows 97.05e-9] $timing [stage::schedule 10 3] 1] {format %g [dict get $sample vout]}] \
        [lmap sample [stage::samples [stepped_rows 96.95e-9] $timing [stage::schedule 10 3] 1] {format %g [dict get $sample vout]}]
} -result {{3 4 5 6 7 8 9 10} {3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5}}

cleanupTests
