# sky130_fd_io__top_gpiov2, the general-purpose I/O pad of sky130_fd_io

cell sky130_fd_io__top_gpiov2
pad PAD
netlist {$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice}

# IBIS columns
columns {
    typ {process tt condition tt_tt_025C_1v80_3v30}
    min {process ss condition ss_ss_100C_1v60_3v00}
    max {process ff condition ff_ff_n40C_1v95_5v50}
}

# The receiver's gate-grounded clamp (w=5.4, l=0.6) lies below the only bin of
# esd_nfet_g5v0d10v5, which starts at W = 17.495 um, and ngspice stops on it.
# The plain 5 V nfet of the same W and L stands in.
substitute {
    {cell sky130_fd_io__signal_5_sym_hv_local_5term device XI1
     from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5}
}

# The receiver's core output, other outputs left open, and pins tied to VSSA
# through 1 GOhm
receiver IN
observe {IN IN_H TIE_HI_ESD TIE_LO_ESD}
tie {AMUXBUS_A AMUXBUS_B PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H}

# The name rule would start ANALOG_EN at its active level, which switches the
# pad onto the analog bus. Every leakage state in the Liberty has it low.
start {ANALOG_EN 0}

# CI sample of drive modes: strong push-pull, weak push-pull and open drain
sample {
    {DM[2] 1 DM[1] 1 DM[0] 0 SLOW 0}
    {DM[2] 1 DM[1] 1 DM[0] 1 SLOW 0}
    {DM[2] 1 DM[1] 0 DM[0] 0 SLOW 0}
}
