* Test legs: unmerged extraction
.subckt sky130_test__legs PAD PD_H[0] PD_H[1] PU_H_N VDDIO VSSIO
X0 PAD PU_H_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=5 l=0.5
X1 PAD PD_H[0] VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=5 l=0.6
X2 PAD PD_H[1] a_10_20# VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=0.84 pd=6.56 as=0.84 ps=6.56 w=3 l=0.6
X3 a_10_20# PD_H[1] VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=0.84 pd=6.56 as=0.84 ps=6.56 w=3 l=0.6
X4 m1_5_5# VSSIO VSSIO VSSIO sky130_fd_pr__esd_nfet_g5v0d10v5 ad=1.5 pd=11.4 as=1.5 ps=11.4 w=5.4 l=0.6
R0 PAD m1_3_3# sky130_fd_pr__res_generic_m1 w=0.66 l=10m
R1 m1_5_5# m1_3_3# sky130_fd_pr__res_generic_m1 w=0.66 l=10m
D0 VSSIO PAD sky130_fd_pr__diode_pw2nd_05v5 pj=4 area=1
.ends
