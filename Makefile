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
include mk/flow.mk
include mk/curves.mk
include mk/logic_bench.mk

.PHONY: all deps check-kit sim calibrate crossings figures test test-measure signoff clean

all: cosim layout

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

sim: deps check-kit cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BUILD)/sim/$(BENCH)_$(CORNER)

# The drawn leaves are extracted first, so a fresh clone calibrates on them.
calibrate: deps check-kit cosim layout
	signoff extract $(CONFIG)
	$(PYTHON) tools/calibration.py --typical $(BUILD)/calibrate

# The crossings of the ranges run outside CI, each block's shortest bench at
# every crossing and the whole calibration at the two passive ones. Their
# figures are recorded in doc/design_review.rst.
CROSSINGS        := ff_hot_low ss_cold_low ff_hot_high
space           := $(empty) $(empty)
comma           := ,
CROSSING_CONFIG  := signoff/crossings/diaxtal_crossings.toml
CROSSING_BENCHES := margin dac startup trip duty

crossings: deps check-kit cosim layout
	mkdir -p $(BUILD)/crossings
	status=0; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		--samples 0 --out $(BUILD)/crossings/benches || status=1; \
	signoff sim $(CROSSING_CONFIG) calibration --corner ss_cold_low,ff_hot_high \
		--out $(BUILD)/crossings/calibration || status=1; \
	exit $$status

# The layout picture in doc/figures is committed, made by this target.
figures: layout
	$(PYTHON_EXE) tools/plot_layout.py $(GDS_DIR) doc/figures/drawn_core.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps check-kit test-measure logic-test flow-test logic-bench-test logic-bench

test-measure: deps
	$(PYTHON) -m pytest -q tests/measure

# Every configuration runs at once: the main one takes most of the time,
# and each drawn block's own configuration finishes beside it. The block
# configurations run at a lower priority, so the calibration transients of
# the main one, which set the wall time, keep their cores. Each log is
# printed whole, and a failed configuration fails the target.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/diaxtal*.toml))
SIGNOFF_NAMES   := $(patsubst signoff/%.toml,%,$(SIGNOFF_CONFIGS))

signoff: deps check-kit cosim layout
	mkdir -p $(BUILD)/logs
	$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_NAMES)) $(addprefix signoff-,$(SIGNOFF_NAMES)); \
	status=$$?; \
	for name in $(SIGNOFF_NAMES); do cat $(BUILD)/logs/signoff-$$name.log; done; \
	echo "Verdicts:"; \
	for name in $(SIGNOFF_NAMES); do tail -n 1 $(BUILD)/logs/signoff-$$name.log; done; \
	exit $$status

signoff-diaxtal:
	signoff run signoff/diaxtal.toml > $(BUILD)/logs/signoff-diaxtal.log 2>&1

signoff-diaxtal_%:
	nice -n 10 signoff run signoff/diaxtal_$*.toml > $(BUILD)/logs/signoff-diaxtal_$*.log 2>&1

clean:
	rm -rf $(BUILD)
