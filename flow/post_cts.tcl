# The SDC is read again now that the tree is built, so that timing repair
# sees propagated clocks. SDC_FILE is unset by this step, hence CTRL_SDC.
set ::clock_tree_built 1
source $::env(CTRL_SDC)

repair_timing_helper
detailed_placement
