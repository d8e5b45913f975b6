# ============================================================================
# post_cts.tcl  --  timing repair against the built clock tree
# ============================================================================

# ORFS has unset SDC_FILE by this stage, so the path comes as DECODER_SDC.
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
