PYTHON ?= python3
CONFIG := signoff/nipox.toml
export PYTHONPATH := $(CURDIR)

.PHONY: all setup rtl cases demo test pytest signoff pending clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: build/rtl/nipox_ctrl.vvp build/rtl/nipox_ctrl.json

build/rtl/nipox_ctrl.vvp: rtl/nipox_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

build/rtl/nipox_ctrl.json: rtl/nipox_ctrl.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top nipox_ctrl; write_json $@"

cases:
	$(PYTHON) tests/cases/make_tables.py

demo: setup all
	signoff sim $(CONFIG) trim --corner tt

test: setup all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
