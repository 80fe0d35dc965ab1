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
     - Not built yet (stage part): the gain row and a test of the gain formula with both signs.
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
     - Not built yet (stage part): the gain_error_mc row.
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
     - Not built yet (opamp and stage parts). The project row own_gain_error_history holds the case and stays open until the stage bench exists.
   * - S2
     - vcm was given both as 0.9 V and as VDD/2, which differ at ss_hot and ff_cold. At ss_hot a fixed 0.9 V leaves the stage-2 PMOS load 0.22 V at the output peak.
     - risks gain_error
     - One rule: vcm is half the supply at every corner. The sizer derives every switch range from it, and every bench drives it as half of its supply.
     - The sizer's switch ranges follow the rule (tests/sizer.test). No simulation was run, because the stage-2 load it concerns is not built yet.
