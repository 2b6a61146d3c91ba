PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/nipox.toml
export PYTHONPATH := $(CURDIR)
# abc in yosys can hang under a long TMPDIR
export TMPDIR := /tmp

.PHONY: all setup rtl layout extract wires cases demo test pytest signoff pending settle pushing tempco crossings mismatch clean

all: rtl model

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: build/rtl/nipox_ctrl.vvp build/rtl/nipox_ctrl.json

build/rtl/nipox_ctrl.vvp: rtl/nipox_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

build/rtl/nipox_ctrl.json: rtl/nipox_ctrl.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top nipox_ctrl; write_json $@"

layout: build/gds/nipox_osc.gds doc/nipox_osc.png

build/gds/nipox_osc.gds: layout/nipox_osc.py
	mkdir -p $(@D)
	$${PYTHON_EXE:-python3} layout/nipox_osc.py $@

extract: build/pex/nipox_osc.spice

build/pex/nipox_osc.spice: build/gds/nipox_osc.gds layout/merge_fingers.py layout/drain_balance.py layout/wire_loads.py circuits/nipox_osc.spice
	mkdir -p $(@D)
	signoff extract signoff/nipox_osc.toml nipox_osc
	$(PYTHON) layout/drain_balance.py build/extracted/nipox_osc.spice
	$(PYTHON) layout/wire_loads.py build/extracted/nipox_osc.spice circuits/nipox_osc.spice build/pex/nipox_osc_wires.spice
	$(PYTHON) layout/merge_fingers.py build/extracted/nipox_osc.spice $@

# the schematic's wire loads follow the drawn core; the sign-off run compares the two
wires: extract
	cp build/pex/nipox_osc_wires.spice circuits/nipox_osc_wires.spice

doc/nipox_osc.png: build/gds/nipox_osc.gds layout/picture.py
	$${PYTHON_EXE:-python3} layout/picture.py $< $@

cases:
	$(PYTHON) tests/cases/make_tables.py

demo: setup all layout extract
	signoff sim $(CONFIG) trim --corner tt

test: setup all layout extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/nipox_osc.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# the control logic's stock OpenROAD flow, its work under build/flow
.PHONY: flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK ?= $(CURDIR)/build/flow
flow:
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK)

# long records and extra corners, outside CI; their figures go in doc/design_notes.rst
LOCKED := tt,ss_cold,ss_hot,ff_hot,ff_hot_lv
CROSSINGS := ss_cold_caplow,ss_hot_caplow,ff_hot_caphigh,tt_lv,tt_hv,ss_cold_hv,ss_hot_hv,ff_cold_hv,ff_cold_lv

settle: setup extract
	mkdir -p build
	signoff sim $(CONFIG) settle --corner $(LOCKED) -j 5 --out build/settle | tee build/settle.txt

pushing: setup extract
	mkdir -p build
	signoff sim $(CONFIG) pushing --corner tt --out build/pushing | tee build/pushing.txt

# one trim at 27 C, then the chosen code at -40 and 85 C
tempco: setup extract
	mkdir -p build
	signoff sim $(CONFIG) tempco_trim --corner tt,ss_hot,ff_hot -j 3 --out build/tempco | tee build/tempco.txt

crossings: setup extract
	mkdir -p build
	signoff sim benches/crossings.toml trim --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings/trim | tee build/crossings_trim.txt
	signoff sim benches/crossings.toml startup --corner $(CROSSINGS) --at code=0,31 --samples 0 -j 5 --out build/crossings/startup | tee build/crossings_startup.txt

mismatch: setup extract
	mkdir -p build
	signoff sim benches/crossings.toml trim --corner tt,ss_hot,ff_cold_hv --samples 5 -j 5 --out build/mismatch | tee build/mismatch.txt

# datasheet figures outside CI
.PHONY: standby plots
PLOTS := build/plots

standby: setup extract
	mkdir -p build
	signoff sim $(CONFIG) standby --corner $(LOCKED) -j 2 --out build/standby | tee build/standby.txt

# start-up at code 31, the slowest code at ss_cold; the model and trim runs feed the other plots,
# and make tempco's runs the trimmed curves over temperature
plots: setup extract tempco
	signoff sim $(CONFIG) startup --corner tt,ss_cold --at code=31 -j 2 --out $(PLOTS)/startup
	signoff sim $(CONFIG) model --corner $(LOCKED) -j 5 --out $(PLOTS)/model
	signoff sim $(CONFIG) trim --corner $(LOCKED) -j 5 --out $(PLOTS)/trim
	signoff sim $(CONFIG) tempco --corner tt,ss_hot,ff_hot -j 3 --out $(PLOTS)/tempco
	$(PYTHON) doc/plots.py --startup $(PLOTS)/startup --model $(PLOTS)/model --trim $(PLOTS)/trim \
		--tempco $(PLOTS)/tempco --tempco-trim build/tempco

# the Verilog-A model, and production trim on model parts
.PHONY: model trim-yield

model: build/model/nipox_osc.osdi

build/model/nipox_osc.osdi: model/nipox_osc.va
	mkdir -p $(@D)
	openvaf $< -o $@

trim-yield: setup
	mkdir -p build
	$(PYTHON) benches/trim_yield.py --out build/trim_yield.txt

clean:
	rm -rf build
