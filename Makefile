# ----------------------------------------------------------------------------
# Makefile  easmix build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

CONFIG  := signoff/easmix.toml
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all build test gain signoff clean

all: build

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/stamp: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------

build/synth/easmix_trim.json: rtl/easmix_trim.sv syn/easmix_trim.ys
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log syn/easmix_trim.ys

build/spice/easmix_trim.spice: build/synth/easmix_trim.json scripts/netlist_to_spice.py $(VENV)/stamp
	mkdir -p build/spice
	$(PYTHON) scripts/netlist_to_spice.py build/synth/easmix_trim.json $(KIT_SPICE) $@

build/spice/easmix_open.spice: spice/easmix.spice scripts/open_loop.py $(VENV)/stamp
	mkdir -p build/spice
	$(PYTHON) scripts/open_loop.py spice/easmix.spice $@

build: build/spice/easmix_trim.spice build/spice/easmix_open.spice

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: $(VENV)/stamp build
	$(PYTHON) -m pytest -q tests

gain: $(VENV)/stamp build
	signoff sim $(CONFIG) gain --corner tt | grep -E "^gain tt[: ]|^row (gain_typ|power)"

signoff: $(VENV)/stamp build
	signoff run $(CONFIG)

clean:
	rm -rf build
