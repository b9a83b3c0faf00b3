# ==============================================================================
# logic.mk    Icarus bench, reset test and d_cosim smoke run
# ==============================================================================

LOGIC_DIR     := build/logic
LOGIC_RTL     := rtl/sahbal_cal.sv rtl/sahbal_clock_gate.sv
IVERILOG      := iverilog -g2012 -Wall
VVP           := vvp -n
PYTHON        ?= python3

# The model writes the bench's cases from its parameters at each corner into
# the run folder, or into build/logic outside sign-off.
MODEL_PARAMETERS := $(wildcard tests/cases/model_parameters_*.json)
MODEL_CASES      := $(or $(SIGNOFF_DIR),$(LOGIC_DIR))/model_cases.txt

.PHONY: logic reset logic_figures reset_figures cosim_smoke

# The benches print their figures and leave judging to the caller: sign-off
# reads the figures, and logic and reset below stop on a nonzero one.
logic_figures:
	mkdir -p $(LOGIC_DIR)
	$(PYTHON) model/cases.py --out $(MODEL_CASES) $(MODEL_PARAMETERS)
	$(IVERILOG) -o $(LOGIC_DIR)/sahbal_cal_tb.vvp tests/logic/sahbal_cal_tb.sv $(LOGIC_RTL)
	$(VVP) $(LOGIC_DIR)/sahbal_cal_tb.vvp +cases=$(MODEL_CASES)

reset_figures:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/sahbal_cal_reset_tb.vvp tests/logic/sahbal_cal_reset_tb.sv $(LOGIC_RTL)
	$(VVP) $(LOGIC_DIR)/sahbal_cal_reset_tb.vvp

logic:
	mkdir -p $(LOGIC_DIR)
	$(MAKE) -s -f tests/logic/logic.mk logic_figures | tee $(LOGIC_DIR)/logic.log
	grep -qx 'failures = 0' $(LOGIC_DIR)/logic.log

reset:
	mkdir -p $(LOGIC_DIR)
	$(MAKE) -s -f tests/logic/logic.mk reset_figures | tee $(LOGIC_DIR)/reset.log
	grep -qx 'unknown_outputs = 0' $(LOGIC_DIR)/reset.log

# needs the library from the cosim target in rtl/cosim.mk
cosim_smoke: build/cosim/sahbal_cal_cosim.so
	ngspice -b tests/cases/cosim_smoke.sp
