SPEC ?= spec/tile16x16.tcl
# the specs that `make test` signs off: the default and the pull-up study
SPECS := tile16x16 tile16x16_study_pullup
OUT  ?= build/$(basename $(notdir $(SPEC)))
TOOL := bin/ashground-sizer
# the sense amplifier's symmetry check runs in KLayout's Python module
PYTHON_EXE ?= python3
# stages named on the make command line; one run of the tool builds them all (each run replaces OUT)
STAGES := $(filter netlist layout,$(MAKECMDGOALS))

.PHONY: all specs netlist layout stages unit test signoff kit lines mismatch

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

# every spec's tile, for the unit tests that simulate one point of each
specs:
	@for s in $(SPECS); do echo "$(TOOL) spec/$$s.tcl --out build/$$s"; $(TOOL) spec/$$s.tcl --out build/$$s || exit 1; done

# the README's test command: both tiles, unit tests, then sign-off of each spec, then the open items
test: specs unit
	$(MAKE) signoff

# signoff judges the layout and netlists that `make` writes; it prints signoff/pending whatever its verdict.
# The default spec is signed off whole by signoff/ashground.toml, the pull-up study by its own configuration
# on what differs from the default (its array). The two runs are independent and run side by side, each
# into its own log, printed when both are done.
signoff:
	@rc=0; for s in $(SPECS); do $(TOOL) spec/$$s.tcl --out build/$$s || exit 1; done; \
	echo "$(PYTHON_EXE) checks/sa_symmetry.py build/tile16x16/gds/ag_sense_amp.gds --pair INP INN --nodes X1 X2 --nodes OUTP OUTN"; \
	$(PYTHON_EXE) checks/sa_symmetry.py build/tile16x16/gds/ag_sense_amp.gds --pair INP INN --nodes X1 X2 --nodes OUTP OUTN || rc=1; \
	mkdir -p build/logs; \
	echo "signoff run signoff/ashground.toml -D spec=tile16x16 and signoff run signoff/study_pullup.toml, side by side"; \
	( signoff run signoff/ashground.toml -D spec=tile16x16 > build/logs/signoff_default.log 2>&1; echo $$? > build/logs/signoff_default.rc ) & \
	( signoff run signoff/study_pullup.toml > build/logs/signoff_study.log 2>&1; echo $$? > build/logs/signoff_study.rc ) & \
	wait; \
	for r in default study; do echo "---- signoff ($$r) ----"; cat build/logs/signoff_$$r.log; \
	  test "$$(cat build/logs/signoff_$$r.rc)" = 0 || rc=1; done; \
	echo "---- signoff/pending (not built or not met) ----"; grep -vE '^\s*(#|$$)' signoff/pending; exit $$rc

# kit fits: single-device sweeps at 5 processes x 3 temperatures for every device of every spec in spec/,
# with the capacitance of the bitline's devices and the output curves of the column periphery's sized parts,
# cached in build/kit/ and depending only on kit.tcl and the model file; `make kit` copies them to the
# committed fixture views/kit/sky130A_fits.tcl (not part of `make` or `make test`)
MODEL := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
build/kit/sky130A_fits.tcl: lib/ashground/kit.tcl $(MODEL)
	mkdir -p build/kit
	echo 'lappend auto_path lib; package require ashground; ::ashground::kit::generate {$(wildcard spec/*.tcl)} $@' | tclsh

kit: build/kit/sky130A_fits.tcl
	cp build/kit/sky130A_fits.tcl views/kit/sky130A_fits.tcl

# line capacitance of the extracted tile for the EDP table (lib/ashground/edp.tcl), from the last sign-off
# of SPEC; committed as views/netlist/<spec>/lines.tcl (not part of `make` or `make test`)
NAME := $(basename $(notdir $(SPEC)))
lines:
	echo 'lappend auto_path lib; package require ashground; ::ashground::edp::write_lines build/signoff/ashground-$(NAME)/netlists/ag_tile.spice views/netlist/$(NAME)/lines.tcl' | tclsh

# A_VT of each device type from the kit's mismatch models (Monte Carlo of single devices, tt, 27 C, fixed
# seed), for the sense amplifier's Pelgrom sizing; committed, not part of `make` or `make test`
views/kit/sky130A_mismatch.tcl: lib/ashground/mismatch.tcl $(MODEL)
	echo 'lappend auto_path lib; package require ashground; ::ashground::mismatch::generate $@' | tclsh

mismatch: views/kit/sky130A_mismatch.tcl
