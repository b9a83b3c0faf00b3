# ==============================================================================
# design.tcl    routed controller with its parasitics and constraints
# ==============================================================================

read_liberty $::env(SAHBAL_LIBERTY)
read_verilog $::env(SAHBAL_NETLIST)
link_design sahbal_cal
read_spef $::env(SAHBAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SAHBAL_SDC)
