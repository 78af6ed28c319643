# Post-CTS timing repair

# Reload the constraints with propagated clocks
set ::clock_tree_built 1
source $::env(THERM_SDC)
estimate_parasitics -placement

# Repair setup and hold at every corner
repair_timing_helper

# Legalise the repaired placement
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max
report_worst_slack -min
