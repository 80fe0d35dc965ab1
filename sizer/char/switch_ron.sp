Switch on-resistance against passed voltage, one corner

* CORNER AND SIZES
* params.spice in the run folder sets the models, temperature, vdd, dv and the device sizes.
.include params.spice

* SUPPLY AND SWEEP
Vsupply vdd 0 {vdd}
Vpass mid 0 0

* NFET
Vn_drain n_d mid {dv/2}
Vn_source mid n_s {dv/2}
Xn n_d vdd n_s 0 sky130_fd_pr__nfet_01v8 W={nfet_w} L={length} nf=1

* PFET
Vp_drain p_d mid {dv/2}
Vp_source mid p_s {dv/2}
Xp p_d 0 p_s vdd sky130_fd_pr__pfet_01v8 W={pfet_w} L={length} nf=1

* TRANSMISSION GATE
Vt_drain t_d mid {dv/2}
Vt_source mid t_s {dv/2}
Xtn t_d vdd t_s 0 sky130_fd_pr__nfet_01v8 W={nfet_w} L={length} nf=1
Xtp t_d 0 t_s vdd sky130_fd_pr__pfet_01v8 W={pfet_w} L={length} nf=1

.control
set num_threads=1

* SWEEP
let vmax = @vsupply[dc]
dc vpass 0 $&vmax 0.01

* RESISTANCE
* The current is averaged over both ends so that junction leakage to the body cancels.
let nfet_ohm = (v(n_d) - v(n_s)) / (-(i(vn_drain) + i(vn_source)) / 2)
let pfet_ohm = (v(p_d) - v(p_s)) / (-(i(vp_drain) + i(vp_source)) / 2)
let tg_ohm = (v(t_d) - v(t_s)) / (-(i(vt_drain) + i(vt_source)) / 2)

* OUTPUT
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ron.dat nfet_ohm pfet_ohm tg_ohm
quit
.endc

.end
