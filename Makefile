# =============================================================================
# Makefile  --  arccapreadout netlists, conversion, tests and sign-off
# =============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
LEAVES     := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS   := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
XSCHEMHOME := $(abspath $(BUILD)/xschem-home)
SEQUENCER  := rtl/arccap_sequencer.sv benches/arccap_bank.sv
BANKS      := $(BUILD)/sim/arccap_bank1.vvp $(BUILD)/sim/arccap_bank1_calibrating.vvp

export PDK_ROOT
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: typical netlists banks check signoff results plot model-plots crossings layout merged picture clean

# ---------------------------------------------------------------- one conversion

# sensor in fF and one of the corners tt, slow and fast
SENSOR ?= 250
CORNER ?= tt

typical: netlists banks merged $(VENV)/ready
	$(PYTHON) scripts/typical_conversion.py --sensor '$(SENSOR)' --corner '$(CORNER)'

# ---------------------------------------------------------------- Python packages

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ---------------------------------------------------------------- xschem netlists

netlists: $(NETLISTS)

# xschem writes no netlist without a ~/.xschem folder, so it gets a private HOME
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/xschem $(XSCHEMHOME)/.xschem
	HOME=$(XSCHEMHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' \
	  -o $(abspath $(BUILD)/xschem) --netlist_filename $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# the residue amplifier's netlist carries the op-amp below it
$(BUILD)/xschem/arccap_resamp.spice: cells/arccap_opamp.sch cells/arccap_opamp.sym

# ---------------------------------------------------------------- sequencer banks for d_cosim

banks: $(BANKS)

# one converter, since every conversion is its own ngspice run
$(BUILD)/sim/arccap_bank1.vvp: $(SEQUENCER)
	@mkdir -p $(BUILD)/sim
	iverilog -g2012 -s arccap_bank -P arccap_bank.N=1 -o $@ $(SEQUENCER)

# the same converter with the fine-gain calibration at reset, for the pair bench
$(BUILD)/sim/arccap_bank1_calibrating.vvp: $(SEQUENCER)
	@mkdir -p $(BUILD)/sim
	iverilog -g2012 -s arccap_bank -P arccap_bank.N=1 -P arccap_bank.CALIBRATE_AT_RESET=1 -o $@ $(SEQUENCER)

# ---------------------------------------------------------------- tests and sign-off

check: netlists banks $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each run whole even when the other fails;
# the small residue amplifier configuration runs beside the converter's, and
# its output follows
signoff: netlists banks layout merged $(VENV)/ready
	@mkdir -p $(BUILD)
	@status=0; \
	signoff run signoff/resamp.toml > $(BUILD)/signoff-resamp.log 2>&1 & resamp=$$!; \
	signoff run signoff/arccap.toml || status=1; \
	wait $$resamp || status=1; \
	cat $(BUILD)/signoff-resamp.log; exit $$status

# README results table from the last make signoff, between its marker lines
results: $(VENV)/ready
	$(PYTHON) scripts/results_table.py

# waveform plot for the documentation
plot: netlists banks merged $(VENV)/ready
	cd scripts && $(abspath $(PYTHON)) plot_conversion.py

# model transfer and INL plots for the datasheet, from a sign-off run's model folder
MODEL_RUNS ?= $(BUILD)/signoff/arccap/spec/model

model-plots: $(VENV)/ready
	cd scripts && $(abspath $(PYTHON)) plot_model.py $(abspath $(MODEL_RUNS))

# block benches at the corner crossings, run by hand; logs in build/crossings
CROSSINGS        := fast_hot_low slow_hot_low fast_cold_high slow_cold_passives_low fast_hot_passives_high
CROSSING_BENCHES := startup opamp opamp_swing amp_loop amp_step amp_reset comparator arrays convert_set

crossings: netlists banks $(VENV)/ready
	@mkdir -p $(BUILD)/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  grep -E "^(row|$$bench )" $(BUILD)/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# ---------------------------------------------------------------- residue amplifier layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/arccap_resamp.gds

# Magic writes the cell and its device cells into the folder that it runs in
$(BUILD)/layout/arccap_resamp.gds: layout/arccap_resamp.tcl
	@rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "no layout written, see $(BUILD)/layout/magic.log"; exit 1; }

# the sign-off's own extraction of the drawn cell with each transistor's
# fingers as one device, which every converter bench and `make` simulate
merged: $(BUILD)/extracted/arccap_resamp.merged.spice

$(BUILD)/extracted/arccap_resamp.merged.spice: $(BUILD)/layout/arccap_resamp.gds $(BUILD)/xschem/arccap_resamp.spice scripts/merge_fingers.py
	signoff extract signoff/resamp.toml arccap_resamp > $(BUILD)/layout/signoff-extract.log 2>&1 || { cat $(BUILD)/layout/signoff-extract.log; exit 1; }
	python3 scripts/merge_fingers.py $(BUILD)/extracted/arccap_resamp.spice $@

# picture of the drawn cell for the documentation
picture: doc/resamp_layout.png

doc/resamp_layout.png: $(BUILD)/layout/arccap_resamp.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

clean:
	rm -rf $(BUILD)
