set ::clock_tree_built 1
source $::env(REUMON_POST_CTS_SDC)
set_propagated_clock [all_clocks]

# the platform bars the HB*xp67 hold buffers, which are the slowest delay per area
unset_dont_use [get_lib_cells */HB*xp67*]

estimate_parasitics -placement
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
