* A cut-down stage for the probe and net tests: one set's top plates, their
* switches and the opamp's nets as the extraction names them.
.subckt ag2_stage inp inn vcmx outp outn rste_s1 p1e_s1 p1_s1 p2e_s1 vdd vss
XF1 s1_c1_top rste_s1 vcmx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2
XF2 s1_c2_top rste_s1 vcmx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2
XF3 s1_c3_top rste_s1 vcmx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2
XF4 vcmx rste_s1 s1_c4_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2
XF5 inn p1e_s1 s1_c1_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=6 m=6
XF6 s1_c4_top p1e_s1 inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=6 m=6
XF7 inn p2e_s1 s1_c4_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=6 m=6
XF8 inn p2e_s1 s1_c2_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=6 m=6
XF9 inp p2e_s1 s1_c1_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=6 m=6
XF10 inp p2e_s1
+ s1_c3_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=6 m=6
XF11 inp p2e_s1 s1_c3_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=3 m=3
XF12 xopamp_x1p xopamp_vx1 xopamp_vg2 xopamp_x1n sky130_fd_pr__nfet_01v8 w=4 l=0.15
C1 s1_c1_top vss 1e-15
.ends
