# copadscan: IBIS models of sky130_fd_io pads from ngspice runs
PAD ?= sky130_fd_io__top_gpiov2
SPEC := pads/$(PAD).tcl
TCLSH ?= tclsh
JOBS ?=
COPADSCAN := $(TCLSH) bin/copadscan
JOBS_OPTION := $(if $(JOBS),--jobs $(JOBS))

.PHONY: ibis check test netlist sensitise report signoff

# Whole flow on the default pad and corners
ibis:
	$(COPADSCAN) run $(SPEC) $(JOBS_OPTION)

# Unit tests, the CI sample of the flow, then sign-off
check: test ibis signoff

test:
	$(TCLSH) tests/all.tcl

netlist:
	$(COPADSCAN) netlist $(SPEC)

sensitise:
	$(COPADSCAN) sensitise $(SPEC) $(JOBS_OPTION)

report:
	$(COPADSCAN) report $(SPEC)

signoff:
	signoff run signoff/copadscan.toml
