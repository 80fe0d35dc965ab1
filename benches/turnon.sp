ag2_opamp turn-on bench
* Included by benches/turnon.tcl after the models, the netlist and the parameters
* vdd, vcmx, ibias, load (the feedback network on each output) and cload (the
* stage's load, connected in amplify only). The phase sources and the control
* block follow it.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias ibias 0 {ibias}

* FEEDBACK
* The amplify-phase loop, closed differentially by ideal sources at beta.
Einp inp 0 vol='vcmx - beta * (v(op) - v(on)) / 2'
Einn inn 0 vol='vcmx + beta * (v(op) - v(on)) / 2'

* LOAD
Cnetp op 0 {load}
Cnetn on 0 {load}
Sloadp op lp p2 0 amplify
Sloadn on ln p2 0 amplify
.model amplify sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
Cloadp lp 0 {cload}
Cloadn ln 0 {cload}

Xdut inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss ag2_opamp
