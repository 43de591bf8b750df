#==============================================================================
# post_cts.tcl    Timing repair once the clock tree is built
#==============================================================================
# SDC_FILE is unset by this step, so the flow passes the path as SEQ_SDC. The
# port delays are read again, against the built tree, before the repair.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
