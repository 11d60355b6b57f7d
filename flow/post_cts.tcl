set ::clock_tree_built 1
source $::env(REUMON_POST_CTS_SDC)
set_propagated_clock [all_clocks]

# the platform bars every xp cell, the HB*xp67 hold buffers among them
unset_dont_use [get_lib_cells */HB*xp67*]

estimate_parasitics -placement
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
