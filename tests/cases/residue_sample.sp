ag2_opamp sample-phase residue
* Included by tests/residue.test after the models, the opamp netlist and the
* parameters vdd, vcm, vcmx, ibias, swing, tau, c and cf. The control block
* follows it.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vcmx vcmx 0 {vcmx}
Ibias ibias 0 {ibias}

* PHASES
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vpeq peq 0 pwl(0 {vdd} 8n {vdd} 8.2n 0)
Vpeqb peqb 0 pwl(0 0 8n 0 8.2n {vdd})

* OUTPUT HOLD
* Ideal sources take the outputs from the previous level to vcm. The opamp's
* own hold switches are closed as well and only load these sources.
Vop op 0 exp({vcm + swing} {vcm} 0 {tau} 1 {tau})
Von on 0 exp({vcm - swing} {vcm} 0 {tau} 1 {tau})

* SUMMING NODES
* C1 and C2 of set 1 go to the zero input at vcm, CF1 to x1n and CF2 to x1p.
* The resistors only set the starting common mode at vcmx.
C1n inn vcm {c}
C2n inn vcm {c}
CF1 inn x1n {cf}
C1p inp vcm {c}
C2p inp vcm {c}
CF2 inp x1p {cf}
Rstartn inn vcmx 1e12
Rstartp inp vcmx 1e12
Rvg2 vg2 0 1e12

Xdut inp inn op on x1p x1n vx1 vg2 vcm ibias p1 p1b p2 p2b peq peqb vdd vss ag2_opamp
