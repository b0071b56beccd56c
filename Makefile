# crisp-chop benches, tests and sign-off

CONFIG := signoff/crisp_chop.toml
CORNER ?= tt
PHASE ?= 1
RAMP ?= 1u
SIM := signoff sim $(CONFIG)

.PHONY: all test cases plots signoff supply offset loop settle gain100 integrator cmfb startup noise resistors clean

all: test signoff

# Python measurement tests
test:
	python3 -m pytest -q tests

# Regenerate the synthetic waveform cases
cases:
	cd tests/cases && python3 make_cases.py

# Datasheet plots from the last sign-off run (needs matplotlib)
plots:
	python3 -m crisp_chop.plots

# Whole sign-off at every corner
signoff:
	signoff run $(CONFIG)

# One bench at one corner
supply offset settle gain100 integrator cmfb noise resistors:
	$(SIM) $@ --corner $(CORNER)

loop:
	$(SIM) loop --corner $(CORNER) --at phase=$(PHASE)

startup:
	$(SIM) startup --corner $(CORNER) --at ramp=$(RAMP)

# chop_core layout from the kit's device generators
.PHONY: layout layout-png
layout:
	rm -f build/layout/chop_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/chop_core.tcl </dev/null
	test -s build/layout/chop_core.gds

# Picture of the chop_core layout for the docs
layout-png: layout
	$(PYTHON_EXE) layout/plot.py

clean:
	rm -rf build
