* A bin with lmin and lmax but no width limits
.subckt sky130_fd_pr__nfet_01v8 d g s b
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos
+ lmin = 1.5e-07 lmax = 1.0e-06
.ends sky130_fd_pr__nfet_01v8
