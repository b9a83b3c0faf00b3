# ==============================================================================
# timing.tcl    setup and hold at one Liberty corner
# ==============================================================================

source [file join [file dirname [info script]] design.tcl]

# Loads set after the first timing update count only once the SPEF is read again.
read_spef $::env(SAHBAL_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3

# The clock gate's enable against its clock, which the worst paths above can hide
set gate_inputs [get_pins -of_objects [get_cells -filter "ref_name == sg13g2_lgcp_1" *] -filter "direction == input"]
if {[llength $gate_inputs] == 0} {
  error "the routed controller has no sg13g2_lgcp_1 clock gate"
}
report_checks -path_delay max -to $gate_inputs -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -to $gate_inputs -format full_clock_expanded -fields {slew cap} -digits 3
