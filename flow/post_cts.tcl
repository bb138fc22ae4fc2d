# Timing repair on the built tree
# The SDC measures the clock's mean arrival when it is read, so parasitics are estimated before
# it, and again after it because its port loads are timed wrongly until then.
set ::clock_tree_built 1
estimate_parasitics -placement
read_sdc $::env(TAPRILL_SDC)
estimate_parasitics -placement

# Setup repair is bounded to 300 moves, because the slow corner's worst paths are logic depth that
# sizing cannot mend, and an unbounded pass gained nothing after its first 100 moves. Hold repair
# runs to the end with the wider margin that covers the routed parasitics, since global routing
# does no repair of its own here.
repair_timing_helper -setup -max_iterations 300
repair_timing_helper -hold
detailed_placement
check_placement -verbose
