# Repair after the clock tree

# Read the SDC again so that port budgets count from the built tree.
# SDC_FILE is erased by this stage, so the path comes as SEQUENCER_SDC.
set ::clock_tree_built 1
log_cmd read_sdc $::env(SEQUENCER_SDC)

# Estimate parasitics again, since loads set after them are timed wrongly
log_cmd estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
log_cmd detailed_placement
check_placement -verbose
