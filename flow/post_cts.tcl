# The flow has unset SDC_FILE by now, so the SDC comes in under its own name.
set ::clock_tree_built 1
source $::env(FROTX_SDC)
repair_timing_helper
detailed_placement
