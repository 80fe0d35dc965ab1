ag2_opamp turn-on bench
* Included by benches/turnon.tcl after the models, the netlist and the parameters
* vdd, vcmx, ibias, load (the feedback network on each output) and cload (the
* stage's load, connected in amplify only).

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias ibias 0 {ibias}

* PHASES
* p1 high from 0 to 48 ns and p2 from 50 to 98 ns of each 100 ns period, with 0.2 ns edges.
Vp1 p1 0 pulse(0 {vdd} 0 0.2n 0.2n 47.8n 100n)
Vp1b p1b 0 pulse({vdd} 0 0 0.2n 0.2n 47.8n 100n)
Vp2 p2 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.8n 100n)
Vp2b p2b 0 pulse({vdd} 0 50n 0.2n 0.2n 47.8n 100n)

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

Xdut inp inn op on x1p x1n vx1 vcm ibias p1 p1b p2 p2b vdd vss ag2_opamp

.control
set num_threads=1
set wr_singlescale
option numdgt=7
tran 0.02n 300n 0 0.02n
let cm = (v(op) + v(on)) / 2 - v(vcm)
let idd = -i(vdd)
wrdata turnon cm idd
quit
.endc
.end
