Transistor gm/Id sweep, one corner and one length

* CORNER AND SIZES
* params.spice in the run folder sets the models, temperature, vdd, width, length and diffusion.
.include params.spice
.csparam vdd={vdd}

* NFET
Vn_gate n_g 0 0
Vn_drain n_d 0 0
Vn_body n_b 0 0
Xn n_d n_g 0 n_b sky130_fd_pr__nfet_01v8 W={width} L={length} nf=1
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}

* PFET
* The pfet hangs from vdd and its gate, drain and body copy the nfet biases with the sign
* turned, so one sweep of the nfet sources covers both devices.
Vp_source p_s 0 {vdd}
Ep_gate p_g p_s n_g 0 -1
Ep_drain p_d p_s n_d 0 -1
Ep_body p_b p_s n_b 0 -1
Xp p_d p_g p_s p_b sky130_fd_pr__pfet_01v8 W={width} L={length} nf=1
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}

.control
set num_threads=1

* SAVED VECTORS
save v(n_g) v(n_d) v(n_b) v(p_s) v(p_g) v(p_d) v(p_b)
save @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds]
save @m.xn.msky130_fd_pr__nfet_01v8[cgg] @m.xn.msky130_fd_pr__nfet_01v8[cgso] @m.xn.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xn.msky130_fd_pr__nfet_01v8[cgbo] @m.xn.msky130_fd_pr__nfet_01v8[cdd] @m.xn.msky130_fd_pr__nfet_01v8[capbd]
save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds]
save @m.xp.msky130_fd_pr__pfet_01v8[cgg] @m.xp.msky130_fd_pr__pfet_01v8[cgso] @m.xp.msky130_fd_pr__pfet_01v8[cgdo]
save @m.xp.msky130_fd_pr__pfet_01v8[cgbo] @m.xp.msky130_fd_pr__pfet_01v8[cdd] @m.xp.msky130_fd_pr__pfet_01v8[capbd]

* OUTPUT
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=7
set columns = ( v(n_g) v(n_d) v(n_b) v(p_s) v(p_g) v(p_d) v(p_b) )
set columns = ( $columns @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds] )
set columns = ( $columns @m.xn.msky130_fd_pr__nfet_01v8[cgg] @m.xn.msky130_fd_pr__nfet_01v8[cgso] @m.xn.msky130_fd_pr__nfet_01v8[cgdo] )
set columns = ( $columns @m.xn.msky130_fd_pr__nfet_01v8[cgbo] @m.xn.msky130_fd_pr__nfet_01v8[cdd] @m.xn.msky130_fd_pr__nfet_01v8[capbd] )
set columns = ( $columns @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] )
set columns = ( $columns @m.xp.msky130_fd_pr__pfet_01v8[cgg] @m.xp.msky130_fd_pr__pfet_01v8[cgso] @m.xp.msky130_fd_pr__pfet_01v8[cgdo] )
set columns = ( $columns @m.xp.msky130_fd_pr__pfet_01v8[cgbo] @m.xp.msky130_fd_pr__pfet_01v8[cdd] @m.xp.msky130_fd_pr__pfet_01v8[capbd] )

* SWEEP
* Vgs runs in 50 mV steps up to the last step under vdd, then once more at vdd when vdd falls
* between steps. The driver checks every grid point against its own axes.
let top = floor(vdd / 0.05 + 1e-6) * 0.05
foreach vds 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.7 0.9 1.2 1.5 $&vdd
  alter vn_drain dc = $vds
  dc vn_gate 0.3 $&top 0.05 vn_body 0 -0.8 -0.2
  wrdata gmid.dat $columns
  if vdd > top + 1e-6
    dc vn_gate $&vdd $&vdd 0.05 vn_body 0 -0.8 -0.2
    wrdata gmid.dat $columns
  end
end
quit
.endc

.end
