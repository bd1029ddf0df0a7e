# copadscan: IBIS models of sky130_fd_io pads from ngspice runs
PAD ?= sky130_fd_io__top_gpiov2
SPEC := pads/$(PAD).tcl
TCLSH ?= tclsh
JOBS ?=
COPADSCAN := $(TCLSH) bin/copadscan
JOBS_OPTION := $(if $(JOBS),--jobs $(JOBS))

# Runs a command and prints its wall time, so CI logs show the time of each part
TIMED := bash -c 'start=$$SECONDS; "$$@"; status=$$?; echo "== $$0 took $$((SECONDS - start)) s"; exit $$status'

.PHONY: ibis sample check test netlist sensitise iv report reports signoff bench

# Whole flow on the default pad, every drive mode at every corner
ibis:
	$(TIMED) flow $(COPADSCAN) run $(SPEC) $(JOBS_OPTION)

# The flow on the pad spec's CI sample of drive modes
sample:
	$(TIMED) flow $(COPADSCAN) run $(SPEC) --modes sample $(JOBS_OPTION)

# Unit tests, the CI sample of the flow, then sign-off
check: test sample signoff

test:
	$(TIMED) tests $(TCLSH) tests/all.tcl

netlist:
	$(COPADSCAN) netlist $(SPEC)

sensitise:
	$(COPADSCAN) sensitise $(SPEC) $(JOBS_OPTION)

iv:
	$(COPADSCAN) iv $(SPEC) $(JOBS_OPTION)

report:
	$(COPADSCAN) report $(SPEC)

# Sensitiser from an empty cache in build/bench, with ngspice CPU and wall time per phase
bench:
	$(COPADSCAN) benchmark $(SPEC) $(JOBS_OPTION)

# Copies the short report of the last run into reports/, for a commit
reports:
	$(COPADSCAN) reports $(SPEC)

signoff:
	$(TIMED) signoff signoff run signoff/copadscan.toml
