* Parameter values in braces and quotes, with and without spaces, and names
.SUBCKT cell D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 m=1 w={2*0.5} l=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 m=1 w={ (1.0 + 0.5) * 2 } l='0.15*(1+0)'
+ mult=1 sa=nsa topography=normal
.ENDS cell
