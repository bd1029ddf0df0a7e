* Test legs: schematic tree of one cell
.SUBCKT sky130_test__tk_em1s A B
RI1 A net8 sky130_fd_pr__res_generic_m1 W=0.66 L=0.01
RI2 B net8 sky130_fd_pr__res_generic_m1 W=0.66 L=0.01
.ENDS sky130_test__tk_em1s

.SUBCKT sky130_test__legs PAD PD_H[0] PD_H[1] PU_H_N VDDIO VSSIO
XP1 PAD PU_H_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5
XN1 PAD PD_H[0] VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.6
XN2 PAD PD_H[1] MID VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.6
XN3 MID PD_H[1] VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.6
XE1 PAD TAP sky130_test__tk_em1s
XC1 TAP VSSIO VSSIO VSSIO sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 L=0.6
D1 VSSIO PAD sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
.ENDS sky130_test__legs
