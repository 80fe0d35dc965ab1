* Ideal two-pole stand-in for ag2_opamp, for tests/settle.test. The test sets
* the parameters tp_gm1, tp_r1, tp_c1, tp_gm2, tp_r2, tp_c2, tp_cc, tp_rz and
* tp_vx1. Stage 2 works while p1b is high, the outputs are held at vcm while
* p2b is high and x1p and x1n are shorted while peq is high, as in the drawn
* opamp. Only the differential input is amplified.
.subckt ag2_opamp inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss
Vvx1 vx1 vss {tp_vx1}
G1p x1p vx1 inp inn {tp_gm1 / 2}
G1n x1n vx1 inn inp {tp_gm1 / 2}
R1p x1p vx1 {tp_r1}
R1n x1n vx1 {tp_r1}
C1p x1p vx1 {tp_c1}
C1n x1n vx1 {tp_c1}
Rzp x1p zp {tp_rz}
Rzn x1n zn {tp_rz}
Ccp zp op {tp_cc}
Ccn zn on {tp_cc}
B2p op vcm i = {tp_gm2} * (v(x1p) - v(vx1)) * v(p1b, vss) / v(vdd, vss)
B2n on vcm i = {tp_gm2} * (v(x1n) - v(vx1)) * v(p1b, vss) / v(vdd, vss)
R2p op vcm {tp_r2}
R2n on vcm {tp_r2}
C2p op vcm {tp_c2}
C2n on vcm {tp_c2}
Shp op vcm p2b vss tp_switch
Shn on vcm p2b vss tp_switch
Seq x1p x1n peq vss tp_switch
Rvg2 vg2 vss 1e6
.model tp_switch sw vt=0.9 vh=0.1 ron=1 roff=1e12
.ends ag2_opamp
