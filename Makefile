# ----------------------------------------------------------------------------
# Makefile  easmix build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

CONFIG  := signoff/easmix.toml
IQ_CONFIG := signoff/easmix_iq.toml
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all build test gain gain-iq signoff trim-sweep trim-mismatch crossings wake-lo model-cases trim-compare two-tone \
        plots datasheet-table layout merged logic flow clean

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

build/spice/easmix_buffer.spice: spice/easmix.spice spice/easmix_bias.spice scripts/open_loop.py $(VENV)/stamp
	mkdir -p build/spice
	$(PYTHON) scripts/open_loop.py --buffer spice/easmix.spice spice/easmix_bias.spice $@

build/spice/easmix_iq_open.spice: spice/easmix_iq.spice scripts/open_loop.py $(VENV)/stamp
	mkdir -p build/spice
	$(PYTHON) scripts/open_loop.py --iq spice/easmix_iq.spice $@

build/spice/easmix_iq_buffer.spice: spice/easmix_iq.spice spice/easmix_bias_iq.spice scripts/open_loop.py $(VENV)/stamp
	mkdir -p build/spice
	$(PYTHON) scripts/open_loop.py --iq --buffer spice/easmix_iq.spice spice/easmix_bias_iq.spice $@

build: build/spice/easmix_trim.spice build/spice/easmix_open.spice build/spice/easmix_buffer.spice \
       build/spice/easmix_iq_open.spice build/spice/easmix_iq_buffer.spice layout merged

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: $(VENV)/stamp build
	$(PYTHON) -m pytest -q tests

gain: $(VENV)/stamp build
	signoff sim $(CONFIG) gain --corner tt --at temp=27 --samples 0 | grep -E "^gain tt[: ]|^row (gain_typ|power)"

gain-iq: $(VENV)/stamp build
	signoff sim $(IQ_CONFIG) gain_iq --corner tt --at temp=27 --samples 0 \
	    | grep -E "^gain_iq tt[: ]|^row (gain_[iq]_typ|power)"

signoff: $(VENV)/stamp build
	signoff run $(CONFIG)

# All 16 codes on transistors at 1.8 V and 27 C in each process corner, recorded
# in runs/, the three corners side by side with JOBS cores each. Fails when a
# step is not between 0 and 0.3 dB.
CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
JOBS  ?= 3

trim-sweep: $(VENV)/stamp build
	mkdir -p runs
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) gain --corner $$corner --at code=$(CODES) --at vdd=1.8 --at temp=27 \
	        --samples 0 -j $(JOBS) --out build/trim_sweep/$$corner > build/trim_sweep_$$corner.log & \
	done; wait
	status=0; for corner in tt ss_cold ff_hot; do \
	    $(PYTHON) -m easmix.sweep build/trim_sweep_$$corner.log > runs/trim_sweep_$$corner.txt \
	        || status=1; \
	    cat runs/trim_sweep_$$corner.txt; \
	done; exit $$status

# The same 16 codes over SAMPLES fixed-seed mismatch samples at CORNER, at
# 1.8 V and 27 C, with the largest step of each sample. signoff prints only
# the spread over the samples, so the gains are read from the run folders. A
# row that the gain bench misses (gain_typ at the top codes) does not stop the
# record. SIM_FLAGS=--schematic takes the core's schematic, at two thirds of
# the time.
CORNER  ?= tt
SAMPLES ?= 20

trim-mismatch: $(VENV)/stamp build
	mkdir -p runs
	signoff sim $(CONFIG) gain --corner $(CORNER) --at code=$(CODES) --at vdd=1.8 --at temp=27 \
	    --samples $(SAMPLES) -j $(JOBS) $(SIM_FLAGS) --out build/trim_mismatch/$(CORNER) \
	    > build/trim_mismatch_$(CORNER).log; \
	status=0; { echo "# gain bench at $(CORNER), 1.8 V, 27 C: signoff sim $(CONFIG) gain --corner $(CORNER)" \
	    "--samples $(SAMPLES) $(SIM_FLAGS)"; \
	    $(PYTHON) -m easmix.sweep --samples --runs build/trim_mismatch/$(CORNER)/spec/gain; } \
	    > runs/trim_mismatch_$(CORNER).txt || status=1; \
	cat runs/trim_mismatch_$(CORNER).txt; exit $$status

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# The model's parameters at 1.8 V and 27 C in each process corner, written by
# the model bench, for the unit tests that prove the trim on the model. A row
# that the bench misses does not stop the copy.
MODEL_CORNERS := tt ss_cold ff_hot

model-cases: $(VENV)/stamp build
	mkdir -p build/model_cases
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --at vdd=1.8 --at temp=27 --samples 0 \
	        --out build/model_cases/$$corner > build/model_cases/$$corner.log 2>&1 & \
	done; wait
	for corner in $(MODEL_CORNERS); do \
	    cp build/model_cases/$$corner/spec/model/$${corner}_temp_27.0_vdd_1.8/model.json \
	        tests/cases/model_$$corner.json || exit 1; \
	done

# The trim search on the model and on transistors at the slow and fast
# corners, 1.8 V and 27 C, side by side in runs/, disagreements included.
trim-compare: $(VENV)/stamp build
	mkdir -p runs build/trim_compare
	for corner in ss_cold ff_hot; do \
	    signoff sim $(CONFIG) model trim --corner $$corner --at vdd=1.8 --at temp=27 --samples 0 \
	        -j 2 --out build/trim_compare/$$corner > build/trim_compare/$$corner.log 2>&1 & \
	done; wait
	{ echo "# trim search on the model and on transistors at 1.8 V and 27 C, extracted core"; \
	  echo "# signoff sim $(CONFIG) model trim --corner CORNER --at vdd=1.8 --at temp=27"; \
	  $(PYTHON) -m easmix.compare build/trim_compare/ss_cold.log build/trim_compare/ff_hot.log \
	    && echo && echo "# the runs behind the table" \
	    && grep -hv "^Not a sign-off" build/trim_compare/ss_cold.log build/trim_compare/ff_hot.log; } \
	    > runs/trim_compare.txt; status=$$?; cat runs/trim_compare.txt; exit $$status

# Intercept and 1 dB compression on transistors at tt, code 8, 1.8 V and
# 27 C, recorded in runs/ with the core's netlist as the run took it. One
# ngspice run of thirteen transients, about 15 minutes.
TWO_TONE := signoff sim extra/easmix_extra.toml two_tone --corner tt --at code=8 --at vdd=1.8 \
            --at temp=27 --samples 0

two-tone: $(VENV)/stamp build
	mkdir -p runs
	rm -rf build/two_tone
	$(TWO_TONE) --out build/two_tone > build/two_tone.log 2>&1; status=$$?; \
	run=build/two_tone/spec/two_tone/tt_code_8.0_temp_27.0_vdd_1.8; \
	{ echo "# two tones and one tone at rising levels on transistors at tt, code 8, 1.8 V, 27 C"; \
	  echo "# $(TWO_TONE)"; \
	  grep -h "^\* easmix_core" $$run/cells.spice | sed "s/^\*/# core:/" \
	    && $(PYTHON) -m easmix.post two_tone --dir $$run; } > runs/two_tone_tt.txt || status=1; \
	cat runs/two_tone_tt.txt build/two_tone.log; exit $$status

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# Each plot in doc/ from its own runs in build/plots. The loop run and the
# ss_cold wake run are the worst cases of the last sign-off. The gain plot is
# drawn from the records of make trim-sweep.
PLOTS := build/plots

plots: $(VENV)/stamp build
	signoff sim extra/easmix_extra.toml noise_sweep --corner tt --at code=0,15 --samples 0 -j 2 \
	    --out $(PLOTS)/noise_sweep
	signoff sim $(CONFIG) loop --corner ss_cold --at code=15 --at temp=-40 --at vdd=1.98 --samples 0 --out $(PLOTS)/loop
	signoff sim $(CONFIG) wake --corner ff_hot --at code=15 --at vdd=1.8 --samples 0 --out $(PLOTS)/wake_slow
	signoff sim $(CONFIG) wake --corner tt --at code=0 --at vdd=1.8 --samples 0 --out $(PLOTS)/wake_tt
	$(PYTHON) scripts/plot_noise.py $(PLOTS)/noise_sweep/spec/noise_sweep/tt_code_0.0 \
	    $(PLOTS)/noise_sweep/spec/noise_sweep/tt_code_15.0 doc/cm_noise.png
	$(PYTHON) scripts/plot_loop.py $(PLOTS)/loop/spec/loop/ss_cold_code_15.0_temp_-40.0_vdd_1.98 doc/loop_gain.png
	$(PYTHON) scripts/plot_wake.py $(PLOTS)/wake_slow/spec/wake/ff_hot_code_15.0_vdd_1.8 \
	    $(PLOTS)/wake_tt/spec/wake/tt_code_0.0_vdd_1.8 doc/wake.png
	$(PYTHON) scripts/plot_sweep.py runs/trim_sweep_tt.txt runs/trim_sweep_ss_cold.txt \
	    runs/trim_sweep_ff_hot.txt doc/gain_vs_code.png
	signoff sim $(IQ_CONFIG) gain_iq --corner tt --at code=8 --at temp=27 --samples 0 --out $(PLOTS)/gain_iq
	$(PYTHON) scripts/plot_iq.py $(PLOTS)/gain_iq/spec/gain_iq/tt_code_8.0_temp_27.0 doc/iq_waveforms.png

# The electrical characteristics from the last sign-off run in build/signoff,
# RUN naming that run. The macros' transistor rows simulate the drawn core and
# loop blocks from their extraction, and the bias, input network and logic
# from their schematics.
LOOP_SOURCE := extracted core and loop

datasheet-table: $(VENV)/stamp
	$(PYTHON) scripts/datasheet_table.py --run "$(RUN)" \
	    --config-source signoff/easmix.limits.toml build/signoff/easmix/spec/values.csv "$(LOOP_SOURCE)" \
	    --config-source signoff/easmix.toml build/signoff/easmix/spec/values.csv "$(LOOP_SOURCE)" \
	    --config signoff/easmix_core.limits.toml build/signoff/easmix_core/spec/values.csv \
	    --config-source signoff/easmix_erramp.limits.toml build/signoff/easmix_erramp/spec/values.csv \
	        "extracted amplifier" \
	    --config-source signoff/easmix_shift.limits.toml build/signoff/easmix_shift/spec/values.csv \
	        "extracted shift" \
	    --config-source signoff/easmix_dac.limits.toml build/signoff/easmix_dac/spec/values.csv \
	        "extracted DAC" \
	    --pending signoff/pending doc/characteristics.rst
	$(PYTHON) scripts/datasheet_table.py --run "$(RUN)" \
	    --config-source signoff/easmix_iq.limits.toml build/signoff/easmix_iq/spec/values.csv "$(LOOP_SOURCE)" \
	    --config-source signoff/easmix_iq.toml build/signoff/easmix_iq/spec/values.csv "$(LOOP_SOURCE)" \
	    --pending signoff/pending doc/characteristics_iq.rst

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))

# The DAC's script reads the string from the schematic
build/gds/easmix_dac.gds: spice/easmix_dac.spice

build/gds/%.gds: layout/%.tcl layout/lib/draw.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	grep "^$*:" build/gds/$*.log

# The drawn blocks are simulated in the macros from their extraction with the
# parallel fingers merged, since one device a finger makes a gain run up to
# nine times slower. Each block's own configuration judges Magic's netlist
# as it is.
MERGED := easmix_core easmix_erramp easmix_shift easmix_dac

merged: $(addprefix build/merged/,$(addsuffix .spice,$(MERGED)))

build/merged/%.spice: build/gds/%.gds spice/%.spice signoff/%.toml scripts/merge_fingers.py $(VENV)/stamp
	mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice spice/$*.spice $@

# The crossings of the ranges, each with its temperature: the short benches
# at codes 0 and 15 and the gain bench at code 8, recorded in runs/ with
# every miss. Fails when any run misses a row or gives no value.
CROSSINGS := ss_low_cold:-40 ff_low_hot:85 ss_rc_low:-40 ff_rc_high:85

crossings: $(VENV)/stamp build
	mkdir -p runs
	{ status=0; for case in $(CROSSINGS); do \
	    corner=$${case%%:*}; temp=$${case##*:}; \
	    signoff sim extra/easmix_extra.toml loop noise buffer wake pdown --corner $$corner \
	        --at temp=$$temp --at code=0,15 --samples 0 -j 4 --out build/crossings/$$corner || status=1; \
	    signoff sim extra/easmix_extra.toml gain --corner $$corner \
	        --at temp=$$temp --samples 0 -j 4 --out build/crossings/$${corner}_gain || status=1; \
	done; exit $$status; } 2>&1 | tee runs/crossings.txt; exit $${PIPESTATUS[0]}

# The wake bench with the LO running at tt, codes 0 and 15, recorded in
# runs/. A run takes about 20 minutes, since the LO sets the time step.
wake-lo: $(VENV)/stamp build
	mkdir -p runs
	signoff sim extra/easmix_extra.toml wake_lo --corner tt --at code=0,15 --at lo_amp=0.5 \
	    --at wake_step=10p -j 2 --out build/wake_lo 2>&1 | tee runs/wake_lo_running.txt; \
	exit $${PIPESTATUS[0]}

# ----------------------------------------------------------------------------
# Trim logic
# ----------------------------------------------------------------------------

# The Verilator testbench and the Icarus reset test, on the RTL and on the
# synthesised gates
logic: $(VENV)/stamp build/synth/easmix_trim.json
	$(PYTHON) -m easmix.logic

# The stock OpenROAD flow on sky130hd, afresh in build/flow, with the slack
# of each corner timed alone
flow: $(VENV)/stamp
	$(PYTHON) -m easmix.flow

clean:
	rm -rf build
