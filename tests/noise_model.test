source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root sizer gmid.tcl]
source [file join $root sizer opamp.tcl]
source [file join $root sizer noise.tcl]

set folder [scratch noise_model]
set boltzmann 1.380649e-23
set pi 3.141592653589793

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# The strong-inversion side ends where gm/Id stops rising (at Vgs 0.5 here).
set rows {
    {nfet 1 1.0 5 2.0} {nfet 1 0.8 10 2.2} {nfet 1 0.6 20 1.6} {nfet 1 0.5 18 1.0}
    {pfet 0.25 1.0 6 1.0} {pfet 0.25 0.8 16 0.5} {pfet 1 1.0 8 1.1} {pfet 1 0.8 16 0.5}
}

# CHANNEL NOISE TABLE
test gamma-between {gamma is interpolated in gm/Id} {
    format %.3f [noise_model::gamma $rows nfet 1 7.5]
} 2.100

test gamma-clamped {gamma is held at the ends of the strong-inversion side} {
    list [noise_model::gamma $rows nfet 1 4] [noise_model::gamma $rows nfet 1 25]
} {2.0 1.6}

test gamma-length {a length that the table lacks fails} {
    error_of {noise_model::gamma $rows nfet 0.5 10}
} {sizer: the channel noise table has no nfet sweep at L 0.5 um}

test gamma-load-missing {a missing table fails} {
    error_of {noise_model::load $folder tt}
} "sizer: channel noise table [file join $folder gamma_tt.txt] is missing"

test gamma-load-garbled {a garbled line fails} {
    spit [file join $folder gamma_tt.txt] "# corner tt\nnfet 1 0.8 10 2.2\npfet 1 0.8 x 0.5\n"
    error_of {noise_model::load $folder tt}
} "sizer: cannot read line 'pfet 1 0.8 x 0.5' of [file join $folder gamma_tt.txt]"

test gamma-load-device {a table without pfet rows fails} {
    spit [file join $folder gamma_tt.txt] "nfet 1 0.8 10 2.2\n"
    error_of {noise_model::load $folder tt}
} "sizer: [file join $folder gamma_tt.txt] holds no pfet rows"

test gamma-load-committed {every committed table reads, with both devices at the opamp's lengths} {
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        set table [noise_model::load sizer/tables $corner]
        foreach {device l} {pfet 0.25 nfet 1 pfet 1 nfet 0.5 pfet 0.5} {
            lappend found [expr {[noise_model::gamma $table $device $l 10] > 0}]
        }
    }
    lsort -unique $found
} 1

# OPAMP INPUT NOISE
test input-density {the input density sums the pair, the sinks and the loads of both halves} {
    set design {
        devices {m1 {type p l 0.25} m2 {type n l 1} m5 {type p l 1}}
        corners {tt {operating {devices {m1 {gm 3e-3 gm_id 16} m2 {gm 5e-3 gm_id 10} m5 {gm 2e-3 gm_id 8}}}}}
    }
    set kt4 [expr {4.0 * $boltzmann * 300.15}]
    set hand [expr {2.0 * $kt4 * (0.5 * 3e-3 + 2.2 * 5e-3 + 1.1 * 2e-3) / 9e-6}]
    near [noise_model::input_density $rows $design tt 27] $hand 1e-9
} 1

# CLOSED LOOP
# With no Miller capacitor and a far second pole the opamp has one pole, and the
# closed loop's noise bandwidth is pi/2 times beta times its unity-gain frequency.
test closed-loop-one-pole {one pole gives S / beta^2 times pi/2 beta fu} {
    set model {gm1 1e-4 r1 1e6 c1 1e-12 gm2 1e-2 r2 1e4 c2 1e-18 cc 1e-30 rz 1.0}
    set fu [expr {1e-4 * 1e6 * 1e-2 * 1e4 / (2.0 * $pi * 1e6 * 1e-12)}]
    set beta 0.25
    set hand [expr {1e-16 / ($beta * $beta) * $pi / 2.0 * $beta * $fu}]
    near [noise_model::closed_loop $model $beta 1e-16] $hand 0.01
} 1

test closed-loop-density {the output noise scales with the input density} {
    set model {gm1 1e-4 r1 1e6 c1 1e-12 gm2 1e-2 r2 1e4 c2 1e-18 cc 1e-30 rz 1.0}
    near [noise_model::closed_loop $model 0.25 4e-16] [expr {4.0 * [noise_model::closed_loop $model 0.25 1e-16]}] 1e-9
} 1

cleanupTests
