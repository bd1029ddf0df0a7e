# Inputs of the bad input cases

bad_inputs.test plants each case in a scratch copy of the project. divider.sp is a resistor divider whose current, -1.8E-09 A, ngspice prints with an exponent, so that a log cut inside the exponent leaves a number that still reads as one (-1.8E-0, a current of -1.8 A). job.tcl files that deck as a job of the scratch project and runs it through the pool, or only prepares its run folder.

gpiov2_modes.tsv is the modes.tsv that `bin/copadscan sensitise` wrote for sky130_fd_io__top_gpiov2 in the flow run of commit 48b5037 (its first line says which command wrote it). The cases on the pad spec's sample and on the I-V step's inputs copy it, with the committed sensitisation table in reports/, into a scratch build, so that the I-V step reads real drive modes and fails before it runs a deck.
