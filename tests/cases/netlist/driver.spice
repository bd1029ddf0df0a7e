* Output driver behind a series resistor, with a core and a high-voltage control
.SUBCKT condiode NEG POS
.ENDS

.SUBCKT inv_core A Y VPWR VGND
*.PININFO A:I Y:O VPWR:B VGND:B
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 m=1 w=0.5 l=0.15
.ENDS inv_core

.SUBCKT inv_hv A Y VPWR VGND
*.PININFO A:I Y:O VPWR:B VGND:B
XP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 m=1 w=2.0 l=0.5
XN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
.ENDS inv_hv

* DATA drives the core inverter and one side of a VDDIO latch
.SUBCKT sky130_test__driver PAD DATA EN_H IN VCCD VDDIO VSSD VSSIO
*.PININFO PAD:B DATA:I EN_H:I IN:O VCCD:B VDDIO:B VSSD:B
*.PININFO VSSIO:B
Xcore DATA data_n VCCD VSSD inv_core
XL1 latch_n DATA VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
XL2 latch data_n VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
XL3 latch_n latch VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1.0 l=0.5
XL4 latch latch_n VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1.0 l=0.5
Xpu_inv latch pu_gate VDDIO VSSIO inv_hv
Xpd_inv EN_H pd_gate VDDIO VSSIO inv_hv
XPU pad_i pu_gate VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 m=2 w=5.0 l=0.6
+ mult=1 sa=0.265 sb=0.265 sd=0.28
XPD pad_i pd_gate VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6
+ mult=1 sa=0.265 sb=0.265 sd=0.28
XRS PAD pad_i sky130_fd_pr__res_generic_po W=2 L=3.15 m=1
XD1 VSSIO pad_i sky130_fd_pr__diode_pw2nd_05v5 area=4.0 perim=8.0
XD2 pad_i VDDIO sky130_fd_pr__diode_pd2nw_05v5 area=4.0 perim=8.0
XGG pad_i VSSIO VSSIO VSSIO sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6
XRX IN pad_i VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
RW pad_i VDDIO sky130_fd_pr__res_generic_m1 W=1 L=1
xC1 VSSIO VDDIO condiode
.ENDS sky130_test__driver
