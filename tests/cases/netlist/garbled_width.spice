* A MOSFET whose width, on a continuation line, opens a parenthesis
.SUBCKT cell D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5
+ m=1 w=(3.0 l=0.5 mult=1
.ENDS cell
