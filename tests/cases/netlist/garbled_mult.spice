* A MOSFET whose mult opens a parenthesis and never closes it
.SUBCKT cell D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 m=1 w=1.0 l=0.15 mult=(1
+ sa=0.265 sb=0.265 sd=0.28
.ENDS cell
