Sampled noise of the stage
==========================

The stage's output in one period is set by charges that its switches freeze at three moments, and by the opamp's noise at the end of amplify. ngspice has no periodic noise analysis, so the noise bench (benches/noise.tcl) runs one .noise analysis for each phase on the real stage, with every switch held in its state of that phase by DC levels on the phase ports, and carries each result to the output with the charge equation of the amplify phase.

Charge equation
---------------

Set 1 is measured, and set 2 is held in the state it has at the same time. In amplify the inn group holds C4, C2 and CF1 and the inp group C1, C3 and CF2. With C1 = C4 = C the output is

    outp - outn = 2 (vinp - vinn) + (Qp - Qn) / C

where Qn and Qp are the charges of the two groups from the freezing instants below. The stage gain G = 2 takes every term to the input.

.. list-table::
   :header-rows: 1

   * - term
     - frozen when
     - charge
     - input-referred variance
   * - reset
     - rste opens the top-plate resets
     - the charge of the C1 and C2 top nets, and of the C3 and C4 top nets
     - var(Qp - Qn) / (2C)^2
   * - sampling, opamp in sample
     - p1e opens the C1 and C4 top-plate switches
     - q1 and q4, the charges that C1 and C4 take out of their sample groups
     - var(q1 - q4) / C^2, shared between the set's switches and the rest of the stage by each device's own spectrum
   * - carried
     - p2e opens the other set's summing-node switches
     - the charge left on the opamp's input nets, which the next sample group takes in
     - var(Qp - Qn) / (2C)^2
   * - amplify
     - the next stage samples the output
     - none
     - var(outp - outn) / G^2

The terms come from independent intervals of white noise, so their variances add. The opamp's flicker noise is correlated between phases, and the phase-wise method treats it as if it were not.

Charge probes
-------------

The charge of a net when its switch opens is the integral of the current that has come through that switch. The bench writes a copy of the netlist in which a 0 V source sits between each of these nets and the switches that feed it (noise::probe finds them by their net, the far net and the gate), and H sources turn the probe currents into one output voltage per term. The output's spectrum weighted by 1/(2 pi f)^2 is the charge's spectrum, and its integral is the variance of the frozen charge. Everything on the net counts: the MiM plates, the wiring and the other switches' junctions. The switch's own junction on that side does not, which is a few femtofarads against picofarads.

Every sweep runs from 1 kHz to 100 GHz at 20 points a decade. The lower end stands for a record of about 10,000 samples at 10 MS/s. At tt the amplify term takes 9% of its variance from 1 kHz to 1 MHz, most of it the opamp's flicker noise.

Floating nets
-------------

The summing nodes float in sample and in amplify, and the load-gate node vg2 floats in amplify. Each gets its DC level through a 10^15 H inductor from a source that closes the same loop at DC as the capacitors do in that phase: inn at vcmx plus half the stage-1 output difference in sample, and at vcmx plus outn - vcm in amplify (and inp likewise). vg2 gets the opamp bench's loop. The bench then checks the operating point: the output or stage-1 difference and the summing-node common mode within 10 mV, the output common mode within 10 mV of vcm, and the stage-1 common mode within 50 mV of vx1, because stage 1 holds it 18 mV above vx1 at tt. An operating point taken ahead of the .noise analysis breaks ngspice 45's noise analysis (an incomplete CKTunsetup), so it is taken after.

Method checks
-------------

tests/noise_method.test checks the method against known answers (figures from its run on this machine, 2.5 minutes on one core):

- A switch and a 2 pF capacitor. A 500 Ohm resistor gives 0.999 kT/C by the charge probe and by the capacitor's voltage. The kit's nfet_01v8 (W 4 um, L 0.15 um, gate at 1.8 V) gives 0.830 kT/C by both, because its channel noise at Vds = 0 is below 4kT/Ron. That case stays in as a listed miss, and it is the reason the measured reset and sampling terms read under the kT/C forms below.
- The ideal-switch model of the phase table (tests/cases/noise_ideal_stage.spice: ideal capacitors, resistive switches and a noiseless ideal opamp). The bench reads the reset term at 0.9996 of kT (2C + CF) / (2 C^2) and the sampling term at 0.9992 of 2 kT / C, and nothing carried. A 1 mV error on the reset level of the inn group moves the output by 0.9997 of (C1 + C2 + CF1) / C4 times 1 mV in a transient of the same model.
- The stage's schematic at tt in the reset configuration, with a resistor in series with each reset switch, against a transient of the same configuration in which those resistors are noiseless behind TRNOISE sources of 4kTR (seed 41, 250 samples 0.6 us apart, a 3-sigma band of 0.27 on the variance). The transient's variance is 0.957 of the .noise figure.

Sizer's prediction
------------------

sizer/noise.tcl predicts each term at each corner's temperature and capacitor corner and writes it to prediction.tcl.

- reset: kT (2C + CF) / (2 C^2);
- sampling: 2 kT / C times Crest / (C + Crest), because the switch noise of C1 is shared with the rest of its summing node, Crest = C + CF + Cin + Cp;
- opamp in sample: the opamp's input density over the noise bandwidth of stage 1 closed by CF, beta1 gm1 / (4 Cx1), with beta1 = CF / (CF + 2C + Cin + Cp) and Cx1 = CF (1 - beta1) + Cc + the stage-1 output's own capacitance;
- carried: (Cin + Cp)^2 times the summing nodes' amplify noise, beta^2 times the output's;
- amplify: the input density shaped by A / (1 + beta A) of the sizer's two-stage model and integrated over the bench's sweep.

The input density is the thermal noise of the input pair, the folding sinks and the PMOS loads of both halves, 2 x 4kT (gamma1 gm1 + gamma2 gm2 + gamma5 gm5) / gm1^2. The cascodes and stage 2 are left out, and so is flicker noise. Gamma comes from sizer/tables/gamma_CORNER.txt, written by sizer/char/gamma.tcl (`make tables`): the drain noise of one 5 um finger at Vds = 0.6 V, integrated from 300 MHz to 1 GHz, over 4 kT gm. The kit's nfet_01v8 reads a gamma of 2.0 to 2.2 in moderate and strong inversion at every length, and its pfet_01v8 0.5 to 1.1.

Figures
-------

From the full sign-off run of commit d2292e3 in the working tree, on the extraction (uV rms, measured and predicted). The predictions take the drawn loop model of doc/settling.rst. With the sizing model (commit 88934f4) noise_ratio read 1.076, 1.028 and 1.111.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - ss_hot
     - ff_cold
   * - reset
     - 38.0 / 40.0
     - 41.7 / 43.5
     - 33.7 / 37.5
   * - sampling
     - 31.7 / 35.6
     - 35.1 / 38.7
     - 28.3 / 33.4
   * - opamp in sample
     - 56.7 / 50.6
     - 60.5 / 58.0
     - 53.7 / 44.7
   * - carried
     - 7.1 / 4.6
     - 7.4 / 4.6
     - 6.7 / 4.7
   * - amplify
     - 152.1 / 141.5
     - 163.6 / 159.9
     - 143.3 / 129.0
   * - total (vn_in_uv)
     - 169.8 / 159.6
     - 182.9 / 179.9
     - 159.3 / 145.5
   * - noise_ratio
     - 1.064
     - 1.017
     - 1.095

On the stage's schematic at tt (signoff sim --schematic) the bench reads 174.7 uV against 159.6 uV predicted (1.095).

predict_noise is met at every corner. The noise row (120 uV) is missed at every corner by 33% to 52%, and it stays on the open list.

Why the row is missed
---------------------

The opamp's amplify noise was budgeted at 89 uV with the plan's (8/3) kT / (beta Cc G^2), which takes a gamma of 2/3 and a noise factor of 2 (the pair and as much again from its loads). The folding sinks carry the pair's current and the branch's, at gm/Id 12, and the kit's nfet has a gamma of about 2.1 there. In the sizer's model at tt the sinks give 71% of the input density, the PMOS loads 12% and the pair 17% (gamma 0.91 at gm/Id 13), and the density is 4.1 times the plan's (4.5 at ss_hot). The predicted amplify term is 2.5 times the budget in variance at tt and 3.2 times at ss_hot. Sizing Cc for it at the same share would take about three times the Cc and, for the same GBW, about three times the tail current, far over the supply row. The sizer still sizes Cc with the plan's formula and prints its own prediction beside the row, with the worst corner's total marked as over the row.

Lower gm/Id in the sinks lowers their gm for the same current, but it needs a higher folding node. In six trial sizings of copies of the specification (run outside CI with sizer/size.tcl, none kept), the sizer's headroom check refused every one: sinks at gm/Id 4 or 6 with the folding node at 0.3 V (the sink out of saturation at tt), sinks at 6 or 7 with it at 0.38 or 0.4 V (the NMOS cascode out of saturation at ss_hot), and sinks and loads at 6 with it at 0.42 V (the PMOS load out of saturation at tt). At 1.62 V the folded cascode has no room for quieter sources, so the next step is a first stage whose current sources add less noise. That changes the opamp and goes through the plan and a review first.
