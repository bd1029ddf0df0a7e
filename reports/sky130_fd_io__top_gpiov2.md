# sky130_fd_io__top_gpiov2

This report was written by `bin/copadscan report` from the files of the last run in build/sky130_fd_io__top_gpiov2.

## Run

| Item | Value |
|---|---|
| Commit | b776e05a7b88 with uncommitted changes |
| Date | 2026-12-20 05:22 UTC |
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
| netlist | - | 3.1 | 2026-12-20T04:41:46Z |
| sensitise | tt,ss,ff | 5.5 | 2026-12-20T04:52:18Z |
| iv | tt | 5.9 | 2026-12-20T05:01:13Z |
| iv | tt,ss,ff | 15.9 | 2026-12-20T05:22:55Z |

ngspice time of each deck, as measured when it ran:

| Deck | Seconds |
|---|---|
| iv checks dm100_slow0 ff | 60.5 |
| iv checks dm100_slow0 ss | 43.5 |
| iv checks dm100_slow0 tt | 49.1 |
| iv checks dm110_slow0 ff | 72.5 |
| iv checks dm110_slow0 ss | 44.5 |
| iv checks dm110_slow0 tt | 52.4 |
| iv checks dm111_slow0 ff | 69.2 |
| iv checks dm111_slow0 ss | 42.9 |
| iv checks dm111_slow0 tt | 46.2 |
| iv sweeps dm100_slow0 ff | 296.9 |
| iv sweeps dm100_slow0 ss | 151.0 |
| iv sweeps dm100_slow0 tt | 163.8 |
| iv sweeps dm110_slow0 ff | 299.2 |
| iv sweeps dm110_slow0 ss | 144.2 |
| iv sweeps dm110_slow0 tt | 163.9 |
| iv sweeps dm111_slow0 ff | 291.0 |
| iv sweeps dm111_slow0 ss | 139.9 |
| iv sweeps dm111_slow0 tt | 170.3 |
| sensitise holds ff | 195.6 |
| sensitise holds ss | 123.7 |
| sensitise holds tt | 115.4 |
| sensitise vectors ff | 365.7 |
| sensitise vectors ss | 204.6 |
| sensitise vectors tt | 203.1 |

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

| DM[2] | DM[1] | DM[0] | SLOW | model_type | polarity | enable | enable_pin | out_1 | out_0 | tt.r_up_ohm | tt.r_down_ohm | ss.r_up_ohm | ss.r_down_ohm | ff.r_up_ohm | ff.r_down_ohm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 | 0 | 0 | I/O | Non-Inverting | Active-Low | OE_N | pull-up | pull-down | 4786 | 23.61 | 5316 | 31.56 | 4353 | 15.89 |
| 0 | 1 | 0 | 1 | I/O | Non-Inverting | Active-Low | OE_N | pull-up | pull-down | 4786 | 23.61 | 5316 | 31.56 | 4353 | 15.89 |
| 0 | 1 | 1 | 0 | I/O | Non-Inverting | Active-Low | OE_N | pull-up | pull-down | 55.86 | 4731 | 73.41 | 5249 | 32.12 | 4324 |
| 0 | 1 | 1 | 1 | I/O | Non-Inverting | Active-Low | OE_N | pull-up | pull-down | 55.86 | 4731 | 73.41 | 5249 | 32.12 | 4324 |
| 1 | 0 | 0 | 0 | I/O_open_drain | Non-Inverting | Active-Low | OE_N | high-Z | pull-down | - | 23.61 | - | 31.56 | - | 15.89 |
| 1 | 0 | 0 | 1 | I/O_open_drain | Non-Inverting | Active-Low | OE_N | high-Z | pull-down | - | 28.11 | - | 37.52 | - | 18.94 |
| 1 | 0 | 1 | 0 | I/O_open_source | Non-Inverting | Active-Low | OE_N | pull-up | high-Z | 55.86 | - | 73.41 | - | 32.12 | - |
| 1 | 0 | 1 | 1 | I/O_open_source | Non-Inverting | Active-Low | OE_N | pull-up | high-Z | 55.86 | - | 73.41 | - | 32.12 | - |
| 1 | 1 | 0 | 0 | I/O | Non-Inverting | Active-Low | OE_N | pull-up | pull-down | 55.86 | 23.61 | 73.41 | 31.56 | 32.12 | 15.89 |
| 1 | 1 | 0 | 1 | I/O | Non-Inverting | Active-Low | OE_N | pull-up | pull-down | 55.86 | 23.61 | 73.41 | 31.56 | 32.12 | 15.89 |
| 1 | 1 | 1 | 0 | I/O | Non-Inverting | Active-Low | OE_N | pull-up | pull-down | 4786 | 4731 | 5316 | 5249 | 4353 | 4324 |
| 1 | 1 | 1 | 1 | I/O | Non-Inverting | Active-Low | OE_N | pull-up | pull-down | 4786 | 4731 | 5316 | 5249 | 4353 | 4324 |

The whole sensitisation table is build/sky130_fd_io__top_gpiov2/sensitisation.tsv, with a copy in reports/.

## I-V tables

The I-V step sweeps the pad at 10 mV in each drive mode and writes the tables of the modes that pass to build/sky130_fd_io__top_gpiov2/iv/MODE/. A mode is left out when the monotone fit or the off-grid error of one of its tables exceeds a limit.

| Mode | Model type | Status |
|---|---|---|
| dm110_slow0 | I/O | written without min |
| dm111_slow0 | I/O | left out |
| dm100_slow0 | I/O_open_drain | written |

The reason a mode is left out is given under the mode below. Raw steps are steps against the expected sign larger than 1 pA in the clamp-subtracted 10 mV curve, with the largest step and the table voltages where the first begins and the last ends. The fit change is the largest move of a point by the monotone fit, which the clamp tables do not have. The off-grid error compares the written table with fresh transistor points off the 10 mV grid, in percent of the curve's peak. In the histograms each # is one point, and a point on a bin's upper edge counts in that bin.

### Mode dm110_slow0

This mode is written without min: [Pullup] min: the monotone fit moves a point by 5.73% of the peak and 0% of the weakest drive.

| Table | Column | Rows | Raw steps | Largest step (A) | From (V) | To (V) | Fit change (A) | Fit change (% of peak) | Fit change 0 to VDDIO (% of weakest drive) | Peak (A) |
|---|---|---|---|---|---|---|---|---|---|---|
| pulldown | typ | 53 | 56 | 0.0003687 | -0.87 | 4.77 | 0.001902 | 0.2834 | 0 | 0.6711 |
| pulldown | min | 53 | 99 | 0.0003337 | -1.03 | 4.80 | 0.002541 | 0.5442 | 0 | 0.4669 |
| pulldown | max | 53 | 8 | 0.0003953 | -0.60 | -0.52 | 0.001138 | 0.09233 | 0 | 1.233 |
| pullup | typ | 41 | 153 | 0.0004522 | -1.22 | 5.99 | 0.005332 | 3.708 | 0 | 0.1438 |
| pullup | min | 41 | 284 | 0.0003766 | -1.56 | 6.34 | 0.006026 | 5.729 | 0 | 0.1052 |
| pullup | max | 41 | 34 | 0.0006815 | -0.93 | 6.23 | 0.006196 | 2.239 | 0 | 0.2768 |
| gnd_clamp | typ | 45 | 12 | 3.318e-12 | 2.05 | 3.20 | 0 | 0 | 0 | 6.19 |
| gnd_clamp | min | 45 | 0 | 0 | - | - | 0 | 0 | 0 | 5.892 |
| gnd_clamp | max | 45 | 39 | 8.331e-11 | 4.01 | 5.49 | 0 | 0 | 0 | 6.451 |
| power_clamp | typ | 36 | 0 | 0 | - | - | 0 | 0 | 0 | 3.571 |
| power_clamp | min | 36 | 0 | 0 | - | - | 0 | 0 | 0 | 3.354 |
| power_clamp | max | 36 | 4 | 8.11e-11 | -0.15 | 0.00 | 0 | 0 | 0 | 3.761 |

At tt (typ) the worst off-grid error is 1.276% of the curve's peak over the whole range and 0.4612% of the weakest drive between 0 and VDDIO.

| Error at tt (% of peak) | pulldown | pullup | gnd_clamp | power_clamp |
|---|---|---|---|---|
| up to 0.1 | 36 #################################### | 35 ################################### | 35 ################################### | 13 ############# |
| 0.1 to 0.5 | 4 #### | 4 #### | 4 #### | 7 ####### |
| 0.5 to 1 | 0 | 0 | 0 | 0 |
| 1 to 2 | 0 | 1 # | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| over 5 | 0 | 0 | 0 | 0 |

At ss (min) the worst off-grid error is 1.778% of the curve's peak over the whole range and 0.4695% of the weakest drive between 0 and VDDIO.

| Error at ss (% of peak) | pulldown | pullup | gnd_clamp | power_clamp |
|---|---|---|---|---|
| up to 0.1 | 36 #################################### | 32 ################################ | 34 ################################## | 12 ############ |
| 0.1 to 0.5 | 4 #### | 5 ##### | 6 ###### | 8 ######## |
| 0.5 to 1 | 0 | 1 # | 0 | 0 |
| 1 to 2 | 0 | 2 ## | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| over 5 | 0 | 0 | 0 | 0 |

At ff (max) the worst off-grid error is 0.5255% of the curve's peak over the whole range and 0.3991% of the weakest drive between 0 and VDDIO.

| Error at ff (% of peak) | pulldown | pullup | gnd_clamp | power_clamp |
|---|---|---|---|---|
| up to 0.1 | 31 ############################### | 31 ############################### | 29 ############################# | 17 ################# |
| 0.1 to 0.5 | 3 ### | 2 ## | 4 #### | 3 ### |
| 0.5 to 1 | 0 | 1 # | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| over 5 | 0 | 0 | 0 | 0 |

Worst off-grid point of each table:

| Table | Corner | Voltage (V) | Written (A) | Transistor (A) | Error (% of peak) |
|---|---|---|---|---|---|
| pulldown | tt | 9.2537 | 0.3024 | 0.3015 | 0.1315 |
| pullup | tt | -1.1563 | 0.02103 | 0.0192 | 1.276 |
| gnd_clamp | tt | -3.1863 | -3.155 | -3.142 | 0.215 |
| power_clamp | tt | -3.7663 | 2.204 | 2.198 | 0.1585 |
| pulldown | ss | -1.1563 | -0.04643 | -0.04563 | 0.1722 |
| pullup | ss | -1.1563 | 0.02025 | 0.02211 | 1.778 |
| gnd_clamp | ss | -3.1863 | -2.885 | -2.867 | 0.3192 |
| power_clamp | ss | -3.7663 | 2 | 1.992 | 0.2382 |
| pulldown | ff | 9.2537 | 0.5598 | 0.5581 | 0.1391 |
| pullup | ff | -1.1563 | 0.02571 | 0.02426 | 0.5255 |
| gnd_clamp | ff | -3.1863 | -3.393 | -3.384 | 0.1411 |
| power_clamp | ff | -3.7663 | 2.384 | 2.38 | 0.112 |

Plots of each table's rows against the raw 10 mV curves:

| Table | Plot |
|---|---|
| pulldown | build/sky130_fd_io__top_gpiov2/plots/dm110_slow0.pulldown.png |
| pullup | build/sky130_fd_io__top_gpiov2/plots/dm110_slow0.pullup.png |
| gnd_clamp | build/sky130_fd_io__top_gpiov2/plots/dm110_slow0.gnd_clamp.png |
| power_clamp | build/sky130_fd_io__top_gpiov2/plots/dm110_slow0.power_clamp.png |

### Mode dm111_slow0

This mode is left out: [Pulldown] typ: the monotone fit moves a point by 45.1% of the peak and 72.9% of the weakest drive; [Pullup] typ: the monotone fit moves a point by 46.4% of the peak and 77.6% of the weakest drive; error_pct 40.5% at tt (dm111_slow0 pulldown typ at 4.0537 V: table 0.000445945 A, transistor 0.000749855 A); window_error_pct 77.2% at tt (dm111_slow0 pullup typ at 3.2937 V: table -0.000421718 A, transistor -0.000687987 A); [Pulldown] min: the monotone fit moves a point by 42.1% of the peak and 65.6% of the weakest drive; [Pullup] min: the monotone fit moves a point by 45.1% of the peak and 72.8% of the weakest drive; error_pct 40.1% at ss (dm111_slow0 pullup min at 3.1837 V: table -0.000358695 A, transistor -0.000598489 A); window_error_pct 72.3% at ss (dm111_slow0 pullup min at 2.9937 V: table -0.000358695 A, transistor -0.000562825 A); [Pulldown] max: the monotone fit moves a point by 40.9% of the peak and 72.4% of the weakest drive; [Pullup] max: the monotone fit moves a point by 41.4% of the peak and 75% of the weakest drive; error_pct 40.6% at ff (dm111_slow0 pullup max at 5.7837 V: table -0.000789653 A, transistor -0.00132852 A); window_error_pct 74.8% at ff (dm111_slow0 pullup max at 5.4937 V: table -0.000789653 A, transistor -0.00126197 A).

| Table | Column | Rows | Raw steps | Largest step (A) | From (V) | To (V) | Fit change (A) | Fit change (% of peak) | Fit change 0 to VDDIO (% of weakest drive) | Peak (A) |
|---|---|---|---|---|---|---|---|---|---|---|
| pulldown | typ | 14 | 728 | 0.000142 | -5.50 | 10.98 | 0.0003667 | 45.12 | 72.9 | 0.0008126 |
| pulldown | min | 14 | 778 | 8.578e-06 | -5.48 | 11.00 | 0.0002805 | 42.08 | 65.6 | 0.0006668 |
| pulldown | max | 14 | 601 | 5.989e-05 | -5.49 | 11.00 | 0.0005636 | 40.9 | 72.42 | 0.001378 |
| pullup | typ | 14 | 773 | 9.651e-05 | -5.50 | 11.00 | 0.0003651 | 46.4 | 77.61 | 0.0007868 |
| pullup | min | 14 | 909 | 6.898e-06 | -5.49 | 11.00 | 0.0002944 | 45.08 | 72.76 | 0.0006531 |
| pullup | max | 14 | 618 | 0.0001199 | -5.50 | 10.99 | 0.0005586 | 41.43 | 74.99 | 0.001348 |
| gnd_clamp | typ | 68 | 12 | 3.318e-12 | 2.05 | 3.20 | 0 | 0 | 0 | 6.19 |
| gnd_clamp | min | 68 | 0 | 0 | - | - | 0 | 0 | 0 | 5.892 |
| gnd_clamp | max | 68 | 39 | 8.331e-11 | 4.01 | 5.49 | 0 | 0 | 0 | 6.451 |
| power_clamp | typ | 73 | 0 | 0 | - | - | 0 | 0 | 0 | 3.571 |
| power_clamp | min | 73 | 0 | 0 | - | - | 0 | 0 | 0 | 3.354 |
| power_clamp | max | 73 | 4 | 8.1e-11 | -0.15 | 0.00 | 0 | 0 | 0 | 3.761 |

At tt (typ) the worst off-grid error is 40.53% of the curve's peak over the whole range and 77.23% of the weakest drive between 0 and VDDIO.

| Error at tt (% of peak) | pulldown | pullup | gnd_clamp | power_clamp |
|---|---|---|---|---|
| up to 0.1 | 15 ############### | 15 ############### | 35 ################################### | 13 ############# |
| 0.1 to 0.5 | 7 ####### | 1 # | 4 #### | 7 ####### |
| 0.5 to 1 | 0 | 5 ##### | 0 | 0 |
| 1 to 2 | 0 | 1 # | 0 | 0 |
| 2 to 5 | 1 # | 0 | 0 | 0 |
| over 5 | 17 ################# | 18 ################## | 0 | 0 |

At ss (min) the worst off-grid error is 40.07% of the curve's peak over the whole range and 72.34% of the weakest drive between 0 and VDDIO.

| Error at ss (% of peak) | pulldown | pullup | gnd_clamp | power_clamp |
|---|---|---|---|---|
| up to 0.1 | 16 ################ | 16 ################ | 34 ################################## | 11 ########### |
| 0.1 to 0.5 | 4 #### | 0 | 6 ###### | 9 ######### |
| 0.5 to 1 | 3 ### | 6 ###### | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 0 |
| 2 to 5 | 0 | 1 # | 0 | 0 |
| over 5 | 17 ################# | 17 ################# | 0 | 0 |

At ff (max) the worst off-grid error is 40.56% of the curve's peak over the whole range and 74.76% of the weakest drive between 0 and VDDIO.

| Error at ff (% of peak) | pulldown | pullup | gnd_clamp | power_clamp |
|---|---|---|---|---|
| up to 0.1 | 13 ############# | 12 ############ | 29 ############################# | 15 ############### |
| 0.1 to 0.5 | 6 ###### | 7 ####### | 4 #### | 5 ##### |
| 0.5 to 1 | 0 | 1 # | 0 | 0 |
| 1 to 2 | 1 # | 0 | 0 | 0 |
| 2 to 5 | 1 # | 0 | 0 | 0 |
| over 5 | 13 ############# | 14 ############## | 0 | 0 |

Worst off-grid point of each table:

| Table | Corner | Voltage (V) | Written (A) | Transistor (A) | Error (% of peak) |
|---|---|---|---|---|---|
| pulldown | tt | 4.0537 | 0.0004459 | 0.0007499 | 40.53 |
| pullup | tt | 3.2937 | -0.0004217 | -0.000688 | 38.7 |
| gnd_clamp | tt | -3.1863 | -3.156 | -3.142 | 0.2333 |
| power_clamp | tt | -3.7663 | 2.204 | 2.198 | 0.1718 |
| pulldown | ss | 3.1837 | 0.0003862 | 0.0006063 | 36.3 |
| pullup | ss | 3.1837 | -0.0003587 | -0.0005985 | 40.07 |
| gnd_clamp | ss | -3.1863 | -2.887 | -2.867 | 0.3473 |
| power_clamp | ss | -3.7663 | 2.001 | 1.992 | 0.2598 |
| pulldown | ff | 5.7837 | 0.0008142 | 0.001337 | 39.12 |
| pullup | ff | 5.7837 | -0.0007897 | -0.001329 | 40.56 |
| gnd_clamp | ff | -3.1863 | -3.394 | -3.384 | 0.1528 |
| power_clamp | ff | -3.7663 | 2.384 | 2.38 | 0.1208 |

### Mode dm100_slow0

The tables of this mode are written.

| Table | Column | Rows | Raw steps | Largest step (A) | From (V) | To (V) | Fit change (A) | Fit change (% of peak) | Fit change 0 to VDDIO (% of weakest drive) | Peak (A) |
|---|---|---|---|---|---|---|---|---|---|---|
| pulldown | typ | 43 | 56 | 0.0003681 | -0.80 | 4.80 | 0.001903 | 0.2836 | 0 | 0.6711 |
| pulldown | min | 43 | 99 | 0.0003337 | -1.03 | 4.80 | 0.002541 | 0.5442 | 0 | 0.4669 |
| pulldown | max | 43 | 8 | 0.0003965 | -0.60 | -0.52 | 0.001138 | 0.09228 | 0 | 1.233 |
| gnd_clamp | typ | 33 | 12 | 3.318e-12 | 2.05 | 3.20 | 0 | 0 | 0 | 6.19 |
| gnd_clamp | min | 33 | 0 | 0 | - | - | 0 | 0 | 0 | 5.892 |
| gnd_clamp | max | 33 | 39 | 8.331e-11 | 4.01 | 5.49 | 0 | 0 | 0 | 6.451 |
| power_clamp | typ | 31 | 0 | 0 | - | - | 0 | 0 | 0 | 3.571 |
| power_clamp | min | 31 | 0 | 0 | - | - | 0 | 0 | 0 | 3.354 |
| power_clamp | max | 31 | 4 | 8.096e-11 | -0.15 | 0.00 | 0 | 0 | 0 | 3.761 |

At tt (typ) the worst off-grid error is 0.429% of the curve's peak over the whole range and 0.231% of the weakest drive between 0 and VDDIO.

| Error at tt (% of peak) | pulldown | gnd_clamp | power_clamp |
|---|---|---|---|
| up to 0.1 | 36 #################################### | 34 ################################## | 13 ############# |
| 0.1 to 0.5 | 4 #### | 5 ##### | 7 ####### |
| 0.5 to 1 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 |
| over 5 | 0 | 0 | 0 |

At ss (min) the worst off-grid error is 0.4449% of the curve's peak over the whole range and 0.3545% of the weakest drive between 0 and VDDIO.

| Error at ss (% of peak) | pulldown | gnd_clamp | power_clamp |
|---|---|---|---|
| up to 0.1 | 36 #################################### | 34 ################################## | 11 ########### |
| 0.1 to 0.5 | 4 #### | 6 ###### | 9 ######### |
| 0.5 to 1 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 |
| over 5 | 0 | 0 | 0 |

At ff (max) the worst off-grid error is 0.4464% of the curve's peak over the whole range and 0.2843% of the weakest drive between 0 and VDDIO.

| Error at ff (% of peak) | pulldown | gnd_clamp | power_clamp |
|---|---|---|---|
| up to 0.1 | 31 ############################### | 29 ############################# | 15 ############### |
| 0.1 to 0.5 | 3 ### | 4 #### | 5 ##### |
| 0.5 to 1 | 0 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 |
| 2 to 5 | 0 | 0 | 0 |
| over 5 | 0 | 0 | 0 |

Worst off-grid point of each table:

| Table | Corner | Voltage (V) | Written (A) | Transistor (A) | Error (% of peak) |
|---|---|---|---|---|---|
| pulldown | tt | 10.1237 | 0.4602 | 0.4573 | 0.429 |
| gnd_clamp | tt | -3.1863 | -3.157 | -3.142 | 0.2471 |
| power_clamp | tt | -3.7663 | 2.204 | 2.198 | 0.177 |
| pulldown | ss | 10.1237 | 0.3185 | 0.3165 | 0.4449 |
| gnd_clamp | ss | -3.1863 | -2.888 | -2.867 | 0.3689 |
| power_clamp | ss | -3.4763 | 1.774 | 1.765 | 0.2688 |
| pulldown | ff | 10.1237 | 0.8456 | 0.8401 | 0.4464 |
| gnd_clamp | ff | -3.1863 | -3.395 | -3.384 | 0.1616 |
| power_clamp | ff | -3.7663 | 2.384 | 2.38 | 0.1242 |

Plots of each table's rows against the raw 10 mV curves:

| Table | Plot |
|---|---|
| pulldown | build/sky130_fd_io__top_gpiov2/plots/dm100_slow0.pulldown.png |
| gnd_clamp | build/sky130_fd_io__top_gpiov2/plots/dm100_slow0.gnd_clamp.png |
| power_clamp | build/sky130_fd_io__top_gpiov2/plots/dm100_slow0.power_clamp.png |

### I-V step time

The ngspice seconds of each corner's I-V decks, as measured when they ran:

| Corner | Decks | ngspice seconds |
|---|---|---|
| tt | 6 | 645.7 |
| ss | 6 | 566.0 |
| ff | 6 | 1089.3 |

The last I-V step ran at tt, ss, ff and took 15.9 s of wall time, ending at 2026-12-20T05:22:55Z. A step that finds every deck in the cache takes seconds.
