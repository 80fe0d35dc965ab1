Design review of the stage plan
===============================

The plan was worked through by independent readers, who reported only faults with a failing case. Every finding below changed the plan, and no requirement was eased. The table keeps each case, its severity, the fix and the test or run that covers it. Where that test does not exist yet, the part that will bring it is named, and the item stays on the open list in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The reset leaves kT(C1 + C2 + CF1) on each summing-node group, which reaches the output through C4. It adds about 69 uV at 125 C with C = 2 pF, so the total is 131 to 136 uV at ss_hot while a two-phase noise bench would print about 120 uV.
     - blocks noise
     - The sizer carries the reset term and sizes C with all three charge terms. The noise bench gets a reset configuration.
     - The sizer part is in place: tests/sizer.test compares C with a calculation of all three terms at 398 K. The noise bench and its comparison with an ideal-switch model are not built yet (noise bench part).
   * - R2
     - gm/Id tables taken at one VDS overstate gds-limited gain by 10 to 17 dB for cascode devices that sit at 0.25 to 0.5 V.
     - blocks opamp_dc_gain
     - Tables with Vgs, Vds, Vsb and L; every device evaluated at its own bias; gain predicted at the output extremes.
     - sizer/char/gmid.sp makes the tables with Vgs, Vds, Vsb and L as axes; tests/gmid.test compares gm/gds and Id/W at two VDS values with an ngspice operating point for one nfet and one pfet. The sizer solves the node voltages at each corner, takes mirrored currents at each device's own Vds and predicts the gain at the common mode and at both output extremes. The predict_dc_gain row is judged by the opamp bench.
   * - R3
     - With CF sized from beta, a sizer patched to beta = 1/3 builds a circuit whose beta really is 1/3, so the planted fault is never caught.
     - blocks a fault entry
     - CF is sized from the specified beta. Every later step uses beta computed back from the sized network.
     - One procedure (sizer::beta) computes beta from the sized network with the opamp's own Cin, and the opamp sizing and its predictions use it (tests/opamp.test). The beta-third fault needs the time-constant prediction of the settling bench and is not planted yet.
   * - R4
     - The sizer's gm1/Cc is not the open-loop crossover a bench measures. The ratio lands at 0.65 to 0.81, under the 0.85 floor.
     - blocks predict_gbw
     - GBW is defined as abs(A(f)) times f at 10 MHz; crossover and phase margin are printed beside it.
     - Not built yet (opamp part): the predict_gbw row and a test on a two-pole macro model.
   * - R5
     - The time to 0.1% jumps with phase margin, so a 10% settling-time tolerance fails near a jump.
     - risks predict_settle
     - A row on the fitted closed-loop time constant (predict_tau), and phase margins kept away from the jumps.
     - Not built yet (settling part).
   * - R6
     - The stage inverts, so the slope is -2 and the gain error reads 200%.
     - minor
     - Output ports named so that outp - outn = +2 (vinp - vinn).
     - The stage schematic connects op to outn and on to outp (tests/stage.test, stage-netlist-2). The stage bench reads +2 on ideal elements and on the sized stage, and its arithmetic is tested with both signs of the slope (tests/stage_math.test).
   * - R7
     - Folding branches of 0.05 to 0.07 mA slew the Miller capacitor for 17 to 25 ns after the input step.
     - blocks settling
     - Each folding branch carries at least half the tail current; the supply budget was re-split.
     - The folding branches carry 0.55 of the tail, and stage 2 is sized to slew the output across its swing in 8 ns at every corner. The slew figures of the settle bench are not built yet.
   * - R8
     - Pulling the stage-2 load gates to VDD with the common-mode loop attached needs 0.6 pC back at p2, and the outputs stay at ground.
     - blocks settling
     - Only the gates are pulled up; the loop output is held on a MiM capacitor and reconnected at p2.
     - Built as planned, with a 5 pF hold capacitor. Two additions came from the turn-on bench: only a quarter of each folding sink answers the stage-1 common-mode loop, which stopped that loop ringing in sample, and a MiM held at vss in sample returns the load gates' charge at p2. The row own_cm_recovery (12 ns) is still missed at all three corners: in the sign-off run on the extracted opamp the output common mode ends the window 29 mV (tt), 23 mV (ss_hot) and 68 mV (ff_cold) from vcm. The miss is on the open list.
   * - R9
     - Switch resistance without body effect reads 3.2 times low at ss_hot, and the summing-node nfet at 0.45 V has only 0.43 V of overdrive.
     - risks settling
     - On-resistance tables against the passed voltage with bodies at the rails; output hold is a transmission gate; vcmx at the low end of its range.
     - sizer/char/switch_ron.sp makes the tables with bodies at the rails. tests/ron.test compares them with a direct ngspice operating point for each switch kind. The cell benches measure the drawn switches after extraction.
   * - R10
     - The stage bench measured set 1 before it had ever been reset, so nearly every Monte Carlo sample would fail.
     - blocks gain_error_mc
     - Two lead-in periods in the normal alternation before any measurement.
     - The stage and settle benches run periods 1 and 2 as lead-in and measure periods 3 to 10. The gain_error_mc row runs 40 samples on the stage schematic; in the sign-off run of this change all 40 gave a figure (0.033% to 3.44%).
   * - R11
     - Running the long reference transient in every Monte Carlo sample puts CI at 50 to 60 minutes on two cores.
     - risks the CI limit
     - The reference run lives in its own settle bench at the three corners only.
     - CI time is given in each closing note.
   * - R12
     - Noise sized at ss_hot, where capacitors are high, misses by 12% at 125 C with capacitors low.
     - minor
     - Noise is sized at 125 C with the kit's low MiM parameters.
     - The sizer reads the low parameters from the kit and sizes C there (tests/sizer.test). The crossing run is not made yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - After a full-scale output the hold gates pull the outputs to vcm, and the Miller capacitor kicks stage 1 and the summing nodes. Stage 1 recovers with a time constant of about 8 ns, so about 0.08% of the previous output remains at the sampling instant. A bench that drives the same polarity twice in a row hides it.
     - risks gain_error
     - The error budget and the opamp sizing get a sample-phase recovery term. The stage bench measures each set's +vid and -vid after both previous polarities and reports the worst gain error.
     - The stage bench measures each set's +vid and -vid after both previous polarities and prints the worst pairing as gain_error_history_pct (row own_gain_error_history). In the sign-off run of this change, on the stage schematic with the present opamp, it read 3.87% at tt, 3.67% at ss_hot and 0.63% at ff_cold, against 2.10%, 2.99% and 0.028% for the sets' mean gain errors. At ff_cold the pairings of set 2 spread from 0.060% to 0.633%. The miss is listed. The sample-phase recovery term of the sizer comes with the opamp rework.
   * - S2
     - vcm was given both as 0.9 V and as VDD/2, which differ at ss_hot and ff_cold. At ss_hot a fixed 0.9 V leaves the stage-2 PMOS load 0.22 V at the output peak.
     - risks gain_error
     - One rule: vcm is half the supply at every corner. The sizer derives every switch range from it, and every bench drives it as half of its supply.
     - The sizer's switch ranges follow the rule (tests/sizer.test). No simulation was run, because the stage-2 load it concerns is not built yet.

Third review
------------

The plan was changed after a review run put the sized opamp into a two-set stage with ideal switches. The changes (vx1 for CF's outer plate, header and foot power-down with a capacitive common-mode loop, a sample-phase residue item, vcm at half the supply, a narrow dummy ring and no routing channels) were worked through again with one-half transients and hand budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The header closes at p2 while the load-gate node already floats. The PMOS channel charge (66 to 77 fC per device) then comes off the node, and the output common mode ends amplify 76 mV low at tt and 79 mV low at ss_hot with 1 pF of Cs (41 mV with 2 pF). Turned on while the node is still tied, the same circuit ends within 5 mV.
     - risks gain_error
     - Header and foot are closed while p1 is low, and the holds and the tie of the node while p2 is low, so stage 2 turns on at 48 ns and is let go at 50 ns.
     - The opamp rework builds this order (doc/opamp.rst). The turn-on bench keeps own_cm_recovery with the new edges, and `tclsh benches/turnon.tcl wrong_order` closes the header 1 ns after the tie lets go. The wrong-order case is turnon-wrong-order-1 in tests/turnon.test, a listed miss. At tt it ended 147 mV under vcm against 84 mV for the right order in the same run, so the order is worth about 60 mV, as T1 predicts. The right order still misses the 10 mV band (91 to 99 mV under vcm at the end of the window in the sign-off run), which is O1 below.
   * - T2
     - The residue model left out the hold gate. With a 3.3 kOhm hold at ss_hot the output keeps 0.47% of the previous sample, and 0.19% with an equalizer closed to 30 ns. With 500 Ohm and an equalizer the error is 0.0014%. The error budget with the new item summed to 0.103%.
     - blocks own_gain_error_history and gain_error
     - An equalizer across the stage-1 outputs from 0 to 8 ns (peq), a hold gate of 1 ns or less at ss_hot, a residue prediction from the hold, the stage-1 slew and the loop time constant, and a budget rebalanced to 0.098%.
     - The equalizer (peq, 0 to 8 ns) and a hold sized for 1 ns at ss_hot are built, and the sizer writes residue_pct, which the stage bench prints beside residue_pct measured. tests/residue.test compares the prediction with a simulation of the opamp in sample with an ideal 6 ns hold at tt (model 0.106%, simulation 0.118%). In the sign-off run the stage read 0.015% to 0.020% of the previous output, and own_gain_error_history read 0.052% at tt, 0.103% at ss_hot and 0.152% at ff_cold.
   * - T3
     - Supply no longer closes. Stage 1 at 0.96 mA, stage 2 at 0.41 mA averaged and 0.1 mA of bias make 1.47 mA against the plan's 1.35 mA, and 1 pF of Cs needs about 16% more gm2, which gives about 1.54 mA.
     - risks supply_current
     - The supply table carries Cs and the replicas, and the current is re-split before re-sizing.
     - The error amplifier and its hold are gone, the folding branches carry half the tail, and the sizer's average carries Cs, the replica and stage 2 for 52% of the period (tests/switched.test). It predicts 1.476 mA, and the stage bench prints that beside idd_ma. The sign-off run read 1.284 mA at tt, 1.199 mA at ss_hot and 1.342 mA at ff_cold. The sample-phase cut of the folding branches was not needed and is not built.
   * - T4
     - The opamp AC bench has no DC path to a floating load-gate node. ngspice finds a singular matrix, and its fallback puts op at 0.417 V at tt. Tied through 1 TOhm the output sits 93 mV low at ss_hot.
     - blocks opamp_dc_gain, predict_gbw, predict_dc_gain
     - The bench sets the node's DC value through a DC-only loop and lets the AC see it floating on Cs.
     - The AC bench drives vg2 from the output common mode through a 1e15 H inductor, prints cm_offset_mv and fails beyond 10 mV (tests/opamp_bench.test and opamp-bench-5 to 7 in tests/opamp.test). The extracted opamp sat 0.25 to 0.30 mV from vcm in the sign-off run, with dc gain 92.8 to 104.1 dB, gbw_ratio 0.925 to 0.939 and dc_gain_delta 0.49 to 1.47 dB.
   * - T5
     - The area table summed to 96,000 um2, inside the 5% estimate tolerance of the row, and left out Cs, the decoupling MiMs, header, foot, replicas and equalizer.
     - risks area
     - The table is held at 92,000 um2 with those parts listed, and the sizer's estimate must agree with the drawn area within 3%.
     - Not built yet (stage layout). The vx1 MiM of this change (13.4 pF) already takes the drawn opamp from 18,953 um2 to 33,086 um2, over its 20,000 um2 line.


Findings of the first stage runs
--------------------------------

These came from the stage bench on the stage schematic and from operating points of the same netlist, in the sign-off runs of the stage benches. None was raised by a review. Each is for the opamp rework to answer.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - proposed fix
     - covered by
   * - U1
     - In the stage the stage-1 common mode sits well below vx1. At the DC operating point of the stage schematic x1 is 58 mV under vx1 at tt, 96 mV at ss_hot and 47 mV at ff_cold, and at the end of sample in periods 3 to 10 at tt it is 60 to 72 mV under. The folding sinks are sized for the planned currents, 250 uA in each PMOS load and 230 uA in each input device, but the mirrors at their own Vds give 207 to 219 uA and 202 to 211 uA. The stage-1 loop can only take up the difference with an error of the order of the imbalance over its transconductance (about 0.9 mS for 41 uA here). Stage 2 sees its gate drive that much low and carries only about a third of its current (the turn-on bench reads 0.29 mA of the planned 0.84 mA at tt), so its gm, its second pole and the output common mode all move.
     - blocks gain_error, settling, supply_current prediction
     - Size the fixed part of the folding sinks from the mirrored currents at their own Vds, which the sizer already computes, and give the stage-1 loop the gain that a few microamps of residual imbalance need. Check x1 against vx1 in the stage at every corner.
     - The stage bench's cm_end_mv and gain rows. An edited copy of the opamp with a 0.51 um cascode-bias diode widened fourfold raised the PMOS loads' Vsd from 0.22 V to 0.29 V and their current from 212 uA to 217 uA at tt, and x1 stayed 48 mV under vx1, so the cascode bias alone is not the cause.
   * - U2
     - vx1 is slow. A 10 uA diode behind 13.4 pF has a time constant over 100 ns, and the CF plates move common-mode charge on it every period. At tt, vx1 starts the ten periods at 0.68 V, reaches 0.81 V in period 2 and falls to 0.63 V by period 10, so the two lead-in periods do not bring the stage to its periodic state.
     - risks gain_error, gain_error_mc
     - A source for vx1 that settles within a period after a charge step, and a smaller common-mode charge once U1 is mended.
     - The stage bench at three corners and over 40 samples. An edited copy of the opamp with the plan's header, foot, capacitive common-mode loop and equalizer, and with the vx1 diode and its feed four times as wide, reached its periodic state by period 5 at tt. It still ended amplify 110 mV above vcm, with x1 70 mV under vx1 and 1.16 mA drawn in amplify against 0.96 mA in sample, which is U1 again.
   * - U3
     - The closed form 1 + (C1/C4 + C4/C1)/2 holds when each summing node is held at a fixed potential. With a fully differential opamp, whose input common mode floats and whose output common mode is held at vcm, the ideal stage reads exactly 2 for any C1/C4 at zero input common mode.
     - minor, concerns the release 2 models
     - The behavioural models take the gain of the fully differential stage, with the mismatch term as an offset proportional to the input common mode.
     - tests/stage.test runs both ideal opamps on the sizer's own stage netlist (stage-ideal-1 and stage-ideal-2).


Fourth review
-------------

The opamp rework (doc/opamp.rst) and a new early amplify phase p2e were given with the requirements to one fresh reviewer, who worked them with decks of its own at plan-scale sizes. p2e held in every case tried. The three findings below are not mended in this change, and the rows they touch stay open with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - proposed fix
     - covered by
   * - O1
     - The header's turn-on kick is still on vg2 when the tie lets go 2 ns later. The tied node and the vb2 MiM (about 6.7 pF) recover through a 20 uA diode with a time constant of 30 to 40 ns, so vg2 is released 16 to 19 mV high, and the output common mode keeps the offset for the whole window (-35 mV at tt, -42 mV at ss_hot, -30 mV at ff_cold against stage 2 held on). A node left floating through both header edges matched the always-on circuit within 0.1 mV, because the two kicks cancel.
     - blocks own_cm_recovery
     - Let vg2 float through both edges and refresh its charge with a small switched capacitor carrying vcm - vb2 each period, or cancel the kick with a dummy of the loads' gate area switched opposite to the header. A turn-on case against stage 2 held on, 5 mV at most.
     - own_cm_recovery, missed at every corner (91 to 99 mV at the end of the window). The stage bench's cm_end_mv reads 66 to 84 mV under vcm.
   * - O2
     - vx1 is both the stage-1 reference and the net the CF plates charge. A step on it moves x1 within a few ns, and with vg2 floating the output common mode moves 2.7 to 3.4 times as far. A 20 mV x1 step decaying over 40 ns left the output common mode 40 mV off at 62 ns and 20 mV at 98 ns.
     - blocks own_cm_recovery
     - A quiet vx1 for the stage-1 loop and a separate decoupled net at the same level for the CF plates. Check the x1 common mode for 3 mV or less of movement from 50 to 98 ns.
     - Not built. The stage bench's cm_end_mv and the settle bench's cm_recovery_ns show the sum of O1 and O2.
   * - O3
     - With every folding sink under the stage-1 loop at the same diode current, the loop's crossover rises and its mirror pole falls fourfold each. At plan-scale values an ideal-element model of the loop in sample had 8 to 17 degrees of margin.
     - risks gain_error, own_gain_error_history
     - A diode-to-sink ratio of 4 or less, or a fast quarter under the loop with a Vds-aware replica for the rest, and a sample-phase loop-gain run with 45 degrees at least.
     - Built as a fast share under the loop: 16 of each sink's 46 fingers stay on vcf and the rest sit on vbn1, with the share chosen by the sizer's model of the loop in sample (doc/opamp.rst, and the review of that plan below). Before, the cmloop bench read 25.8, 32.2 and 21.9 deg on the extraction at tt, ss_hot and ff_cold. With the split it reads 62.6, 68.3 and 58.9 deg (own_stage1_loop_margin, which now gates the sign-off). The margin in amplify has not been run.


Findings of the rework runs
---------------------------

These came from stage benches of the reworked opamp on the stage schematic, outside the sign-off. Each changed the design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The 48-finger feedback gates open on the same edge as the summing-node switches. Their channel charge, which follows the output level, stepped the outputs by 30 to 50 mV, and C1 and C4 carried the step onto the opamp inputs before the top-plate switches were off. About 45 mV per volt of the previous output stayed on the floating inputs into the next sample, 0.29% of the previous output at tt.
     - blocked own_gain_error_history
     - p2e: the summing-node switches of amplify open 0.5 ns before p2 (doc/stage.rst). Delaying only the opamp's hold by 0.5 ns did not help.
     - The stage bench's residue_pct, 0.015% to 0.020% in the sign-off run.
   * - V2
     - The mirrors do not give their planned currents in this kit. The tail's 46-finger mirror gives 0.88 of its diode's current at 0.54 V (0.94 in the W = 5 um tables), and a 0.51 um cascode-bias diode sat 0.11 V off its table value. With a quarter of the sinks under the stage-1 loop, x1 sat 40 to 70 mV under vx1 and stage 2 starved.
     - blocked gain_error
     - Every folding sink under the loop, the sinks sized from the mirrored need, and a stacked PMOS cascode bias in place of the narrow diode.
     - tests/opamp.test (opamp-mirror-1). The gain error fell from 2.1 to 3.0% to 0.046 to 0.142% in the sign-off run.
   * - V3
     - vx1 at 10 uA took about eight periods to settle from the DC operating point, so each measured period saw a different stage-1 level and the history row read drift.
     - blocked own_gain_error_history
     - vx1 at 20 uA (time constant about 40 ns).
     - The stage bench at three corners.
   * - V4
     - The first residue model added the steady offset at the fall of p1 to the release error decayed by the loop. With the hold's and the loop's time constants close, the loop's driven response is larger, and the model read 3.7 times under a simulation of the opamp in sample.
     - minor
     - The model solves the first-order loop driven by the decaying current.
     - tests/residue.test (ratio 1.11 at tt with a 6 ns hold) and tests/switched.test.


Findings of the stage layout
----------------------------

These came from runs of the stage bench on the extraction of the drawn stage, at tt without mismatch samples and outside the sign-off, while ag2_stage was being drawn. L3 is not mended and is written in the specification and doc/stage.rst. The mending of L1 adds a phase, so it was written into doc/stage.rst first and given to a fresh reviewer (below).

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The outputs fall back to vcm when p2 ends, 1 ns before the idle set's reset lets go. The feedback gate's drain-source capacitance (108 fF extracted at 48 fingers) throws that step onto the idle set's C1 and C4 bottom plates, and a 4-finger bottom-plate reset left most of it there when the reset opened. The summing nodes keep that charge into the next output: a residue of 0.89% of the previous output.
     - blocked own_gain_error_history
     - A new phase rste_sN lets the top plates go 1.5 ns before the bottom plates and 0.5 ns before the outputs fall, so the summing-node charge is fixed while the bottom plates are still held (doc/stage.rst). The residue read 0.035% at tt. On the way, a 48-finger bottom-plate reset read 0.16% and a 6-finger top-plate reset with it 0.23%; neither is kept.
     - The stage bench's residue_pct and history rows on the extraction, and tests/stage.test (stage-clock-5). At ss_hot the residue still reads 0.56%, from a cause not found.
   * - L2
     - The first stage layout ran the escaped inp route and the outn route side by side along the channel: 11.3 fF from inp to outn, positive feedback worth 0.23% of gain error by itself, against 1.3 fF on the other side.
     - blocked gain_error
     - The stage router keeps outputs, x1p, x1n, vx1, inputs and bottom plates 2 um from the summing nodes and top plates, and the opamp's input side faces the channel.
     - The stage bench's gain_error_pct on the extraction. In the present extraction inp to outn and inn to outp are under 0.1 fF.
   * - L3
     - The drawn summing nodes carry 0.850 pF (0.60 pF of wiring, most of it between the array's top-plate lanes, and 0.25 pF of switch junctions), against the 0.4 pF placeholder. Sized with it, the opamp needs a 480 uA tail in place of 460 uA and the sizer predicts 1.516 mA, over the supply row, and stops.
     - blocks the sizer's use of the drawn Cp
     - Not mended. The specification sizes with the placeholder (cp_source placeholder) and the report prints the drawn Cp and beta from the extraction (0.2526 against 0.2580).
     - sizer/parasitics.tcl and tests/extract.test.
   * - L4
     - Gathering an extraction's fingers into one device of total width with nf fingers, as the schematic writes them, moved the stage's supply current from 1.527 mA (Magic's netlist, one device per finger) to 1.330 mA at tt, because the kit's models pick their bin and their threshold shift by the instance's w. The schematic form has the same bias, so the V2 mirror ratios above were read in it.
     - blocked supply_current
     - Each transistor's fingers are gathered as one finger times m, with mult set for the kit's mismatch. The present stage then reads 1.488 mA against the sizer's 1.476 mA.
     - tests/extract.test, and a run of the stage bench on Magic's own netlist of the present stage beside the gathered one (doc/stage.rst).

Fifth review
------------

The early top-plate reset (rste_sN) was given with the requirements and the stage plan to one fresh reviewer, who worked it with a deck of one plate pair (the kit's 1-finger nfet as the top-plate reset and its transmission gate as the bottom-plate reset, the output falling at 98 ns through 108 fF) and with the couplings of the stage's extraction. The deck read a residue of 0.113% with the top plates let go at 99.0 ns and 0.00002% at 97.5 ns, at tt and at ss_hot. Charge on the idle set's top plates, injection when rste falls (0.67 mV at tt, the same for either previous output), overlaps with every other phase, the floating intervals and the reset noise term were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - With rste, the 48-finger bottom-plate reset has lost its reason. In the deck a 4-finger reset read 0.00003% and a 48-finger one 0.00002% with the top plates let go at 97.5 ns, and the plan gave two reasons that contradicted each other.
     - medium for area
     - The bottom-plate reset keeps its own 4 fingers; the stage bench on the extraction read 0.035% at tt with either.
     - The stage bench's residue_pct on the extraction.
   * - F2
     - The residue depends on rste being low before p2 falls: 0.025% with rste falling at 98.2 ns and 0.075% at 98.5 ns in the deck, and no rule said so.
     - low with the bench's ideal sources
     - The plan states that rste is fully low at least 0.3 ns before p2 starts to fall.
     - tests/stage.test (stage-clock-5) at the normal and the long window.
   * - F3
     - The sizer budgeted the top-plate reset for the 98 ns reset window and for C alone, while rste closes for 96.5 ns and the C2 and C3 top nets also carry CF (6.27 ns at ss_hot against a 5.67 ns budget).
     - low
     - The top-plate reset is sized for its own window (top_reset_window) and for C plus CF; it takes 2 fingers.
     - tests/sizer.test (sizer-switch-5, sizer-switch-10).
   * - F4
     - Finding L1 did not name rste or its figure.
     - low
     - L1 above names the fix and the figure.
     - This table.

Findings of the noise bench
---------------------------

These came from the first runs of the noise bench on the extraction (doc/noise.rst), at the three corners through signoff sim. N1 is not mended, and the noise row stays open with its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The plan's amplify term, (8/3) kT / (beta Cc G^2), takes a gamma of 2/3 and a noise factor of 2. The kit's nfet_01v8 has a gamma of about 2.1 in moderate and strong inversion, and the folding sinks at gm/Id 12 give 71% of the opamp's input noise at tt. The amplify term reads 152 uV at tt against its 89 uV budget, and the stage 159 to 183 uV against the 120 uV row.
     - blocks noise
     - Not mended. The sizer predicts every term from characterised gamma (sizer/char/gamma.tcl) and prints the worst corner against the row, while Cc is still sized with the plan's formula. Quieter sinks need a higher folding node, which the headroom check refused in six trial sizings.
     - The noise row and predict_noise (1.02 to 1.10) at three corners, and tests/noise_model.test.
   * - N2
     - The plan's sampling term, 2 kT / C, reads 31.7 uV at tt where it predicts 41.3 uV, because C1's switch noise is shared with the other 14 pF of its summing node. The opamp's noise in sample, budgeted at 38 uV, reads 57 uV.
     - low
     - The sizer takes the switch noise of C1 in series with the rest of its summing node, and the opamp's noise in sample over the bandwidth of stage 1 closed by CF.
     - predict_noise, with each term printed beside its prediction.

Findings of the loop model
--------------------------

These came from the opamp bench of the sign-off against the sizer's model, and from runs of the settle bench on the extraction through signoff sim (doc/settling.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The sizing model leaves out the folding node's pole (460 to 680 MHz) and the drawn wiring, and read the open-loop margin 15 to 17 deg high. In the drawn model the present sizing gives the loop 56.5 deg at ff_cold against the 65 deg target and a time constant of 4.58 ns at ss_hot against 4.23 ns (with the stage's switch junctions, W5). Sized for both before the junctions were counted, the opamp needed 2.0 mA.
     - blocks the sizer's own targets, risks settling
     - Predictions come from the drawn model, which reads the margin within 2 deg at every corner. Sizing is not mended: the sizer sizes with the sizing model and reports the drawn figures beside the targets.
     - The opamp bench's phase_margin_delta_deg, tests/opamp.test (opamp-model-3 to 5) and tests/extract.test (extract-opamp-wiring).
   * - W2
     - The settle bench timed the band against the end of the ten-times window, after the next input's step (442 ns into the window) had disturbed the output by up to 4.5 mV. settle_time_ns read 444 ns at every corner.
     - blocked predict_settle
     - The band is timed, and the time constant fitted, against the value 2 ns before the step (stage::decay).
     - tests/stage.test (stage-settle-1) and the settle bench's figures.
   * - W3
     - After its first overshoot the extracted stage's differential output carries a slow wave of 0.12 to 0.17% of 1 V with a period of about 60 ns, while its common mode swings between 140 and 50 mV under vcm at tt. The drawn model has neither, so its time to 0.1% misses by factors of 1.18 to 1.83. Its time constant, fitted as in doc/settling.rst, misses by factors of 0.64 to 1.14.
     - blocks predict_tau and predict_settle
     - The wave is the stage-1 common-mode loop (about 17 MHz, 30% undershoot) ringing after x1's common mode is pushed 54 mV over vx1 during the slewing, carried to the outputs' common mode by stage 2 and from there into the difference with the signal's sign. Runs with stage 2 turned on later and with the outputs' common mode held ideally leave the push in place (doc/settling.rst). Mended with O3: with 16 of 46 sink fingers under the loop the extracted stage reaches 0.1% in 32.1, 34.2 and 24.9 ns at tt, ss_hot and ff_cold (49.9, 59.1 and 35.5 ns before), and the time constant and time to 0.1% now differ from the model in both senses (doc/settling.rst).
     - The settle bench's tau_ratio and settle_time_ratio.

   * - W4
     - The settle bench fits the envelope's decay. For a two-pole loop with complex closed-loop poles that decay is p2/2 and does not depend on beta, so an opamp sized for beta = 1/3 reads tau_ratio 0.966, 1.100 and 0.803 against 1.038, 1.142 and 0.635 clean. The faulty figures are lower than the clean ones at tt and ss_hot and higher at ff_cold.
     - blocks catching the beta-third fault through predict_tau
     - Not mended. 1/wc = 2 sigma / (sigma^2 + wd^2) from the same fitted pair follows beta. On the clean stage it reads 2.99 to 3.77, 3.67 to 3.82 and 2.34 to 2.41 ns over periods 4 to 10 against the model's 2.91, 3.99 and 2.05 ns, and period 3 reads 4.01 and 4.87 ns at tt and ss_hot. It needs both roots, which scatter where one of them is a slow tail.
     - The beta_third_tau fault entry.

   * - W5
     - The drawn stage's schematic with an ideal two-pole opamp settles with a time constant 1.093 times the model's and reaches 0.1% 1.21 times later (2.589 against 2.370 ns, 19.71 against 16.27 ns at tt). Beta and the summing node's capacitance do not explain it, and neither does the feedback network's resistance: a trial of the model with the feedback, summing, reference and vx1 switches' resistance in series with C4, C2 and CF (not kept) read 2.300 ns and 17.45 ns.
     - weakens predict_tau and predict_settle
     - Mended for the time constant. The drawn loop model now carries both sets' error gates on x1 and the idle set's feedback gates on each output (24 and 48 gate fingers, about 0.16 and 0.31 pF at tt), which neither the load nor the extracted wiring held. With them the test reads 0.963 of the model's time constant. The time to 0.1% still reads 1.20 of the model's, and that gap is not found.
     - tests/settle.test (settle-two-pole-stage).

Findings of the crossing runs
-----------------------------

These came from the crossing runs (doc/crossings.rst) and from operating points of the opamp's schematic at the same crossing. C1 is not mended. At that crossing the opamp's AC bench had run its operating point for 14 minutes when the run was ended, and its log then read that the transient operating point failed with too small a time step.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - At ss, 1.62 V and -40 C the stage reads a gain of -3e-6 and 2.67 mA. The stage-1 common-mode pair is a pfet pair with its gates on x1 and vx1 (0.71 V). Its threshold there is 0.88 V, so its sources would need about 1.66 V, above the supply: the pair's source sits at 1.604 V, its feed (mc5) passes 1.25 uA, and the folding sinks get too little gate drive. The folding node rises to 1.51 V, the NMOS cascodes turn off, and x1p and x1n sit at the rail in every phase.
     - blocks the stage at the slow and cold crossing
     - Not mended. At this crossing x1 (about 0.71 V, one nfet Vgs for stage 2) plus a pfet's Vsg (about 0.95 V) is above the supply, and an nfet pair on x1 would leave its tail about 0.03 V. Nfet followers ahead of the pfet pair shift by about 0.7 V there and would leave their own sinks no headroom. A pair of the kit's low-threshold devices (nfet_01v8_lvt or pfet_01v8_lvt) fits, but the sizer has no gm/Id tables for them and the opamp's layout draws none. Any of these changes the opamp and goes through the plan and a review first.
     - The crossing runs' stage bench at ss_1v62_cold.
   * - C2
     - At ss_hot the stage is not periodic after its two lead-in periods. From the operating point period 3 reads 1.01192 V against 1.00257 V in period 13, which repeats its set, sign and history, and starts with outputs, x1 and summing nodes at vdd or at ground read 3.7 and 9.8 mV away from it in period 3. vx1 is the slow node. From the operating point it starts at 0.655 V, is pushed to 0.80 V in the first period and falls back only slowly (0.730 V at 249 ns, 0.673 V at 597 ns), and every start follows the same path after about 200 ns. In the first two periods x1's common mode sits 40 to 480 mV over vx1, and the CF outer plates, which meet x1 in sample and vx1 in reset and amplify, can then carry charge onto vx1 every period, while vx1 is the level that the stage-1 loop holds x1 to. These figures came from copies of the start-up test's runs at ss_hot with vx1, vg2 and both common modes saved, which were not kept.
     - blocks the start-up at ss_hot
     - Not mended. O2's split of vx1, into a quiet reference for the stage-1 loop and a separately decoupled net for the CF plates, is planned in doc/stage.rst. A trial on a copy of the extraction made the stage periodic by period 3 from the operating point (0.09 mV against period 13), but its review (S1 to S8) found that it raises the gain error at tt from 0.121 to 0.199% and leaves the start from vdd 2.1 mV off, so it is not built. With 16 of 46 sink fingers under the stage-1 loop (O3), tests/startup.test reads period 3 1.68 mV from period 13, and the starts from vdd and ground 4.67 and 1.54 mV from the operating point's, and vx1 at ss_hot still falls from 0.776 V in period 2 to 0.660 V in period 10 (doc/stage.rst). With the equalizer then held to 20 ns, period 3 reads within 0.21 mV of period 13, and the starts from vdd and ground 3.51 and 0.79 mV from the operating point's (E3).
     - tests/startup.test at ss_hot (startup-ss_hot-rails and startup-ss_hot-repeat, listed misses of the tests).

Review of the low-threshold sensing pair
----------------------------------------

The plan in doc/opamp.rst (section "Planned change: a low-threshold sensing pair") went to a fresh reviewer with the specification's ranges and the opamp's schematic. The reviewer ran the schematic alone in amplify, with its outputs' common mode held at vcm by a controlled source behind a large inductor and a DC servo on the difference, at tt and at the slow-cold and fast-hot crossings. It used today's pair and low-threshold pairs of W 1.5, 3 and 6 um at L 0.35 um and W 4 um at L 0.5 um. It broke the stage-1 common-mode loop at the sensing gates for its loop gain, and checked that figure at three crossings by injecting at vcf instead (within 0.5 deg). It also ran 100 mismatch pairs in the kit's tt_mm section. It did not run the project's benches, the extraction, transients or any layout. Its decks were kept in its own run folder, not in the project. At ss, 1.62 V and -40 C today's netlist did not converge in its deck, so that case has no figure of its own.

The change mends C1 in the opamp alone. At ss, 1.62 V and -40 C the W 3 um pair holds x1 at 0.719 V and the opamp reads 103.0 dB.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - id
     - failing case
     - severity
     - fix
   * - R1
     - The plan's Vsg table had the source on the body. In the opamp the body is on vdd, so Vsb is 0.24 V at the slow-cold crossing and 0.70 to 1.01 V at ff and 125 C. In circuit the W 3 um pair needs 0.665 V at the slow-cold crossing, which leaves 0.236 V across the feed, and 0.30 to 0.35 V at ff and 125 C, where it is in strong inversion with less gm than today's pair.
     - weakens
     - Size the pair at its real Vsb, with the body kept on vdd.
   * - R2
     - At ff, 1.62 V and 125 C the W 3 um pair keeps Vsd 0.259 V against Vdsat 0.207 V, 1 mV over the plan's Vdsat + 50 mV rule. Its gm/gds is 4.6 (6.1 today), and the loop's DC gain falls from 56.3 to 54.8 dB. W 1.5 um fails the rule and W 6 um passes it.
     - weakens
     - Check the loop's DC gain, and state the Vsd margin in sigma of the pair's mismatch.
   * - R3
     - The 0.2 V rule at the slow-cold crossing leaves the feed 36 mV over its 0.200 V Vdsat, about 2.5 sigma of one low-threshold device's threshold. W 1.5 um puts the feed in triode.
     - weakens
     - Key the rule to the feed's Vdsat plus 3 sigma of the pair.
   * - R4
     - With the pair mended, the slow-cold crossing is still short of headroom elsewhere. The vx1 branch (mb8 into mbr and mb9) passes 7.6 of its 20 uA, stage 2 runs at 157 uA a side against about 410 uA, the tail m0 sits 6 mV into triode, and the opamp reads 32.8 deg at 119.6 MHz.
     - blocks the stage at the slow-cold crossing
     - Check the vx1 branch and the tail at that crossing in the sizer, and run the stage bench there before the crossing becomes a row.
   * - R5
     - Over 100 mismatch pairs at 5 uA the offset's sigma is 20.3 mV for the W 3 um low-threshold pair, 17.2 mV for today's pair and 14.3 mV for W 6 um. Estimated from the drivers' gm/Id of 16 per volt, that moves stage 2's current by about 23% against 20% today.
     - weakens
     - Use about 1.45 um2 or more of gate at L 0.35 um.
   * - R6
     - With the W 3 um pair, x1 settles 6 to 9 mV lower against vx1, so stage 2 carries 7 to 12% less (357 against 404 uA at tt), and the open-loop margin falls by 3.4 to 6.2 deg (31.4 against 37.6 deg at tt, schematic with 5.8 pF on each output). The DC gain at ff, 1.62 V and 125 C falls from 91.4 to 90.9 dB, well above the 75 dB row.
     - weakens
     - Size the feed against the other diode so that the loop balances at x1 = vx1 at every corner.
   * - R7
     - The stage-1 common-mode loop is under 45 deg with either pair. In amplify it reads 41.4 to 44.3 deg today and 41.0 to 44.3 deg with W 3 um, with crossovers of 15.8 to 20.3 MHz. In sample, with stage 2 off and the outputs held, it reads 13 to 19 deg, and 17 to 22 deg with 2.7 or 3.2 pF on each stage-1 output standing in for CF. The second pole appears to sit at vcf, where the 10 uA diode mc7 drives the gates of both 46-finger folding sinks.
     - blocks the 45 deg margin asked for O3
     - Mend O3 together with C1, and run a sample-phase loop gain on the whole stage.
   * - R8
     - The tools do not carry the low-threshold device. The gm/Id characterisation sweeps lengths without a low-threshold bin (0.15 and 0.25 um) and not 0.35 um, starts Vgs at 0.3 V (the W 6 um pair sits at 0.266 V) and stops Vsb at 0.8 V (the W 3 um pair sees 1.01 V). The netlist writer, the opamp layout, the finger gathering and the parasitic reader know only the two standard models.
     - weakens
     - Give each device kind its own lengths and axes, and carry the model through those four places.
   * - R9
     - The kit's Magic rules ask for 0.36 um from a low-threshold FET to any other FET (lvtn.3a), 0.415 um in the source-drain direction (lvtn.3b) and 0.74 um to HVTP (lvtn.9). The opamp generator's 0.8 um gap between devices clears them.
     - note
     - Run DRC on the drawn centre column.
   * - R10
     - The low-threshold model's bins join within 0.7 mV at W = 3 um. Its off current at Vsg = 0 is 1.29 uA at ff and 125 C for W 3 um, but no pair device is ever off.
     - note
     - None.

The plan is not built. R4 and R7 show that the slow-cold crossing needs more than the pair, and that the stage-1 loop's margin (O3) has to be mended in the same change.

Review of the separate CF-plate net
-----------------------------------

The plan in doc/stage.rst (section "Planned change: a separate net for the CF outer plates") went to a fresh reviewer with the specification's ranges, the rows that must hold, the netlists and the trial's copy of the extraction. The reviewer repeated the trial, ran the start-up transient at tt, ss_hot and ff_cold as drawn and split, ran variants at ss_hot, ran 16-period transients in which periods 11 to 16 repeat the signs of periods 1 to 6, and ran the stage bench on both netlists at the three corners. It did not run the settle, mismatch, noise or opamp benches with the split, any variant from the start at ground, or any layout. Its runs were kept in its own run folder, not in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - id
     - failing case
     - severity
     - fix
   * - S1
     - The split raises the gain error at tt from 0.121 to 0.199% (gain_s1 2.00129 to 2.00315, gain_s2 2.00241 to 2.00399) and the history row from 0.134 to 0.210%. At ss_hot the gain error falls from 0.291 to 0.169% and at ff_cold from 0.099 to 0.045%. The cause was not found.
     - blocks
     - Find why the split raises the gain by about 0.09% at tt before building, and hold the stage bench at all three corners as the acceptance.
   * - S2
     - The start-up test that compares period 3 with period 4 cannot pass even in the periodic state, because the two periods use different sets with different gains and histories. Split, periods 13 and 14 differ by 1.01 mV while period 3 meets period 13 within 0.09 mV. As drawn, period 3 reads 1.01192 V against period 13's 1.00257 V.
     - blocks the test, not the stage
     - Compare like periods. tests/startup.test now also runs startup-ss_hot-repeat (period 3 against 13, 4 against 14), and the old case stays as a listed miss with this reason.
   * - S3
     - From vdd the split stage's period 3 is still 2.06 mV off the start at the operating point (1.86 mV with 2.9 pF on vp, 1.50 mV with a 40 uA branch and 2.9 pF, 1.96 mV with 3 pF left on vx1). From vdd the summing nodes' common mode goes to -0.15 V at 49 ns and -0.16 V at 98 ns, which forward-biases the switch junctions on them. The split does not touch that path.
     - blocks C2's mend by the split alone
     - Look at the summing nodes in the first period from vdd, for example a clamp or a reset through the first sample.
   * - S4
     - The supply row already misses at ff_cold (1.5301 mA, 1.5312 mA split). The split lowers tt from 1.4850 to 1.4670 mA and ss_hot from 1.5001 to 1.3845 mA, because as drawn vx1 holds x1's level, stage 2's gate, high while it settles (0.697 against 0.679 V at 598 ns at ss_hot), and the per-period current falls from 1.78 to 1.455 mA over periods 3 to 6.
     - weakens
     - Budget the branch against ff_cold, and rerun the opamp and settling rows with the split, since it moves stage 2's bias.
   * - S5
     - Without decoupling vx1 ripples 18.9, 24.7 and 32.6 mV peak to peak within a period at ss_hot, tt and ff_cold (17.2, 15.5 and 16.1 mV as drawn). At ss_hot 1 pF left on vx1 gives 8.7 mV and 3 pF 4.8 mV. The outputs of periods 3 to 6 move by 0.33 mV at most.
     - weakens
     - Keep about 3 pF (43 fingers) on vx1 if the area allows. The area row has about 445 um2 left.
   * - S6
     - A vp diode 5.3 mV over or 5.5 mV under vx1 moves the outputs of periods 3 to 6 by 0.16 mV at most at ss_hot.
     - note
     - None.
   * - S7
     - The trial's 2.5 mV rise in period 4 is mostly a gain change of set 2 (its two-point gain from periods 4 and 6 goes from 2.00314 to 2.00576 at ss_hot). Periods 3 to 6 give one sample per set and sign pair, so they cannot give the history rows.
     - note
     - Judge gain and history on the stage bench.
   * - S8
     - The outputs' common mode at the end of amplify moves from -58 to -89 mV at tt, from -80 to -109 mV at ss_hot and from -62 to -71 mV at ff_cold.
     - note
     - Check it against the next stage's input range.


Review of part of each sink under the stage-1 loop
--------------------------------------------------

The plan in doc/opamp.rst (section "Part of each sink under the stage-1 loop", then still a plan) went to a fresh reviewer with the specification's ranges, the rows that must hold and the schematic. The reviewer wrote the split into copies of the schematic netlist, with wnflag=1, at k = 46, 34, 28, 23, 18 and 12, and ran the cmloop, stage and settle benches at the three corners, the stage bench at the crossings ss 1.98 V -40 C and ff 1.98 V 125 C, 40 mismatch samples at tt, offsets on the fixed fingers' gates, ideal buffers and phase switches on the fixed fingers, and starts from either rail at the three corners. It did not run the extraction, the layout, an AC margin in amplify, mismatch away from tt, or the sizer's code. Its decks were kept in its own run folder, not in the project. The split was drawn (k = 16) while the review ran, and the last column gives what the sign-off run on the extraction then read.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - id
     - failing case
     - severity
     - fix, and the extraction
   * - Q1
     - On the schematic the gain error at tt rises as k falls, from 0.022% at k = 46 to 0.100% at k = 18 and 0.118% at k = 12, and at ss 1.98 V -40 C from 0.056% to 0.171% at k = 18. At k = 18, 9 of 40 mismatch samples at tt read over 0.1%. The loss is static (the long window's settled output shrinks by about 0.5 mV each way), does not follow vbn1's kicks, C1's mismatch or x1's level, and follows the split in sample more than in amplify. The mechanism was not found.
     - breaks gain_error on the schematic
     - Find the sample-phase mechanism, and bound k by the gain error at tt and at the crossings as well as by the margin. On the extraction at k = 16 the gain error reads 0.048% at tt, 0.035% at ss_hot and 0.142% at ff_cold (0.121, 0.291 and 0.099% before), and all 40 mismatch samples at tt are under 0.1%. The rise at ff_cold may be this mechanism. Not mended, and gain_error stays listed at ff_cold.
   * - Q2
     - A mismatch of mb3 moves the fixed fingers' current, and x1 moves 4.1 mV per mV of it (2.6 mV per mV with every finger on vcf). With 40 samples at tt, x1's spread over vx1 grows from 15.3 to 17.3 mV sigma, and at ff_cold 3 of 40 samples leave x1 over 50 mV from vx1. Stage 2's current follows x1, and the worst of 40 samples reads 1.828 mA against 1.708 mA.
     - weakens
     - Draw mb3 inside the common centroid of m8a and m8b, and lengthen mb3 and the fixed fingers together. Not built.
   * - Q3
     - The supply current follows x1's level, which moves with the split by -2.6 to +6.4 mV. At ff 1.98 V 125 C the schematic reads 1.513 mA against 1.492 mA as drawn.
     - weakens, and breaks supply_current at that crossing
     - Balance the feed at x1 = vx1 with the split, and predict idd at the level reached. Not built. On the extraction idd reads 1.458, 1.417 and 1.538 mA (1.485, 1.500 and 1.530 mA before).
   * - Q4
     - A hand model that keeps the first pole fixed reads 5 to 7 deg under the bench at k = 18, and would pick about k = 15.
     - note
     - The sizer's model takes the first pole from each corner's operating point. At k = 16 it reads 59.1, 63.0 and 55.6 deg against 62.6, 68.3 and 58.9 deg on the extraction (doc/opamp.rst).
   * - Q5
     - The opamp bench's open-loop margin moves from 36.4 to 34.7 deg at tt, 39.3 to 32.5 deg at ss_hot and 29.4 to 32.6 deg at ff_cold. No row judges it.
     - note
     - None yet.
   * - Q6
     - At ff, 1.62 V and -40 C the cmloop bench's operating point fails with x1 139 mV over vx1 as drawn and 113 mV with the split, though mc7 still carries about 9.5 uA. The pair's feed probably runs out of headroom, as in C1. This point of the ranges is not among the crossings run.
     - note
     - Add it to the crossings.

What held: the margin in sample at k = 18 read 60.1, 66.3 and 56.0 deg at the three corners and 57.7 to 61.8 deg at three crossings, mc7 carried 9.2 to 10.7 uA everywhere except the slow-cold crossing (C1), vbn1's kicks stayed within 3 mV, x1's common mode after slewing peaked at 19 to 39 mV over vx1 against 45 to 52 mV and no longer rang, starts from either rail landed within 0.59 mV of the start from the operating point by period 3, and the opamp's DC gain and the amplify noise term did not move.

Review of the equalizer held to 20 ns
-------------------------------------

The plan in doc/stage.rst (then "Planned change: the equalizer held to 20 ns") went to a fresh reviewer with the specification's rows and the stage's extraction. The reviewer ran the stage, settle and turn-on benches through signoff sim on the extraction at the three corners with and without the change, the stage bench at two crossings and with 6 mismatch samples at tt, and copies of the stage deck of its own with 20 periods, starts from the rails, the header and foot pinned to vcm in sample, switches four times as wide, the mismatch on C4, other temperatures at ss and 1.62 V, and an equalizer edge from 8 to 36 ns. It did not run the noise bench, 40 mismatch samples, the cmloop bench, the settle bench at the crossings or starts from the rails at the crossings. Its runs were kept in its own run folder, not in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - id
     - failing case
     - severity
     - fix
   * - E1
     - At ss, 1.62 V and 100 C the stage reads a gain error of 0.236%, a history of 0.512% and a residue of 0.534% over periods 3 to 10 with the change (0.234, 0.643 and 0.672% without it), and period 3 is 10.2 mV from period 13 (1.7 mV at 125 C). Over periods 13 to 20 it reads 0.035, 0.042 and 0.007%, so it is the start-up (C2).
     - breaks gain_error and own_gain_error_history inside the ranges
     - Add ss at 1.62 V and 75 and 100 C to the crossings, and mend C2. Not done.
   * - E2
     - At ss and 1.62 V the stage reads a gain error of 0.63% at 75 C, 22.56% at 27 C and 33.6% at 0 C, with x1's common mode 55, 470 and 540 mV over vx1 at the end of sample and 2.59 mA at 27 C (27 C confirmed with signoff sim --at temp=27).
     - breaks gain_error and the supply inside the ranges
     - C1 reaches along the ss, 1.62 V edge up to at least 75 C, not only at -40 C. Add these points to the crossings. Not done.
   * - E3
     - From the rails at ss_hot, periods 3 to 6 differ from the start at the operating point by 3.505 mV from vdd and 0.788 mV from ground with the change (4.665 and 1.544 mV without it), against 1 mV. vx1 follows the same path either way.
     - breaks the start-up (C2), as before
     - Mend C2 on its own.
   * - E4
     - With the header and foot pinned to vcm in sample, the outputs were still 27.7 mV apart at 8 ns (26.4 mV as extracted), and the history and residue read worse (0.127 and 0.103%). With hold switches four times as wide they were 5.4 mV apart while the header fell as before. So the plan's reason, stage 2 conducting from its header and foot, does not hold, and the residue term that the plan gave the sizer for it would model a drive that barely matters.
     - weakens the plan
     - Model the hold and x1 under the equalizer at their measured rates (about 2.0 and 5.5 ns at ss_hot, against the model's 0.92 and 1 ns). The plan's residue term was not built, and doc/stage.rst now gives the measured reason.
   * - E5
     - After the equalizer opens, x1's difference settles with 7.7, 10.4 and 5.8 ns at tt, ss_hot and ff_cold, against the sizer's sample-loop 3.6, 4.8 and 2.7 ns. 28 ns is 2.7 time constants at ss_hot, and x1 is about 6% short of its final value at 48 ns. With the change the sizer predicts 2e-9% of residue at ss_hot against 0.013% measured, so its residue check cannot fail.
     - weakens
     - Fit the sample-loop and hold models to the extraction, and print x1's settling at the end of sample beside the residue. Not done.
   * - E6
     - ff_cold still reads 0.140% of gain error and 0.151% of history, own_cm_recovery still 48 ns at every corner, and cm_end moves 0.4 to 1.3 mV further under vcm.
     - note
     - These rows stay on the open list with their figures.
   * - E7
     - The noise bench holds the stage in sample by DC levels and cannot show the change. Worked from the measured sample-loop time constant, the sample-phase noise reaches its steady state within 0.5% of its variance in 28 ns at ss_hot, and the equalizer's own kT/C at its opening decays to about 2.5 uV on x1.
     - note
     - None.

What held: at tt, ss_hot and ff_cold the stage read 0.051, 0.030 and 0.140% of gain error, 0.056, 0.037 and 0.151% of history and 0.026, 0.013 and 0.019% of residue with the change, and settle_error 0.058, 0.025 and 0.061%. Six mismatch samples at tt moved by less than 0.005%. At ss 1.98 V -40 C, ff 1.62 V 125 C and ss 1.98 V 125 C the figures moved by less than 0.01%. From the operating point at ss_hot, period 3 came within 0.22 mV of period 13 (1.69 mV before), and at tt and ff_cold the starts from the rails stayed within 0.048 mV. x1's common mode, vx1 and vg2 at the end of sample moved by less than 1 mV, and the vg2 tie kept its one finger.

Findings of the read-out at the next stage's sample
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The stage benches read at 98 ns, after p2e opens the summing nodes, where no next stage samples.
     - false figures
     - Read at 97 ns, 0.1 ns phase edges, reltol 1e-4.
     - tests/stage.test stage-read-1, stage-read-2, stage-clock-6
   * - P2
     - Failures at tt over mismatch were laid on the phase edge; they hang on source impedance and the load's switch.
     - misleading
     - Benches names the ideal sources and load the rows hold with.
     - no bench
