# crisp-chop benches, tests and sign-off

CONFIG := signoff/crisp_chop.toml
CORNER ?= tt
PHASE ?= 1
RAMP ?= 1u
SIM := signoff sim $(CONFIG)

.PHONY: all test cases plots signoff supply offset loop settle gain100 integrator cmfb cp startup noise resistors crossings sweep clean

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

# Whole sign-off of every configuration at every corner
signoff: layout
	signoff run signoff/chop_core.toml
	signoff run $(CONFIG)

# One bench at one corner
supply offset settle gain100 integrator cmfb cp noise resistors: layout
	$(SIM) $@ --corner $(CORNER)

loop: layout
	$(SIM) loop --corner $(CORNER) --at phase=$(PHASE)

startup: layout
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

# Each block's bench at the crossing corners, recorded in doc/crossings.md
crossings: layout
	python3 corners/crossings.py

# Offset over 100 seeds at tt and slow_cold, the corner with the widest spread, recorded in doc/offset_sweep.md
sweep: layout
	python3 corners/sweep.py --corner tt --corner slow_cold

clean:
	rm -rf build
