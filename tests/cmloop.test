source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches cmloop.tcl]

set pi 3.141592653589793

# Rows of a loop T0 / ((1 + s/p1)(1 + s/p2)), the poles in Hz.
proc two_pole {t0 p1 p2} {
    set rows {}
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 40.0)}]
        set re 1.0
        set im 0.0
        foreach p [list $p1 $p2] {
            set a [expr {1.0}]
            set b [expr {$f / $p}]
            set denominator [expr {$a * $a + $b * $b}]
            set next_re [expr {($re * $a + $im * $b) / $denominator}]
            set next_im [expr {($im * $a - $re * $b) / $denominator}]
            set re $next_re
            set im $next_im
        }
        lappend rows [list $f [expr {$t0 * $re}] [expr {$t0 * $im}]]
    }
    return $rows
}

# Crossover and margin of the same loop, solved by bisection on |T| = 1.
proc two_pole_margin {t0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set size [expr {$t0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$size > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    return [list $f [expr {180.0 - 180.0 / $::pi * (atan($f / $p1) + atan($f / $p2))}]]
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# FIGURES
test cmloop-two-pole {a two-pole loop gives back its gain, first pole, crossover and margin} -body {
    set figures [cmloop::figures [two_pole 300.0 300e3 20e6]]
    lassign [two_pole_margin 300.0 300e3 20e6] crossover margin
    list [near [dict get $figures dc_db] [expr {20 * log10(300.0)}] 0.001] \
        [near [dict get $figures pole_hz] 300e3 0.01] \
        [near [dict get $figures crossover_hz] $crossover 0.01] \
        [expr {abs([dict get $figures margin_deg] - $margin) < 0.3}]
} -result {1 1 1 1}

test cmloop-least-margin {of two falls through one the lesser margin is kept, in either order} -body {
    # A loop that falls through one, rises again over a peak and falls again.
    set first {}
    foreach {f size phase} {1e3 100 0 1e5 50 -30 1e6 0.8 -60 2e6 1.5 -60 3e6 0.5 -170 1e7 0.1 -175} {
        lappend first [list $f [expr {$size * cos($phase * $pi / 180)}] [expr {$size * sin($phase * $pi / 180)}]]
    }
    set second {}
    foreach {f size phase} {1e3 100 0 1e5 50 -30 1e6 0.8 -160 2e6 1.5 -60 3e6 0.5 -100 1e7 0.1 -175} {
        lappend second [list $f [expr {$size * cos($phase * $pi / 180)}] [expr {$size * sin($phase * $pi / 180)}]]
    }
    set a [cmloop::figures $first]
    set b [cmloop::figures $second]
    list [expr {[dict get $a crossover_hz] > 2e6}] [expr {[dict get $b crossover_hz] < 1e6}] \
        [expr {[dict get $a margin_deg] > 70 && [dict get $a margin_deg] < 90}] \
        [expr {[dict get $b margin_deg] > 15 && [dict get $b margin_deg] < 35}]
} -result {1 1 1 1}

test cmloop-dc-edge {a loop gain just over one at the first row is read, and one just under fails} -body {
    set over [list {1e3 1.001 0} {1e4 0.7 -0.5} {1e5 0 -0.1}]
    set under [list {1e3 0.999 0} {1e4 0.7 -0.5} {1e5 0 -0.1}]
    list [expr {[dict exists [cmloop::figures $over] margin_deg]}] [error_of {cmloop::figures $under}]
} -result {1 {bench: the loop gain is 0.999 at 1000 Hz, not above one}}

test cmloop-sense-edge {a first-row phase just inside 10 deg is read, and just outside fails as a wrong sense} -body {
    set inside {}
    set outside {}
    foreach {f size} {1e3 100 1e5 10 1e7 0.1} index {0 1 2} {
        set phase [expr {$index == 0 ? -9.9 : -90.0}]
        lappend inside [list $f [expr {$size * cos($phase * $pi / 180)}] [expr {$size * sin($phase * $pi / 180)}]]
        set phase [expr {$index == 0 ? -10.1 : -90.0}]
        lappend outside [list $f [expr {$size * cos($phase * $pi / 180)}] [expr {$size * sin($phase * $pi / 180)}]]
    }
    list [expr {[dict exists [cmloop::figures $inside] margin_deg]}] [string match "*wrong*" [error_of {cmloop::figures $outside}]]
} -result {1 1}

test cmloop-never {a loop gain that never falls through one fails} -body {
    error_of {cmloop::figures {{1e3 100 0} {1e4 50 -1} {1e5 20 -10}}}
} -result {bench: the loop gain never falls through one up to 100000 Hz}

test cmloop-garbled {a garbled row, a short list or frequencies that do not rise fail} -body {
    list [error_of {cmloop::figures {{1e3 100 0} {1e4 x 0} {1e5 0.1 -90}}}] \
        [error_of {cmloop::figures {{1e3 100 0} {1e4 0.5 -90}}}] \
        [error_of {cmloop::figures {{1e3 100 0} {1e3 10 -45} {1e5 0.1 -90}}}]
} -result {{bench: loop gain 'x' is not a number} {bench: the loop gain has fewer than three points} {bench: the loop gain's frequencies do not rise at 1000 Hz}}

# NETLIST
set schematic {.subckt ag2_opamp inp inn op on x1p x1n vx1 vss vdd
XMC1 vcx x1p c1s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.58 nf=1
XMC2 vcf vx1 c1s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.58 nf=1
XMC3 vcx x1n c2s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.58 nf=1
XM6A op x1p foot vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
.ends ag2_opamp
.subckt ag2_stage a b
XOPAMP inp inn op on x1p x1n vx1 vss vdd ag2_opamp
.ends ag2_stage
}

test cmloop-break-schematic {the schematic's sensing pfets get gates of their own and the break sits in ag2_opamp} -body {
    set lines [split [string trim [cmloop::broken $schematic]] \n]
    list [lindex $lines 1] [lindex $lines 6] [lindex $lines 8] [lindex $lines 9]
} -result {{Lcmbreakp x1p cmgatep 1e12} {XMC1 vcx cmgatep c1s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.58 nf=1} {XMC3 vcx cmgaten c2s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.58 nf=1} {XM6A op x1p foot vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2}}

test cmloop-break-extraction {the extraction's sensing pfets are found under xopamp_} -body {
    set text ".subckt ag2_stage a b\nXF68 d1 xopamp_x1p s vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.15 m=1\n"
    append text "XF77 d2 xopamp_x1n s vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.15 m=1\n.ends ag2_stage\n"
    set lines [split [string trim [cmloop::broken $text]] \n]
    list [lindex $lines 1] [lindex $lines 6] [lindex $lines 7]
} -result {{Lcmbreakp xopamp_x1p cmgatep 1e12} {XF68 d1 cmgatep s vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.15 m=1} {XF77 d2 cmgaten s vdd sky130_fd_pr__pfet_01v8 w=1.58 l=0.15 m=1}}

test cmloop-break-missing {a netlist without a sensing pfet on one side, or with them in two subcircuits, fails} -body {
    set one_side [string map {"XMC3 vcx x1n" "XMC3 vcx vx1"} $schematic]
    set two ".subckt a p\nXA d x1p s vdd sky130_fd_pr__pfet_01v8 w=1\n.ends a\n.subckt b p\nXB d x1n s vdd sky130_fd_pr__pfet_01v8 w=1\n.ends b\n"
    list [error_of {cmloop::broken $one_side}] [error_of {cmloop::broken $two}]
} -result {{bench: no sensing pfet has its gate on x1n} {bench: the sensing pfets on x1p and x1n lie in 2 subcircuits, not one}}

# SECOND SIMULATION
# The bench's figures on the schematic at tt, against the same loop broken at
# vcf instead, between the diode mc7 and the sinks' gates, with a voltage and
# a current injected there in two runs and joined by Tian's formula.
proc vcf_broken {text} {
    set out {}
    set inside 0
    set count 0
    foreach line [fingers::lines $text] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set inside [expr {[lindex $line 1] eq "ag2_opamp"}]
            lappend out $line
            if {$inside} {
                lappend out "Vcfinject vcfg vcf dc 0 ac 1" "Icfinject 0 vcfg dc 0 ac 0"
            }
            continue
        }
        if {$inside && [string index $line 0] in {x X}} {
            lassign [fingers::instance $line] nodes model
            if {[string match -nocase *nfet* $model] && [lindex $nodes 1] eq "vcf" && [lindex $nodes 0] ne "vcf"} {
                set parameters [lrange $line [expr {[llength $nodes] + 2}] end]
                set line [join [concat [lindex $line 0] [lreplace $nodes 1 1 vcfg] [list $model] $parameters]]
                incr count
            }
        }
        lappend out $line
    }
    if {$count != 2} {
        error "cmloop test: $count sinks found on vcf, not 2"
    }
    return [join $out \n]\n
}

proc tian_run {} {
    global root
    set printed [exec signoff sim signoff/ag2.toml cmloop --corner tt --samples 0 --schematic 2>@1]
    set bench [dict create]
    foreach name {dc_gain_db pole_khz crossover_mhz margin_deg} {
        if {![regexp "sample_$name=(\[-0-9.e+\]+)" $printed -> value]} {
            error "cmloop test: the bench printed no sample_$name:\n$printed"
        }
        dict set bench $name $value
    }
    set source [file join $root build signoff ag2.sim.cmloop spec cmloop tt]
    set folder [scratch cmloop_vcf]
    set text [slurp [file join $source cells.spice]]
    set netlist [file join $folder vcf.spice]
    spit $netlist [vcf_broken $text]
    set run [dict create folder $folder header [file join $source header.spice] vdd 1.8]
    set names [dict create]
    foreach name {x1p x1n vx1 vg2} {
        dict set names $name [noise::net $text $name]
    }
    set deck [cmloop::deck $run [sizes] sample $names $netlist "0"]
    set runs [join [list \
        "alter @v.xdut.xopamp.vcfinject\[acmag\] = 1" "alter @i.xdut.xopamp.icfinject\[acmag\] = 0" \
        "ac $cmloop::sweep" "let tv = -v(xdut.xopamp.vcf) / v(xdut.xopamp.vcfg)" \
        "alter @v.xdut.xopamp.vcfinject\[acmag\] = 0" "alter @i.xdut.xopamp.icfinject\[acmag\] = 1" \
        "ac $cmloop::sweep" "let ir = i(v.xdut.xopamp.vcfinject)" "let ti = ir / (1 - ir)" \
        "let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)" "wrdata loop.dat real(t) imag(t)"] \n]
    set from [string first "ac $cmloop::sweep" $deck]
    set to [string first \n [string range $deck [string first "wrdata loop.dat" $deck] end]]
    set deck [string replace $deck $from [expr {[string first "wrdata loop.dat" $deck] + $to}] "$runs\n"]
    set sample [file join $folder sample]
    file mkdir $sample
    simulate $sample $deck
    set figures [cmloop::figures [read_columns [file join $sample loop.dat] 3]]
    puts [format "cmloop second simulation: gain %.2f against %.2f dB, first pole %.1f against %.1f kHz, crossover %.2f against %.2f MHz, margin %.2f against %.2f deg" \
        [dict get $bench dc_gain_db] [dict get $figures dc_db] [dict get $bench pole_khz] [expr {[dict get $figures pole_hz] * 1e-3}] \
        [dict get $bench crossover_mhz] [expr {[dict get $figures crossover_hz] * 1e-6}] [dict get $bench margin_deg] [dict get $figures margin_deg]]
    return [list $bench $figures]
}

set tian [tian_run]

test cmloop-second-simulation {the bench's gain, crossover and margin on the schematic at tt meet a break at vcf} -body {
    lassign $tian bench figures
    list [expr {abs([dict get $bench dc_gain_db] - [dict get $figures dc_db]) < 0.2}] \
        [near [expr {[dict get $bench crossover_mhz] * 1e6}] [dict get $figures crossover_hz] 0.05] \
        [expr {abs([dict get $bench margin_deg] - [dict get $figures margin_deg]) < 2.0}]
} -result {1 1 1}

test cmloop-second-pole {the bench's first pole on the schematic at tt meets a break at vcf within 5%} -body {
    lassign $tian bench figures
    near [expr {[dict get $bench pole_khz] * 1e3}] [dict get $figures pole_hz] 0.05
} -result 1

# HAND CALCULATION
# The loop's gain and first pole on the schematic at tt from the devices'
# operating point in the bench's own deck. A common-mode volt on x1 moves the
# sinks' current by gm_c gm2 / gm7, x1 is loaded by the two cascodes' output
# resistance and by the input pair's common-mode path (CF over C1, C2 and CF
# moves the summing nodes, and the tail's gds turns that into current), and
# its capacitance is the devices' own, Cc to the held output and CF in series
# with C1 and C2.
proc operating {folder devices} {
    set deck [slurp [file join $folder bench.sp]]
    set at [string first ".control" $deck]
    set control ".control\nset num_threads=1\nop\n"
    foreach {device model} $devices {
        foreach quantity {gm gds gmbs cdd cgg} {
            append control "echo $device $quantity \$&@m.xdut.xopamp.$device.msky130_fd_pr__${model}_01v8\[$quantity\]\n"
        }
    }
    append control "quit\n.endc\n.end\n"
    set run [scratch cmloop_hand]
    simulate $run "[string range $deck 0 [expr {$at - 1}]]$control"
    set values [dict create]
    foreach line [split [slurp [file join $run bench.out]] \n] {
        if {[regexp {^(xm\S+) (gm|gds|gmbs|cdd|cgg) (\S+)$} $line -> device quantity value]} {
            dict set values $device $quantity [stage::number $value "$device $quantity"]
        }
    }
    foreach {device model} $devices {
        if {![dict exists $values $device cgg]} {
            error "cmloop test: the operating point printed nothing for $device"
        }
    }
    return $values
}

test cmloop-hand {the bench's gain and first pole on the schematic at tt meet a hand calculation within 25%} -body {
    lassign $tian bench figures
    set folder [file join $root build signoff ag2.sim.cmloop spec cmloop tt sample]
    set op [operating $folder {xmc1 pfet xmc7 nfet xm0 pfet xm1a pfet xm2a nfet xm8a nfet xm3a nfet xm4a pfet xm5a pfet xm6a nfet}]
    foreach device [dict keys $op] {
        dict with op $device {}
        set gm_of($device) $gm
        set gds_of($device) $gds
        set gmbs_of($device) $gmbs
        set cdd_of($device) $cdd
        set cgg_of($device) $cgg
    }
    set down [expr {1.0 / $gds_of(xm3a) + (1.0 + ($gm_of(xm3a) + $gmbs_of(xm3a)) / $gds_of(xm3a)) / ($gds_of(xm1a) + $gds_of(xm2a) + $gds_of(xm8a))}]
    set up [expr {1.0 / $gds_of(xm4a) + (1.0 + ($gm_of(xm4a) + $gmbs_of(xm4a)) / $gds_of(xm4a)) / $gds_of(xm5a)}]
    set expect [predicted tt]
    set c [dict get $expect stage c_f]
    set cf [dict get $expect stage cf_f]
    set share [expr {$cf / ($cf + 2.0 * $c)}]
    set conductance [expr {1.0 / $down + 1.0 / $up + $share * $gds_of(xm0) / 2.0}]
    set gain [expr {$gm_of(xmc1) * $gm_of(xm2a) / $gm_of(xmc7) / $conductance}]
    set cc 0.0
    dict for {name capacitor} [dict get [sizes] opamp capacitors] {
        if {$name eq "cca"} {
            set cc [expr {[dict get $capacitor pieces] * [sizer::unit_c [kit::mim sky130] nom [dict get $capacitor side_um]]}]
        }
    }
    if {$cc <= 0} {
        error "cmloop test: the sizes hold no Cc"
    }
    set node [expr {$cdd_of(xm3a) + $cdd_of(xm4a) + $cgg_of(xm6a) + $cgg_of(xmc1) + $cc + $cf * 2.0 * $c / ($cf + 2.0 * $c)}]
    set pole [expr {$conductance / (2.0 * $pi * $node)}]
    set measured_gain [expr {10 ** ([dict get $bench dc_gain_db] / 20.0)}]
    set measured_pole [expr {[dict get $bench pole_khz] * 1e3}]
    puts [format "cmloop-hand: gain %.1f calculated against %.1f simulated, first pole %.1f kHz calculated against %.1f kHz (x1 %.2f pF, %.2f uS)" \
        $gain $measured_gain [expr {$pole * 1e-3}] [expr {$measured_pole * 1e-3}] [expr {$node * 1e12}] [expr {$conductance * 1e6}]]
    list [near $gain $measured_gain 0.25] [near $pole $measured_pole 0.25]
} -result {1 1}

cleanupTests
