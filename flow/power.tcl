# ==============================================================================
# power.tcl    controller power at the typical Liberty corner
# ==============================================================================

read_liberty $::env(SAHBAL_LIBERTY)
read_verilog $::env(SAHBAL_NETLIST)
link_design sahbal_cal
read_spef $::env(SAHBAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SAHBAL_SDC)
read_spef $::env(SAHBAL_SPEF)

# Activity of one calibration, from a zero-delay run of the routed netlist
read_vcd -scope power_tb/dut $::env(SAHBAL_VCD)
report_activity_annotation
report_power -digits 4
