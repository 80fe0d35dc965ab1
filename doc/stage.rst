The gain-of-two stage
=====================

ag2_stage holds the opamp, the capacitor array with both sets, and the switches of the phase table. The sizer writes it as build/netlist/ag2_stage.spice from the same cells that are drawn: the array through its own schematic and unit map, and each switch as the cell of its position (table below). The stage contains no ideal element. The 2 pF load and the 1% mismatch belong to the benches.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - note
   * - vinp, vinn
     - in
     - vcm plus and minus 0.25 V
   * - outp, outn
     - out
     - outp is the opamp's on and outn its op, so outp - outn = +2 (vinp - vinn)
   * - vcm
     - in
     - half the supply at every corner
   * - vcmx
     - in
     - opamp input common mode, 0.30 V from the sizer
   * - ibias
     - in
     - 20 uA sunk
   * - p1_sN, p1b_sN, p2_sN, p2b_sN, rst_sN, rstb_sN
     - in
     - phases of set N (1 or 2) and their complements
   * - p1e_sN
     - in
     - early sample phase of set N, falling at 47 ns; it closes nfet switches only, so it has no complement
   * - p2e_sN
     - in
     - early amplify phase of set N, high from 50 to 97.5 ns; nfet switches only, no complement
   * - rste_sN
     - in
     - early reset of set N's top plates, high with rst_sN and falling 1.5 ns before it (97.5 ns of the idle period); nfet switches only, no complement
   * - p1, p1b, p2, p2b
     - in
     - opamp phases, every period
   * - peq, peqb
     - in
     - stage-1 output equalizer, high from 0 to 20 ns of every period
   * - vdd, vss
     - supply
     -

Switches
--------

CF1's summing-node plate and C2's top plate move together in every phase, so they share one net (sN_c2_top), and so do CF2 and C3 (sN_c3_top). That saves a switch and its junction capacitance on each summing node.

.. list-table::
   :header-rows: 1

   * - plate net
     - sample
     - amplify
     - reset
   * - sN_c1_top
     - inn on p1e
     - inp on p2e
     - vcmx on rste
   * - sN_c4_top
     - inp on p1e
     - inn on p2e
     - vcmx on rste
   * - sN_c2_top (with CF1)
     - inn on p1
     - inn on p2e
     - vcmx on rste
   * - sN_c3_top (with CF2)
     - inp on p1
     - inp on p2e
     - vcmx on rste
   * - sN_c1_bot
     - vinp on p1
     - outp on p2
     - vcm on rst
   * - sN_c4_bot
     - vinn on p1
     - outn on p2
     - vcm on rst
   * - sN_c2_bot, sN_c3_bot
     - vinn, vinp on p1
     - vcm on p1b
     - vcm on p1b
   * - sN_cf1_bot, sN_cf2_bot
     - x1n, x1p on p1
     - vx1 on p1b
     - vx1 on p1b

Every top-plate switch is an nfet and every bottom-plate and CF outer-plate switch a transmission gate. Each position in the specification names its cell, and the sizer gives a cell the fingers of the most demanding position it serves. Every cell has the ports of its kind (a and b on second metal, en, enb, vdd and vss on first metal), so any of them is placed the same way. The finger counts below are those of the present sizing.

.. list-table::
   :header-rows: 1

   * - position
     - switches of one set
     - cell
     - fingers
     - sized for
   * - sum
     - top plates to inn and inp
     - ag2_switch_n
     - 6
     - amplify
   * - reset
     - top plates to vcmx
     - ag2_switch_n_reset
     - 2
     - top-plate reset, 96.5 ns, loaded by C and CF on the shared nets
   * - input
     - bottom plates to vinp and vinn
     - ag2_switch_tg_input
     - 8
     - sample
   * - feedback
     - C1 and C4 bottoms to outp and outn
     - ag2_switch_tg
     - 48
     - amplify
   * - reference
     - C2 and C3 bottoms to vcm
     - ag2_switch_tg_reference
     - 45
     - amplify
   * - bottom_reset
     - C1 and C4 bottoms to vcm
     - ag2_switch_tg_bottom_reset
     - 4
     - reset
   * - error
     - CF outer plates to x1n and x1p
     - ag2_switch_tg_error
     - 12
     - sample
   * - vx1
     - CF outer plates to vx1
     - ag2_switch_tg_vx1
     - 6
     - reset

The top plates let go of vcmx on rste, 0.5 ns before the active set's p2 falls and its outputs fall back to vcm, and 1.5 ns before the bottom plates let go of vcm on rst. A set's summing nodes have no DC path from then until the end of its next amplify, so their charge is fixed while the bottom plates are still held. The output's fall then moves the bottom plates through the feedback gates' drain-source capacitance, and the top plates follow them through C1 and C4 and come back with them, with no charge lost. A reset of both plates on one edge let the top-plate reset drain charge during that excursion (below).

rste must be fully low before the active set's p2 starts to fall, by at least 0.3 ns. The design review's deck of one plate pair read a residue under 0.0001% with rste falling anywhere from 97.0 to 97.9 ns, 0.025% at 98.2 ns and 0.113% at 99.0 ns, the old edge.

Before rste, both plates let go on rst, and the top-plate reset drained charge while the outputs' fall held the bottom plates away from vcm. In runs of the stage bench at tt on the stage's extraction (signoff sim, no mismatch samples), that left a residue of 0.89% of the previous output with the 4-finger bottom-plate reset and 0.16% with a 48-finger one. With rste the same run reads 0.035% with either, so the bottom-plate reset keeps its own sizing.

The gate from a CF outer plate to vx1 also stays closed through amplify, where it sits in series with CF. It is sized for reset only, because the amplify share would need 74 fingers, over the 64-finger limit. In the stage bench at ff_cold, a 48-finger gate there changed the gain error by 0.01%.

We ran the stage and settle benches on the schematic at all three corners without mismatch samples, once with every transmission gate at 48 fingers and every nfet at 6, and once with the cells above. The smaller gates help at tt and ss_hot, where the output is still above its settled value at the end of the window. At ff_cold they make things worse.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - gain_error_pct, one cell of each kind
     - 0.046
     - 0.086
     - 0.142
   * - gain_error_pct, a cell for each position
     - 0.022
     - 0.045
     - 0.385
   * - settle_error_pct, one cell of each kind
     - 0.102
     - 0.107
     - 0.057
   * - settle_error_pct, a cell for each position
     - 0.070
     - 0.067
     - 0.103
   * - residue_pct, one cell of each kind
     - 0.015
     - 0.020
     - 0.016
   * - residue_pct, a cell for each position
     - 0.030
     - 0.018
     - 0.040
   * - idd_ma, one cell of each kind
     - 1.284
     - 1.199
     - 1.342
   * - idd_ma, a cell for each position
     - 1.273
     - 1.195
     - 1.329

Over the 40 mismatch samples at tt, 2 read over 0.1% with a cell for each position (0.007% to 0.111%, worst sample 18). The open list then recorded 4 with one cell of each kind (up to 0.50%, also sample 18).

At ff_cold the output read at the end of the ten-times window moves too, from a gain of 1.9971 to 1.9922, so most of the loss is not settling. Single positions were put back into the 48-finger cell in separate ff_cold runs of the stage bench. The input gates took the gain error from 0.385% to 0.181%, and the C1 and C4 input gates alone to 0.201%. The CF gates to x1 took it to 0.294%, the C1 and C4 reset gates to 0.325%, and the others moved it by less than 0.03%. A 0.26 pF capacitor from each C1 and C4 bottom plate to vss, about the junctions of the 40 input-gate fingers removed there, took it to 0.313%. Those plates sit on the outputs in amplify, and there the output common mode swings 150 to 170 mV under vcm in both versions. We suspect the ff_cold loss comes from that common-mode problem (finding O1 of the design review) rather than from the gates' resistance, but no run has shown it.

A set's summing-node switches are closed by its own p1e, p1 and p2e only, which never overlap the other set's.

The summing-node switches let go of the opamp inputs on p2e, 0.5 ns before the feedback gates open on p2. When all of them opened on one edge, the channel charge of the 48-finger feedback gates, which follows the output level, stepped the outputs by 30 to 50 mV, and C1 and C4 carried that step onto the opamp inputs before their top-plate switches were off. The inputs float from then until the next set connects at p1, so about 45 mV per volt of the previous output stayed on the opamp's input capacitance and entered the next sample. In a tt run of the stage bench on the reworked opamp this was 0.29% of the previous output. With p2e the same run read under 0.02%. Once p2e opens, the summing nodes float and the output moves, so the next stage must sample before p2e falls, as an identical stage does on its own p1e, 97 ns into this stage's period. A switch closed by a reset phase would overlap by the 1 ns guards and share the finished set's charge with the fresh one. Between p1's fall and p2's rise the C2 and CF1 net floats for 2 ns and keeps its charge.

The sizer sizes the CF outer-plate positions like the others: the sample-phase switch to x1 for its share of the sample time constant, and the switch to vx1 for its share of the reset time constant, both loaded by CF and passing the stage-1 level (0.6 to 0.8 V in the specification). The sizer stops if the opamp's vx1 leaves that range at any corner.

vx1
---

vx1 is the opamp's stage-1 common-mode reference (the diode node that the stage-1 loop compares x1p and x1n with), brought out as a port and decoupled by an nfet gate capacitor to vdd (doc/opamp.rst). CF1 and CF2 of both sets meet on it, so their differential charges cancel there. What is left each period is a common-mode charge, which the sizer takes as 2 CF times the sum of a 10 mV stage-1 output offset and a 21 mV summing-node shift in amplify. The capacitor holds the step from that charge to 50 mV at its weakest corner, which takes 11.8 pF.

Planned change: a separate net for the CF outer plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This change is not built. It mends finding C2 of the design review, where at ss_hot the stage is not periodic after its two lead-in periods, and it is the split that O2 proposed. Its review (S1 to S8 of the design review) found that it raises the gain error at tt from 0.121 to 0.199% and does not mend the start from vdd, whose summing nodes are driven under ground in the first period, so the plan will be redrawn. Today the CF outer plates bring their common-mode charge onto vx1 each period, vx1 is the level the stage-1 loop holds x1 to, and x1 is the level the plates take back in the next sample, so the plates' charge and vx1's settling feed each other.

We plan these changes:

- The four CF outer-plate switches to vx1 (position vx1) join a new net, vp, in place of vx1.
- vp gets its own copy of the vx1 branch, a pfet of the mb8 family into a replica of mbr over a diode of the mb9 family, at the same 20 uA, so that vp sits at vx1's level at every corner.
- The 11.8 pF decoupling moves from vx1 to vp, because vp now takes the plates' charge. vx1 keeps the gates of the sensing pair and of mbr.
- The sizer counts the new branch in the supply, sizes the decoupling on vp as it sizes it on vx1 today, and checks vp's level against the stage-1 level as it checks vx1.

A trial on a copy of the extracted stage (the four switches' vx1 ends and the decoupling moved to a new net, and a copy of the branch added from the kit's devices, not kept) at ss_hot, as tests/startup.test runs it:

.. list-table:: Outputs after the lead-in at ss_hot (V)
   :header-rows: 1

   * - start
     - period 3 as drawn
     - period 4 as drawn
     - period 3 split
     - period 4 split
   * - operating point
     - 1.01192
     - 1.00228
     - 1.00327
     - 1.00484
   * - rails at ground
     - 1.00209
     - 1.00246
     - 1.00395
     - 1.00509
   * - rails at vdd
     - 1.01565
     - 1.00219
     - 1.00533
     - 1.00518

The spread of period 3 over the three starts falls from 13.6 to 2.1 mV, still over the test's 1 mV. Periods 3 and 4 use different sets, so their difference says nothing about periodicity (S2), and period 4's 2.5 mV rise is mostly a gain change of set 2 (S7).

Things that may go wrong:

- The extra 20 uA takes tt's supply current, 1.485 mA measured, over its 1.5 mA row, unless the branch is found elsewhere in the bias.
- vx1 loses its 11.8 pF, so the stage-1 loop's reference is only held by its diode and a few gates. Its coupling to x1p (45 fF in the extraction) and to x1n (28 fF) is not equal, so a kick on vx1 reaches x1 as a difference.
- vp and vx1 differ by the mismatch of two diodes, which leaves the plates a common-mode step each period.


Layout
------

layout/ag2_stage.tcl draws ag2_stage from the sized cells and the stage schematic. It reads each cell's outline and labelled ports from its .mag file and each instance's nets from the schematic, so a new finger count or a new switch cell needs no edit there. From west to east the stage holds the top-plate gate strip, the column of top-plate switches, a jog lane, the array, a second jog lane, the bottom-plate gate strip, the column of transmission gates and their complement strip. The opamp stands under the array with a routing channel between. ag2::plan::stage (layout/ag2_plan.tcl, which needs no Magic) gives every one of these positions. The layout places by it, and the sizer plans the stage's area with the same procedure.

- The top-plate switches stand beside the middle of the array's west edge, next to the plates they serve. Third-metal lines over the column carry the plate nets, inn, inp, vcmx and vss, and second-metal strips bring each gate to its phase line.
- The transmission gates stand with their east sides aligned, from the array's head down past the opamp. Their pfet rings then lie one above the other, so the n-wells of neighbours are joined by a fill and the gates stand a tap spacing apart instead of a well spacing.
- The opamp's side with its inputs faces the channel, which keeps the summing nodes short. Its far-side pins that the stage also uses (vcm, vdd and vss) leave by nested routes round its west side.
- Every other join is made by the router of ag2_opamp (layout/ag2_route.tcl), with third metal north and south and fourth metal east and west. The router keeps the nets that carry signal (outputs, x1p, x1n, vx1, inputs and bottom plates) 2 um from the summing nodes and top plates. The first stage layout routed without this, and its extraction had 11 fF between inp and outn along the channel, worth 0.23% of gain error by itself.
- Third metal keeps 1.5 um from the array's outline, for the spacing from its MiM plates.
- Every port is labelled on metal in the top cell, and so are every plate net and inp and inn, which the benches and the parasitic figures reach by name.

The drawn parts against the stage's budget, from the sign-off figures of the cells:

.. list-table::
   :header-rows: 1

   * - part
     - budget (um2)
     - drawn (um2)
   * - capacitor array
     - 50,000
     - 50,820 (226.13 x 224.74 um)
   * - opamp, with Cs, decoupling, header, foot and replicas
     - 20,000
     - 17,328 (238.05 x 72.79 um)
   * - switches (52 cells; the equalizer is inside the opamp)
     - 8,000
     - 6,993
   * - routing and the space beside narrow cells
     - 14,000
     - 24,431
   * - ag2_stage
     - 92,000 (100,000 in the specification)
     - 99,572 (321.32 x 309.885 um)

Most of the routing figure is the gate column, whose width is set by the 48-finger gates while 20 of its 28 cells are 8 to 16 um wide.

The stage was drawn five times on the way to the area row and after it. Each figure is the outline printed by the layout build.

.. list-table::
   :header-rows: 1

   * - step
     - what changed
     - drawn outline
   * - 1
     - first stage: the 91,931 um2 array, one switch cell of each kind, the 485 um opamp, switch columns aligned on their west sides
     - 491.0 x 402.4 um = 197,590 um2
   * - 2
     - the 50,820 um2 array and a switch cell for each position; same opamp
     - 561.7 x 320.8 um = 180,190 um2
   * - 3
     - the 238 um opamp with its inputs facing the channel, far-side pins routed west of the columns
     - 326.9 x 320.8 um = 104,878 um2
   * - 4
     - transmission gates aligned east with joined n-wells, jog lanes of eight tracks, the channel tried from 10 um
     - 321.3 x 311.2 um = 99,980 um2
   * - 5
     - the top-plate resets on rste at 2 fingers, the bottom-plate resets back at 4 fingers
     - 321.3 x 309.9 um = 99,572 um2

The sizer plans the stage at 99,555 um2, 0.02% under the drawn outline (own_area_estimate, 0.97 to 1.03, read 0.9998 in a spec run of the sign-off on the committed stage). The array comes from its geometry procedures and the switch cells from ag2::plan::switch_size, which the layout build checks against every drawn switch cell to within two grid steps. The opamp's outline, the number of far-side pins and the channel height come from the drawn stage, through the committed figures below, because the opamp's placement is found in Magic and the channel by the router.

Extraction
----------

The stage is simulated on its own extraction. layout/extract.tcl extracts it flat with Magic and keeps every coupling capacitance, and layout/fingers.tcl gathers the fingers of each transistor into one instance of a finger with m and mult set to the finger count. The sign-off checks that this netlist matches the schematic and keeps Magic's capacitance. Magic's netlist of the present stage has 2,486 transistors, and a transient of the stage bench on it took 17.8 minutes at tt on the first layout (a run outside the sign-off), against about 70 s gathered. A first version gathered the fingers into one device of total width with nf fingers, as the schematic writes them. On the first layout it read 1.330 mA at tt where Magic's own netlist read 1.527 mA, because the kit's models choose their bin and their threshold shift by the instance's w. Gathered as one finger times m, the present stage reads as Magic's own netlist does, in two runs of the stage bench at tt outside the sign-off:

.. list-table::
   :header-rows: 1

   * - netlist of the present stage
     - gain_error_pct
     - gain_error_history_pct
     - residue_pct
     - idd_ma
   * - Magic's, one device per finger (2,486 transistors)
     - 0.13294
     - 0.28519
     - 0.17033
     - 1.4886
   * - gathered, one finger times m (142 transistors)
     - 0.13355
     - 0.28625
     - 0.17059
     - 1.4883

sizer/parasitics.tcl reads the gathered netlist and writes spec/ag2_parasitics.tcl (committed, generated, with the layout's commit in its first line): the wiring from each amplify summing node (inn with the C2 and C4 top plates of a set, inp with C3 and C1) to every other net, the nfet source and drain width on those nodes, the wiring between each capacitor's own plates, the drawn MiM devices and the plan figures above. `make parasitics` writes it again from a new layout. The sizer takes Cp as the mean summing-node wiring plus the nfet junctions at vcmx from its tables.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - summing-node wiring, s1 inn, s1 inp, s2 inn, s2 inp
     - 562, 591, 642, 599 fF
   * - nfet source and drain width on each summing node
     - 304 um (252 fF of junction at vcmx, tt)
   * - Cp of the drawn stage
     - 0.850 pF, against the 0.4 pF placeholder
   * - wiring between a capacitor's own plates
     - 203 to 205 fF for C1 to C4, 357 to 358 fF for CF1 and CF2
   * - beta from the sized network (placeholder Cp)
     - 0.2580
   * - beta from the extracted network (drawn MiM devices, plate wiring, drawn Cp)
     - 0.2526

The sizer still sizes with the placeholder. With the drawn Cp the opamp needs the next step of tail current (480 uA in place of 460 uA) and the sizer predicts 1.516 mA on average, over the 1.5 mA row, so it stops. The specification keeps `cp_source placeholder` until the summing-node wiring or the supply split changes, and the report prints the drawn Cp and both betas.

Rows on the extraction
----------------------

The stage rows are judged on the gathered extraction. The sign-off run of commit 684c053, with the output read where the next stage samples, 0.1 ns phase edges, a relative tolerance of 1e-4 and 40 mismatch samples at tt, read:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - gain_error_pct
     - 0.049
     - 0.024
     - 0.050
     - 0.1
   * - gain_error_history_pct
     - 0.053
     - 0.028
     - 0.060
     - 0.1
   * - residue_pct
     - 0.024
     - 0.017
     - 0.011
     -
   * - settle_error_pct
     - 0.056
     - 0.023
     - 0.055
     - 0.1
   * - idd_ma
     - 1.459
     - 1.417
     - 1.540
     - 1.5
   * - cm_end_mv
     - -77
     - -73
     - -92
     -

Over the 40 mismatch samples at tt the gain error reads 0.040% to 0.070% (mean 0.051%, worst sample 30) and the history up to 0.081%. Of the stage's rows in this table only the supply current misses, at ff_cold.

No row asks for mismatch samples at the other corners. signoff sim of the stage bench with 40 samples at each, outside the sign-off on the same build, read a gain error of 0.003% to 0.256% at ss_hot, 2 samples over 0.1% (worst sample 34), with the history over 0.1% in 12 samples (up to 0.757%) and the residue up to 0.522%. At ff_cold it read 0.042% to 0.058%, with the history up to 0.065%.

Figures elsewhere on this page that name an earlier run were read at the end of the amplify window, 1 ns later, with 0.2 ns phase edges and the default tolerance of 1e-3.

At ss_hot the residue read 0.170% in the sign-off run of commit 324d274, with 16 of each folding sink's 46 fingers under the stage-1 loop and the equalizer still opening at 8 ns. It had two parts. A copy of that run's stage deck with the inputs of periods 1 to 10 repeated in periods 11 to 20 reads, over periods 13 to 20, a gain error of 0.035%, a history of 0.118% and a residue of 0.084%, against 0.035%, 0.161% and 0.170% over periods 3 to 10. Periods 4 to 9 repeat in periods 14 to 19 within 0.15 mV, and period 3 differs from period 13 by 1.5 mV. So about half of that residue was the start-up (C2), because the history compares period 3 with period 7. In the same deck at ss_hot vx1 falls from 0.776 V in period 2 to 0.703 V in period 3 and 0.660 V in period 10, still moving 1 mV a period, and vg2 follows it through the vb2 replica. The first period pumps vx1 up, because the summing nodes start at 0 V in the operating point, x1p is driven to the supply, and the CF plates carry x1's level to vx1. The other half was a memory that the later periods kept: an output after a + output reads 1.6 mV higher than after a - output, in both sets and for both signs.

The memory comes from the outputs still moving when the equalizer opens. Copies of the same 20-period deck, each changed in one place, read over periods 13 to 20 at ss_hot:

.. list-table::
   :header-rows: 1

   * - copy
     - outputs' difference 8 ns into period 15's sample (mV)
     - residue_pct
     - gain_error_history_pct
   * - as extracted
     - 25.8
     - 0.084
     - 0.118
   * - equalizer held to 20 ns in place of 8 ns
     - 26.1
     - 0.003
     - 0.036
   * - hold switches four times as wide
     - 5.2
     - 0.058
     - 0.091

A copy that saves the inside of the opamp shows, in period 4 at ss_hot, the header node falling from 1.59 to 1.15 V and the foot rising from 0.03 to 0.30 V over about 10 ns after stage 2's power-down, while x1's difference reads 95 mV at 0.5 ns, 42 mV at 2 ns and 14 mV at 8 ns under the equalizer. At ss_hot x1 sits at 0.72 V, where the pfet of the equalizer's transmission gate has 0.72 V of Vsg and hardly conducts. The review of the change below found that stage 2's conduction is not the cause: with the header and foot pinned to vcm in sample, the outputs were still 27.7 mV apart at 8 ns. The outputs' difference first decays with about 2.0 ns (the sizer's hold model gives 0.92 ns), and x1's difference under the equalizer with about 5.5 ns once the outputs have settled (equalizer_tau is 1 ns). What is left on x1 when the equalizer opens decays in the sample loop, whose time constant reads 7.7, 10.4 and 5.8 ns at tt, ss_hot and ff_cold against the sizer's 3.6, 4.8 and 2.7 ns, and the part that remains at the end of sample is stored on CF with the sign of the previous output.

At tt and ff_cold the same change to the equalizer moves nothing (residue 0.026% and 0.017% against 0.024% and 0.019%), and the outputs' difference at 8 ns is 2.6 mV at tt and none at ff_cold. The equalizer now opens at 20 ns (next section). None of these copies is kept.

Gain of the ideal stage
-----------------------

The closed form 1 + (C1/C4 + C4/C1)/2 holds when each summing node is held at a fixed potential in both phases. tests/stage.test runs the stage bench on the sizer's own stage and array netlists with ideal switches, 1 pF units and such an opamp. With C1 20% above C4 in set 1 and 40% above in set 2, the sets read 2.01659 and 2.05707 against 2.01667 and 2.05714.

The opamp of this stage is fully differential. Its input common mode floats in amplify and its output common mode is held at vcm. With an ideal opamp of that kind the same test reads 1.99993 for both sets (the finite gain of 10^5 accounts for the rest), so the first-order and the second-order mismatch terms both cancel when the input common mode equals vcm. The first-order term e times the input common mode remains as an offset.

Benches
-------

Both benches run ten periods of 100 ns. Set 1 is active in odd periods and set 2 in even ones. Periods 1 and 2 are lead-in, and periods 3 to 10 are measured. The inputs of periods 1 to 10 have the signs - + + + - - + - - +, so from period 3 on each set sees +vid and -vid after a previous output of each sign. Each input steps in 40 ns before its period starts, while no input switch is closed.

The load on each output is an ideal capacitor of cload, connected in amplify and held at vcm for the rest of the period by ideal switches, as the next stage's reset would leave it. The mismatch is a capacitor of cmis times C across the labelled plate nets of C1 in each set.

Both benches read the output where an identical next stage samples it. That stage samples during this one's amplify window and opens its top plates on its own p1e, 97 ns into this stage's period: 1 ns before p2 falls and 0.5 ns before p2e starts to fall. The long window of the settle bench is read 1 ns before its p2 falls in the same way.

Every phase line and its complement is a source that moves linearly from rail to rail in 0.1 ns (0.08 ns from 10 to 90%), starting at the times of the port table. vinp, vinn, vcm and vcmx are ideal voltage sources and ibias is an ideal 20 uA sink. With these sources, the ideally switched load above and this edge, the gain-error rows hold at every corner and over the 40 mismatch samples at tt (Rows on the extraction, above).

They do not hold over mismatch at tt with ordinary sources or a real load in their place. Each of these changes, made alone and with the 0.1 ns edges, fails the gain error in some mismatch samples at tt: 10 ohm in series with vcm and with vcmx, 50 ohm in series with vinp and with vinn, or each load connected through the next stage's input gate (ag2_switch_tg_input on p2, held at vcm through ag2_switch_tg_bottom_reset). These failures were seen in mismatch draws other than the sign-off's 40. The benches have no case with these sources or this load, so the sign-off does not show them. A stage whose vcm and vcmx come from a reference buffer, whose inputs come from a previous stage or a 50 ohm source, or whose load is a real next stage, therefore misses the gain-error row in some mismatch samples at tt.

The gain error depends on the edge, above all on p1e's, with which the top plates of C1 and C4 let go of the summing nodes at the end of sample. signoff sim of the stage bench on the extraction, with the edge of every phase line changed in a scratch copy of commit 58dc961, read:

.. list-table:: Gain error against the phase-line edge (%)
   :header-rows: 1

   * - edge, rail to rail (ns)
     - 0.05
     - 0.1
     - 0.15
     - 0.2
   * - tt
     - 0.057
     - 0.049
     - 0.041
     - 0.031
   * - worst of the 40 samples at tt
     - 0.077
     - 0.070
     - 0.060
     - 0.059
   * - ss_hot
     - 0.023
     - 0.024
     - 0.025
     - 0.027
   * - ff_cold
     - 0.041
     - 0.050
     - 0.088
     - 0.126
   * - ff_cold, history
     - 0.048
     - 0.060
     - 0.095
     - 0.136

Slower edges fail the gain error at ff_cold. With p1e's edge alone at 0.5 ns and the others at 0.2 ns, a copy of the ff_cold deck read 0.231%. Sharper edges raise the gain error at tt, but in these runs, with the benches' ideal sources and load, no sample at tt failed at any edge down to 0.05 ns.

At ff_cold the gain error also depends on what drives the inputs at p1e's edge. Copies of the ff_cold deck (reltol 1e-4, not kept) read 0.050% from the bench's ideal sources and 0.035% through 50 ohm with 0.1 ns edges. With 0.2 ns edges they read 0.126% from the ideal sources, 0.116% through 1 ohm, 0.113% through 50 ohm with 10 pF on each input and 0.046% through 50 ohm alone.

The sign-off simulates with a relative tolerance of 1e-4 (signoff/ag2.toml). The same copies at ff_cold with 0.1 ns edges read 0.065% at 1e-3, 0.050% at 1e-4 and 0.051% at 1e-5, and 0.053% at 1e-4 with half the time step. With 0.2 ns edges they read 0.166, 0.126 and 0.121%. The waveforms are written to 12 digits, because 5 us into the long window 7 digits print two steps less than 0.1 ps apart at one time.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - definition
   * - gain_error_pct
     - stage
     - worse set of abs(G - 2)/2, with G the slope between the means of the set's +vid and -vid outputs where the next stage samples
   * - gain_error_history_pct
     - stage
     - worst over both sets of the four pairings of a +vid output after a previous + or - with a -vid output after a previous + or -
   * - idd_ma
     - stage
     - average supply current over periods 3 to 10
   * - offset_mv
     - stage
     - output offset of the worse set, (V+ + V-)/2
   * - cm_end_mv
     - stage
     - output common mode from vcm where the next stage samples, the largest over the measured periods
   * - settle_error_pct
     - settle
     - worst abs(V - Vref)/abs(Vref) over the measured periods, with V read where the next stage samples and Vref read 1 ns before p2 falls in a window ten times as long
   * - settle_time_ns
     - settle
     - longest time from p2 until the output stays within 0.1% of its value 2 ns before the next input steps in, read on the long run
   * - tau_ns
     - settle
     - largest time constant fitted to the long run's envelope between 5% and 0.5% of that value (doc/settling.rst); each period's fit and time to 0.1% are printed as comments
   * - slew_v_per_us
     - settle
     - steepest differential output slope from 2 ns after p2, once the feedback switches have closed
   * - cm_recovery_ns
     - settle
     - longest time from p2 until the output common mode stays within 10 mV of vcm, or the whole window

Start-up
--------

Every transient bench starts from the DC operating point, where the summing nodes float and stage 1 can rail. tests/startup.test runs six periods of the stage bench on the extraction at tt three times: from the operating point, and with the outputs, the stage-1 outputs and the summing nodes set to vdd or to ground by .ic. The outputs at the end of periods 3 to 6 must differ from the first run's by less than 1 mV, and do (figures below), so the stage reaches its periodic state within the two lead-in periods at tt.

The same three runs at the other corners, outside CI with the sign-off's headers, before the stage-1 loop was mended:

.. list-table::
   :header-rows: 1

   * - corner
     - from vdd
     - from ground
   * - tt
     - 0.061 mV
     - 0.596 mV
   * - ss_hot
     - 3.734 mV
     - 9.823 mV
   * - ff_cold
     - 0.023 mV
     - 0.271 mV

At ss_hot the stage still carried its start into periods 3 to 6. With 16 of 46 sink fingers under the stage-1 loop, the equalizer held to 20 ns and 0.1 ns phase edges, tests/startup.test reads 0.041 and 0.036 mV at tt, and at ss_hot 3.480 mV from vdd and 0.776 mV from ground (a listed miss of the tests), while from the operating point period 3 now reads within 0.21 mV of period 13. The start from vdd is what remains of C2: vx1 follows the same slow path from either start. The crossings have not been run from the rails.

The equalizer held to 20 ns
---------------------------

The equalizer (peq) is high from 0 to 20 ns of every period, in place of 8 ns, so that the outputs' fall at the start of sample is over before x1p and x1n are let go. The tie between vg2 and vb2 keeps its own 2 ns (tie_time), so no device changed. The change went to a fresh reviewer first (doc/design_review.rst, E1 to E7). In the reviewer's copies of the stage bench's deck on the extraction, an equalizer edge swept from 8 to 36 ns at ss_hot read, over periods 3 to 10:

.. list-table::
   :header-rows: 1

   * - equalizer edge (ns)
     - 8
     - 12
     - 16
     - 20
     - 24
     - 28
     - 36
   * - gain_error_history_pct
     - 0.161
     - 0.093
     - 0.045
     - 0.037
     - 0.037
     - 0.052
     - 0.101
   * - residue_pct
     - 0.170
     - 0.099
     - 0.050
     - 0.013
     - 0.019
     - 0.042
     - 0.067

20 ns sits in the flat part from 16 to 28 ns. Later than that, the sample loop has too little of the 48 ns left. At tt and ff_cold the edge moves the gain error and the history by less than 0.005%. Stronger hold or equalizer switches at the old edge did less. Over periods 13 to 20 of the 20-period deck, switches four times as wide left 0.058% of residue (hold) and 0.051% (equalizer), and both together 0.028%, against 0.003% with the 20 ns edge.

The sizer's residue model still takes the hold's and the sample loop's time constants from its own tables, which read 2 to 2.2 times faster than the extraction (above). With the 20 ns edge it predicts 2e-9% at ss_hot against 0.013% measured, so its residue check cannot fail yet. Fitting those two rates is open work (review finding E5).
