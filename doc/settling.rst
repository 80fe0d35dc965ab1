Loop model and settling prediction
==================================

The sizer sizes the opamp with a two-stage small-signal model (stage-1 output, output, and the tap between the nulling resistor and Cc). Against the extracted opamp that model read the open-loop phase margin 15 to 17 deg high at every corner. The sizer's predictions now use a drawn model with two additions, and the settle bench compares the time-domain figures of that model with the extracted stage.

Drawn model
-----------

- The folding node. The input pair's current meets the NMOS cascode at a node that holds the pair's and the sinks' drains and the cascode's source. Its pole, gm3 over that capacitance, sits at 580 MHz at tt (460 MHz at ss_hot, 680 MHz at ff_cold) and takes 13 to 15 deg at the open-loop crossover. The cascode's source side is taken as its whole gate capacitance plus a drain's junction again, from the gm/Id tables.
- The stage's switch junctions. The loop figures also carry both sets' error gates on each stage-1 output and the idle set's feedback gates on each output, whose active twin the load already counted. At tt that is 24 and 48 transmission-gate fingers of about 6.5 fF each. They entered after the stage with an ideal two-pole opamp settled 1.093 times slower than the model (finding W5), and with them it reads 0.963 of the model.
- The drawn wiring. layout/extract.tcl extracts ag2_opamp on its own beside ag2_stage, and sizer/parasitics.tcl writes each one's wiring on the stage-1 outputs and on the outputs, and the coupling between each output and its nulling node, into spec/ag2_parasitics.tcl. The open-loop figures take the opamp's own wiring, as the AC bench has it. The loop figures take the stage's, which adds the routes to the CF and feedback gates. The coupling from each output to its nulling node adds to Cc. The wiring outside the opamp replaces the 0.1 pF placeholder on each output.

.. list-table:: Open-loop figures of the extracted opamp and the drawn model
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - phase margin measured (deg)
     - 32.3
     - 36.7
     - 24.2
   * - drawn model (deg)
     - 34.7
     - 37.5
     - 26.0
   * - sizing model (deg)
     - 49.4
     - 51.8
     - 41.2
   * - unity gain measured (MHz)
     - 128.3
     - 95.5
     - 166.9
   * - drawn model (MHz)
     - 131.2
     - 99.7
     - 166.0
   * - gbw_ratio
     - 0.978
     - 0.978
     - 0.974
   * - wiring on the stage-1 outputs, opamp / stage (fF)
     - 170 / 341
     -
     -
   * - wiring on the outputs, opamp / stage (fF)
     - 274 / 601
     -
     -

The measured figures are from a full sign-off run of commit d2292e3 in the working tree, where the bench's load takes the drawn wiring outside the opamp (0.33 pF on each output in place of the 0.1 pF placeholder). With the placeholder load, in the sign-off run of .ci/run on a clean clone of commit 731fc28, the opamp read 32.8, 37.2 and 24.6 deg and gbw_ratio 0.93 to 0.94. The opamp bench prints the predicted margin beside the measured one and their difference (phase_margin_delta_deg, -2.4, -0.8 and -1.8 deg).

The sizer still sizes with the sizing model, and every prediction (GBW, unity gain, margins, noise, the time-domain figures) comes from the drawn model. In the drawn model the present sizing misses two of its own targets. The loop's margin is 61.7, 63.7 and 56.5 deg at tt, ss_hot and ff_cold against the 65 deg target, and the loop's time constant is 4.58 ns at ss_hot against 4.23 ns. Sized for both in the drawn model before the stage's switch junctions were counted, the opamp needed 2.0 mA on average, over the supply row, so the sizer stops. The report prints each corner's drawn figures beside the targets (finding W1 of the design review).

Time-domain prediction
----------------------

sizer/settle.tcl runs the drawn model in the amplify loop at each corner, with beta from the sized network and the stage's load, from the held output at vcm to the full differential step of 1 V. Both halves are run, driven by one input pair. Large signals are limited where the circuit limits them:

- the pair's current to half the tail either way;
- each stage-2 driver's current to its bias downward, so a rising output is pulled up by its PMOS load alone;
- each stage-1 output to its swing, from the folding node plus the NMOS cascode's Vdsat to the PMOS cascode's source less its Vdsat.

The common mode is left free, since its own loop is slow against the slewing. The sizer writes to prediction.tcl the fitted time constant (settle_tau_ns), the time to 0.1% from the start of amplify (settle_time_ns) and the slew time, until the output is first within 10% of its target (slew_ns).

The time constant of a transient, measured or modelled, is fitted by one procedure (settle_model::fit_tau). The error's envelope is its largest magnitude from each time on. The fit takes the error where the envelope lies between 5% and 0.5% of the final value, resamples it at a hundredth of that span and fits it by linear prediction of order two (Prony's method) with a lag of a tenth of the span. The two roots give the decay's two slowest modes. A ringing decay gives its envelope's time constant. Of two real modes, the one that carries more of the error in the band is taken, so a small slow tail cannot set the figure. The time to the band is the last entry into 0.1% of the final value.

The band's edges are set by the circuit. Below 5% the input pair is linear (12.5 mV across it with beta of a quarter), so the slewing is over. The lower edge stays above the slow differential wave of the extracted stage, which reaches 0.12 to 0.17% of the final value (see below). An earlier fit of ln(envelope) between 2% and 0.2% had one peak of the envelope in its band at most corners and jumped between peaks, and it read the model's time constant as 4.74, 2.16 and 1.67 ns where the model's poles give 3.11, 3.83 and 2.88 ns.

tests/settle.test runs the model's linear transient against ngspice's of the same circuit of controlled sources (2.592 ns fitted in both, 18.95 ns to 0.1% in both). It also runs the drawn stage's schematic at tt with ag2_opamp replaced by an ideal two-pole stand-in of known gm1, Cc and second pole (tests/cases/two_pole_opamp.spice), as the settle bench's ten-times run, against the model with beta from the sized capacitors and the switch junctions that the drawn loop model counts. With the 0.1 ns phase edges the stage reads 2.592 ns against the model's 2.689 ns (0.964) and 19.66 ns to 0.1% against 16.38 ns (1.20). Without the junctions the model read 2.370 ns (1.093). Adding 0.4 pF to the summing node moves the model by under 1%, and a trial with the feedback network's switch resistance did not close the time to 0.1% either (finding W5). It also fits a 3 ns decay with a 0.15% wave at 16 MHz added, the size of the extracted stage's slow wave. The fit reads 2.687 ns there, 10% fast, and that case is a listed miss of the tests.

Settle bench
------------

The settle bench fits the time constant and times the band on the ten-times window of every measured period, and prints the slowest of each with its ratio to the prediction, and each period's fit and time as comment lines. The settled value is the one 2 ns before the next period's input steps in. Before, the band was timed against the window's end, and the input's step 442 ns into the window disturbed the output by up to 4.5 mV for 15 ns. The settling time then read 444 ns at every corner.

.. list-table:: Settling on the extraction (signoff sim of the settle bench at tt, ss_hot and ff_cold on the extraction of commit e53cfdf's layout, with the fit of this page; the predictions are those of the sizer with the stage's switch junctions, which did not change the sizes)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - tau measured, slowest period (ns)
     - 3.58
     - 4.87
     - 2.01
   * - tau measured, periods 4 to 10 (ns)
     - 2.28 to 3.58
     - 3.22 to 3.35
     - 1.51 to 2.01
   * - tau predicted (ns)
     - 3.45
     - 4.26
     - 3.17
   * - tau_ratio (0.9 to 1.1)
     - 1.038
     - 1.142
     - 0.635
   * - time to 0.1% measured (ns)
     - 49.9
     - 59.1
     - 35.5
   * - time to 0.1% predicted (ns)
     - 28.7
     - 32.3
     - 30.2
   * - settle_time_ratio (0.9 to 1.1)
     - 1.739
     - 1.830
     - 1.175

These figures are from before the stage-1 loop was mended (next section). Without the junctions the model read 3.11, 3.83 and 2.88 ns and 27.8, 29.6 and 28.9 ns. At ss_hot the slowest fit is the first measured period (period 3, 4.87 ns), while periods 4 to 10 read 3.22 to 3.35 ns. The ten-times run is not yet periodic in period 3. Its output common mode ends the long windows of periods 1 and 2 at 217 and 194 mV over vcm at tt (12 and 209 mV at ss_hot), and period 3's at 93 mV under vcm at tt (54 mV at ss_hot), where periods 4 to 10 end at 67 to 72 mV (62 to 64 mV) under it.

The loop itself is close to the model at tt. Fitted from the 5% point for 20 ns, periods 4 to 9 ring at 50 to 52 MHz with a 3.3 to 3.6 ns envelope, and the model without the switch junctions rings at 54 MHz with 3.11 ns. The model's linear step overshoots by 5.1%, and the stage's by 4.5 to 4.8%. The model's large-signal step overshoots by 16%, which the stage does not, so the model's slewing is not yet right. At ff_cold the stage decays faster than the model and does not ring after its first overshoot (9.9%, against 9.5% for the model's linear step). There the slow wave below reaches 0.35% of the final value, close to the fit band's lower edge of 0.5%, so the fitted figure at ff_cold carries more of the wave than at tt.

The tail is not close. After the first overshoot the extracted stage's differential output carries a slow wave of 0.12 to 0.17% of 1 V, with a period of about 60 ns, whose sign changes from period to period. At tt it holds the time to 0.1% at 45 to 50 ns in six of eight periods, where the model's 27.8 ns would otherwise be met. The common mode swings between 140 and 50 mV under vcm over the same time (findings O1 and O2 of the review). The opamp sized for beta of a third (the fault below) shows much less of it at tt, where it settles in 28.7 ns against a predicted 29.0 ns.

The wave is the stage-1 common-mode loop ringing. It stays with cmis = 0 (signoff sim of the settle bench at tt with --at cmis=0: 48.9 ns to 0.1%, settle_error_pct 0.086%), so it does not come from the C1 mismatch. A copy of that run's ten-times deck, saving x1p, x1n, vx1 and vg2 as well, shows in period 4:

- x1's common mode, which sits 15 mV over vx1 in sample, rises to 54 mV over it 19 ns into amplify, falls to 6 mV at 46 ns, rises to 23 mV at 73 ns and ends at 17 mV. That is a ring of about 17 MHz that undershoots by 30%, as a loop of 42 to 44 deg would, and the review of the stage-1 pair measured 41 to 44 deg at 16 to 20 MHz for that loop in amplify (R7).
- The outputs' common mode follows it through stage 2 (147 mV under vcm at 22 ns, 51 mV at 52 ns, 82 mV at 79 ns, 70 mV at the end), and vg2 with it.
- The differential output follows the output common mode: 0.10% over its final value at 40 to 52 ns and 0.03% under it at 73 ns. Relative to the final value the error has the same sign in every period, whatever the output's sign.

Further copies of the same deck, each changed in one place, look for what starts the ring (period 4, x1's common mode against vx1):

- As extracted, x1 falls from 15 mV over vx1 to 59 mV under it within 0.2 ns at p1's fall (48 ns into the period), is back at 18 mV under it 1 ns later, and then rises during the slewing to 54 mV over it at 19 ns into amplify.
- With stage 2's header and foot turned on 1 ns after the set's p1 switches open, the two edges part. The plates' switches move x1 by 22 mV and stage 2's turn-on by about 50 mV, each recovered within 1 ns, and the peak at 19 ns is still 54 mV. So neither edge starts the ring.
- With the outputs' common mode held by an ideal 50 mS servo inside the stage (within 9 mV of vcm), x1 still peaks at 45 mV and rings longer (1 mV at 34 ns, 29 mV at 52 ns, 11 mV at 73 ns), and the differential wave shrinks to about 0.05%. The outputs' common mode passes the wave on to the difference, but does not start it.

The ring therefore starts during the slewing itself, while x1p and x1n are 0.15 to 0.26 V apart and the sensing pairs are far from balance, and the stage-1 loop's low margin (O3, 25.8 deg in sample on the extraction at tt) lets it ring. Mending that margin is what the time to 0.1% waits for. None of these copies was kept.



With the stage-1 loop mended
----------------------------

With 16 of each sink's 46 fingers under the stage-1 loop (doc/opamp.rst), the loop's margin in sample rose from 25.8, 32.2 and 21.9 deg to 62.6, 68.3 and 58.9 deg, and the slow wave above is gone. The sign-off run of commit 684c053 (the output read where the next stage samples, 0.1 ns phase edges, a relative tolerance of 1e-4) read:

.. list-table:: Settling on the extraction (sign-off run of commit 684c053)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - tau measured, slowest period, period 3 at every corner (ns)
     - 3.18
     - 6.40
     - 2.70
   * - tau measured, periods 4 to 10 (ns)
     - 2.62 to 2.99
     - 4.85 to 4.97
     - 2.09 to 2.48
   * - tau predicted (ns)
     - 3.45
     - 4.26
     - 3.17
   * - tau_ratio, slowest period (0.9 to 1.1)
     - 0.921
     - 1.502
     - 0.851
   * - periods 4 to 10 over the prediction
     - 0.76 to 0.87
     - 1.14 to 1.17
     - 0.66 to 0.78
   * - time to 0.1% measured, slowest period (ns)
     - 32.0
     - 34.2
     - 24.8
   * - time to 0.1% measured, periods 4 to 10 (ns)
     - 23.4 to 30.5
     - 32.7 to 34.2
     - 22.6 to 24.2
   * - time to 0.1% predicted (ns)
     - 28.7
     - 32.3
     - 30.2
   * - settle_time_ratio, slowest period (0.9 to 1.1)
     - 1.114
     - 1.058
     - 0.824
   * - settle_error_pct (0.1% row)
     - 0.056
     - 0.023
     - 0.055

predict_tau is missed at every corner. The printed tau_ratio is the slowest period's, which is period 3 at every corner, and period 3 still carries the start-up from the operating point (finding C2; doc/stage.rst, Start-up). Only that figure holds the row, at tt. In periods 4 to 10 the stage's time constant is 0.76 to 0.87 of the model's at tt, 1.14 to 1.17 at ss_hot and 0.66 to 0.78 at ff_cold. predict_settle is met at ss_hot and missed at tt and ff_cold. At tt the slowest period is period 3, and periods 4 to 10 read 0.81 to 1.06 of the model, the + outputs of periods 4, 7 and 10 at 0.81 to 0.85. In the periodic state the model is slower than the stage at tt and ff_cold and faster at ss_hot. The opamp bench points the same way at ss_hot, where its open-loop margin reads 31.3 deg against the model's 37.5 deg (30.4 against 34.7 at tt, 25.6 against 26.0 at ff_cold). The supply current, which carries stage 2's, reads 0.99, 0.96 and 1.04 of the sizer's at tt, ss_hot and ff_cold, and stage 2's current moves with x1's level, which the stage-1 loop holds 13 to 20 mV over vx1 in sample. A model at stage 2's real current is the next step for both rows. A first trial, run on a scratch copy of the sizer and not kept, took the vx1 branch's feed (mb8, 0.19 to 0.43 V across it), vbn1's feed (mb2) and the sensing pairs' feed (mc5) at their own Vsd from the tables, and found x1's level where the loop's diode takes what the feed gives. It put vx1 at 0.690, 0.654 and 0.712 V (the stage reads 0.692, 0.658 to 0.666 and 0.714 to 0.719 V) and x1 16.6, 18.3 and 15.1 mV over it (14.8, 12.9 and 19.5 mV in the cmloop bench's operating point), but stage 2's current at that level read 0.99, 0.85 and 1.02 mA against the 0.82, 0.69 and 0.96 mA that the stage draws in amplify. The foot switch's drop under stage 2, which the model leaves out, is one term it still lacks.

Phase margin and the jumps
--------------------------

The time to 0.1% jumps where a ringing peak leaves the band. In the drawn model with the stage's switch junctions, with the nulling resistor moved from 0.8 to 1.3 times its size at each corner (a run of the sizer's procedures on this commit's sizing, not kept):

- tt (61.7 deg) sits 0.7 deg above a jump, from 32.8 ns at 60.8 deg to 28.7 ns at 61.3 deg;
- ss_hot (63.7 deg) sees no jump between 61.8 and 66.4 deg, where the time falls from 33.2 to 28.8 ns, fastest above 66 deg;
- ff_cold (56.5 deg) sees no jump between 55.2 and 58.5 deg (30.5 to 29.6 ns).

Before the junctions were counted, tt (63.8 deg) saw no jump between 61.9 and 66.5 deg, and ss_hot (65.7 deg) sat 1 deg below a jump at 66.5 deg.

The sizer does not yet move a corner away from a jump.

The beta-third fault
--------------------

tests/faults/beta_third.patch makes the sizer's beta from the network read 1/3, so the opamp is sized for it (a 300 uA tail and 1.73 pF Cc in place of 460 uA and 2.04 pF) and every prediction uses it, while CF is still sized from the specified quarter. Two [[fault]] entries hold it to predict_tau and predict_settle. Both rows still miss on the clean stage, so the faults cannot be caught yet, and they stay on the open list. The sign-off run of commit 684c053 read tau_ratio 1.202, 1.392 and 0.963 and settle_time_ratio 1.215, 1.201 and 0.986 on the patched copy at tt, ss_hot and ff_cold, against 0.921, 1.502 and 0.851 and 1.114, 1.058 and 0.824 on the clean stage. In periods 4 to 10 the patched copy's time constant at tt reads 1.15 to 1.20 of its own prediction.

The paragraphs below are from before the stage-1 loop was mended.

In runs of the settle bench on the patched copy's extraction (signoff sim at each corner, with the fit of this page and the stage's switch junctions in the patched sizer's model) tau_ratio read 0.966, 1.100 and 0.803, and settle_time_ratio 0.960, 1.162 and 0.937, at tt, ss_hot and ff_cold. The patched stage meets both rows at tt, and its model is no further from it than the clean stage's is from the clean model. The patched opamp settled better than the clean one: 0.066%, 0.259% and 0.045% of settle_error_pct against 0.091%, 1.102% and 0.066%.

The fitted time constant cannot see this fault while the loop rings. With the stage-1 pole p1 and the second pole p2, a loop of crossover wc has closed-loop poles at s^2 + p2 s + p2 wc = 0. Where they are complex (wc above p2/4, which holds at every corner), their real part is p2/2 whatever wc is, so beta changes the ringing frequency and not the envelope. The patched opamp rings at a lower frequency and decays at the same rate. A figure that follows beta is 1/wc = 2 sigma / (sigma^2 + wd^2), from the fitted decay sigma and ringing wd of the same pair. From the same fits (a copy of the fit that keeps both roots, run on the waveforms of the table above) it reads as follows, and the bench does not print it yet (finding W4 of the review).

.. list-table:: 1/wc from the fitted pair (ns)
   :header-rows: 1

   * - run
     - tt
     - ss_hot
     - ff_cold
   * - model's transient
     - 2.91
     - 3.99
     - 2.05
   * - stage, periods 4 to 10
     - 2.99 to 3.77
     - 3.67 to 3.82
     - 2.34 to 2.41
   * - stage, period 3
     - 4.01
     - 4.87
     - 2.41

At tt the fitted pair of period 10 is real, and the sum of its two time constants is given. On the patched copy at ss_hot the pairs of four periods are real with one slow root, and the figure scatters from 3.2 to 18.7 ns.

