# port budgets follow the built tree: the constraints are read again, then timing is repaired
set ::clock_tree_built 1
source $::env(HAGLI_SDC)
estimate_parasitics -placement
repair_timing_helper
source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
