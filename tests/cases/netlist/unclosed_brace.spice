* A resistor whose length opens a brace and never closes it
.SUBCKT cell A B
XR1 A B sky130_fd_pr__res_generic_po W=1 L={2*1.5 m=1
.ENDS cell
