ag2_stage noise bench
* Included by benches/noise.tcl after the models, the probed netlist and the
* parameters vdd, vcmx and ibias. The phase levels, the DC loops of the
* floating nets, the load and the control block follow it.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vcmx vcmx 0 {vcmx}
Ibias ibias 0 {ibias}

* INPUTS
* The input source is only the reference that .noise asks for; every figure is
* referred to the input by the charge equation, not through it.
Vinp vinp 0 dc {vdd/2} ac 1
Vinn vinn 0 {vdd/2}

Xdut vinp vinn outp outn vcm vcmx ibias
+ p1_s1 p1b_s1 p1e_s1 p2_s1 p2b_s1 p2e_s1 rst_s1 rstb_s1 rste_s1
+ p1_s2 p1b_s2 p1e_s2 p2_s2 p2b_s2 p2e_s2 rst_s2 rstb_s2 rste_s2
+ p1 p1b p2 p2b peq peqb vdd vss ag2_stage
