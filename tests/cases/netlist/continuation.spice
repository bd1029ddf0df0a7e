* A continuation line after .ENDS
.SUBCKT cell A B
XR1 A B sky130_fd_pr__res_generic_po W=1 L=2
.ENDS cell
+ W=3
