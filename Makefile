# ============================================================================
# Makefile  Build, tests and benches of Sauts
# ============================================================================

CONFIG  := signoff/sauts.toml
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build
RTL     := rtl/sauts_pkg.sv rtl/sauts_sequencer.sv rtl/sauts_decimator.sv rtl/sauts_logic.sv
GATES   := $(BUILD)/logic/sauts_logic_gates.sp

BENCHES := system curvature supply offset leakage stability startup startup_macro test_mode level_shift comparator

.PHONY: all setup rtl gates test signoff pending conversion $(BENCHES) alpha-study clean

all: rtl gates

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
# Tests and sign-off
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

test: setup rtl gates
	$(PYTHON) -m pytest -q tests

# One whole conversion at the typical corner
conversion:
	signoff sim $(CONFIG) system --corner tt

signoff:
	signoff run $(CONFIG)

pending:
	cat signoff/pending

# One bench at one corner, for example: make curvature CORNER=tt
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Residual curvature at alpha = 47/3, 48/3 and 49/3, recorded in doc/results
alpha-study:
	mkdir -p doc/results
	$(PYTHON) -m sauts.alpha_study | tee doc/results/alpha_study.txt

clean:
	rm -rf $(BUILD)
