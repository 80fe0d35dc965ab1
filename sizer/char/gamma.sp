Transistor channel noise sweep, one corner and one length

* CORNER AND SIZES
* params.spice in the run folder sets the models, temperature, vdd, width and length.
.include params.spice

* NFET
Vn_gate n_g 0 0 ac 1
Vn_drain n_d 0 0.6
Vn_probe n_dd n_d 0
Xn n_dd n_g 0 0 sky130_fd_pr__nfet_01v8 W={width} L={length} nf=1
Hn n_out 0 Vn_probe 1

* PFET
Vp_source p_s 0 {vdd}
Ep_gate p_g p_s n_g 0 -1
Vp_drain p_d 0 {vdd - 0.6}
Vp_probe p_dd p_d 0
Xp p_dd p_g p_s p_s sky130_fd_pr__pfet_01v8 W={width} L={length} nf=1
Hp p_out 0 Vp_probe 1

.control
set num_threads=1

* SWEEP
* The drain current's noise is integrated from 300 MHz to 1 GHz, above the
* flicker corner of every length in moderate and strong inversion, and printed
* with the bias it was taken at. Deep in weak inversion flicker noise still
* reaches that band, so those rows read high.
foreach vgs 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0 1.1 1.2
  alter vn_gate dc = $vgs
  op
  let gm_n = @m.xn.msky130_fd_pr__nfet_01v8[gm]
  let id_n = @m.xn.msky130_fd_pr__nfet_01v8[id]
  let gm_p = @m.xp.msky130_fd_pr__pfet_01v8[gm]
  let id_p = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
  set gm_n = "$&gm_n"
  set id_n = "$&id_n"
  set gm_p = "$&gm_p"
  set id_p = "$&id_p"
  noise v(n_out) vn_gate lin 2 3e8 1e9
  let sid = onoise_total^2 / 7e8
  set sid = "$&sid"
  echo "point nfet $vgs $gm_n $id_n $sid"
  noise v(p_out) vn_gate lin 2 3e8 1e9
  let sid = onoise_total^2 / 7e8
  set sid = "$&sid"
  echo "point pfet $vgs $gm_p $id_p $sid"
  destroy all
end
quit
.endc

.end
