* A MOSFET whose width has an equals sign and nothing after it
.SUBCKT cell D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 m=1 w= l=0.15
.ENDS cell
