# ---------------------------------------------------------------------------
# post_cts.tcl : constraints read again, then timing repair
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(ENNLUX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
