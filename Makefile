# crisp-chop benches, tests and sign-off

CONFIG := signoff/crisp_chop.toml
CORNER ?= tt
PHASE ?= 1
RAMP ?= 1u
SIM := signoff sim $(CONFIG)

# Input common mode and clock skew, passed on only when set
INPUT := $(if $(COMMON),--at common=$(COMMON)) $(if $(BELOW_VDD),--at below_vdd=$(BELOW_VDD))
CLOCKS := $(if $(SKEW),--at skew=$(SKEW))

# Python packages live in a local environment
# The system interpreter is looked up before the environment goes on PATH, so that it can build one.
VENV := .venv
SYSTEM_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
PACKAGES := $(VENV)/installed

CHOPPING := supply offset settle gain100
BENCHES := integrator cmfb cp noise resistors switches
CHARACTERIZATION := swing cmrange rejection powerup overload clockstop

.PHONY: all venv test cases plots tables characterize spectrum signoff $(CHOPPING) $(BENCHES) $(CHARACTERIZATION) loop buffer startup model crossings sweep common-mode clean

all: test signoff

# Local environment from requirements.txt
venv: $(PACKAGES)

$(PACKAGES): requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "error: python3 is not on PATH" >&2; exit 1; }
	test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# Python measurement tests
test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Regenerate the synthetic waveform cases
cases: $(PACKAGES)
	cd tests/cases && $(CURDIR)/$(PYTHON) make_cases.py && $(CURDIR)/$(PYTHON) make_char_cases.py

# Datasheet plots from the last sign-off run
plots: $(PACKAGES)
	$(PYTHON) -m crisp_chop.plots

# Results tables in README.md and doc/datasheet.md from the last sign-off run
tables: $(PACKAGES)
	$(PYTHON) -m crisp_chop.tables

# Whole sign-off of every configuration at every corner
signoff: layout $(PACKAGES)
	signoff run signoff/chop_core.toml
	signoff run $(CONFIG)

# One bench at one corner
$(CHOPPING): layout $(PACKAGES)
	$(SIM) $@ --corner $(CORNER) $(INPUT) $(CLOCKS)

$(BENCHES): layout $(PACKAGES)
	$(SIM) $@ --corner $(CORNER)

loop buffer: layout $(PACKAGES)
	$(SIM) $@ --corner $(CORNER) --at phase=$(PHASE) $(INPUT)

startup: layout $(PACKAGES)
	$(SIM) startup --corner $(CORNER) --at ramp=$(RAMP)

model: layout $(PACKAGES)
	$(SIM) model --corner $(CORNER)

# Datasheet benches judged by no row, one at one corner
$(CHARACTERIZATION): layout $(PACKAGES)
	signoff sim corners/characterize.toml $@ --corner $(CORNER)

# One-second model record at tt and its spectrum, recorded in doc/spectrum.md
spectrum: layout $(PACKAGES)
	$(PYTHON) -m crisp_chop.spectrum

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
crossings: layout $(PACKAGES)
	$(PYTHON) corners/crossings.py

# Offset over 100 seeds at 0.3 V at tt and slow_cold, at 0 V at fast_hot, and at vdd at slow_cold with
# perfect clocks and with phase 1's falling edge 25 ns early, recorded in doc/offset_sweep.md
sweep: layout $(PACKAGES)
	$(PYTHON) corners/sweep.py --case tt --case slow_cold --case fast_hot:common=0 --case slow_cold:below_vdd=0 \
		--case slow_cold:below_vdd=0,skew=-25n

# Offset and UGF over the input common mode at every corner, recorded in doc/common_mode.md
common-mode: layout $(PACKAGES)
	$(PYTHON) corners/common_mode.py

# Corner characterization outside the sign-off
characterize: layout $(PACKAGES)
	$(PYTHON) corners/characterize.py

clean:
	rm -rf build
