set ::clock_tree_built 1
read_sdc $::env(HULWAKE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
