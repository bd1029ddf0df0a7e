# sky130_fd_io__top_gpiov2

This report was written by `bin/copadscan report` from the files of the last run in build/sky130_fd_io__top_gpiov2. The short copy, which `bin/copadscan reports` copies to reports/, leaves out the time of each deck and the detail of each I-V table, which build/sky130_fd_io__top_gpiov2/report.md holds.

## Run

| Item | Value |
|---|---|
| Commit | 4bedc022048cb11ba21a2bc61d15a4cda9a177ce |
| Working tree | clean |
| Date | 2026-12-21 03:51 UTC |
| Corners | tt, ss, ff |
| Cores | 8 |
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
| netlist | - | 4.2 | 2026-12-21T03:50:28Z |
| sensitise | tt,ss,ff | 13.5 | 2026-12-21T03:50:41Z |
| iv | tt,ss,ff | 28.7 | 2026-12-21T03:51:11Z |

## Netlist

The pad's hierarchy is read from /opt/pdk/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice and flattened. These devices fit no model bin and are replaced by the pad spec:

| Device | From | To | W | L |
|---|---|---|---|---|
| Xipath_q0/XI120/Xggnfet6_q0/XI1 | sky130_fd_pr__esd_nfet_g5v0d10v5 | sky130_fd_pr__nfet_g5v0d10v5 | 5.4 | 0.6 |
| Xipath_q0/XI120/Xggnfet1_q0/XI1 | sky130_fd_pr__esd_nfet_g5v0d10v5 | sky130_fd_pr__nfet_g5v0d10v5 | 5.4 | 0.6 |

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

The last I-V step ran at tt, ss, ff and took 28.7 s of wall time, ending at 2026-12-21T03:51:11Z. A step that finds every deck in the cache takes seconds.
