Loop model and settling prediction
==================================

The sizer sizes the opamp with a two-stage small-signal model (stage-1 output, output, and the tap between the nulling resistor and Cc). Against the extracted opamp that model read the open-loop phase margin 15 to 17 deg high at every corner. The sizer's predictions now use a drawn model with two additions, and the settle bench compares the time-domain figures of that model with the extracted stage.

Drawn model
-----------

- The folding node. The input pair's current meets the NMOS cascode at a node that holds the pair's and the sinks' drains and the cascode's source. Its pole, gm3 over that capacitance, sits at 580 MHz at tt (460 MHz at ss_hot, 680 MHz at ff_cold) and takes 13 to 15 deg at the open-loop crossover. The cascode's source side is taken as its whole gate capacitance plus a drain's junction again, from the gm/Id tables.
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

The sizer still sizes with the sizing model, and every prediction (GBW, unity gain, margins, noise, the time-domain figures) comes from the drawn model. In the drawn model the present sizing misses two of its own targets. The loop's margin is 63.8, 65.7 and 58.4 deg at tt, ss_hot and ff_cold against the 65 deg target, and the loop's time constant is 4.51 ns at ss_hot against 4.23 ns. Sized for both in the drawn model, the opamp needs 2.0 mA on average, over the supply row, so the sizer stops. The report prints each corner's drawn figures beside the targets (finding W1 of the design review).

Time-domain prediction
----------------------

sizer/settle.tcl runs the drawn model in the amplify loop at each corner, with beta from the sized network and the stage's load, from the held output at vcm to the full differential step of 1 V. Both halves are run, driven by one input pair. Large signals are limited where the circuit limits them:

- the pair's current to half the tail either way;
- each stage-2 driver's current to its bias downward, so a rising output is pulled up by its PMOS load alone;
- each stage-1 output to its swing, from the folding node plus the NMOS cascode's Vdsat to the PMOS cascode's source less its Vdsat.

The common mode is left free, since its own loop is slow against the slewing. The sizer writes to prediction.tcl the fitted time constant (settle_tau_ns), the time to 0.1% from the start of amplify (settle_time_ns) and the slew time, until the output is first within 10% of its target (slew_ns).

The time constant of a transient, measured or modelled, is fitted by one procedure (settle_model::fit_tau). The error's envelope is its largest magnitude from each time on. ln(envelope) is fitted by least squares between 2% and 0.2% of the final value, at the envelope's peaks where there are three or more, and else at every point where it steps down. The time to the band is the last entry into 0.1% of the final value.

tests/settle.test runs the model's linear transient against ngspice's of the same circuit of controlled sources (1.256 against 1.253 ns fitted, 18.95 ns to 0.1% in both).

Settle bench
------------

The settle bench fits the time constant and times the band on the ten-times window of every measured period, and prints the slowest of each with its ratio to the prediction. The settled value is the one 2 ns before the next period's input steps in. Before, the band was timed against the window's end, and the input's step 442 ns into the window disturbed the output by up to 4.5 mV for 15 ns. The settling time then read 444 ns at every corner.

.. list-table:: Settling on the extraction (signoff sim of the settle bench at commit d2292e3's sizer and bench, and the same figures in the full sign-off run of that commit)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - tau measured (ns)
     - 2.45
     - 5.72
     - 5.51
   * - tau predicted (ns)
     - 4.74
     - 2.16
     - 1.67
   * - tau_ratio (0.9 to 1.1)
     - 0.516
     - 2.654
     - 3.300
   * - time to 0.1% measured (ns)
     - 49.9
     - 59.1
     - 35.5
   * - time to 0.1% predicted (ns)
     - 27.8
     - 29.6
     - 28.9
   * - settle_time_ratio (0.9 to 1.1)
     - 1.794
     - 1.994
     - 1.229

Both rows miss at every corner and stay on the open list. The slewing and the first overshoot are close: at tt the model crosses the target at 10 ns with 15% overshoot, and the stage at about 11 ns with 4%. The tail is not. After the first overshoot the extracted stage's differential output wanders by up to 0.07% of 1 V for 100 ns while its common mode swings between 140 and 50 mV under vcm, so the last part of the transient is set by the common mode, which the model leaves out (findings O1 and O2 of the review). The fitted time constant also jumps where the envelope has two peaks in the fit band or three, as it does in the model at ff_cold.

Phase margin and the jumps
--------------------------

The time to 0.1% jumps where a ringing peak leaves the band. In the drawn model, with the nulling resistor moved from 0.8 to 1.3 times its size at each corner:

- tt (63.8 deg) sees no jump between 61.9 and 66.5 deg (27.4 to 27.9 ns);
- ss_hot (65.7 deg) sits 1 deg below a jump, from 28.6 ns at 66.2 deg to 23.8 ns at 66.7 deg;
- ff_cold (58.4 deg) sees no jump between 57.1 and 60.5 deg (27.9 to 29.3 ns).

The sizer does not yet move a corner away from a jump.

The beta-third fault
--------------------

tests/faults/beta_third.patch makes the sizer's beta from the network read 1/3, so the opamp is sized for it (a 300 uA tail and 1.73 pF Cc in place of 460 uA and 2.04 pF) and every prediction uses it, while CF is still sized from the specified quarter. Two [[fault]] entries hold it to predict_tau and predict_settle. Both rows already miss on the clean stage, so the faults cannot be caught yet, and they stay on the open list. In a run of the settle bench on the patched copy's extraction (signoff sim, outside the sign-off) tau_ratio read 0.726, 2.663 and 1.714, and settle_time_ratio 0.990, 1.255 and 0.980, at tt, ss_hot and ff_cold. The patched opamp settled better than the clean one in that run: 0.066%, 0.259% and 0.045% of settle_error_pct against 0.091%, 1.102% and 0.066%.
