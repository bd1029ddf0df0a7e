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

# Layout of the same cell, extracted by magic and compared with the netlist.
# Subcells are looked up beside it, then in magic's search order.
layout {$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/mag/sky130_fd_io__top_gpiov2.mag}
mag_path {
    $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/mag
    $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/mag
}

# The decks simulate the kit's netlist still. On the extraction, KLU's
# operating points fail in the sensitiser's vector sweeps and the Sparse
# solver takes 3.7 times as long, more than CI's 2-core budget holds.
simulate netlist

# The receiver's gate-grounded clamp (w=5.4, l=0.6, 5.57 um wide in the
# layout) lies below the only bin of esd_nfet_g5v0d10v5, which starts at
# W = 17.495 um, and ngspice stops on it. The plain 5 V nfet of the same W
# and L stands in.
substitute {
    {cell sky130_fd_io__signal_5_sym_hv_local_5term device XI1
     from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5
     layout {w 5.57 l 0.6}}
}

# Differences between the layout and the schematic that netgen may report,
# in um. Every metal resistor here is a short of at most 0.025 um length.
differences {
    {model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4 layout {5.57 5.57}
     reason {the receiver clamps are drawn 5.57 um wide}}
    {model sky130_fd_pr__res_generic_m2 property w schematic 0.26 layout {0.65 0.65}
     reason {the option tokens of the strong drivers' legs are drawn on 0.65 um of metal 2}}
    {model sky130_fd_pr__res_generic_m1 property w schematic 0.66 layout {0.23 2.5}
     reason {the metal 1 option tokens of the level shifters and predrivers are drawn 0.23 to 2.5 um wide}}
    {model sky130_fd_pr__res_generic_m1 property w schematic 1 layout {0.23 0.23}
     reason {the shorts of the hold-disable block are drawn on 0.23 um of metal 1}}
    {model sky130_fd_pr__res_generic_m1 property l schematic 1 layout {0.01 0.025}
     reason {the shorts of the hold-disable block are 0.01 to 0.025 um long in the layout, 1 um in the schematic}}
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
