* SWITCH
* A noisy 200 ohm resistor in series with a noiseless conductance that the gate
* turns on above 0.9 V. An sw element is not used because ngspice 45 leaves it
* off in .noise whatever its control voltage.
.subckt ideal_switch a b en
R1 a inner 200
B1 inner b i = v(inner, b) * (v(en) > 0.9 ? 1e3 : 1e-12)
.ends

* OPAMP
* Noiseless. Stage 1 drives x1p and x1n about vx1, stage 2 the outputs about vcm.
.subckt ideal_opamp inp inn op on x1p x1n vx1 vg2 vcm ibias vss
Vibias ibias vss 0
Vx1 vx1 vss 0.6
Ex1p x1p vx1 inn inp 5000
Ex1n x1n vx1 inp inn 5000
Eop op vcm x1n x1p 50
Eon on vcm x1p x1n 50
Cvg2 vg2 vss 1p
.ends

.subckt ag2_stage vinp vinn outp outn vcm vcmx ibias p1_s1 p1b_s1 p1e_s1 p2_s1 p2b_s1 p2e_s1 rst_s1 rstb_s1 rste_s1 p1_s2 p1b_s2 p1e_s2 p2_s2 p2b_s2 p2e_s2 rst_s2 rstb_s2 rste_s2 p1 p1b p2 p2b peq peqb vdd vss
XOPAMP inp inn outn outp x1p x1n vx1 vg2 vcm ibias vss ideal_opamp
* CAPACITORS
C1_c1 s1_c1_top s1_c1_bot 4p
C1_c2 s1_c2_top s1_c2_bot 4p
C1_c3 s1_c3_top s1_c3_bot 4p
C1_c4 s1_c4_top s1_c4_bot 4p
C1_cf1 s1_c2_top s1_cf1_bot 7p
C1_cf2 s1_c3_top s1_cf2_bot 7p
C2_c1 s2_c1_top s2_c1_bot 4p
C2_c2 s2_c2_top s2_c2_bot 4p
C2_c3 s2_c3_top s2_c3_bot 4p
C2_c4 s2_c4_top s2_c4_bot 4p
C2_cf1 s2_c2_top s2_cf1_bot 7p
C2_cf2 s2_c3_top s2_cf2_bot 7p
* SWITCHES
XSS1_C1_TOP_1 s1_c1_top inn p1e_s1 ideal_switch
XSS1_C1_TOP_2 s1_c1_top inp p2e_s1 ideal_switch
XSS1_C1_TOP_3 s1_c1_top vcmx rste_s1 ideal_switch
XSS1_C4_TOP_4 s1_c4_top inp p1e_s1 ideal_switch
XSS1_C4_TOP_5 s1_c4_top inn p2e_s1 ideal_switch
XSS1_C4_TOP_6 s1_c4_top vcmx rste_s1 ideal_switch
XSS1_C2_TOP_7 s1_c2_top inn p1_s1 ideal_switch
XSS1_C2_TOP_8 s1_c2_top inn p2e_s1 ideal_switch
XSS1_C2_TOP_9 s1_c2_top vcmx rste_s1 ideal_switch
XSS1_C3_TOP_10 s1_c3_top inp p1_s1 ideal_switch
XSS1_C3_TOP_11 s1_c3_top inp p2e_s1 ideal_switch
XSS1_C3_TOP_12 s1_c3_top vcmx rste_s1 ideal_switch
XSS1_C1_BOT_13 s1_c1_bot vinp p1_s1 ideal_switch
XSS1_C1_BOT_14 s1_c1_bot outp p2_s1 ideal_switch
XSS1_C1_BOT_15 s1_c1_bot vcm rst_s1 ideal_switch
XSS1_C4_BOT_16 s1_c4_bot vinn p1_s1 ideal_switch
XSS1_C4_BOT_17 s1_c4_bot outn p2_s1 ideal_switch
XSS1_C4_BOT_18 s1_c4_bot vcm rst_s1 ideal_switch
XSS1_C2_BOT_19 s1_c2_bot vinn p1_s1 ideal_switch
XSS1_C2_BOT_20 s1_c2_bot vcm p1b_s1 ideal_switch
XSS1_C3_BOT_21 s1_c3_bot vinp p1_s1 ideal_switch
XSS1_C3_BOT_22 s1_c3_bot vcm p1b_s1 ideal_switch
XSS1_CF1_BOT_23 s1_cf1_bot x1n p1_s1 ideal_switch
XSS1_CF1_BOT_24 s1_cf1_bot vx1 p1b_s1 ideal_switch
XSS1_CF2_BOT_25 s1_cf2_bot x1p p1_s1 ideal_switch
XSS1_CF2_BOT_26 s1_cf2_bot vx1 p1b_s1 ideal_switch
XSS2_C1_TOP_1 s2_c1_top inn p1e_s2 ideal_switch
XSS2_C1_TOP_2 s2_c1_top inp p2e_s2 ideal_switch
XSS2_C1_TOP_3 s2_c1_top vcmx rste_s2 ideal_switch
XSS2_C4_TOP_4 s2_c4_top inp p1e_s2 ideal_switch
XSS2_C4_TOP_5 s2_c4_top inn p2e_s2 ideal_switch
XSS2_C4_TOP_6 s2_c4_top vcmx rste_s2 ideal_switch
XSS2_C2_TOP_7 s2_c2_top inn p1_s2 ideal_switch
XSS2_C2_TOP_8 s2_c2_top inn p2e_s2 ideal_switch
XSS2_C2_TOP_9 s2_c2_top vcmx rste_s2 ideal_switch
XSS2_C3_TOP_10 s2_c3_top inp p1_s2 ideal_switch
XSS2_C3_TOP_11 s2_c3_top inp p2e_s2 ideal_switch
XSS2_C3_TOP_12 s2_c3_top vcmx rste_s2 ideal_switch
XSS2_C1_BOT_13 s2_c1_bot vinp p1_s2 ideal_switch
XSS2_C1_BOT_14 s2_c1_bot outp p2_s2 ideal_switch
XSS2_C1_BOT_15 s2_c1_bot vcm rst_s2 ideal_switch
XSS2_C4_BOT_16 s2_c4_bot vinn p1_s2 ideal_switch
XSS2_C4_BOT_17 s2_c4_bot outn p2_s2 ideal_switch
XSS2_C4_BOT_18 s2_c4_bot vcm rst_s2 ideal_switch
XSS2_C2_BOT_19 s2_c2_bot vinn p1_s2 ideal_switch
XSS2_C2_BOT_20 s2_c2_bot vcm p1b_s2 ideal_switch
XSS2_C3_BOT_21 s2_c3_bot vinp p1_s2 ideal_switch
XSS2_C3_BOT_22 s2_c3_bot vcm p1b_s2 ideal_switch
XSS2_CF1_BOT_23 s2_cf1_bot x1n p1_s2 ideal_switch
XSS2_CF1_BOT_24 s2_cf1_bot vx1 p1b_s2 ideal_switch
XSS2_CF2_BOT_25 s2_cf2_bot x1p p1_s2 ideal_switch
XSS2_CF2_BOT_26 s2_cf2_bot vx1 p1b_s2 ideal_switch
.ends
