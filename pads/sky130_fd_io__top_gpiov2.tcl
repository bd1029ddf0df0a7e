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

# Settings whose receiver the circuit switches off although the Liberty's
# function of IN, (PAD&!INP_DIS), has no term for them. Rows in these
# settings are held to the declared state. With ENABLE_H low the DM latches
# are forced and the receiver follows ENABLE_INP_H, so DM = 000 is declared
# with ENABLE_H high only.
receiver_off {
    {setting {DM[2] 0 DM[1] 0 DM[0] 0 ENABLE_H 1}
     reason {DM = 000 is the analog mode, in which the input buffer is off}}
    {setting {ENABLE_VDDIO 0}
     reason {ENABLE_VDDIO low holds IN at 0 V at every DM setting, and the function of IN has no ENABLE_VDDIO term}}
}

# The name rule would start ANALOG_EN at its active level, which switches the
# pad onto the analog bus. Every leakage state in the Liberty has it low.
start {ANALOG_EN 0}

# CI sample of drive modes for the I-V and V-t steps: strong push-pull and
# open drain, which never leave it. The weak push-pull mode DM = 111 is left
# out of the tables at every corner, so a full run characterises it and the
# sample does not.
sample {
    {DM[2] 1 DM[1] 1 DM[0] 0 SLOW 0}
    {DM[2] 1 DM[1] 0 DM[0] 0 SLOW 0}
}
