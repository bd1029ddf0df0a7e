# Inputs of the bad input cases

bad_inputs.test plants each case in a scratch copy of the project. divider.sp is a resistor divider whose current, -1.8E-09 A, ngspice prints with an exponent, so that a log cut inside the exponent leaves a number that still reads as one (-1.8E-0, a current of -1.8 A). job.tcl files that deck as a job of the scratch project and runs it through the pool, or only prepares its run folder.
