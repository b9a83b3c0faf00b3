# ==============================================================================
# cosim.mk    Verilator build of the controller for d_cosim
# ==============================================================================

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/sahbal_cal_cosim.so
COSIM_SOURCES := rtl/sahbal_cal_cosim.sv rtl/sahbal_cal.sv rtl/sahbal_clock_gate.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names the library after its first argument that ends in .v and
# leaves a nameless .so for .sv sources, so the wrapper is linked in under a
# .v name (Verilator parses it as SystemVerilog either way). vlnggen exits
# with status 0 even when Verilator fails, so the final test stops make.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/sahbal_cal_cosim.sv) $(COSIM_DIR)/sahbal_cal_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sahbal_cal_cosim \
	    sahbal_cal_cosim.v $(abspath rtl/sahbal_cal.sv) $(abspath rtl/sahbal_clock_gate.sv)
	test -f $@
