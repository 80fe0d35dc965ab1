# Accurate gain-of-two stage, fully differential, SKY130 at 1.8 V
set spec [dict create]

# KIT AND CORNERS
dict set spec kit sky130
dict set spec corners {
    tt      {process tt vdd 1.8  temp 27  cap nom}
    ss_hot  {process ss vdd 1.62 temp 125 cap high}
    ff_cold {process ff vdd 1.98 temp -40 cap low}
}
dict set spec noise_corner {temp 125 cap low}

# TIMING
dict set spec fs 10e6
dict set spec amplify_window 48e-9
dict set spec sample_window 47e-9
dict set spec reset_window 98e-9
dict set spec top_reset_window 96.5e-9
dict set spec turn_on_slew 12e-9

# ACCURACY
dict set spec settling_accuracy 1e-3
dict set spec settling_error_share 2e-4
dict set spec gain 2
dict set spec beta 0.25

# NOISE
dict set spec noise_uv 120
dict set spec noise_split {charge 0.45 opamp_sample 0.10 opamp_amplify 0.45}
dict set spec noise_split_charge {0.35 0.40 0.45 0.50 0.55}

# LEVELS
dict set spec vcm_fraction 0.5
dict set spec input_swing 0.25
dict set spec output_swing 0.5
dict set spec vcmx_range {0.25 0.45}
dict set spec vcmx_margin 0.05
dict set spec load 2e-12
dict set spec ibias 20e-6

# OPAMP PLACEHOLDERS
dict set spec cin_placeholder 0.8e-12
dict set spec cp_placeholder 0.4e-12

# SWITCHES
dict set spec switch_tau_share {amplify 0.1 sample 0.5 reset 0.5}
dict set spec switch_fingers_max 64
dict set spec switch_l 0.15
dict set spec switches {
    sum          {kind n  signal vcmx   phase amplify   load c    cell ag2_switch_n}
    reset        {kind n  signal vcmx   phase top_reset load c_cf cell ag2_switch_n_reset}
    input        {kind tg signal input  phase sample    load c    cell ag2_switch_tg_input}
    feedback     {kind tg signal output phase amplify   load c    cell ag2_switch_tg}
    reference    {kind tg signal vcm    phase amplify   load c    cell ag2_switch_tg_reference}
    bottom_reset {kind tg signal vcm    phase reset     load c    cell ag2_switch_tg_bottom_reset}
    error        {kind tg signal x1     phase sample    load cf   cell ag2_switch_tg_error}
    vx1          {kind tg signal x1     phase reset     load cf   cell ag2_switch_tg_vx1}
}
dict set spec stage1_level {0.6 0.8}

# Parasitics of the drawn stage, written by sizer/parasitics.tcl from its
# extraction. They are reported beside the placeholder; sized with them (Cp
# drawn), the opamp needs a 480 uA tail and 1.516 mA on average, over the
# supply row, so the sizer still sizes with the placeholder.
dict set spec drawn_parasitics ag2_parasitics.tcl
dict set spec cp_source placeholder

# CAPACITOR ARRAY
dict set spec unit_side_max 30.0
dict set spec units_per_c_min 4
dict set spec unit_side_min 5.0
dict set spec unit_spacing 2.0
dict set spec dummy_ring 1
dict set spec strip_width 5.0

# SUPPLY
dict set spec supply_max 1.5e-3

# AREA
dict set spec area_max 100000
dict set spec other_area 10000

# OPAMP
dict set spec opamp {
    sizing_corner tt
    gm_id {input 13 tail 8 sink 12 ncasc 12 pcasc 10 load 8 stage2 16 stage2_load 8 cmfb1 12}
    l {input 0.25 tail 0.5 sink 1.0 ncasc 1.0 pcasc 0.5 load 1.0 stage2 0.5 stage2_load 0.5 cmfb1 0.15}
    branch_ratio 0.5
    fold_v 0.3
    load_vds 0.3
    gbw_margin 1.15
    tau_margin 1.0
    slew_time 8e-9
    phase_margin 65
    gain_db 80
    bias_branch 10e-6
    cmfb1_tail 10e-6
    cmfb1_margin 55
    vx1_current 20e-6
    sense_gain 0.6
    replica_current 20e-6
    vb2_decoupling 1.0
    hold_tau 1e-9
    equalizer_tau 1e-9
    equalizer_time 20e-9
    tie_time 2e-9
    residue_pct 0.015
    output_wiring 0.1e-12
    vx1_step 0.05
    x1_offset 0.01
    sum_cm_shift 0.021
    rz_factor 2
    rz_l 0.15
    header_drop 0.02
    foot_drop 0.02
    finger_max 5.0
    stage2_max 1e-3
}
