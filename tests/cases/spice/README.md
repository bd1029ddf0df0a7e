# Decks for the runner tests

These decks are small resistor circuits that load in a few milliseconds. divider.sp is a template that spice.test fills with render, and worker.tcl stands in for `bin/copadscan run-deck` in the pool tests. The folder copy/ holds a deck with relative includes, a nested include and a .lib file whose fast section calls its own slow section. The tests copy it to two places to compare keys.

cpuload.sp keeps ngspice busy for about two seconds of CPU in a control loop, for the test that compares a run's CPU time with its wall time.

reset.sp is a template that runs one B source before and after the compatibility reset. The folder sourced/ holds a deck whose control block sources an `*ng_script` file, which sources a second one, for the key tests. The folder project/ is a small project whose deck template names its netlist and reset script by absolute path. spice-8.8 runs it once, copies the whole folder with its build folder, and expects the copy to hit the cache.

## What ngspice 45 prints

The failing decks were run with `ngspice -b` and the .spiceinit of every run. The lines below are copied from their logs and are the ones the log check catches.

| Deck | Exit status | Lines in the log |
|---|---|---|
| opfail.sp (voltage-source loop) | 1 | `Warning: singular matrix:  check node v1#branch`, `Warning: Dynamic gmin stepping failed`, `Warning: True gmin stepping failed`, `Warning: source stepping failed`, `Error: Transient op failed, timestep too small`, `doAnalyses: OP:  Timestep too small; cause unrecorded.`, `op simulation(s) aborted`, then the tagged line with an empty value, `@@ op va=` |
| floating.sp (node held only by a capacitor) | 0 | the same singular matrix and stepping warnings, then `Note: Transient op finished successfully` and a tagged line with a value |
| nomodel.sp (model that does not exist) | 1 | `warning, can't find model 'nosuchmodel' from line`, `Error on line 3 or its substitute:`, `could not find a valid modelname`, `Simulation interrupted due to error!` |
| badcommand.sp (unknown control command) | 0 | `frobnicate: no such command available in ngspice` |
| quit.sp (`quit 1` after the tagged line) | 1 | no message |

The floating node and the bad command show why the exit status alone is not enough. In both, ngspice exits with 0 and prints a value. The message "no such command" is therefore checked as well as the error and convergence messages.

Loading the kit's tt models with this .spiceinit printed no warnings. The kit warnings that must not fail a run are checked against written log lines in spice-5.1.
