# ----------------------------------------------------------------------------
# logic_bench.mk    Calibrator around the model in Icarus
# ----------------------------------------------------------------------------

BUILD           ?= build
PYTHON          ?= python3
LOGIC_BENCH_DIR ?= $(BUILD)/logic_bench

.PHONY: logic-bench logic-bench-test logic-cases

# The same command as the signoff bench, with its run kept in the build.
logic-bench:
	mkdir -p $(LOGIC_BENCH_DIR)
	SIGNOFF_DIR=$(abspath $(LOGIC_BENCH_DIR)) $(PYTHON) tools/logic_bench.py

logic-bench-test:
	$(PYTHON) -m pytest -q tests/logic

# The model files are committed, and this target rewrites them.
logic-cases:
	$(PYTHON) tools/logic_bench.py --write-cases
