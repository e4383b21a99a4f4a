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

.PHONY: all build test gain signoff trim-sweep trim-mismatch clean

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

# All 16 codes on transistors at 1.8 V and 27 C in each process corner, recorded
# in runs/. Fails when a step is not between 0 and 0.3 dB.
CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
JOBS  ?= 3

trim-sweep: $(VENV)/stamp build
	mkdir -p runs
	status=0; for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) gain --corner $$corner --at code=$(CODES) --at vdd=1.8 --at temp=27 \
	        --samples 0 -j $(JOBS) > build/trim_sweep_$$corner.log; \
	    $(PYTHON) -m easmix.sweep build/trim_sweep_$$corner.log > runs/trim_sweep_$$corner.txt \
	        || status=1; \
	    cat runs/trim_sweep_$$corner.txt; \
	done; exit $$status

# The same 16 codes at tt over five fixed-seed mismatch samples, with the
# largest step of each sample. signoff prints only the spread over the
# samples, so the gains are read from the run folders. A row that the gain
# bench misses (gain_typ at the top codes) does not stop the record.
trim-mismatch: $(VENV)/stamp build
	mkdir -p runs
	signoff sim $(CONFIG) gain --corner tt --at code=$(CODES) --at vdd=1.8 --at temp=27 \
	    --samples 5 -j $(JOBS) --out build/trim_mismatch > build/trim_mismatch_tt.log; \
	status=0; $(PYTHON) -m easmix.sweep --samples --runs build/trim_mismatch/spec/gain \
	    > runs/trim_mismatch_tt.txt || status=1; \
	cat runs/trim_mismatch_tt.txt; exit $$status

clean:
	rm -rf build
