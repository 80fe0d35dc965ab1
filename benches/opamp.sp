ag2_opamp open-loop AC bench
* Included by benches/opamp.tcl after the models, the netlist and the parameters
* vdd, vcmx, ibias, load and target (the differential output held by the servo).

* SUPPLIES AND PHASES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ibias ibias 0 {ibias}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vpeq peq 0 0
Vpeqb peqb 0 {vdd}

* LOAD-GATE LOOP
* Sets the DC level of vg2 so that the output common mode sits at vcm. A higher
* vg2 lowers the load current and with it the common mode, so vg2 must rise
* with the common mode. The inductor is far larger than DC alone needs. It must
* stay open against the sense capacitors from the sweep's 1 Hz start, so that
* the AC sees vg2 floating as it does in amplify.
Evg2 vg2_set 0 vol='vdd / 2 + 1000 * ((v(op) + v(on)) / 2 - v(vcm))'
Lvg2 vg2_set vg2 1e15

* SERVO
* Holds op - on at the target through a pole near 0.2 nHz, so the loop is open
* at every frequency of the sweep.
Eerr err 0 vol='v(op) - v(on) - target'
Rservo err slow 1e9
Cservo slow 0 1
Vac ac 0 dc 0 ac 1
Einp inp 0 vol='vcmx - v(slow) / 2 + v(ac) / 2'
Einn inn 0 vol='vcmx + v(slow) / 2 - v(ac) / 2'

* LOAD
Cloadp op 0 {load}
Cloadn on 0 {load}

Xdut inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss ag2_opamp

.control
set num_threads=1
set wr_singlescale
option numdgt=7
foreach target 0 1 -1
  alterparam target = $target
  reset
  ac dec 40 1 10e9
  let gain = v(op) - v(on)
  let gain_db = db(gain)
  let gain_deg = 180 / pi * cph(gain)
  let gbw = mag(gain) * real(frequency)
  wrdata ac_$target gain_db gain_deg gbw
  op
  let cm = (v(op) + v(on)) / 2 - v(vcm)
  wrdata op_$target cm
end
quit
.endc
.end
