* A MOSFET instance with three nodes
.SUBCKT cell D G S
XM1 D G S sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ENDS cell
