# ==============================================================================
# timing.tcl    setup and hold at one Liberty corner
# ==============================================================================

source [file join [file dirname [info script]] design.tcl]

# Loads set after the first timing update count only once the SPEF is read again.
read_spef $::env(SAHBAL_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
