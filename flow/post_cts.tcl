# After the tree: the port budgets move to the tree's mean arrival, then the stock repair
set ::clock_tree_built 1
source $::env(LAZOR_SDC)
repair_timing_helper
detailed_placement
