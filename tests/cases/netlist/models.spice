* MOSFET subcircuits with their bins, in the form of the kit's models_fet.spice
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w} nf = {nf}
.model nhv_model.1 nmos
+ lmin = 5.0e-07 lmax = 1.0e-06 wmin = 1.0e-06 wmax = 10.0e-06
* a comment between continuation lines
+ level = 54
.model nhv_model.2 nmos
+ lmin = 1.0e-06 lmax = 4.0e-06 wmin = 1.0e-06 wmax = 10.0e-06
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
Msky130_fd_pr__pfet_g5v0d10v5 d g s b phv_model l = {l} w = {w}
.model phv_model.1 pmos
+ lmin = 5.0e-07 lmax = 1.0e-06 wmin = 1.0e-06 wmax = 10.0e-06
.ends sky130_fd_pr__pfet_g5v0d10v5

.subckt sky130_fd_pr__esd_nfet_g5v0d10v5 d g s b mult=1
Msky130_fd_pr__esd_nfet_g5v0d10v5 d g s b esd_model l = {l} w = {w}
.model esd_model.0 nmos
+ lmin = 5.45e-07 lmax = 1.05e-06 wmin = 17.495e-06 wmax = 1.05e-04
.ends sky130_fd_pr__esd_nfet_g5v0d10v5

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos
+ lmin = 1.5e-07 lmax = 1.0e-06 wmin = 4.2e-07 wmax = 10.0e-06
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
Msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w}
.model pshort_model.1 pmos
+ lmin = 1.5e-07 lmax = 1.0e-06 wmin = 4.2e-07 wmax = 10.0e-06
.ends sky130_fd_pr__pfet_01v8

* A wrapper takes the bins of the subcircuit it instantiates
.subckt sky130_fd_pr__nfet_g5v0d16v0 d g s b mult=1
Xwrapped d g s b sky130_fd_pr__nfet_g5v0d10v5 l = {l} w = {w}
.ends sky130_fd_pr__nfet_g5v0d16v0

* A model without bin limits gives its subcircuit no bins
.subckt sky130_fd_pr__nfet_05v0_nvt d g s b mult=1
Msky130_fd_pr__nfet_05v0_nvt d g s b nvt_model l = {l} w = {w}
.model nvt_model nmos level = 54
.ends sky130_fd_pr__nfet_05v0_nvt
