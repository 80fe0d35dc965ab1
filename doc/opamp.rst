The switched opamp
==================

ag2_opamp is a folded-cascode first stage with a PMOS input pair and a class-A NMOS second stage with Miller compensation and a triode nulling resistor. Stage 1 runs all the time. Stage 2 runs while p1 is low, from the sampling edge at 48 ns to the end of the period. The sizer writes both the schematic and the sizes that layout/ draws from.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - edge
     - note
   * - inp, inn, op, on
     - north
     - inputs and outputs; the stage closes op to inn and on to inp
   * - x1p, x1n
     - north
     - stage-1 outputs, for the CF outer plates in sample
   * - vx1
     - north
     - stage-1 common-mode reference, for the CF outer plates in reset and amplify
   * - vg2
     - south
     - stage-2 load-gate node; no DC path in amplify, brought out for the AC testbench
   * - vcm, ibias
     - south
     - output common mode and the 20 uA bias current
   * - p1, p1b
     - south
     - header (pfet, gate p1) and foot (nfet, gate p1b) of stage 2, on while p1 is low
   * - p2, p2b
     - south
     - output holds and the tie of vg2 to vb2, on while p2 is low
   * - peq, peqb
     - south
     - equalizer across x1p and x1n, on from 0 to 20 ns
   * - vdd, vss
     - south
     - supply

Every port is a third-metal pin on the cell's north or south edge.

Stage 2 and its common-mode loop
--------------------------------

The header sits between vdd and the sources of both PMOS loads, and the foot between the NMOS sources and vss. No gate moves when stage 2 is switched, so the loads and drivers come back at their bias. The header and the foot are sized for 20 mV each at ss_hot with both halves' current.

Two sense capacitors Cs run from op and on to vg2, the common gate of the loads. While p2 is low the outputs are held at vcm and vg2 is tied to vb2, so Cs stores vcm - vb2. In amplify vg2 floats and follows the output common mode through the divider of 2 Cs against the loads' gate capacitance, which the sizer sets to 0.6. Stage 2 turns on at p1's fall while vg2 is still tied and the outputs are still held, and both let go at p2's rise, 2 ns later.

vb2 comes from a replica of stage 2 at 20 uA. Two nfets of the stage-2 driver family have their gates on x1p and x1n, so they carry the drivers' current scaled down at the stage-1 level of the moment. A diode of the load family takes that current through a replica of the header. vb2 is therefore the load gate that balances stage 2 at the stage-1 level of the sample phase, and a static stage-1 common-mode error does not reach the output common mode. A step of that level during amplify still does (finding O2 in doc/design_review.rst). A MiM from vb2 to vdd, equal to the capacitance of the vg2 node, halves the step the node brings back at the tie.

Cs loads each output whole for differential signals, because vg2 is a virtual ground for them. The sizer carries Cs in the output load for the second pole, the phase margin and the current of stage 2.

Stage 1 and its common-mode loop
--------------------------------

Two PMOS pairs compare x1p and x1n with vx1, and their vx1 halves feed the diode that sets every folding sink. The mirrors of the tail and the loads do not carry their nominal currents at their own Vds in this kit (the tail's 46-finger mirror gives 0.88 of the diode's current at 0.54 V, against 0.94 in the W = 5 um tables), and a first trial with a quarter of the sinks under the loop left x1 40 to 70 mV below vx1 and starved stage 2. That trial was simulated with each device binned at its whole width. Today 16 of each sink's 46 fingers answer the loop and the rest sit on vbn1 (below), and in sample on the extraction x1 sits 14.8, 12.9 and 19.5 mV over vx1 at tt, ss_hot and ff_cold (cmloop bench, operating point). The PMOS cascode gate comes from a stacked replica like the NMOS one, in place of a narrow diode whose Vgs the tables did not predict.

vx1 is a diode of the stage-2 driver family at 20 uA. At 10 uA it took about eight periods to settle from the DC operating point, so each measured period saw a different stage-1 level. At 20 uA its time constant is about 40 ns.

The decoupling on vx1 must hold the common-mode charge that both sets' CF outer plates bring each period to a step of 50 mV, which takes 11.8 pF. It is the gate of an nfet (mx1, L = 2 um), with the gate on vdd and source and drain on vx1. A MiM of that value needs eight pieces of 28.8 um, about 14,900 um2 with their spacing and tabs, which is as much as the rest of the opamp. The gate oxide stores about 3.5 times the charge per area, and with 0.9 to 1.2 V across it the channel is in strong inversion at every corner. A pfet with its gate on vx1 would see the same voltage against a threshold of about 1 V in this kit, and would sit in moderate inversion with less and more voltage-dependent capacitance. The sizer reads the gate capacitance from its nfet tables at each corner's vx1 raised by one step, where it is least, and counts the fingers for the weakest corner (ss_hot, 11.9 pF). The report lists the capacitance at each corner.

Note that the capacitor ties vx1 to vdd, not to vss, so supply noise on vdd reaches the CF outer plates as common mode. The benches run on ideal supplies and do not show it.

Margin of the stage-1 loop
--------------------------

Before the split described below, the stage-1 loop rang. In the settle bench its common mode undershot by 30% at about 17 MHz after the kick at the start of amplify (doc/settling.rst), and the review of the low-threshold pair measured 41 to 44 deg in amplify and 13 to 22 deg in sample (R7). The second pole sits at vcf, where the 10 uA diode mc7 drives the gates of both 46-finger sinks.

We ran the reviewer's loop-gain decks on the opamp's schematic, broken at the sensing gates, with every device of the loop (mc1 to mc8) widened by k at the same length, so that its currents, its pair's gm and the diode's gm all scale by k. The loop's crossover stays about where it was and the vcf pole moves up by k. In sample, stage 2 is off and the outputs are held, and x1p and x1n carry either nothing or 3 pF each, standing in for CF in series with its summing node.

.. list-table:: Stage-1 loop margin on the schematic (deg, with the crossover in MHz)
   :header-rows: 1

   * - case
     - tt 1.8 V 27 C
     - ss 1.62 V 125 C
     - ff 1.62 V 125 C
     - ff 1.98 V 125 C
     - ff 1.98 V -40 C
   * - amplify, k = 1
     - 43.9 at 18.8
     - 47.9 at 15.0
     - 43.3 at 15.9
     -
     - 41.3 at 21.1
   * - amplify, k = 2
     - 64.5 at 22.4
     - 69.1 at 18.8
     - 61.9 at 18.8
     -
     - 63.2 at 22.4
   * - sample, bare, k = 1
     -
     -
     - 18.0 at 28.2
     - 17.6 at 28.2
     - 13.7 at 37.6
   * - sample, bare, k = 2
     -
     -
     - 34.3 at 35.5
     - 32.5 at 37.6
     - 33.9 at 47.3
   * - sample, 3 pF on x1, k = 1
     -
     -
     - 20.4 at 18.8
     - 19.6 at 20.0
     - 16.5 at 26.6
   * - sample, 3 pF on x1, k = 2
     -
     -
     - 34.4 at 23.7
     - 34.7 at 23.7
     - 32.8 at 31.6

Doubling the loop's devices lifts amplify above 60 deg, but sample stays near 34 deg, and the extra 20 uA would take tt's supply current over its row (1.485 mA measured). k = 4 gives 58 to 111 deg in amplify at the three points run, at 40 uA more. The margin in sample has to come from the loop's shape, for example a fraction of the sinks under the loop with the rest on a replica that tracks the tail and the loads, which O3 of the design review proposed. A fraction under the loop lowers the crossover and raises the vcf pole together, but the static x1 error grows as the fraction falls, which is why a quarter failed before. The decks and the scaled netlists were run outside the project and are not kept.

The cmloop bench measures the loop in the whole stage. It holds the stage in sample by DC phase levels, as the noise bench does, breaks the loop at the sensing gates (an inductor keeps them on x1 at DC, and an AC source drives them through 1 F), and prints the return at x1's common mode. It does not run amplify, because there the floating nets get their DC through inductors that are open over the sweep, so the low frequencies would show a state that the 50 ns window never reaches. A break at vcf with Tian's two injections, on the schematic at tt, reads the same gain (45.00 dB), crossover (18.73 against 18.71 MHz) and margin (24.56 against 24.74 deg), but a first pole of 248 kHz against the bench's 319 kHz (tests/cmloop.test, a listed miss of the tests). A hand calculation from the devices' operating point in the bench's own deck reads a gain of 190 against the bench's 178 and a first pole of 308 kHz against 319 kHz. It counts the sinks' current per volt on x1 (gm_c gm2 / gm7), the cascodes' output resistance at x1 and the input pair's common-mode path, where CF over C1, C2 and CF moves the summing nodes and the tail's gds turns that into current (together 12.95 uS), and 6.70 pF on x1 (the devices' own, Cc, and CF in series with C1 and C2). The row own_stage1_loop_margin holds the margin to 45 deg at every corner. It was a stretch row until the loop was mended (below), and now gates the sign-off.

.. list-table:: The stage-1 loop in sample, cmloop bench (signoff sim on the extraction of commit e53cfdf's layout, which later commits have not changed)
   :header-rows: 1

   * - netlist
     - tt
     - ss_hot
     - ff_cold
   * - extraction, margin (deg) at crossover (MHz)
     - 25.8 at 16.2
     - 32.2 at 12.5
     - 21.9 at 19.6
   * - extraction, DC gain (dB), first pole (kHz)
     - 43.8, 369
     - 40.8, 337
     - 45.4, 418
   * - schematic, margin (deg) at crossover (MHz)
     - 24.6 at 18.7
     - 30.6 at 14.2
     - 20.3 at 23.2

The same bench on copies of the schematic with more fingers in every device of the loop (mc1 to mc8, so its currents, its pair's gm and the diode's gm all scale by k) shows where the margin goes. These runs set wnflag=1, so each finger is binned as the extraction bins it, and with it the schematic as drawn reads within 1.5 deg of the extraction.

.. list-table:: Variants of the stage-1 loop in sample on the schematic with wnflag=1 (margin in deg at crossover in MHz, and x1's level over vx1 in mV)
   :header-rows: 1

   * - variant
     - tt
     - ss_hot
     - ff_cold
   * - as drawn
     - 26.9 at 18.7, +17.9
     - 33.7 at 14.4, +19.7
     - 22.2 at 22.8, +19.3
   * - k = 2
     - 37.3 at 25.0, +17.9
     - 45.9 at 19.2, +20.2
     - 31.2 at 30.6, +18.6
   * - k = 3
     - 44.9 at 29.0, +17.9
     - 54.4 at 22.2, +20.4
     - 37.9 at 35.6, +18.4

The loop's gain (43.6 dB at tt) and first pole (344 kHz) stay where they are, and the vcf pole moves up by k, so the margin rises. Even k = 3 leaves ff_cold at 37.9 deg, and costs 40 uA, which the supply row has no room for (1.485 mA measured at tt). The 18 mV by which x1 sits over vx1 does not change with k, so it comes from the balance of the feed against the diode, not from the loop's gain (R6 of the review). Without wnflag, ngspice bins each device by its whole width, and runs like these read x1 from 1 mV under to 47 mV over vx1, away from the extraction's 18 mV.

A mend therefore needs a model of this loop in the sizer (its gain, the x1 pole, and the vcf pole from the diode's gm and the sinks' gate capacitance), a balance of the feed against the diode at x1 = vx1, and current found elsewhere in the bias or a loop shape that needs less. The low-threshold pair of the next section gives the feed more Vsd for that balance, so O3 and C1 go together.

Part of each sink under the stage-1 loop
----------------------------------------

Read as a loop of two poles, the margins above put the second pole at the vcf node. At tt on the schematic with wnflag=1 the crossover is 18.71 MHz at 26.9 deg, so the second pole sits at 9.3 MHz. A hand figure gives the same: the diode mc7 carries 10 uA at gm/Id 12 (about 120 uS), and vcf carried the gates of 92 sink fingers of W 3.58 um and L 1 um (about 2 pF). Every sink finger on vcf adds to both the loop's crossover and the capacitance of that pole, so the ratio of the two falls with the square of the share of fingers under the loop.

Each folding sink is therefore split. k fingers stay on vcf as m2a and m2b, and the other 46 - k are m8a and m8b with their gates on vbn1. vbn1 is the diode mb3 at the sinks' own finger density, from which the sizer already counts the sink fingers at the folding node's Vds, so the fixed part costs no current. mc7 keeps one finger at 10 uA. m8a and m8b are a pair on the folding nodes with one source, so the layout places them in the centre column in common centroid, as it does m2a and m2b.

The sizer models the loop in sample at each corner (opamp::cm_loop):

- DC gain gm(mc1) gm(m2a) / gm(mc7) over x1's conductance, which is the cascodes' output conductance and the input pair's common-mode path (CF over C1, C2 and CF moves the summing nodes, and the tail's gds turns that into current).
- First pole: that conductance over x1's capacitance (the devices, Cc, and CF in series with C1 and C2).
- Second pole: gm(mc7) over vcf's capacitance (mc7 and the 2k loop fingers, with the feed's drains).

It keeps the most fingers on vcf whose margin in this model is at least cmfb1_margin (55 deg) at every corner, which is 16 of 46, and writes the model's figures to prediction.tcl. The cmloop bench prints them beside its own.

Before the split was drawn, copies of the schematic netlist with the split written into them were run through the cmloop bench with wnflag=1 (margin in deg, and x1's common mode over vx1 in mV). Without wnflag each part is binned by its own total width, and copies with k = 18 and 15 then could not hold x1 within 50 mV of vx1 at ss_hot, which is why a quarter under the loop failed before. The copies are not kept.

.. list-table:: The stage-1 loop in sample with k of the 46 sink fingers under it (edited copies of the schematic, wnflag=1)
   :header-rows: 1

   * - k
     - DC gain at tt (dB)
     - tt
     - ss_hot
     - ff_cold
   * - 46 (before)
     - 43.6
     - 26.9, +17.9
     - 33.7, +19.7
     - 22.2, +19.3
   * - 23
     - 37.6
     - 50.2, +16.2
     - 57.1, +12.9
     - 45.5, +22.4
   * - 18
     - 35.5
     - 60.1, +15.3
     - 66.3, +9.1
     - 56.0, +24.2
   * - 15
     - 33.9
     - 67.0, +14.5
     - 72.4, +5.6
     - 63.5, +25.8

The drawn split (k = 16) was run through the cmloop bench on the extraction of commit 324d274's layout with signoff sim:

.. list-table:: The stage-1 loop in sample, extraction against the sizer's model
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - margin (deg), measured / model
     - 62.6 / 59.1
     - 68.3 / 63.0
     - 58.9 / 55.6
   * - crossover (MHz), measured / model
     - 11.3 / 17.2
     - 8.3 / 13.0
     - 14.1 / 21.9
   * - DC gain (dB), measured / model
     - 34.7 / 35.7
     - 31.6 / 32.7
     - 36.3 / 37.6
   * - first pole (kHz), measured / model
     - 272 / 332
     - 272 / 344
     - 293 / 354

The model reads the margin 3 to 5 deg low and the crossover about 1.5 times high, so it errs on the safe side. The row own_stage1_loop_margin (45 deg) is met at the three corners by 14 deg or more.

Planned change: a low-threshold sensing pair
--------------------------------------------

This change is not built. It mends finding C1 of the design review, where at ss, 1.62 V and -40 C the sensing pair cannot sit above vx1 and every phase of the stage has x1p and x1n at the supply. Its review (R1 to R10 of the design review) found that the pair alone does not make that crossing work, and that the stage-1 loop's margin must be mended with it, so the plan will be redrawn before anything is built.

The sensing devices mc1 to mc4 carry 5 uA each, and their common source must sit at vx1 plus their Vsg, below the supply by the saturation voltage of their feed (mc5, mc6, L = 0.5 um). We ran one device of each kind at 5 uA and Vsd = 0.7 V in ngspice (our own deck, not a bench of the project):

.. list-table:: Vsg at 5 uA (V)
   :header-rows: 1

   * - device
     - ss -40 C
     - ss 27 C
     - tt 27 C
     - ff 27 C
     - ff 125 C
   * - pfet_01v8, W 1.58 um, L 0.15 um (today)
     - 1.032
     - 0.885
     - 0.778
     - 0.665
     - 0.443
   * - pfet_01v8_lvt, W 3.0 um, L 0.35 um
     - 0.633
     - 0.520
     - 0.408
     - 0.294
     - 0.138

With vx1 at about 0.71 V, today's pair needs its source at 1.74 V at the slow and cold crossing, above the 1.62 V supply. The low-threshold pair needs 1.34 V, which leaves 0.28 V across the feed.

We plan these changes:

- mc1 to mc4 become sky130_fd_pr__pfet_01v8_lvt at L = 0.35 um, the kit's least length for that device. The sizer sets their width so that the source sits at least 0.2 V under vdd at the slow and cold crossing (ss, 1.62 V, -40 C), and checks at every corner and crossing that the pair is saturated, with Vsd at least its Vdsat plus 50 mV above the sink diode it feeds.
- sizer/char/gmid.tcl characterises the low-threshold pfet at the three corners and at the slow and cold crossing, and `make tables` writes its tables beside the others.
- The opamp netlist names the new model, and layout/ draws the four devices as Magic's pfetlvt in the centre column, so the LVTN implant comes from the device layer. The implant spacing rules come from the kit's DRC deck in the sign-off.
- The crossing runs are repeated, and the stage at the slow and cold crossing becomes a row of signoff/ag2.toml if it passes.

Things that may go wrong and that the review should try:

- At ff and 125 C the low-threshold pair sits at Vsg 0.14 V, in weak inversion, with its source only 0.14 V over vx1. Its drains feed the diode of the folding sinks, whose Vgs at that corner may leave the pair too little Vsd.
- The pair's gm rises in weak inversion, so the stage-1 loop's gain and crossover rise at the fast corners (finding O3 asks for its margin).
- The low-threshold device has its own mismatch and leakage. The pair's offset moves x1's level against vx1, and the hot leakage of four small devices adds to the sink diode's current.

Sample phase
------------

At the start of sample the output holds pull op and on back to vcm from up to 0.5 V, and Cc carries that edge into x1. The equalizer shorts x1p and x1n until 20 ns, and the hold is sized for a time constant of 1 ns or less at ss_hot. On the extraction the hold's fall and x1's difference under the equalizer decay more slowly than the sizer's model says (about 2 and 5.5 ns at ss_hot), which is why the equalizer opens at 20 ns and not at 8 ns (doc/stage.rst). The sizer predicts the residue that reaches the next sample from the hold time constant, the stage-1 slew current and the sample-loop time constant, and writes it as residue_pct. The stage bench prints the measured residue beside it.

Supply
------

The sizer's average is the always-on current of stage 1, the bias branches, the replica and the stage-1 loop, plus stage 2 for 52% of the period. The folding branches carry half the tail each, the least that keeps them from starving at the start of amplify. The stage bench prints the sizer's average beside its measured idd_ma.

Layout
------

The two halves are one drawn cell and its mirror image, either side of a centre column that holds the input pair and the folding sinks in common centroid, the stage-1 loop's sensing devices and the tail. Each half carries its own Cc and Cs over its devices. West of the halves, the vb2 MiM stands over lines of the other shared devices. The vx1 capacitor is a strip of two rows under the halves and the centre, and the west block steps aside where the rows are longer.
