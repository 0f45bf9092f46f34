BUILD := build

# PYTHON ENVIRONMENT
# Every script, and every post script that signoff starts as python3, runs in the project's own virtual
# environment, so its bin folder leads the PATH of every recipe.
BASE_PYTHON ?= python3
VENV        := $(BUILD)/venv
PYTHON      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv rtl netlists tables scan test signoff check holdsearch read_row qcrit_checks longhold clean

all: netlists rtl

venv: $(VENV)/installed

# pip gets no cache, because HOME may be empty or unwritable.
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# GENERATED NETLISTS
netlists: venv
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_rig.py

# SCAN CONTROLLER FOR D_COSIM
# The kit's cell models are copied with a 1 ns time precision, because the d_cosim shim reports a
# time reversal once Icarus runs ahead of ngspice by more than one tick. Icarus answers their
# timing paths with 'sorry' lines, which land in the log.
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

rtl: $(BUILD)/rtl/scan_ctrl_cosim.vvp

$(BUILD)/rtl/sg13g2_cells.v: $(CELL_MODELS)/sg13g2_udp.v $(CELL_MODELS)/sg13g2_stdcell.v
	mkdir -p $(BUILD)/rtl
	sed 's|^`timescale .*|`timescale 1ns/1ns|' $^ > $@

$(BUILD)/rtl/scan_ctrl_cosim.vvp: rtl/scan_ctrl.sv rtl/scan_ctrl_cosim.sv $(BUILD)/rtl/sg13g2_cells.v
	iverilog -g2012 -o $@ rtl/scan_ctrl_cosim.sv rtl/scan_ctrl.sv -l $(BUILD)/rtl/sg13g2_cells.v \
	  > $(BUILD)/rtl/compile.log 2>&1 || { cat $(BUILD)/rtl/compile.log; exit 1; }

# DRAWN ARRAY
.PHONY: layout
all: layout
layout: venv
	$(PYTHON) layout/array.py --out $(BUILD)/layout/array.gds --window-out $(BUILD)/layout/window.gds
	$(PYTHON) layout/read_slice.py --out $(BUILD)/layout/read_slice.gds

# SIZING TABLES
tables: venv
	$(PYTHON) scripts/sizing_tables.py --out $(BUILD)/tables

# ONE WHOLE-MACRO SCAN AT TT
scan: all
	signoff sim signoff/ketrad.toml scan --corner tt

test: all
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when an earlier one fails, and the target fails if any did.
signoff: all
	@status=0; \
	signoff run signoff/array.toml || status=1; \
	signoff run signoff/read_slice.toml || status=1; \
	signoff run signoff/ketrad.toml || status=1; \
	exit $$status

# WHAT CI RUNS
# The sizing tables run beside the tests and the sign-off, because they take over a minute on two threads.
check: all
	@$(MAKE) --no-print-directory tables > $(BUILD)/tables.log 2>&1 & tables=$$!; \
	status=0; \
	$(MAKE) --no-print-directory test signoff || status=1; \
	wait $$tables || { cat $(BUILD)/tables.log; echo "ERROR the sizing tables failed"; status=1; }; \
	exit $$status
	@echo "== signoff/pending"
	@cat signoff/pending
	$(PYTHON) scripts/cpu_time.py build/signoff/ketrad
	$(PYTHON) scripts/cpu_time.py build/signoff/array
	$(PYTHON) scripts/cpu_time.py build/signoff/read_slice
	$(PYTHON) layout/rules.py $(BUILD)/layout/array.gds
	$(PYTHON) layout/rules.py $(BUILD)/layout/window.gds
	$(PYTHON) layout/rules.py $(BUILD)/layout/read_slice.gds

# HOLD SEARCH AT FF_HOT, TOO LONG FOR CI
holdsearch: all
	signoff sim sweeps/holdsearch.toml holdsearch --corner ff_hot

# ROW READS: PATTERN, CHARGE AND FLOATING '1', OUTSIDE CI
read_row: all
	signoff sim sweeps/read_row.toml read_row --corner tt,ss_cold,sf_cold,fs_hot -j 4

# QCRIT CHECKS, OUTSIDE CI
# A 0.25 ns maximum step at tt, and RSL's resistance at ff_hot. Each RSL line is 0.2 um of Metal3 over
# 54.4 um, 272 squares at the extraction deck's highest 103 mohm a square, so 28 ohm, lumped at the driver,
# which gives every column the far column's drop and more.
qcrit_checks: all
	$(PYTHON) scripts/gen_rig.py --rsl-ohms 28 --out $(BUILD)/sweeps
	@status=0; \
	signoff sim sweeps/qcrit_checks.toml qcrit_step --corner tt --out $(BUILD)/qcrit_step || status=1; \
	signoff sim sweeps/qcrit_checks.toml qcrit_rsl --corner ff_hot --out $(BUILD)/qcrit_rsl || status=1; \
	exit $$status

# LONG HOLDS IN THE MODEL, OUTSIDE CI
longhold: all
	signoff sim sweeps/model_long.toml model_long --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 --out $(BUILD)/longhold

clean:
	rm -rf $(BUILD)

# CROSSINGS OF THE RANGES, OUTSIDE CI
# Every run goes even after a miss, and the target fails at the end if any run failed.
CROSSINGS := signoff sim sweeps/crossings.toml
COLD_HIGH := --corner ss_cold,sf_cold --at vdd=1.32 --samples 0 -j 2
HOT_LOW := --corner ff_hot,fs_hot --at vdd=1.08 --samples 0 -j 2
PASSIVES := --corner ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs --samples 0 -j 3

.PHONY: crossings
crossings: all
	@status=0; \
	for bench in bias_start comparator offset vref_loop read; do \
	  $(CROSSINGS) $$bench $(COLD_HIGH) --out $(BUILD)/crossings/$${bench}_cold_1v32 || status=1; \
	  $(CROSSINGS) $$bench $(HOT_LOW) --out $(BUILD)/crossings/$${bench}_hot_1v08 || status=1; \
	  $(CROSSINGS) $$bench $(PASSIVES) --out $(BUILD)/crossings/$${bench}_passives || status=1; \
	done; \
	$(CROSSINGS) qcrit --corner sf_cold --at vdd=1.32 --out $(BUILD)/crossings/qcrit_sf_cold_1v32 || status=1; \
	$(CROSSINGS) qcrit --corner fs_hot --at vdd=1.08 --out $(BUILD)/crossings/qcrit_fs_hot_1v08 || status=1; \
	$(CROSSINGS) scan --corner fs_hot --at vdd=1.08 --out $(BUILD)/crossings/scan_fs_hot_1v08 || status=1; \
	exit $$status
