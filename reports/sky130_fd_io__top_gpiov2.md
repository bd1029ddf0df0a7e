# sky130_fd_io__top_gpiov2

This report was written by `bin/copadscan report` from the files of the last run in build/sky130_fd_io__top_gpiov2. The short copy, which `bin/copadscan reports` copies to reports/, leaves out the time of each deck and the detail of each I-V table, which build/sky130_fd_io__top_gpiov2/report.md holds.

## Run

| Item | Value |
|---|---|
| Commit | ba0f7febcd0b4542b7b15092a588bf18bde8e430 |
| Working tree | clean |
| Date | 2026-12-21 13:07 UTC |
| Corners | tt, ss, ff |
| Cores | 2 |
| ngspice | ngspice-45 : Circuit level simulation program |

| Column | Process | Liberty condition |
|---|---|---|
| typ | tt | tt_tt_025C_1v80_3v30 |
| min | ss | ss_ss_100C_1v60_3v00 |
| max | ff | ff_ff_n40C_1v95_5v50 |

Resistors and capacitors are nominal in every column, as the kit's tt, ss and ff sections include only the nominal files.

## Step times

Each line is the last run of that step. A run that found every deck in the cache takes seconds.

| Step | Corners | Seconds | Ended (UTC) |
|---|---|---|---|
| netlist | - | 10.8 | 2026-12-21T13:06:31Z |
| sensitise | tt,ss,ff | 17.9 | 2026-12-21T13:06:49Z |
| iv | tt,ss,ff | 36.4 | 2026-12-21T13:07:27Z |
| vt | tt,ss,ff | 16.5 | 2026-12-21T13:07:44Z |

## Netlist

The pad's hierarchy is read from /opt/pdk/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice and flattened. These devices fit no model bin and are replaced by the pad spec:

| Device | From | To | W | L |
|---|---|---|---|---|
| Xipath_q0/XI120/Xggnfet6_q0/XI1 | sky130_fd_pr__esd_nfet_g5v0d10v5 | sky130_fd_pr__nfet_g5v0d10v5 | 5.4 | 0.6 |
| Xipath_q0/XI120/Xggnfet1_q0/XI1 | sky130_fd_pr__esd_nfet_g5v0d10v5 | sky130_fd_pr__nfet_g5v0d10v5 | 5.4 | 0.6 |

### Layout extraction

The netlist step extracts /opt/pdk/sky130A/libs.ref/sky130_fd_io/mag/sky130_fd_io__top_gpiov2.mag with magic 8.3.629, with coupling capacitance and no resistance, and writes it merged to build/sky130_fd_io__top_gpiov2/netlist/extracted.sp. The decks simulate the kit's netlist, as the pad spec's simulate says. It holds 1208 devices and 7163 capacitors. 125 capacitors on nodes that touch no device or port and 3552 of value 0 were dropped. magic reported 15 feedback errors and ext2spice 4 'no such node' warnings. Each of the 1205 groups of parallel fingers keeps its total W times M in the merged netlist.

netgen matched the unmerged extraction to the schematic with 1200 devices and 726 nets on each side, and found these differences, each declared in the pad spec:

| Model | Property | Schematic (um) | Layout (um) | Found | Reason |
|---|---|---|---|---|---|
| sky130_fd_pr__esd_nfet_g5v0d10v5 | w | 5.4 | 5.57 to 5.57 | 2 | the receiver clamps are drawn 5.57 um wide |
| sky130_fd_pr__res_generic_m2 | w | 0.26 | 0.65 to 0.65 | 72 | the option tokens of the strong drivers' legs are drawn on 0.65 um of metal 2 |
| sky130_fd_pr__res_generic_m1 | w | 0.66 | 0.23 to 2.5 | 112 | the metal 1 option tokens of the level shifters and predrivers are drawn 0.23 to 2.5 um wide |
| sky130_fd_pr__res_generic_m1 | w | 1 | 0.23 to 0.23 | 3 | the shorts of the hold-disable block are drawn on 0.23 um of metal 1 |
| sky130_fd_pr__res_generic_m1 | l | 1 | 0.01 to 0.025 | 3 | the shorts of the hold-disable block are 0.01 to 0.025 um long in the layout, 1 um in the schematic |

Substituted lines of the merged extraction, with the finger each stands for and the schematic device that netgen matched to it:

| Merged line | Finger | From | To | Schematic device |
|---|---|---|---|---|
| X552 | X1066 | sky130_fd_pr__esd_nfet_g5v0d10v5 | sky130_fd_pr__nfet_g5v0d10v5 | sky130_fd_io__gpiov2_ipath:ipath_q0/sky130_fd_io__gpio_ovtv2_buf_localesd:I120/sky130_fd_io__signal_5_sym_hv_local_5term:ggnfet1_q0/sky130_fd_pr__esd_nfet_g5v0d10v5:I1 |
| X553 | X1067 | sky130_fd_pr__esd_nfet_g5v0d10v5 | sky130_fd_pr__nfet_g5v0d10v5 | sky130_fd_io__gpiov2_ipath:ipath_q0/sky130_fd_io__gpio_ovtv2_buf_localesd:I120/sky130_fd_io__signal_5_sym_hv_local_5term:ggnfet6_q0/sky130_fd_pr__esd_nfet_g5v0d10v5:I1 |

The pins AMUXBUS_A, AMUXBUS_B, PAD_A_ESD_0_H, PAD_A_ESD_1_H, PAD_A_NOESD_H are tied to VSSA through 1 GOhm, so that every node has a DC path.

Control cone, with the domain of each pin's first stage and the Liberty's related_power_pin:

| Pin | Domain | First stage rail | related_power_pin |
|---|---|---|---|
| ANALOG_EN | core | VCCD | VCCD |
| ANALOG_POL | core | VCCD | VCCD |
| ANALOG_SEL | core | VCCD | VCCD |
| DM[0] | core | VCCD | VCCD |
| DM[1] | core | VCCD | VCCD |
| DM[2] | core | VCCD | VCCD |
| ENABLE_H | hv | VDDIO_Q | VDDIO |
| ENABLE_INP_H | hv | VDDIO_Q | VDDIO |
| ENABLE_VDDA_H | hv | VDDA | VDDA |
| ENABLE_VSWITCH_H | hv | VSWITCH | VSWITCH |
| HLD_H_N | hv | VDDIO_Q | VDDIO |
| HLD_OVR | core | VCCD | VCCD |
| OE_N | core | VCCHIB | VCCHIB |
| OUT | core | VCCD | VCCHIB |
| SLOW | core | VCCD | VCCD |

## Corner tt

Holds and enables, from the write, flip and change transients (pad state at the end of runs a and b, and IN with the pad driven low and high):

| Pin | Run a | Run b | Hold | Enable | IN, pad low, run a (V) | IN, pad high, run a (V) | IN, pad low, run b (V) | IN, pad high, run b (V) |
|---|---|---|---|---|---|---|---|---|
| ANALOG_EN | pull-up | pull-up | 0 | 0 | 0.000118753 | 1.79993 | 0.000118753 | 1.79993 |
| ANALOG_POL | pull-up | pull-up | 0 | 0 | 0.000118883 | 1.79993 | 0.000118882 | 1.79993 |
| ANALOG_SEL | pull-up | pull-up | 0 | 0 | 0.000118883 | 1.79993 | 0.000118882 | 1.79993 |
| DM[1] | pull-up | pull-up | 0 | 0 | 0.000112439 | 1.79993 | 0.000112623 | 1.79993 |
| ENABLE_H | high-Z | high-Z | 0 | 1 | 0.000118883 | 1.79993 | 0.000118883 | 1.79993 |
| ENABLE_INP_H | pull-up | pull-up | 0 | 0 | 0.000118883 | 1.79993 | 0.000118883 | 1.79993 |
| ENABLE_VDDA_H | pull-up | pull-up | 0 | 0 | 0.000118883 | 1.79993 | 0.000118882 | 1.79993 |
| ENABLE_VSWITCH_H | pull-up | pull-up | 0 | 0 | 0.000118883 | 1.79993 | 0.000118882 | 1.79993 |
| HLD_H_N | pull-up | pull-down | 1 | 0 | 0.000118883 | 1.79993 | 0.000118883 | 1.79993 |
| HLD_OVR | pull-up | pull-up | 0 | 0 | 0.000118883 | 1.79993 | 0.000118882 | 1.79993 |
| OE_N | high-Z | high-Z | 0 | 1 | 0.000118883 | 1.79993 | 0.000118883 | 1.79993 |

| Figure | Value |
|---|---|
| polarity_mismatches | 0 |
| mode_mismatches | 0 |
| input_mismatches | 0 |
| weakest_drive_a | 0.000344788 |
| largest_released_a | 6.72141e-9 |
| flip_changes | 10 |

- OE_N is the IBIS enable, Active-Low as simulated
- OUT=x OE_N=x DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=1 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=1 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=1 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=0 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=0 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=x SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=0 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=1 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=x SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=1 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off or expected off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=0 IB_MODE_SEL=0 VTRIP_SEL=0, written before the hold: DM[2]=0 DM[0]=0 SLOW=0: receiver active
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=0 IB_MODE_SEL=0 VTRIP_SEL=0, written before the hold: DM[2]=0 DM[0]=0 OUT=0 SLOW=0: receiver active
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z

## Corner ss

Holds and enables, from the write, flip and change transients (pad state at the end of runs a and b, and IN with the pad driven low and high):

| Pin | Run a | Run b | Hold | Enable | IN, pad low, run a (V) | IN, pad high, run a (V) | IN, pad low, run b (V) | IN, pad high, run b (V) |
|---|---|---|---|---|---|---|---|---|
| ANALOG_EN | pull-up | pull-up | 0 | 0 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |
| ANALOG_POL | pull-up | pull-up | 0 | 0 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |
| ANALOG_SEL | pull-up | pull-up | 0 | 0 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |
| DM[1] | pull-up | pull-up | 0 | 0 | 0.000238403 | 1.59998 | 0.00024619 | 1.59998 |
| ENABLE_H | high-Z | high-Z | 0 | 1 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |
| ENABLE_INP_H | pull-up | pull-up | 0 | 0 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |
| ENABLE_VDDA_H | pull-up | pull-up | 0 | 0 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |
| ENABLE_VSWITCH_H | pull-up | pull-up | 0 | 0 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |
| HLD_H_N | pull-up | pull-down | 1 | 0 | 0.000242671 | 1.59998 | 0.000242483 | 1.59998 |
| HLD_OVR | pull-up | pull-up | 0 | 0 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |
| OE_N | high-Z | high-Z | 0 | 1 | 0.00024248 | 1.59998 | 0.000242483 | 1.59998 |

| Figure | Value |
|---|---|
| polarity_mismatches | 0 |
| mode_mismatches | 0 |
| input_mismatches | 0 |
| weakest_drive_a | 0.000282166 |
| largest_released_a | 9.78218e-9 |
| flip_changes | 10 |

- OE_N is the IBIS enable, Active-Low as simulated
- OUT=x OE_N=x DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=1 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=1 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=1 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=0 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=0 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=x SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=0 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=1 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=x SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=1 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off or expected off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=0 IB_MODE_SEL=0 VTRIP_SEL=0, written before the hold: DM[2]=0 DM[0]=0 SLOW=0: receiver active
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=0 IB_MODE_SEL=0 VTRIP_SEL=0, written before the hold: DM[2]=0 DM[0]=0 OUT=0 SLOW=0: receiver active
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z

## Corner ff

Holds and enables, from the write, flip and change transients (pad state at the end of runs a and b, and IN with the pad driven low and high):

| Pin | Run a | Run b | Hold | Enable | IN, pad low, run a (V) | IN, pad high, run a (V) | IN, pad low, run b (V) | IN, pad high, run b (V) |
|---|---|---|---|---|---|---|---|---|
| ANALOG_EN | pull-up | pull-up | 0 | 0 | 4.19057E-08 | 1.94999 | 3.92503E-07 | 1.95001 |
| ANALOG_POL | pull-up | pull-up | 0 | 0 | -3.1723E-08 | 1.95001 | -3.1723E-08 | 1.95001 |
| ANALOG_SEL | pull-up | pull-up | 0 | 0 | -3.1723E-08 | 1.95001 | -3.17229E-08 | 1.95001 |
| DM[1] | pull-up | pull-up | 0 | 0 | -2.29903E-08 | 1.95001 | -2.3148E-08 | 1.95001 |
| ENABLE_H | high-Z | high-Z | 0 | 1 | -2.18464E-08 | 1.95001 | 6.35846E-07 | 1.95 |
| ENABLE_INP_H | pull-up | pull-up | 0 | 0 | -3.1723E-08 | 1.95001 | -3.1723E-08 | 1.95001 |
| ENABLE_VDDA_H | pull-up | pull-up | 0 | 0 | -3.1723E-08 | 1.95001 | -3.1723E-08 | 1.95001 |
| ENABLE_VSWITCH_H | pull-up | pull-up | 0 | 0 | -3.1723E-08 | 1.95001 | -3.1723E-08 | 1.95001 |
| HLD_H_N | pull-up | pull-down | 1 | 0 | -3.17232E-08 | 1.95001 | 1.80714E-06 | 1.95001 |
| HLD_OVR | pull-up | pull-up | 0 | 0 | -3.1723E-08 | 1.95001 | -3.1723E-08 | 1.95001 |
| OE_N | high-Z | high-Z | 0 | 1 | -3.1723E-08 | 1.95001 | -3.1723E-08 | 1.95001 |

| Figure | Value |
|---|---|
| polarity_mismatches | 0 |
| mode_mismatches | 0 |
| input_mismatches | 0 |
| weakest_drive_a | 0.000631796 |
| largest_released_a | 1.0972e-8 |
| flip_changes | 10 |

- OE_N is the IBIS enable, Active-Low as simulated
- OUT=x OE_N=x DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=1 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=1 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=1 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=0 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=0 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=x SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=0 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=0 HLD_OVR=0 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=0 SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=1 INP_DIS=0 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off
- OUT=1 OE_N=0 DM[2]=0 DM[1]=0 DM[0]=x SLOW=x ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=1 HLD_H_N=1 IB_MODE_SEL=0 VTRIP_SEL=0: receiver off, declared off or expected off
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=0 IB_MODE_SEL=0 VTRIP_SEL=0, written before the hold: DM[2]=0 DM[0]=0 SLOW=0: receiver active
- OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 ANALOG_EN=0 ANALOG_POL=0 ANALOG_SEL=0 ENABLE_H=1 ENABLE_INP_H=1 ENABLE_VDDA_H=1 ENABLE_VDDIO=1 ENABLE_VSWITCH_H=1 HLD_OVR=0 INP_DIS=0 HLD_H_N=0 IB_MODE_SEL=0 VTRIP_SEL=0, written before the hold: DM[2]=0 DM[0]=0 OUT=0 SLOW=0: receiver active
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=0 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=0 DM[1]=1 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=0 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=0 SLOW=1 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=0 changes the pad from pull-up to high-Z
- ENABLE_H flipped from OUT=1 OE_N=0 DM[2]=1 DM[1]=1 DM[0]=1 SLOW=1 changes the pad from pull-up to high-Z

## Drive modes

| DM[2] | DM[1] | DM[0] | SLOW | model_type | polarity | enable | enable_pin | released | out_1 | out_0 | tt.r_up_ohm | tt.r_down_ohm | ss.r_up_ohm | ss.r_down_ohm | ff.r_up_ohm | ff.r_down_ohm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 | 0 | 0 | I/O | Non-Inverting | Active-Low | OE_N | 1 | pull-up | pull-down | 4786 | 23.61 | 5316 | 31.56 | 4353 | 15.89 |
| 0 | 1 | 0 | 1 | I/O | Non-Inverting | Active-Low | OE_N | 1 | pull-up | pull-down | 4786 | 23.61 | 5316 | 31.56 | 4353 | 15.89 |
| 0 | 1 | 1 | 0 | I/O | Non-Inverting | Active-Low | OE_N | 1 | pull-up | pull-down | 55.86 | 4731 | 73.41 | 5249 | 32.12 | 4324 |
| 0 | 1 | 1 | 1 | I/O | Non-Inverting | Active-Low | OE_N | 1 | pull-up | pull-down | 55.86 | 4731 | 73.41 | 5249 | 32.12 | 4324 |
| 1 | 0 | 0 | 0 | I/O_open_drain | Non-Inverting | Active-Low | OE_N | 1 | high-Z | pull-down | - | 23.61 | - | 31.56 | - | 15.89 |
| 1 | 0 | 0 | 1 | I/O_open_drain | Non-Inverting | Active-Low | OE_N | 1 | high-Z | pull-down | - | 28.11 | - | 37.52 | - | 18.94 |
| 1 | 0 | 1 | 0 | I/O_open_source | Non-Inverting | Active-Low | OE_N | 1 | pull-up | high-Z | 55.86 | - | 73.41 | - | 32.12 | - |
| 1 | 0 | 1 | 1 | I/O_open_source | Non-Inverting | Active-Low | OE_N | 1 | pull-up | high-Z | 55.86 | - | 73.41 | - | 32.12 | - |
| 1 | 1 | 0 | 0 | I/O | Non-Inverting | Active-Low | OE_N | 1 | pull-up | pull-down | 55.86 | 23.61 | 73.41 | 31.56 | 32.12 | 15.89 |
| 1 | 1 | 0 | 1 | I/O | Non-Inverting | Active-Low | OE_N | 1 | pull-up | pull-down | 55.86 | 23.61 | 73.41 | 31.56 | 32.12 | 15.89 |
| 1 | 1 | 1 | 0 | I/O | Non-Inverting | Active-Low | OE_N | 1 | pull-up | pull-down | 4786 | 4731 | 5316 | 5249 | 4353 | 4324 |
| 1 | 1 | 1 | 1 | I/O | Non-Inverting | Active-Low | OE_N | 1 | pull-up | pull-down | 4786 | 4731 | 5316 | 5249 | 4353 | 4324 |

The whole sensitisation table is build/sky130_fd_io__top_gpiov2/sensitisation.tsv, which `bin/copadscan reports` copies to reports/.

## I-V tables

The I-V step writes the tables of the modes that pass to build/sky130_fd_io__top_gpiov2/iv/MODE/. A column whose monotone fit or off-grid error passes a limit is written as NA, and a mode whose typ column does so is left out. build/sky130_fd_io__top_gpiov2/report.md gives each table's fit, histograms of its off-grid errors and its plots.

| Mode | Model type | Status |
|---|---|---|
| dm010_slow0 | I/O | left out |
| dm010_slow1 | I/O | left out |
| dm011_slow0 | I/O | left out |
| dm011_slow1 | I/O | left out |
| dm100_slow0 | I/O_open_drain | written |
| dm100_slow1 | I/O_open_drain | written |
| dm101_slow0 | I/O_open_source | written without min |
| dm101_slow1 | I/O_open_source | written without min |
| dm110_slow0 | I/O | written without min |
| dm110_slow1 | I/O | written without min |
| dm111_slow0 | I/O | left out |
| dm111_slow1 | I/O | left out |

- dm010_slow0 is left out: [Pullup] typ: the monotone fit moves a point by 46.4% of the peak and 77.6% of the weakest drive; error_pct 46.4% at tt (dm010_slow0 pullup typ at 3.7963 V: table -0.00042186 A, transistor -0.000786608 A); window_error_pct 77.3% at tt (dm010_slow0 pullup typ at 3.2963 V: table -0.00042186 A, transistor -0.00068853 A); [Pullup] min: the monotone fit moves a point by 45.1% of the peak and 72.8% of the weakest drive; error_pct 45.1% at ss (dm010_slow0 pullup min at 3.5363 V: table -0.000358695 A, transistor -0.000653113 A); window_error_pct 72.5% at ss (dm010_slow0 pullup min at 2.9963 V: table -0.000358695 A, transistor -0.000563313 A); [Pullup] max: the monotone fit moves a point by 41.4% of the peak and 75% of the weakest drive; error_pct 41.4% at ff (dm010_slow0 pullup max at 5.8963 V: table -0.000789548 A, transistor -0.00134823 A); window_error_pct 74.9% at ff (dm010_slow0 pullup max at 5.4963 V: table -0.000789548 A, transistor -0.00126257 A)
- dm010_slow1 is left out: [Pullup] typ: the monotone fit moves a point by 46.4% of the peak and 77.6% of the weakest drive; error_pct 46.4% at tt (dm010_slow1 pullup typ at 3.7963 V: table -0.000421575 A, transistor -0.000786618 A); window_error_pct 77.4% at tt (dm010_slow1 pullup typ at 3.2963 V: table -0.000421575 A, transistor -0.00068853 A); [Pullup] min: the monotone fit moves a point by 45.1% of the peak and 72.8% of the weakest drive; error_pct 45.1% at ss (dm010_slow1 pullup min at 3.5363 V: table -0.000358695 A, transistor -0.000653113 A); window_error_pct 72.5% at ss (dm010_slow1 pullup min at 2.9963 V: table -0.000358695 A, transistor -0.000563313 A); [Pullup] max: the monotone fit moves a point by 41.4% of the peak and 75% of the weakest drive; error_pct 41.4% at ff (dm010_slow1 pullup max at 5.8963 V: table -0.000789665 A, transistor -0.00134823 A); window_error_pct 74.8% at ff (dm010_slow1 pullup max at 5.4963 V: table -0.000789665 A, transistor -0.00126257 A)
- dm011_slow0 is left out: [Pulldown] typ: the monotone fit moves a point by 45.1% of the peak and 72.1% of the weakest drive; error_pct 45.1% at tt (dm011_slow0 pulldown typ at 3.9037 V: table 0.000445902 A, transistor 0.000812598 A); window_error_pct 71.7% at tt (dm011_slow0 pulldown typ at 3.2937 V: table 0.000445902 A, transistor 0.000695973 A); [Pulldown] min: the monotone fit moves a point by 42.1% of the peak and 64.8% of the weakest drive; [Pullup] min: the monotone fit moves a point by 5.73% of the peak and 0% of the weakest drive; error_pct 42.1% at ss (dm011_slow0 pulldown min at 3.5837 V: table 0.000386207 A, transistor 0.000666669 A); window_error_pct 64.4% at ss (dm011_slow0 pulldown min at 2.9937 V: table 0.000386207 A, transistor 0.000570127 A); [Pulldown] max: the monotone fit moves a point by 40.9% of the peak and 72% of the weakest drive; error_pct 40.9% at ff (dm011_slow0 pulldown max at 5.9837 V: table 0.000814081 A, transistor 0.00137763 A); window_error_pct 71.7% at ff (dm011_slow0 pulldown max at 5.4937 V: table 0.000814081 A, transistor 0.00127036 A)
- dm011_slow1 is left out: [Pulldown] typ: the monotone fit moves a point by 45.1% of the peak and 72.1% of the weakest drive; error_pct 45.1% at tt (dm011_slow1 pulldown typ at 3.9037 V: table 0.000445897 A, transistor 0.000812598 A); window_error_pct 71.7% at tt (dm011_slow1 pulldown typ at 3.2937 V: table 0.000445897 A, transistor 0.000695973 A); [Pulldown] min: the monotone fit moves a point by 42.1% of the peak and 64.8% of the weakest drive; [Pullup] min: the monotone fit moves a point by 5.73% of the peak and 0% of the weakest drive; error_pct 42.1% at ss (dm011_slow1 pulldown min at 3.5837 V: table 0.000386207 A, transistor 0.000666669 A); window_error_pct 64.4% at ss (dm011_slow1 pulldown min at 2.9937 V: table 0.000386207 A, transistor 0.000570127 A); [Pulldown] max: the monotone fit moves a point by 40.9% of the peak and 72% of the weakest drive; error_pct 40.9% at ff (dm011_slow1 pulldown max at 5.9837 V: table 0.000814105 A, transistor 0.00137763 A); window_error_pct 71.7% at ff (dm011_slow1 pulldown max at 5.4937 V: table 0.000814105 A, transistor 0.00127036 A)
- dm101_slow0 is written without min: [Pullup] min: the monotone fit moves a point by 5.73% of the peak and 0% of the weakest drive; error_pct 5.77% at ss (dm101_slow0 pullup min at -1.0037 V: table 0.0202371 A, transistor 0.0262914 A)
- dm101_slow1 is written without min: [Pullup] min: the monotone fit moves a point by 5.73% of the peak and 0% of the weakest drive; error_pct 5.77% at ss (dm101_slow1 pullup min at -1.0037 V: table 0.0202371 A, transistor 0.0262914 A)
- dm110_slow0 is written without min: [Pullup] min: the monotone fit moves a point by 5.73% of the peak and 0% of the weakest drive; error_pct 5.77% at ss (dm110_slow0 pullup min at -1.0037 V: table 0.0202371 A, transistor 0.0262914 A)
- dm110_slow1 is written without min: [Pullup] min: the monotone fit moves a point by 5.73% of the peak and 0% of the weakest drive; error_pct 5.77% at ss (dm110_slow1 pullup min at -1.0037 V: table 0.0202371 A, transistor 0.0262914 A)
- dm111_slow0 is left out: [Pulldown] typ: the monotone fit moves a point by 45.1% of the peak and 72.9% of the weakest drive; [Pullup] typ: the monotone fit moves a point by 46.4% of the peak and 77.6% of the weakest drive; error_pct 46.4% at tt (dm111_slow0 pullup typ at 3.7963 V: table -0.000421718 A, transistor -0.000786618 A); window_error_pct 77.4% at tt (dm111_slow0 pullup typ at 3.2963 V: table -0.000421718 A, transistor -0.00068853 A); [Pulldown] min: the monotone fit moves a point by 42.1% of the peak and 65.6% of the weakest drive; [Pullup] min: the monotone fit moves a point by 45.1% of the peak and 72.8% of the weakest drive; error_pct 45.1% at ss (dm111_slow0 pullup min at 3.5363 V: table -0.000358695 A, transistor -0.000653113 A); window_error_pct 72.5% at ss (dm111_slow0 pullup min at 2.9963 V: table -0.000358695 A, transistor -0.000563313 A); [Pulldown] max: the monotone fit moves a point by 40.9% of the peak and 72.4% of the weakest drive; [Pullup] max: the monotone fit moves a point by 41.4% of the peak and 75% of the weakest drive; error_pct 41.4% at ff (dm111_slow0 pullup max at 5.8963 V: table -0.000789653 A, transistor -0.00134823 A); window_error_pct 74.9% at ff (dm111_slow0 pullup max at 5.4963 V: table -0.000789653 A, transistor -0.00126257 A)
- dm111_slow1 is left out: [Pulldown] typ: the monotone fit moves a point by 45.1% of the peak and 72.9% of the weakest drive; [Pullup] typ: the monotone fit moves a point by 46.4% of the peak and 77.7% of the weakest drive; error_pct 46.4% at tt (dm111_slow1 pullup typ at 3.7963 V: table -0.000421522 A, transistor -0.000786608 A); window_error_pct 77.4% at tt (dm111_slow1 pullup typ at 3.2963 V: table -0.000421522 A, transistor -0.00068853 A); [Pulldown] min: the monotone fit moves a point by 42.1% of the peak and 65.6% of the weakest drive; [Pullup] min: the monotone fit moves a point by 45.1% of the peak and 72.8% of the weakest drive; error_pct 45.1% at ss (dm111_slow1 pullup min at 3.5363 V: table -0.000358695 A, transistor -0.000653113 A); window_error_pct 72.5% at ss (dm111_slow1 pullup min at 2.9963 V: table -0.000358695 A, transistor -0.000563313 A); [Pulldown] max: the monotone fit moves a point by 40.9% of the peak and 72.4% of the weakest drive; [Pullup] max: the monotone fit moves a point by 41.4% of the peak and 75% of the weakest drive; error_pct 41.4% at ff (dm111_slow1 pullup max at 5.8963 V: table -0.000789807 A, transistor -0.00134823 A); window_error_pct 74.8% at ff (dm111_slow1 pullup max at 5.4963 V: table -0.000789807 A, transistor -0.00126257 A)

Off-grid errors of each mode's fitted tables, whether written or left out, in percent of the curve's peak over the whole range and of the weakest drive between 0 and VDDIO:

| Mode | Corner | Column | error_pct | window_error_pct |
|---|---|---|---|---|
| dm010_slow0 | tt | typ | 46.37 | 77.34 |
| dm010_slow0 | ss | min | 45.08 | 72.51 |
| dm010_slow0 | ff | max | 41.44 | 74.87 |
| dm010_slow1 | tt | typ | 46.41 | 77.42 |
| dm010_slow1 | ss | min | 45.08 | 72.51 |
| dm010_slow1 | ff | max | 41.43 | 74.85 |
| dm011_slow0 | tt | typ | 45.13 | 71.71 |
| dm011_slow0 | ss | min | 42.07 | 64.36 |
| dm011_slow0 | ff | max | 40.91 | 71.74 |
| dm011_slow1 | tt | typ | 45.13 | 71.71 |
| dm011_slow1 | ss | min | 42.07 | 64.36 |
| dm011_slow1 | ff | max | 40.91 | 71.74 |
| dm100_slow0 | tt | typ | 0.4474 | 0.2326 |
| dm100_slow0 | ss | min | 0.5635 | 0.3574 |
| dm100_slow0 | ff | max | 0.4672 | 0.2969 |
| dm100_slow1 | tt | typ | 0.4498 | 0.2334 |
| dm100_slow1 | ss | min | 0.5661 | 0.3828 |
| dm100_slow1 | ff | max | 0.4668 | 0.2961 |
| dm101_slow0 | tt | typ | 3.707 | 0.2171 |
| dm101_slow0 | ss | min | 5.766 | 0.2079 |
| dm101_slow0 | ff | max | 2.242 | 0.4252 |
| dm101_slow1 | tt | typ | 3.708 | 0.2369 |
| dm101_slow1 | ss | min | 5.766 | 0.2277 |
| dm101_slow1 | ff | max | 2.242 | 0.4396 |
| dm110_slow0 | tt | typ | 3.708 | 0.4761 |
| dm110_slow0 | ss | min | 5.766 | 0.4915 |
| dm110_slow0 | ff | max | 2.243 | 0.4959 |
| dm110_slow1 | tt | typ | 3.708 | 0.4761 |
| dm110_slow1 | ss | min | 5.766 | 0.4915 |
| dm110_slow1 | ff | max | 2.242 | 0.4935 |
| dm111_slow0 | tt | typ | 46.39 | 77.38 |
| dm111_slow0 | ss | min | 45.08 | 72.51 |
| dm111_slow0 | ff | max | 41.43 | 74.85 |
| dm111_slow1 | tt | typ | 46.41 | 77.44 |
| dm111_slow1 | ss | min | 45.08 | 72.51 |
| dm111_slow1 | ff | max | 41.42 | 74.83 |

### I-V step time

The ngspice seconds of each corner's I-V decks, as measured when they ran:

| Corner | Decks | ngspice seconds |
|---|---|---|
| tt | 24 | 3352.4 |
| ss | 24 | 2722.1 |
| ff | 24 | 5843.5 |

The last I-V step ran at tt, ss, ff and took 36.4 s of wall time, ending at 2026-12-21T13:07:27Z. A step that finds every deck in the cache takes seconds.

## V-t tables

The V-t step runs each edge of each mode with written I-V tables at three loads, the 50 pF fixture, a second fixture pulling toward the other rail and the [Ramp] load, and writes the reduced waveform tables to build/sky130_fd_io__top_gpiov2/vt/MODE/. A transient runs at a 10 ps step from the ramp until the pad is 80% of the way to its final .op value and 8 tau of its load after that, for at most 2000 steps, then under truncation-error control until the edge has settled. A session that ngspice could not finish makes its column miss with ngspice's message. The first window is 256 ns and doubles at most twice. A column that does not settle, or whose first or last row lies further from the DC solution of the same column's I-V tables at the table's fixture than the specification's vt_endpoint limit, is written as NA, and a mode whose typ column does so is left out.

| Mode | Model type | NA columns | Status |
|---|---|---|---|
| dm100_slow0 | I/O_open_drain | - | written |
| dm100_slow1 | I/O_open_drain | - | written |
| dm101_slow0 | I/O_open_source | min | written without min |
| dm101_slow1 | I/O_open_source | min | written without min |
| dm110_slow0 | I/O | min | written without min |
| dm110_slow1 | I/O | min | written without min |

- dm101_slow0 is written without min: its I-V column is NA
- dm101_slow1 is written without min: its I-V column is NA
- dm110_slow0 is written without min: its I-V column is NA
- dm110_slow1 is written without min: its I-V column is NA

In the tables below, the settle distance is that of the last sample from the final .op value, and the movement is that of the last tenth of the window. The end-point errors are those of the written table's first and last rows against the I-V tables' DC solution, and the table solution against .op columns give the I-V tables' own error as a voltage at both ends. A table of 250 ns or more lets an IBIS 4.2 simulator take one edge per table length, so patterns above 2 MHz at 256 ns, and above 0.5 MHz at 1024 ns, are over-clocked for it.

### Mode dm100_slow0

| Column | Edge | Load | Rail | R | Window (ns) | Doublings | Settle (mV) | Moved (mV) | First row (mV) | Last row (mV) | Start, table - .op (mV) | End, table - .op (mV) | Rows | Points | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | rising | fixture | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.898 | 0.000 | 2.053 | -0.001 | 31 | 2098 | 97.8 |
| typ | rising | second | VDDIO | 100.0 | 256 | 0 | 0.001 | 0.000 | 0.768 | 0.000 | 0.793 | -0.001 | 64 | 267 | 21.1 |
| typ | rising | ramp | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.901 | 0.000 | 2.053 | -0.001 | 51 | 260 | 17.8 |
| typ | falling | fixture | VDDIO | 50.0 | 256 | 0 | 0.821 | 1.128 | 0.000 | 1.233 | -0.001 | 2.053 | 48 | 2100 | 92.4 |
| typ | falling | second | VDDIO | 100.0 | 256 | 0 | 0.228 | 0.483 | 0.000 | 0.565 | -0.001 | 0.793 | 78 | 2109 | 96.9 |
| typ | falling | ramp | VDDIO | 50.0 | 256 | 0 | 0.793 | 1.051 | 0.000 | 1.260 | -0.001 | 2.053 | 72 | 2102 | 84.3 |
| min | rising | fixture | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.709 | 0.000 | 1.949 | -0.001 | 31 | 2098 | 99.5 |
| min | rising | second | VDDIO | 100.0 | 256 | 0 | 0.002 | 0.000 | 1.431 | 0.000 | 1.517 | -0.002 | 64 | 314 | 22.7 |
| min | rising | ramp | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.722 | 0.000 | 1.949 | -0.001 | 51 | 304 | 22.9 |
| min | falling | fixture | VDDIO | 50.0 | 512 | 1 | 0.123 | 0.189 | 0.000 | 1.826 | -0.001 | 1.949 | 48 | 2114 | 115.1 |
| min | falling | second | VDDIO | 100.0 | 512 | 1 | 0.038 | 0.059 | 0.000 | 1.479 | -0.002 | 1.517 | 78 | 2115 | 98.8 |
| min | falling | ramp | VDDIO | 50.0 | 512 | 1 | 0.117 | 0.180 | 0.000 | 1.832 | -0.001 | 1.949 | 72 | 2138 | 104.6 |
| max | rising | fixture | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.062 | 0.000 | 1.084 | -0.001 | 31 | 2098 | 113.9 |
| max | rising | second | VDDIO | 100.0 | 256 | 0 | 0.002 | 0.000 | 0.387 | 0.000 | 0.390 | -0.002 | 64 | 220 | 23.7 |
| max | rising | ramp | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.064 | 0.000 | 1.084 | -0.001 | 51 | 215 | 23.1 |
| max | falling | fixture | VDDIO | 50.0 | 256 | 0 | 0.044 | 0.583 | 0.000 | 1.128 | -0.001 | 1.084 | 48 | 2134 | 104.2 |
| max | falling | second | VDDIO | 100.0 | 256 | 0 | 0.000 | 0.034 | 0.000 | 0.390 | -0.002 | 0.390 | 78 | 1938 | 84.0 |
| max | falling | ramp | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.046 | 0.000 | 1.083 | -0.001 | 1.084 | 72 | 2131 | 93.8 |

[Ramp] from the [Ramp] load's waveform, 20% to 80% of the swing from its first row to its settled end:

| Column | Edge | dV (V) | dt (s) | dV/dt (V/ns) | R_load (Ohm) |
|---|---|---|---|---|---|
| typ | rising | 1.543792 | 2.305807e-10 | 6.695 | 50.0 |
| min | rising | 1.229245 | 3.565257e-10 | 3.448 | 50.0 |
| max | rising | 2.863396 | 1.224550e-10 | 23.38 | 50.0 |
| typ | falling | 1.543408 | 6.156419e-08 | 0.02507 | 50.0 |
| min | falling | 1.229311 | 1.069860e-07 | 0.01149 | 50.0 |
| max | falling | 2.863408 | 2.507138e-08 | 0.1142 | 50.0 |

C_comp with the driver off and the pad at VDDIO/2, from an AC analysis at 10 MHz: typ 0.606 pF, min 0.6023 pF, max 0.6122 pF.

Plots of each table's rows against its transients, with the table's length:

| Table | Plot | Length (ns) |
|---|---|---|
| falling fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow0.falling.fixture.png | 514 |
| falling ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow0.falling.ramp.png | 514 |
| falling second | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow0.falling.second.png | 514 |
| rising fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow0.rising.fixture.png | 258 |
| rising ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow0.rising.ramp.png | 258 |
| rising second | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow0.rising.second.png | 258 |

### Mode dm100_slow1

| Column | Edge | Load | Rail | R | Window (ns) | Doublings | Settle (mV) | Moved (mV) | First row (mV) | Last row (mV) | Start, table - .op (mV) | End, table - .op (mV) | Rows | Points | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | rising | fixture | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.101 | 0.000 | 1.232 | -0.001 | 33 | 2098 | 111.0 |
| typ | rising | second | VDDIO | 100.0 | 256 | 0 | 0.001 | 0.000 | 1.686 | 0.000 | 1.764 | -0.001 | 63 | 266 | 21.6 |
| typ | rising | ramp | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.102 | 0.000 | 1.232 | -0.001 | 54 | 259 | 21.2 |
| typ | falling | fixture | VDDIO | 50.0 | 1024 | 2 | 0.012 | 0.027 | 0.000 | 1.220 | -0.001 | 1.232 | 48 | 2163 | 119.4 |
| typ | falling | second | VDDIO | 100.0 | 512 | 1 | 1.755 | 1.788 | 0.000 | 0.009 | -0.001 | 1.764 | 72 | 2114 | 110.8 |
| typ | falling | ramp | VDDIO | 50.0 | 1024 | 2 | 0.012 | 0.026 | 0.000 | 1.221 | -0.001 | 1.232 | 59 | 2160 | 112.1 |
| min | rising | fixture | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.225 | 0.000 | 1.452 | -0.001 | 33 | 2098 | 121.2 |
| min | rising | second | VDDIO | 100.0 | 256 | 0 | 0.002 | 0.000 | 1.730 | 0.000 | 1.869 | -0.002 | 63 | 313 | 29.3 |
| min | rising | ramp | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 1.253 | 0.000 | 1.452 | -0.001 | 54 | 309 | 30.3 |
| min | falling | fixture | VDDIO | 50.0 | 1024 | 2 | 0.756 | 1.015 | 0.000 | 0.696 | -0.001 | 1.452 | 48 | 2158 | 119.4 |
| min | falling | second | VDDIO | 100.0 | 1024 | 2 | 0.320 | 0.446 | 0.000 | 1.549 | -0.002 | 1.869 | 72 | 2141 | 116.4 |
| min | falling | ramp | VDDIO | 50.0 | 1024 | 2 | 0.735 | 0.989 | 0.000 | 0.717 | -0.001 | 1.452 | 59 | 2158 | 116.4 |
| max | rising | fixture | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 0.625 | 0.000 | 0.645 | -0.001 | 33 | 2098 | 115.8 |
| max | rising | second | VDDIO | 100.0 | 256 | 0 | 0.002 | 0.000 | 1.062 | 0.000 | 1.073 | -0.002 | 63 | 220 | 23.4 |
| max | rising | ramp | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.000 | 0.626 | 0.000 | 0.645 | -0.001 | 54 | 218 | 18.7 |
| max | falling | fixture | VDDIO | 50.0 | 256 | 0 | 1.298 | 1.633 | 0.000 | 0.654 | -0.001 | 0.645 | 48 | 2125 | 111.3 |
| max | falling | second | VDDIO | 100.0 | 256 | 0 | 0.405 | 0.528 | 0.000 | 0.668 | -0.002 | 1.073 | 72 | 2115 | 100.2 |
| max | falling | ramp | VDDIO | 50.0 | 256 | 0 | 1.268 | 1.553 | 0.000 | 0.623 | -0.001 | 0.645 | 59 | 2106 | 90.0 |

[Ramp] from the [Ramp] load's waveform, 20% to 80% of the swing from its first row to its settled end:

| Column | Edge | dV (V) | dt (s) | dV/dt (V/ns) | R_load (Ohm) |
|---|---|---|---|---|---|
| typ | rising | 1.451409 | 2.110241e-10 | 6.878 | 50.0 |
| min | rising | 1.113996 | 3.053232e-10 | 3.649 | 50.0 |
| max | rising | 2.773207 | 1.175612e-10 | 23.59 | 50.0 |
| typ | falling | 1.451480 | 1.268346e-07 | 0.01144 | 50.0 |
| min | falling | 1.113675 | 2.055021e-07 | 0.005419 | 50.0 |
| max | falling | 2.772458 | 4.336649e-08 | 0.06393 | 50.0 |

C_comp with the driver off and the pad at VDDIO/2, from an AC analysis at 10 MHz: typ 0.606 pF, min 0.6023 pF, max 0.6122 pF.

Plots of each table's rows against its transients, with the table's length:

| Table | Plot | Length (ns) |
|---|---|---|
| falling fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow1.falling.fixture.png | 1024 |
| falling ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow1.falling.ramp.png | 1024 |
| falling second | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow1.falling.second.png | 1024 |
| rising fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow1.rising.fixture.png | 258 |
| rising ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow1.rising.ramp.png | 258 |
| rising second | build/sky130_fd_io__top_gpiov2/plots/vt.dm100_slow1.rising.second.png | 258 |

### Mode dm101_slow0

| Column | Edge | Load | Rail | R | Window (ns) | Doublings | Settle (mV) | Moved (mV) | First row (mV) | Last row (mV) | Start, table - .op (mV) | End, table - .op (mV) | Rows | Points | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | rising | fixture | VSSIO | 50.0 | 256 | 0 | 0.065 | 0.014 | 0.000 | 1.628 | 0.001 | -1.693 | 36 | 2098 | 106.4 |
| typ | rising | second | VSSIO | 100.0 | 256 | 0 | 0.039 | 0.010 | 0.001 | 1.067 | 0.001 | -1.107 | 61 | 446 | 27.4 |
| typ | rising | ramp | VSSIO | 50.0 | 256 | 0 | 0.060 | 0.011 | 0.001 | 1.633 | 0.001 | -1.693 | 63 | 523 | 26.7 |
| typ | falling | fixture | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.503 | 0.000 | -1.693 | 0.001 | 31 | 2101 | 100.5 |
| typ | falling | second | VSSIO | 100.0 | 256 | 0 | 0.000 | 0.000 | 1.031 | 0.001 | -1.107 | 0.001 | 44 | 229 | 18.5 |
| typ | falling | ramp | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.611 | 0.000 | -1.693 | 0.001 | 45 | 219 | 18.3 |
| max | rising | fixture | VSSIO | 50.0 | 256 | 0 | 0.020 | 0.022 | 0.000 | 1.665 | -0.000 | -1.685 | 36 | 2098 | 116.5 |
| max | rising | second | VSSIO | 100.0 | 256 | 0 | 0.008 | 0.001 | 0.000 | 0.831 | -0.000 | -0.839 | 61 | 548 | 38.8 |
| max | rising | ramp | VSSIO | 50.0 | 256 | 0 | 0.016 | 0.003 | 0.000 | 1.669 | -0.000 | -1.685 | 63 | 1119 | 65.6 |
| max | falling | fixture | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.582 | 0.000 | -1.685 | -0.000 | 31 | 2102 | 109.6 |
| max | falling | second | VSSIO | 100.0 | 256 | 0 | 0.000 | 0.000 | 0.814 | 0.001 | -0.839 | -0.000 | 44 | 201 | 17.4 |
| max | falling | ramp | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.603 | 0.000 | -1.685 | -0.000 | 45 | 196 | 20.1 |

[Ramp] from the [Ramp] load's waveform, 20% to 80% of the swing from its first row to its settled end:

| Column | Edge | dV (V) | dt (s) | dV/dt (V/ns) | R_load (Ohm) |
|---|---|---|---|---|---|
| typ | rising | 0.911322 | 1.907467e-09 | 0.4778 | 50.0 |
| max | rising | 2.171096 | 8.627665e-09 | 0.2516 | 50.0 |
| typ | falling | 0.911309 | 1.576747e-10 | 5.78 | 50.0 |
| max | falling | 2.171056 | 1.116918e-10 | 19.44 | 50.0 |

C_comp with the driver off and the pad at VDDIO/2, from an AC analysis at 10 MHz: typ 0.606 pF, max 0.6122 pF.

Plots of each table's rows against its transients, with the table's length:

| Table | Plot | Length (ns) |
|---|---|---|
| falling fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow0.falling.fixture.png | 258 |
| falling ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow0.falling.ramp.png | 258 |
| falling second | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow0.falling.second.png | 258 |
| rising fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow0.rising.fixture.png | 258 |
| rising ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow0.rising.ramp.png | 258 |
| rising second | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow0.rising.second.png | 258 |

### Mode dm101_slow1

| Column | Edge | Load | Rail | R | Window (ns) | Doublings | Settle (mV) | Moved (mV) | First row (mV) | Last row (mV) | Start, table - .op (mV) | End, table - .op (mV) | Rows | Points | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | rising | fixture | VSSIO | 50.0 | 256 | 0 | 0.110 | 0.051 | 0.000 | 1.679 | 0.001 | -1.789 | 30 | 2101 | 112.9 |
| typ | rising | second | VSSIO | 100.0 | 256 | 0 | 0.080 | 0.718 | 0.001 | 1.027 | 0.001 | -1.107 | 60 | 2119 | 118.5 |
| typ | rising | ramp | VSSIO | 50.0 | 256 | 0 | 0.106 | 0.048 | 0.001 | 1.684 | 0.001 | -1.789 | 54 | 2105 | 105.2 |
| typ | falling | fixture | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.588 | 0.000 | -1.789 | 0.001 | 31 | 2101 | 103.6 |
| typ | falling | second | VSSIO | 100.0 | 256 | 0 | 0.000 | 0.000 | 1.031 | 0.001 | -1.107 | 0.001 | 43 | 229 | 16.1 |
| typ | falling | ramp | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.702 | 0.000 | -1.789 | 0.001 | 45 | 223 | 17.9 |
| max | rising | fixture | VSSIO | 50.0 | 256 | 0 | 0.037 | 0.128 | 0.000 | 1.649 | -0.000 | -1.685 | 30 | 2111 | 120.1 |
| max | rising | second | VSSIO | 100.0 | 256 | 0 | 0.008 | 0.022 | 0.000 | 0.831 | -0.000 | -0.839 | 60 | 1521 | 81.7 |
| max | rising | ramp | VSSIO | 50.0 | 256 | 0 | 0.017 | 0.007 | 0.000 | 1.668 | -0.000 | -1.685 | 54 | 2041 | 109.5 |
| max | falling | fixture | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.582 | 0.000 | -1.685 | -0.000 | 31 | 2102 | 111.6 |
| max | falling | second | VSSIO | 100.0 | 256 | 0 | 0.000 | 0.000 | 0.814 | 0.001 | -0.839 | -0.000 | 43 | 201 | 19.5 |
| max | falling | ramp | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.603 | 0.000 | -1.685 | -0.000 | 45 | 195 | 19.5 |

[Ramp] from the [Ramp] load's waveform, 20% to 80% of the swing from its first row to its settled end:

| Column | Edge | dV (V) | dt (s) | dV/dt (V/ns) | R_load (Ohm) |
|---|---|---|---|---|---|
| typ | rising | 0.911295 | 4.008109e-08 | 0.02274 | 50.0 |
| max | rising | 2.171096 | 1.367376e-08 | 0.1588 | 50.0 |
| typ | falling | 0.911306 | 1.572838e-10 | 5.794 | 50.0 |
| max | falling | 2.171056 | 1.115171e-10 | 19.47 | 50.0 |

C_comp with the driver off and the pad at VDDIO/2, from an AC analysis at 10 MHz: typ 0.606 pF, max 0.6122 pF.

Plots of each table's rows against its transients, with the table's length:

| Table | Plot | Length (ns) |
|---|---|---|
| falling fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow1.falling.fixture.png | 258 |
| falling ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow1.falling.ramp.png | 258 |
| falling second | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow1.falling.second.png | 258 |
| rising fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow1.rising.fixture.png | 258 |
| rising ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow1.rising.ramp.png | 258 |
| rising second | build/sky130_fd_io__top_gpiov2/plots/vt.dm101_slow1.rising.second.png | 258 |

### Mode dm110_slow0

| Column | Edge | Load | Rail | R | Window (ns) | Doublings | Settle (mV) | Moved (mV) | First row (mV) | Last row (mV) | Start, table - .op (mV) | End, table - .op (mV) | Rows | Points | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | rising | fixture | VSSIO | 50.0 | 256 | 0 | 0.065 | 0.014 | 0.000 | 1.634 | 0.000 | -1.699 | 38 | 2098 | 91.1 |
| typ | rising | second | VDDIO | 50.0 | 256 | 0 | 0.000 | 0.003 | 1.715 | 0.000 | 1.853 | 0.000 | 44 | 241 | 17.1 |
| typ | rising | ramp | VSSIO | 50.0 | 256 | 0 | 0.060 | 0.011 | 0.000 | 1.639 | 0.000 | -1.699 | 70 | 523 | 25.1 |
| typ | falling | fixture | VDDIO | 50.0 | 256 | 0 | 0.142 | 0.196 | 0.000 | 1.711 | 0.000 | 1.853 | 36 | 2097 | 95.5 |
| typ | falling | second | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.002 | 1.617 | 0.000 | -1.699 | 0.000 | 48 | 232 | 19.9 |
| typ | falling | ramp | VDDIO | 50.0 | 256 | 0 | 0.121 | 0.153 | 0.000 | 1.731 | 0.000 | 1.853 | 58 | 928 | 48.2 |
| max | rising | fixture | VSSIO | 50.0 | 256 | 0 | 0.020 | 0.023 | 0.000 | 1.646 | 0.000 | -1.666 | 38 | 2098 | 96.7 |
| max | rising | second | VDDIO | 50.0 | 256 | 0 | 0.000 | 0.003 | 0.957 | 0.000 | 0.975 | 0.000 | 44 | 211 | 22.3 |
| max | rising | ramp | VSSIO | 50.0 | 256 | 0 | 0.016 | 0.003 | 0.000 | 1.650 | 0.000 | -1.666 | 70 | 1120 | 59.5 |
| max | falling | fixture | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.021 | 0.000 | 0.976 | 0.000 | 0.975 | 36 | 2097 | 93.2 |
| max | falling | second | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.585 | 0.000 | -1.666 | 0.000 | 48 | 203 | 18.8 |
| max | falling | ramp | VDDIO | 50.0 | 256 | 0 | 0.001 | 0.005 | 0.000 | 0.974 | 0.000 | 0.975 | 58 | 872 | 45.5 |

[Ramp] from the [Ramp] load's waveform, 20% to 80% of the swing from its first row to its settled end:

| Column | Edge | dV (V) | dt (s) | dV/dt (V/ns) | R_load (Ohm) |
|---|---|---|---|---|---|
| typ | rising | 0.911322 | 1.915203e-09 | 0.4758 | 50.0 |
| max | rising | 2.171096 | 8.642941e-09 | 0.2512 | 50.0 |
| typ | falling | 1.543811 | 5.588757e-09 | 0.2762 | 50.0 |
| max | falling | 2.863408 | 6.186176e-09 | 0.4629 | 50.0 |

C_comp with the driver off and the pad at VDDIO/2, from an AC analysis at 10 MHz: typ 0.606 pF, max 0.6122 pF.

Plots of each table's rows against its transients, with the table's length:

| Table | Plot | Length (ns) |
|---|---|---|
| falling fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow0.falling.fixture.png | 258 |
| falling ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow0.falling.ramp.png | 258 |
| falling second | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow0.falling.second.png | 258 |
| rising fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow0.rising.fixture.png | 258 |
| rising ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow0.rising.ramp.png | 258 |
| rising second | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow0.rising.second.png | 258 |

### Mode dm110_slow1

| Column | Edge | Load | Rail | R | Window (ns) | Doublings | Settle (mV) | Moved (mV) | First row (mV) | Last row (mV) | Start, table - .op (mV) | End, table - .op (mV) | Rows | Points | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | rising | fixture | VSSIO | 50.0 | 256 | 0 | 0.110 | 0.051 | 0.000 | 1.585 | 0.000 | -1.695 | 33 | 2101 | 112.9 |
| typ | rising | second | VDDIO | 50.0 | 256 | 0 | 0.000 | 0.003 | 1.715 | 0.000 | 1.853 | 0.000 | 42 | 234 | 19.4 |
| typ | rising | ramp | VSSIO | 50.0 | 256 | 0 | 0.106 | 0.049 | 0.000 | 1.589 | 0.000 | -1.695 | 62 | 2105 | 110.6 |
| typ | falling | fixture | VDDIO | 50.0 | 512 | 1 | 0.007 | 0.012 | 0.000 | 1.845 | 0.000 | 1.853 | 35 | 2118 | 111.0 |
| typ | falling | second | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.612 | 0.000 | -1.695 | 0.000 | 46 | 222 | 18.5 |
| typ | falling | ramp | VDDIO | 50.0 | 512 | 1 | 0.007 | 0.017 | 0.000 | 1.846 | 0.000 | 1.853 | 52 | 2117 | 110.9 |
| max | rising | fixture | VSSIO | 50.0 | 256 | 0 | 0.036 | 0.123 | 0.000 | 1.645 | 0.000 | -1.681 | 33 | 2111 | 106.6 |
| max | rising | second | VDDIO | 50.0 | 256 | 0 | 0.000 | 0.003 | 0.957 | 0.000 | 0.975 | 0.000 | 42 | 202 | 17.5 |
| max | rising | ramp | VSSIO | 50.0 | 256 | 0 | 0.017 | 0.007 | 0.000 | 1.664 | 0.000 | -1.681 | 62 | 2044 | 88.6 |
| max | falling | fixture | VDDIO | 50.0 | 256 | 0 | 0.004 | 0.256 | 0.000 | 0.971 | 0.000 | 0.975 | 35 | 2120 | 104.2 |
| max | falling | second | VSSIO | 50.0 | 256 | 0 | 0.000 | 0.000 | 1.599 | 0.000 | -1.681 | 0.000 | 46 | 200 | 17.0 |
| max | falling | ramp | VDDIO | 50.0 | 256 | 0 | 0.000 | 0.112 | 0.000 | 0.975 | 0.000 | 0.975 | 52 | 2120 | 94.2 |

[Ramp] from the [Ramp] load's waveform, 20% to 80% of the swing from its first row to its settled end:

| Column | Edge | dV (V) | dt (s) | dV/dt (V/ns) | R_load (Ohm) |
|---|---|---|---|---|---|
| typ | rising | 0.911295 | 4.007389e-08 | 0.02274 | 50.0 |
| max | rising | 2.171096 | 1.367445e-08 | 0.1588 | 50.0 |
| typ | falling | 1.543880 | 4.728781e-08 | 0.03265 | 50.0 |
| max | falling | 2.863409 | 1.488435e-08 | 0.1924 | 50.0 |

C_comp with the driver off and the pad at VDDIO/2, from an AC analysis at 10 MHz: typ 0.606 pF, max 0.6122 pF.

Plots of each table's rows against its transients, with the table's length:

| Table | Plot | Length (ns) |
|---|---|---|
| falling fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow1.falling.fixture.png | 514 |
| falling ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow1.falling.ramp.png | 514 |
| falling second | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow1.falling.second.png | 258 |
| rising fixture | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow1.rising.fixture.png | 258 |
| rising ramp | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow1.rising.ramp.png | 258 |
| rising second | build/sky130_fd_io__top_gpiov2/plots/vt.dm110_slow1.rising.second.png | 258 |

### V-t step time

The last V-t step ran at tt, ss, ff and took 16.5 s of wall time, ending at 2026-12-21T13:07:44Z. Each transient's ngspice seconds are in the tables above, with its .op runs.
