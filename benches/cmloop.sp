ag2_stage stage-1 common-mode loop bench
* Included by benches/cmloop.tcl after the models, the broken netlist and the
* parameters vdd, vcmx and ibias. The phase levels, the DC loops of the
* floating nets, the load and the control block follow it.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vcmx vcmx 0 {vcmx}
Ibias ibias 0 {ibias}

* INPUTS
Vinp vinp 0 {vdd/2}
Vinn vinn 0 {vdd/2}

Xdut vinp vinn outp outn vcm vcmx ibias
+ p1_s1 p1b_s1 p1e_s1 p2_s1 p2b_s1 p2e_s1 rst_s1 rstb_s1 rste_s1
+ p1_s2 p1b_s2 p1e_s2 p2_s2 p2b_s2 p2e_s2 rst_s2 rstb_s2 rste_s2
+ p1 p1b p2 p2b peq peqb vdd vss ag2_stage
