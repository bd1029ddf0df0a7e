# Project root for the report tests

root/ is a small made-up project for the pad sky130_test__pad with one column run, typ at tt. report.test gives it VDDIO 0.2 V for typ and 0.16 V for min, so the sweep runs from -0.24 V to 0.40 V in 65 points. The sweeps are a 100 Ohm pull-down and pull-up with linear clamps below 0 V and above 0.2 V, and the four tables of mode dm110_slow0 take their rows from those curves. Mode dm100_slow0 is left out and has no tables and no sweeps.

The off-grid errors of dm110_slow0 sit on and just past the first two bin edges (0.1 and 0.1001, 0.5 and 0.5001), so that the histogram rows in report-3.1 show which bin an edge falls in. The tests copy root/ to a scratch folder and take out or garble one file for each failure case.

For the whole report, root/ also holds the netlist tables, the sensitisation table, the drive modes and the holds and figures of tt, and pdk/ is a case kit whose two Liberty files give VDDIO 0.2 V for the tt_tt_025C_1v80_0v20 condition and 0.16 V for ss_ss_025C_1v60_0v16. tt/holds.tsv has every column the sensitiser writes, the two pad states, hold, enable and the IN levels of each run, for one held pin and one enable, each IN level a different value so that a shifted column shows. The tests of `bin/copadscan reports` make the scratch copy of root/ a git repository with one file in each of lib, decks, pads, bin and doc, and build/ ignored, so that each test can commit, change or reset a file and see what the command does with the report of that run.

The V-t files of mode dm110_slow0 (build/sky130_test__pad/vt/ and tt/vt/) are written by make_vt.tcl in this folder, run from the project root. Each edge and load is a three-row ramp from its start to its end over 1 ns with a 256 ns window, the min column is NA as if the I-V step had left it out, and the summary gives 1 mV and 2 mV end-point errors and a table solution 1 mV above and 2 mV below the .op values, so that a shifted column shows in the report.
