# ============================================================================
# Makefile  Build, tests and benches of Sauts
# ============================================================================

CONFIG  := signoff/sauts.toml
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build
RTL     := rtl/sauts_pkg.sv rtl/sauts_sequencer.sv rtl/sauts_decimator.sv rtl/sauts_logic.sv
GATES   := $(BUILD)/logic/sauts_logic_gates.sp
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE    := $(BUILD)/layout/dvbe_core

BENCHES := system curvature supply offset leakage stability startup startup_macro startup_macro_slow test_mode level_shift comparator ota_gain

.PHONY: all setup rtl gates layout layout-plot test signoff pending conversion $(BENCHES) alpha-study mismatch clean

all: rtl gates layout

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: $(BUILD)/logic/sauts_logic.vvp

$(BUILD)/logic/sauts_logic.vvp: $(RTL)
	mkdir -p $(BUILD)/logic
	printf '`timescale 1ns / 1ps\n' > $(BUILD)/logic/timescale.sv
	iverilog -g2012 -o $@ $(BUILD)/logic/timescale.sv $(RTL)

# XSPICE gate netlist that the macro simulations include
gates: $(GATES)

$(GATES): $(RTL) sauts/gates.py
	$(PYTHON) -m sauts.gates $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

# GDS, layout plot and the simulation netlist of the extraction
layout: $(CORE).spice

$(CORE).gds: layout/dvbe_core.py
	mkdir -p $(BUILD)/layout
	$(KLAYOUT_PYTHON) layout/dvbe_core.py $@

$(CORE).spice: $(CORE).gds circuits/dvbe_core.sp sauts/extracted.py
	signoff extract signoff/core.toml dvbe_core
	$(PYTHON) -m sauts.extracted $(BUILD)/extracted/dvbe_core.spice $@ circuits/dvbe_core.sp

layout-plot: $(CORE).gds
	$(KLAYOUT_PYTHON) layout/dvbe_core.py $(CORE).gds doc/dvbe_core_layout.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

test: setup rtl gates layout
	$(PYTHON) -m pytest -q tests

# One whole conversion at the typical corner
conversion:
	signoff sim $(CONFIG) system --corner tt

signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

pending:
	cat signoff/pending

# One bench at one corner, for example: make curvature CORNER=tt
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Residual curvature at alpha = 44/3, 45/3 and 46/3, recorded in doc/results
alpha-study:
	mkdir -p doc/results
	$(PYTHON) -m sauts.alpha_study | tee doc/results/alpha_study.txt

# Error after the 25 C trim over 20 fixed-seed mismatch samples of the front end at tt
mismatch: layout
	signoff sim benches/mismatch.toml mismatch --corner tt -j 2 --out $(BUILD)/mismatch; status=$$?; \
	$(PYTHON) -m sauts.mismatch summary $(BUILD)/mismatch/spec/mismatch | tee $(BUILD)/mismatch/summary.txt; \
	exit $$status

clean:
	rm -rf $(BUILD)
