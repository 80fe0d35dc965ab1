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
   * - p1, p1b, p2, p2b
     - in
     - opamp phases, every period
   * - peq, peqb
     - in
     - stage-1 output equalizer, high from 0 to 8 ns of every period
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
     - vcmx on rst
   * - sN_c4_top
     - inp on p1e
     - inn on p2e
     - vcmx on rst
   * - sN_c2_top (with CF1)
     - inn on p1
     - inn on p2e
     - vcmx on rst
   * - sN_c3_top (with CF2)
     - inp on p1
     - inp on p2e
     - vcmx on rst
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
     - 1
     - reset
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
     - 48
     - the feedback gate (below)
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

The bottom-plate reset takes at least the feedback gate's fingers. The outputs fall back to vcm when p2 ends, 1 ns before the idle set's reset lets go, and the feedback gate's drain-source capacitance (108 fF in the extraction of the 48-finger cell) throws that step onto the idle set's C1 and C4 bottom plates. The summing nodes have no DC path after the reset, so whatever is left of the step at that moment is charge that reaches the next output. With a 4-finger reset the extracted stage read a residue of 0.89% of the previous output at tt, and with 48 fingers 0.16%. The cell is no wider than the feedback gate, so the column does not grow.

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

Over the 40 mismatch samples at tt, 2 read over 0.1% with a cell for each position (0.007% to 0.111%, worst sample 18). The open list records 4 with one cell of each kind (up to 0.50%, also sample 18).

At ff_cold the output read at the end of the ten-times window moves too, from a gain of 1.9971 to 1.9922, so most of the loss is not settling. Single positions were put back into the 48-finger cell in separate ff_cold runs of the stage bench. The input gates took the gain error from 0.385% to 0.181%, and the C1 and C4 input gates alone to 0.201%. The CF gates to x1 took it to 0.294%, the C1 and C4 reset gates to 0.325%, and the others moved it by less than 0.03%. A 0.26 pF capacitor from each C1 and C4 bottom plate to vss, about the junctions of the 40 input-gate fingers removed there, took it to 0.313%. Those plates sit on the outputs in amplify, and there the output common mode swings 150 to 170 mV under vcm in both versions. We suspect the ff_cold loss comes from that common-mode problem (finding O1 of the design review) rather than from the gates' resistance, but no run has shown it.

A set's summing-node switches are closed by its own p1e, p1 and p2e only, which never overlap the other set's.

The summing-node switches let go of the opamp inputs on p2e, 0.5 ns before the feedback gates open on p2. When all of them opened on one edge, the channel charge of the 48-finger feedback gates, which follows the output level, stepped the outputs by 30 to 50 mV, and C1 and C4 carried that step onto the opamp inputs before their top-plate switches were off. The inputs float from then until the next set connects at p1, so about 45 mV per volt of the previous output stayed on the opamp's input capacitance and entered the next sample. In a tt run of the stage bench on the reworked opamp this was 0.29% of the previous output. With p2e the same run read under 0.02%. The output is still driven by the opamp between p2e and p2 with its inputs floating, so the next stage sees the settled value. A switch closed by a reset phase would overlap by the 1 ns guards and share the finished set's charge with the fresh one. Between p1's fall and p2's rise the C2 and CF1 net floats for 2 ns and keeps its charge.

The sizer sizes the CF outer-plate positions like the others: the sample-phase switch to x1 for its share of the sample time constant, and the switch to vx1 for its share of the reset time constant, both loaded by CF and passing the stage-1 level (0.6 to 0.8 V in the specification). The sizer stops if the opamp's vx1 leaves that range at any corner.

vx1
---

vx1 is the opamp's stage-1 common-mode reference (the diode node that the stage-1 loop compares x1p and x1n with), brought out as a port and decoupled by an nfet gate capacitor to vdd (doc/opamp.rst). CF1 and CF2 of both sets meet on it, so their differential charges cancel there. What is left each period is a common-mode charge, which the sizer takes as 2 CF times the sum of a 10 mV stage-1 output offset and a 21 mV summing-node shift in amplify. The capacitor holds the step from that charge to 50 mV at its weakest corner, which takes 11.8 pF.

Gain of the ideal stage
-----------------------

The closed form 1 + (C1/C4 + C4/C1)/2 holds when each summing node is held at a fixed potential in both phases. tests/stage.test runs the stage bench on the sizer's own stage and array netlists with ideal switches, 1 pF units and such an opamp. With C1 20% above C4 in set 1 and 40% above in set 2, the sets read 2.01659 and 2.05707 against 2.01667 and 2.05714.

The opamp of this stage is fully differential. Its input common mode floats in amplify and its output common mode is held at vcm. With an ideal opamp of that kind the same test reads 1.99993 for both sets (the finite gain of 10^5 accounts for the rest), so the first-order and the second-order mismatch terms both cancel when the input common mode equals vcm. The first-order term e times the input common mode remains as an offset.

Benches
-------

Both benches run ten periods of 100 ns. Set 1 is active in odd periods and set 2 in even ones. Periods 1 and 2 are lead-in, and periods 3 to 10 are measured. The inputs of periods 1 to 10 have the signs - + + + - - + - - +, so from period 3 on each set sees +vid and -vid after a previous output of each sign. Each input steps in 40 ns before its period starts, while no input switch is closed.

The load on each output is an ideal capacitor of cload, connected in amplify and held at vcm for the rest of the period, as the next stage's reset would leave it. The mismatch is a capacitor of cmis times C across the labelled plate nets of C1 in each set.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - definition
   * - gain_error_pct
     - stage
     - worse set of abs(G - 2)/2, with G the slope between the means of the set's +vid and -vid outputs at the end of amplify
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
     - output common mode from vcm at the end of amplify, the largest over the measured periods
   * - settle_error_pct
     - settle
     - worst abs(V48 - Vref)/abs(Vref) over the measured periods, with Vref at the end of a window ten times as long
   * - settle_time_ns
     - settle
     - longest time from p2 until the output stays within 0.1% of Vref, read on the long run
   * - slew_v_per_us
     - settle
     - steepest differential output slope from 2 ns after p2, once the feedback switches have closed
   * - cm_recovery_ns
     - settle
     - longest time from p2 until the output common mode stays within 10 mV of vcm, or the whole window
