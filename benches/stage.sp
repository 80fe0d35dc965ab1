ag2_stage transient bench
* Included by benches/stage.tcl after the models, the netlist, the parameters
* vdd, vcmx, ibias, cload and the two cmis capacitors, and the generated
* phase and input sources.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vcmx vcmx 0 {vcmx}
Ibias ibias 0 {ibias}

* LOAD
* The next stage's sampling capacitor: on the output in amplify, and held at
* vcm for the rest of the period as its reset would leave it.
Sloadp outp lp p2 0 closed
Sloadn outn ln p2 0 closed
Sresetp lp vcm p2b 0 closed
Sresetn ln vcm p2b 0 closed
.model closed sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
Cloadp lp 0 {cload}
Cloadn ln 0 {cload}

Xdut vinp vinn outp outn vcm vcmx ibias
+ p1_s1 p1b_s1 p1e_s1 p2_s1 p2b_s1 p2e_s1 rst_s1 rstb_s1 rste_s1
+ p1_s2 p1b_s2 p1e_s2 p2_s2 p2b_s2 p2e_s2 rst_s2 rstb_s2 rste_s2
+ p1 p1b p2 p2b peq peqb vdd vss ag2_stage
