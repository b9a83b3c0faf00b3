# ==============================================================================
# logic.mk    Icarus bench, reset test and d_cosim smoke run
# ==============================================================================

LOGIC_DIR     := build/logic
LOGIC_RTL     := rtl/sahbal_cal.sv
IVERILOG      := iverilog -g2012 -Wall
VVP           := vvp -n

.PHONY: logic reset cosim_smoke

logic:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/sahbal_cal_tb.vvp tests/logic/sahbal_cal_tb.sv $(LOGIC_RTL)
	$(VVP) $(LOGIC_DIR)/sahbal_cal_tb.vvp

reset:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/sahbal_cal_reset_tb.vvp tests/logic/sahbal_cal_reset_tb.sv $(LOGIC_RTL)
	$(VVP) $(LOGIC_DIR)/sahbal_cal_reset_tb.vvp

# needs the library from the cosim target in rtl/cosim.mk
cosim_smoke: build/cosim/sahbal_cal_cosim.so
	ngspice -b tests/cases/cosim_smoke.sp
