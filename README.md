# copadscan

copadscan builds board-level models of sky130 I/O pads from the kit's own transistor netlist. It reads one pad of sky130_fd_io (sky130_fd_io__top_gpiov2 first), finds by ngspice runs which control settings drive, release or clamp the pad, and writes the sensitisation table and the drive modes at the typ, min and max corners. The I-V and V-t extractors, the IBIS 4.2 writer and the playback bench follow in later steps, and signoff/pending lists every part that is not built yet.

Every number comes from our own ngspice runs on the kit's models. The kit's Liberty files are read for operating conditions and polarity references, never copied.

## Running it

On a fresh machine, two commands set up and run everything:

```
make ibis     # the whole flow on sky130_fd_io__top_gpiov2, all three corners
make check    # unit tests, the CI sample of the flow, then signoff
```

`.ci/run` installs the Debian packages first (tcl, tcllib, make, git, rsync, python3) and then runs `make check`. One step can be run alone, for example `bin/copadscan sensitise pads/sky130_fd_io__top_gpiov2.tcl --corner tt`. The results go to build/sky130_fd_io__top_gpiov2/, and a short report with the sensitisation table is copied to reports/.

## Tools

| Tool | Use |
|---|---|
| tclsh 8.6 with tcltest and tcllib | the flow and its tests |
| ngspice 45 | every simulation, in batch mode, one thread a run |
| the sky130A kit in $PDK_ROOT | pad netlist, device models and Liberty files, read in place |
| python3 | reads the signoff limits file in one unit test |
| signoff | the project's sign-off |

`signoff run signoff/copadscan.toml` judges the figures that our benches print. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists the parts, pads and faults of the design not built yet, so no release is made while it holds a row.

## Layout

| Path | Contents |
|---|---|
| bin/copadscan | command line: run, netlist, sensitise, report, run-deck, bench, check-pending |
| lib/copadscan/ | the Tcl package |
| decks/ | SPICE deck templates |
| pads/ | pad specs |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | tcltest files run by tests/all.tcl, with cases/, fixtures/ and faults/ |
| doc/ | design notes and the design review table |
| reports/ | committed short reports |

## Simulation runs

Each ngspice run has its own folder under build/runs and, once it has passed every check, is moved into build/cache under a key made from the deck and the contents of every file it includes. A run that fails is never cached. `bin/copadscan sensitise PADSPEC --emit-jobs FILE` writes one `bin/copadscan run-deck build/runs/KEY` line for each deck not in the cache, for GNU parallel or a Slurm job array on a shared build folder.
