# ----------------------------------------------------------------------------
# curves.mk    datasheet curves and the margin sweep over code
# ----------------------------------------------------------------------------

BUILD      ?= build
CONFIG     ?= signoff/diaxtal.toml
PYTHON     ?= python3
CURVES_DIR ?= $(BUILD)/curves
FIGURE_DIR ?= doc/figures

CURVE_CORNERS ?= tt,ss_cold,ff_hot
CURVE_CODES   ?= $(shell seq -s , 0 31)
CURVE_TEMPS   ?= -40,27,125
CURVE_JOBS    ?= 2

# signoff run folder of the main configuration that the other curves read,
# and the name of that run printed on each figure
CURVE_RUN      ?= $(BUILD)/signoff/diaxtal
CURVE_RUN_NAME ?= signoff run in $(CURVE_RUN)
CURVE_SWEEP_NAME = make curves at $(shell git describe --always --dirty 2>/dev/null || echo unknown)

.PHONY: curves curve-figures

# ----------------------------------------------------------------------------
# Margin against code
# ----------------------------------------------------------------------------

# signoff sim exits 1 here because every code below the lock misses the
# margin_max limit of 5, which this sweep does not judge. The plot script
# instead fails unless every corner, code and temperature gave a figure.
curves: deps check-kit layout
	rm -rf $(CURVES_DIR)/margin
	mkdir -p $(CURVES_DIR)
	signoff sim $(CONFIG) margin --corner $(CURVE_CORNERS) --at code=$(CURVE_CODES) \
		--at temp=$(CURVE_TEMPS) -j $(CURVE_JOBS) --out $(CURVES_DIR)/margin \
		> $(CURVES_DIR)/margin.log 2>&1 || true
	echo "$(CURVE_SWEEP_NAME)" > $(CURVES_DIR)/margin/run_name
	$(PYTHON) tools/plot_curves.py margin $(CURVES_DIR)/margin \
		--codes $(CURVE_CODES) --temps=$(CURVE_TEMPS) --corners $(CURVE_CORNERS) \
		--run-name "$$(cat $(CURVES_DIR)/margin/run_name)" --out $(FIGURE_DIR)

# ----------------------------------------------------------------------------
# Curves from a sign-off run
# ----------------------------------------------------------------------------

curve-figures: deps
	$(PYTHON) tools/plot_curves.py run $(CURVE_RUN) --run-name "$(CURVE_RUN_NAME)" --out $(FIGURE_DIR)
