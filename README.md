# copadscan

copadscan builds board-level models of sky130 I/O pads from the kit's own transistor netlist, and checks an extraction of the kit's layout of the same cell against it. It reads one pad of sky130_fd_io (sky130_fd_io__top_gpiov2 first), finds by ngspice runs which control settings drive, release or clamp the pad, and writes the sensitisation table, the drive modes and, for each drive mode, the [Pulldown], [Pullup], [GND Clamp] and [POWER Clamp] tables of IBIS 4.2, the rising and falling waveforms at three loads, [Ramp] and C_comp at the typ, min and max corners. The IBIS 4.2 writer and the playback bench follow in later steps, and signoff/pending lists every part that is not built yet.

Every number comes from our own ngspice runs on the kit's models. The kit's Liberty files are read for operating conditions and polarity references, never copied.

## Running it

On a fresh machine, two commands set up and run everything:

```
make ibis     # the whole flow on sky130_fd_io__top_gpiov2, every drive mode at all three corners
make check    # unit tests, the CI sample of the flow, then signoff
```

`.ci/run` installs the Debian packages first (tcl, tcllib, make, git, rsync, python3, coreutils, util-linux, gnuplot-nox, patch) and then runs `make check`. The CI sample is the two drive modes that the pad spec's `sample` names (DM = 110 and DM = 100, both with SLOW = 0), at every corner. The netlist step extracts the pad's layout, compares it with the kit netlist by netgen and writes the netlist that the decks simulate, which the pad spec's `simulate` chooses (doc/extraction.rst). It records the SHA-256 of the kit netlist, the layout's top cell and the pad spec it read, and every later step fails, naming the file and the command to run, when either has changed since. A step removes its earlier outputs when it starts, so a step that fails leaves nothing that a later step or bench could take for a result. One step can be run alone, for example `bin/copadscan sensitise pads/sky130_fd_io__top_gpiov2.tcl --corner tt`, `bin/copadscan iv pads/sky130_fd_io__top_gpiov2.tcl --modes sample` or `bin/copadscan vt pads/sky130_fd_io__top_gpiov2.tcl --modes sample`. The flow writes only under build/. The results go to build/sky130_fd_io__top_gpiov2/, with a short report of the sensitisation table, the I-V and V-t figures and the deck times in its short/ folder. doc/extraction.rst, doc/sensitiser.rst, doc/iv.rst and doc/vt.rst describe the steps.

The committed copies in reports/ are made by `make reports` (`bin/copadscan reports PADSPEC`), which copies the short report of the last run into reports/. It refuses a report whose run was made from a tree with uncommitted changes or from an unknown commit, and one whose commit differs from HEAD in lib/, decks/, pads/ or bin/, so that a committed report always names the clean commit that made it. The usual order is to commit the sources, run `make ibis`, run `make reports` and commit reports/.

## Tools

| Tool | Use |
|---|---|
| tclsh 8.6 with tcltest and tcllib | the flow and its tests |
| ngspice 45 | every simulation, in batch mode, one thread a run |
| the sky130A kit in $PDK_ROOT | pad netlist and layout, device models, Liberty files and the magic and netgen set-ups, read in place |
| magic 8.3 and netgen 1.5 | the extraction of the pad's layout and its comparison with the schematic |
| python3 (3.11 or later, for tomllib) | reads the limits of signoff/copadscan.limits.toml for the I-V and V-t steps and one unit test |
| gnuplot | the report's plots of each I-V table against its sweep and each waveform table against its transient |
| coreutils and util-linux | sha256sum for cache keys and digests, and setpriv, which ends a step's workers and ngspice runs with the step |
| signoff | the project's sign-off |

`signoff run signoff/copadscan.toml` judges the figures that our benches print. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists the parts, pads and faults of the design not built yet and the drive modes and columns that the I-V and V-t steps left out, so no release is made while it holds a row. `bin/copadscan check-pending signoff/pending` fails when an accuracy figure stands on that list or when a mode or column that the last run left out is missing from it.

## Layout

| Path | Contents |
|---|---|
| bin/copadscan | command line: run, netlist, sensitise, iv, vt, report, reports, run-deck, bench, benchmark, check-pending |
| lib/copadscan/ | the Tcl package |
| decks/ | SPICE deck templates |
| pads/ | pad specs |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | tcltest files run by tests/all.tcl, with cases/, fixtures/ and faults/; bad_inputs.test runs each known bad input on a scratch copy of the project and prints one line per case with its exit status and message, and a new case is one entry in its list |
| doc/ | design notes and the design review table |
| reports/ | committed short reports, copied by `make reports` |

## Simulation runs

Each ngspice run has its own folder under build/runs and, once it has passed every check, is moved into build/cache under a key made from the deck and the contents of every file it includes or sources, so a copied project still finds its runs. A run that fails is never cached. Every cache entry carries the SHA-256 of each of its files, and an entry is taken only when those digests and the log and output checks still hold. A damaged entry, such as a log cut short, is removed with a message and its deck runs again. A run folder is locked while a process writes or runs it, so a second copadscan on the same build folder fails naming the process that holds the folder. A lock whose process has ended is taken over. The workers and their ngspice runs end with the process that started them. The pool starts the decks that took longest before first. Each run keeps its start and end time and the CPU time of its ngspice. `make bench` runs the netlist step and the sensitiser from an empty cache in build/bench/ and prints, for the holds and the vectors, the ngspice CPU time, the wall time, the cores and the ratio of wall time times cores to CPU time, which is 1.0 when every core is kept busy. It is a benchmark and never fails on a time. `taskset -c 0,1 make bench` gives the figures of a 2-core machine. `bin/copadscan sensitise PADSPEC --emit-jobs FILE` (or `iv` or `vt`) writes one `bin/copadscan run-deck build/runs/KEY` line for each deck not in the cache, for GNU parallel or a Slurm job array on a shared build folder.
