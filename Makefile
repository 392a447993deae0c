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
BANKS      := $(BUILD)/sim/arccap_bank5.vvp $(BUILD)/sim/arccap_bank1.vvp

export PDK_ROOT
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: typical netlists banks check signoff plot clean

# ---------------------------------------------------------------- one conversion

typical: netlists banks $(VENV)/ready
	$(PYTHON) scripts/typical_conversion.py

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
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) --netlist_filename $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# ---------------------------------------------------------------- sequencer banks for d_cosim

banks: $(BANKS)

# five converters for each converter bench, one for the typical run
$(BUILD)/sim/arccap_bank5.vvp: $(SEQUENCER)
	@mkdir -p $(BUILD)/sim
	iverilog -g2012 -s arccap_bank -P arccap_bank.N=5 -o $@ $(SEQUENCER)

$(BUILD)/sim/arccap_bank1.vvp: $(SEQUENCER)
	@mkdir -p $(BUILD)/sim
	iverilog -g2012 -s arccap_bank -P arccap_bank.N=1 -o $@ $(SEQUENCER)

# ---------------------------------------------------------------- tests and sign-off

check: netlists banks $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: netlists banks $(VENV)/ready
	signoff run signoff/arccap.toml

# waveform plot for the documentation
plot: netlists banks $(VENV)/ready
	cd scripts && $(abspath $(PYTHON)) plot_conversion.py

clean:
	rm -rf $(BUILD)
