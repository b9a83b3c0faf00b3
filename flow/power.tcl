# ==============================================================================
# power.tcl    controller power at the typical Liberty corner
# ==============================================================================

source [file join [file dirname [info script]] design.tcl]
read_spef $::env(SAHBAL_SPEF)

# Activity of one calibration, from a zero-delay run of the routed netlist
read_vcd -scope power_tb/dut $::env(SAHBAL_VCD)
report_activity_annotation
report_power -digits 4
