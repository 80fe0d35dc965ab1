# saarn-sizer

saarn-sizer is an equations-based sizer for pipeline ADC stages on SKY130, written in Tcl. It reads a stage specification and writes device sizes, layout parameters, schematics and its own predictions of the stage's figures. We prove it on the accurate gain-of-two amplifier of "A Capacitor Mismatch Error Cancelation Technique for High-Speed High-Resolution Pipeline ADC" (section 2.1), built fully differential at 1.8 V and clocked at 10 MS/s. The sized cells are drawn by Magic Tcl and measured in ngspice after extraction.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the sizer and its tests |
| ngspice | characterisation decks, benches and tests |
| Magic with the SKY130 tech files | drawing the cells |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table over corners |
| the SKY130 kit under `$PDK_ROOT` | models, MiM parameters and rules |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open list in signoff/pending, which CI prints.

## Use

    make                # size the default specification, draw the cells and run the sign-off
    make test           # unit tests of the sizer, the tables and the bench methods, then the layout check
    make check-layout   # the capacitor array's dummy ring and guard ring, in KLayout under $PYTHON_EXE
    make parasitics     # rewrite spec/ag2_parasitics.tcl from the drawn stage's and opamp's extractions (committed)
    make crossings      # run each block's shortest bench at the crossings of the specification's ranges, outside CI (writes doc/crossings.rst)

`make tables` re-runs the switch on-resistance, gm/Id and channel-noise characterisations that make sizer/tables/.

## Layout of the repository

| folder | holds |
|---|---|
| spec/ | stage specifications (Tcl dictionaries) |
| sizer/ | the sizer, its kit reader, the characterisation decks in char/ and their tables in tables/ |
| layout/ | Magic Tcl for the cells and the stage, the Magic-free geometry and stage plan, and the stage extraction |
| checks/ | the project's own layout check, in KLayout Python |
| benches/ | ngspice benches run by the sign-off on extracted netlists |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tcltest suites, own inputs in cases/, outside files in fixtures/, planted faults in faults/ |
| doc/ | design notes and the design review table |

## Benches

The sign-off runs each bench on the extracted netlist of its cell at the three corners of the specification. Each prints its figures as `name = value`, and the sizer's prediction beside them.

| bench | cell | figures |
|---|---|---|
| benches/cell.tcl mim_unit | ag2_mim_unit | unit_ff, unit_ratio |
| benches/cell.tcl switch_NAME | ag2_switch_NAME, one bench for each switch cell | ron_ohm at the worst passed voltage over the range of the positions the cell serves, ron_ratio |
| benches/opamp.tcl (deck benches/opamp.sp) | ag2_opamp | cm_offset_mv at each servo target (the bench fails beyond 10 mV), dc_gain_db at vcm and at both output extremes, gbw_mhz, unity_gain_mhz, phase_margin_deg with the sizer's figures and phase_margin_delta_deg, gbw_ratio, dc_gain_delta_db |
| benches/turnon.tcl (deck benches/turnon.sp) | ag2_opamp | cm_recovery_ns, cm_error_end_mv, idd_sample_ma, idd_amplify_ma; `wrong_order` closes the header after the load-gate tie lets go |
| benches/stage.tcl stage (deck benches/stage.sp) | ag2_stage | read where an identical next stage samples, 97 ns into the period: gain_error_pct, gain_error_history_pct, residue_pct with the sizer's figure and residue_ratio, idd_ma with predicted_idd_ma and idd_ratio, offset_mv, cm_end_mv, and each set's gain and history errors |
| benches/stage.tcl settle | ag2_stage | settle_error_pct (read as the stage bench reads), settle_time_ns and tau_ns (the slowest period, timed and fitted before the next input's step, with each period's figures as comments) with the sizer's figures, settle_time_ratio, tau_ratio, slew_v_per_us, cm_recovery_ns |
| benches/noise.tcl (deck benches/noise.sp) | ag2_stage | vn_in_uv, each term (reset_uv, sampling_uv, opamp_sample_uv, carried_uv, amplify_uv) with the sizer's figure beside it, noise_ratio |
| benches/cmloop.tcl (deck benches/cmloop.sp) | ag2_stage | sample_margin_deg, sample_crossover_mhz, sample_dc_gain_db and sample_pole_khz of the stage-1 common-mode loop, broken at its sensing gates with the stage held in sample, each beside the sizer's prediction (predicted_*) |
| benches/area.tcl | ag2_stage | area_drawn_um2 (the outline of the drawn stage), area_planned_um2 (the sizer's plan), area_ratio |

Every phase line of the stage and turn-on benches moves from rail to rail in 0.1 ns, and the sign-off simulates with a relative tolerance of 1e-4. The stage benches run on the project's own extraction of ag2_stage (layout/extract.tcl, with each transistor's fingers gathered by layout/fingers.tcl), which the sign-off checks against the schematic and Magic's capacitance. The stage, its layout, its switch table and the definition of every stage figure are described in doc/stage.rst, the noise bench's method and terms in doc/noise.rst, and the loop model and settling prediction in doc/settling.rst.

## Sizer

The sizer runs as `tclsh sizer/size.tcl spec/ag2.tcl` and writes build/sizes/ag2.tcl (sizes and layout parameters read by Magic), build/sizes/prediction.tcl (the figures the benches compare against), build/sizes/report.txt and the schematics in build/netlist/, among them the whole stage (ag2_stage.spice). It reads the MiM parameters and the matching coefficient from the kit, switch on-resistance, gm/Id and channel-noise tables from sizer/tables/, and sizes the capacitors from the noise budget, each switch position from its share of the settling time constant, and the opamp from its noise share, time constant, phase margin and gain targets. It keeps the noise split that needs the least supply current, and predicts each noise term at each corner (sizer/noise.tcl) and the amplify transient (sizer/settle.tcl) with the folding pole, the drawn wiring of the opamp and the stage, and the junctions of the stage's switches on x1 and the outputs.
