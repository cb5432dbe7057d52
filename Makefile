# ----------------------------------------------------------------------------
# Makefile    build, benches, tests and sign-off of diaxtal
# ----------------------------------------------------------------------------

BUILD   ?= build
CONFIG  ?= signoff/diaxtal.toml
BENCH   ?= margin
CORNER  ?= tt
PYTHON  ?= python3

include mk/logic.mk
include mk/layout.mk

.PHONY: all deps check-kit sim calibrate test test-measure signoff clean

all: cosim

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

deps: $(BUILD)/deps.ok

$(BUILD)/deps.ok: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

check-kit:
	@$(PYTHON) tools/check_kit.py $(if $(filter sim,$(MAKECMDGOALS)),--corner $(CORNER))

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

sim: deps check-kit cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BUILD)/sim/$(BENCH)_$(CORNER)

calibrate: deps check-kit cosim
	signoff sim $(CONFIG) calibration --corner tt --out $(BUILD)/sim/calibration_tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps check-kit test-measure logic-test

test-measure: deps
	$(PYTHON) -m pytest -q tests/measure

signoff: deps check-kit cosim
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
