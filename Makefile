PYTHON ?= python3
BUILD  := build

.PHONY: all rtl netlists tables scan test signoff check holdsearch clean

all: netlists rtl

# GENERATED NETLISTS
netlists:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_rig.py

# SCAN CONTROLLER FOR D_COSIM
rtl: $(BUILD)/rtl/scan_ctrl_cosim.vvp

$(BUILD)/rtl/scan_ctrl_cosim.vvp: rtl/scan_ctrl.sv rtl/scan_ctrl_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/scan_ctrl_cosim.sv rtl/scan_ctrl.sv

# DRAWN ARRAY
.PHONY: layout
all: layout
layout:
	$(PYTHON) layout/array.py --out $(BUILD)/layout/array.gds

# SIZING TABLES
tables:
	$(PYTHON) scripts/sizing_tables.py --out $(BUILD)/tables

# ONE WHOLE-MACRO SCAN AT TT
scan: all
	signoff sim signoff/ketrad.toml scan --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ketrad.toml

# WHAT CI RUNS
check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending
	$(PYTHON) scripts/cpu_time.py build/signoff/ketrad
	$(PYTHON) layout/rules.py $(BUILD)/layout/array.gds

# HOLD SEARCH AT FF_HOT, TOO LONG FOR CI
holdsearch: all
	signoff sim sweeps/holdsearch.toml holdsearch --corner ff_hot

clean:
	rm -rf $(BUILD)
