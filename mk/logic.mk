# ----------------------------------------------------------------------------
# logic.mk    Calibrator co-simulation library, lint and testbench
# ----------------------------------------------------------------------------

BUILD     ?= build
LOGIC_DIR ?= $(BUILD)/logic
COSIM_DIR ?= $(BUILD)/cosim

# ----------------------------------------------------------------------------
# Sources and products
# ----------------------------------------------------------------------------

LOGIC_RTL       := rtl/diaxtal_calibrator.sv
LOGIC_COSIM_TOP := rtl/diaxtal_calibrator_cosim.sv
LOGIC_TB        := tests/logic/diaxtal_calibrator_tb.sv

COSIM_LIB       := $(COSIM_DIR)/diaxtal_calibrator_cosim.so
LOGIC_LINT      := $(LOGIC_DIR)/lint.ok
LOGIC_TB_IMAGE  := $(LOGIC_DIR)/diaxtal_calibrator_tb.vvp
LOGIC_TB_LOG    := $(LOGIC_DIR)/diaxtal_calibrator_tb.log

.PHONY: cosim logic-test

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------

# vlnggen names its products after the first source ending in .v, so with
# .sv sources it writes ".so" and "_obj_dir" in the working folder. The rule
# renames the library, and checks that it exists because vlnggen exits with
# 0 even when Verilator fails.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(LOGIC_COSIM_TOP) $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 2 --top-module diaxtal_calibrator_cosim \
		$(abspath $(LOGIC_COSIM_TOP) $(LOGIC_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

# ----------------------------------------------------------------------------
# Lint and testbench
# ----------------------------------------------------------------------------

logic-test: $(LOGIC_LINT) $(LOGIC_TB_IMAGE)
	vvp -N $(LOGIC_TB_IMAGE) > $(LOGIC_TB_LOG) 2>&1; status=$$?; \
	cat $(LOGIC_TB_LOG); \
	test $$status -eq 0 && grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(LOGIC_TB_LOG)

$(LOGIC_LINT): $(LOGIC_RTL) $(LOGIC_COSIM_TOP)
	mkdir -p $(LOGIC_DIR)
	verilator --lint-only -Wall $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module diaxtal_calibrator_cosim $(LOGIC_COSIM_TOP) $(LOGIC_RTL)
	touch $@

$(LOGIC_TB_IMAGE): $(LOGIC_TB) $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(LOGIC_TB) $(LOGIC_RTL)
