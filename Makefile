# Makefile of ashground-sizer: the tool on the default spec, its unit tests and sign-off.
# make (all), make netlist, make layout, make unit, make test, make signoff.

SPEC ?= spec/tile16x16.tcl
OUT  ?= build/$(basename $(notdir $(SPEC)))
TOOL := bin/ashground-sizer
# stages named on the make command line; one run of the tool builds them all (each run replaces OUT)
STAGES := $(filter netlist layout,$(MAKECMDGOALS))

.PHONY: all netlist layout stages unit test signoff kit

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

# kit fits (issue 4, lib/ashground/kit.tcl): single-device sweeps at 5 processes x 3 temperatures for every
# device of the spec, cached in build/kit/ and depending only on kit.tcl and the model file; `make kit`
# copies them to the committed fixture views/kit/sky130A_fits.tcl (not part of `make` or `make test`)
MODEL := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
build/kit/sky130A_fits.tcl: lib/ashground/kit.tcl $(MODEL)
	mkdir -p build/kit
	echo 'lappend auto_path lib; package require ashground; ::ashground::kit::generate $(SPEC) $@' | tclsh

kit: build/kit/sky130A_fits.tcl
	cp build/kit/sky130A_fits.tcl views/kit/sky130A_fits.tcl
