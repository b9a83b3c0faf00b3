# ==============================================================================
# timing.tcl    setup and hold at one Liberty corner
# ==============================================================================

read_liberty $::env(SAHBAL_LIBERTY)
read_verilog $::env(SAHBAL_NETLIST)
link_design sahbal_cal
read_spef $::env(SAHBAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SAHBAL_SDC)

# Loads set after the first timing update count only once the SPEF is read again.
read_spef $::env(SAHBAL_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
