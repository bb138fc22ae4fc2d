# Timing repair on the built tree
# The SDC measures the clock's mean arrival when it is read, so parasitics are estimated before
# it, and again after it because its port loads are timed wrongly until then.
set ::clock_tree_built 1
estimate_parasitics -placement
read_sdc $::env(TAPRILL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
