# ----------------------------------------------------------------------------
# flow.mk    Calibrator through the stock OpenROAD flow
# ----------------------------------------------------------------------------

BUILD     ?= build
PYTHON    ?= python3
FLOW_DIR  ?= $(BUILD)/flow

# FLOW_CPUS pins the flow to a set of cores (for example 6,7) on a shared
# machine. Left empty, the flow takes every core it is given.
FLOW_CPUS ?=
FLOW_PIN  := $(if $(FLOW_CPUS),taskset -c $(FLOW_CPUS))

.PHONY: flow flow-test

# The figures of the last run are kept beside the flow's own folders.
flow:
	mkdir -p $(FLOW_DIR)
	$(FLOW_PIN) bash flow/run_flow.sh $(FLOW_DIR) > $(FLOW_DIR)/figures.txt; status=$$?; \
	cat $(FLOW_DIR)/figures.txt; exit $$status

flow-test:
	$(PYTHON) -m pytest -q tests/flow
