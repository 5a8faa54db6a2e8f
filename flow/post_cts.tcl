# timing repair against the built tree
# The port budgets take their reference register from the built tree, so the
# SDC is read again before repair. ORFS has unset SDC_FILE by this stage.
set ::clock_tree_built 1
read_sdc $::env(JALCAR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
