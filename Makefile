# Makefile of ashground-sizer: the tool on the default spec, its unit tests and sign-off.
# make (all), make netlist, make layout, make unit, make test, make signoff.

SPEC ?= spec/tile16x16.tcl
OUT  ?= build/$(basename $(notdir $(SPEC)))
TOOL := bin/ashground-sizer
# stages named on the make command line; one run of the tool builds them all (each run replaces OUT)
STAGES := $(filter netlist layout,$(MAKECMDGOALS))

.PHONY: all netlist layout stages unit test signoff

# every built stage (size, netlist, layout)
all:
	$(TOOL) $(SPEC) --out $(OUT)

# the tool runs size before the named stages; `make layout netlist` is one run with both
netlist layout: stages
	@:

stages:
	$(TOOL) $(SPEC) --out $(OUT) $(addprefix --stage ,$(STAGES))

unit:
	tclsh tests/all.tcl

# the README's test command: the default tile (tests/standby_sim.test simulates it), unit tests,
# then sign-off of the default spec, then the open items
test: all unit
	$(MAKE) signoff

# signoff judges the layout and netlists that `make` writes; it prints signoff/pending whatever its verdict
signoff: all
	@echo "signoff run signoff/ashground.toml"; signoff run signoff/ashground.toml; rc=$$?; \
	echo "---- signoff/pending (not built or not met) ----"; grep -vE '^\s*(#|$$)' signoff/pending; exit $$rc
