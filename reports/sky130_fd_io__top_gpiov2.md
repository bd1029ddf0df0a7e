# sky130_fd_io__top_gpiov2

This report was written by `bin/copadscan report` from the files of the last run in build/sky130_fd_io__top_gpiov2.

## Run

| Item | Value |
|---|---|
| Commit | 3b34ad672f5a with uncommitted changes |
| Date | 2026-12-19 22:43 UTC |
| Corners | tt, ss, ff |
| Cores | 6 |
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
| netlist | - | 3.9 | 2026-12-19T22:43:36Z |
| sensitise | tt,ss,ff | 3.9 | 2026-12-19T22:43:40Z |
| sensitise | tt | 0.9 | 2026-12-19T22:43:32Z |

ngspice time of each deck, as measured when it ran:

| Deck | Seconds |
|---|---|
| sensitise holds ff | 204.2 |
| sensitise holds ss | 132.0 |
| sensitise holds tt | 126.0 |
| sensitise vectors ff | 373.6 |
| sensitise vectors ss | 207.5 |
| sensitise vectors tt | 201.2 |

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

Holds and enables, from the write, flip and change transients (pad state at the end of runs a and b):

| Pin | Run a | Run b | Hold | Enable |
|---|---|---|---|---|
| ANALOG_EN | pull-up | pull-up | 0 | 0 |
| ANALOG_POL | pull-up | pull-up | 0 | 0 |
| ANALOG_SEL | pull-up | pull-up | 0 | 0 |
| DM[1] | pull-up | pull-up | 0 | 0 |
| ENABLE_H | high-Z | high-Z | 0 | 1 |
| ENABLE_INP_H | pull-up | pull-up | 0 | 0 |
| ENABLE_VDDA_H | pull-up | pull-up | 0 | 0 |
| ENABLE_VSWITCH_H | pull-up | pull-up | 0 | 0 |
| HLD_H_N | pull-up | pull-down | 1 | 0 |
| HLD_OVR | pull-up | pull-up | 0 | 0 |
| OE_N | high-Z | high-Z | 0 | 1 |

| Figure | Value |
|---|---|
| polarity_mismatches | 0 |
| mode_mismatches | 0 |
| weakest_drive_a | 0.000344788 |
| largest_released_a | 6.72141e-9 |
| flip_changes | 0 |

- OE_N is the IBIS enable, Active-Low

## Corner ss

Holds and enables, from the write, flip and change transients (pad state at the end of runs a and b):

| Pin | Run a | Run b | Hold | Enable |
|---|---|---|---|---|
| ANALOG_EN | pull-up | pull-up | 0 | 0 |
| ANALOG_POL | pull-up | pull-up | 0 | 0 |
| ANALOG_SEL | pull-up | pull-up | 0 | 0 |
| DM[1] | pull-up | pull-up | 0 | 0 |
| ENABLE_H | high-Z | high-Z | 0 | 1 |
| ENABLE_INP_H | pull-up | pull-up | 0 | 0 |
| ENABLE_VDDA_H | pull-up | pull-up | 0 | 0 |
| ENABLE_VSWITCH_H | pull-up | pull-up | 0 | 0 |
| HLD_H_N | pull-up | pull-down | 1 | 0 |
| HLD_OVR | pull-up | pull-up | 0 | 0 |
| OE_N | high-Z | high-Z | 0 | 1 |

| Figure | Value |
|---|---|
| polarity_mismatches | 0 |
| mode_mismatches | 0 |
| weakest_drive_a | 0.000282166 |
| largest_released_a | 9.78218e-9 |
| flip_changes | 0 |

- OE_N is the IBIS enable, Active-Low

## Corner ff

Holds and enables, from the write, flip and change transients (pad state at the end of runs a and b):

| Pin | Run a | Run b | Hold | Enable |
|---|---|---|---|---|
| ANALOG_EN | pull-up | pull-up | 0 | 0 |
| ANALOG_POL | pull-up | pull-up | 0 | 0 |
| ANALOG_SEL | pull-up | pull-up | 0 | 0 |
| DM[1] | pull-up | pull-up | 0 | 0 |
| ENABLE_H | high-Z | high-Z | 0 | 1 |
| ENABLE_INP_H | pull-up | pull-up | 0 | 0 |
| ENABLE_VDDA_H | pull-up | pull-up | 0 | 0 |
| ENABLE_VSWITCH_H | pull-up | pull-up | 0 | 0 |
| HLD_H_N | pull-up | pull-down | 1 | 0 |
| HLD_OVR | pull-up | pull-up | 0 | 0 |
| OE_N | high-Z | high-Z | 0 | 1 |

| Figure | Value |
|---|---|
| polarity_mismatches | 0 |
| mode_mismatches | 0 |
| weakest_drive_a | 0.000631796 |
| largest_released_a | 1.0972e-8 |
| flip_changes | 0 |

- OE_N is the IBIS enable, Active-Low

## Drive modes

| DM[2] | DM[1] | DM[0] | SLOW | model_type | polarity | enable | out_1 | out_0 | tt.r_up_ohm | tt.r_down_ohm | ss.r_up_ohm | ss.r_down_ohm | ff.r_up_ohm | ff.r_down_ohm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 | 0 | 0 | I/O | Non-Inverting | Active-Low | pull-up | pull-down | 4786 | 23.61 | 5316 | 31.56 | 4353 | 15.89 |
| 0 | 1 | 0 | 1 | I/O | Non-Inverting | Active-Low | pull-up | pull-down | 4786 | 23.61 | 5316 | 31.56 | 4353 | 15.89 |
| 0 | 1 | 1 | 0 | I/O | Non-Inverting | Active-Low | pull-up | pull-down | 55.86 | 4731 | 73.41 | 5249 | 32.12 | 4324 |
| 0 | 1 | 1 | 1 | I/O | Non-Inverting | Active-Low | pull-up | pull-down | 55.86 | 4731 | 73.41 | 5249 | 32.12 | 4324 |
| 1 | 0 | 0 | 0 | I/O_open_drain | Non-Inverting | Active-Low | high-Z | pull-down | - | 23.61 | - | 31.56 | - | 15.89 |
| 1 | 0 | 0 | 1 | I/O_open_drain | Non-Inverting | Active-Low | high-Z | pull-down | - | 28.11 | - | 37.52 | - | 18.94 |
| 1 | 0 | 1 | 0 | I/O_open_source | Non-Inverting | Active-Low | pull-up | high-Z | 55.86 | - | 73.41 | - | 32.12 | - |
| 1 | 0 | 1 | 1 | I/O_open_source | Non-Inverting | Active-Low | pull-up | high-Z | 55.86 | - | 73.41 | - | 32.12 | - |
| 1 | 1 | 0 | 0 | I/O | Non-Inverting | Active-Low | pull-up | pull-down | 55.86 | 23.61 | 73.41 | 31.56 | 32.12 | 15.89 |
| 1 | 1 | 0 | 1 | I/O | Non-Inverting | Active-Low | pull-up | pull-down | 55.86 | 23.61 | 73.41 | 31.56 | 32.12 | 15.89 |
| 1 | 1 | 1 | 0 | I/O | Non-Inverting | Active-Low | pull-up | pull-down | 4786 | 4731 | 5316 | 5249 | 4353 | 4324 |
| 1 | 1 | 1 | 1 | I/O | Non-Inverting | Active-Low | pull-up | pull-down | 4786 | 4731 | 5316 | 5249 | 4353 | 4324 |

The whole sensitisation table is build/sky130_fd_io__top_gpiov2/sensitisation.tsv, with a copy in reports/.
