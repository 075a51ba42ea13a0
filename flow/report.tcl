# ---------------------------------------------------------------------------
# report.tcl    worst slack of the routed trim search by corner
# ---------------------------------------------------------------------------

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# The port budgets need the tree's arrivals with parasitics, and set_load in
# the SDC leaves the loads stale until the SPEF is read once more.
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(TRIM_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

report_parasitic_annotation
check_setup -verbose

foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded
    report_checks -path_delay min -scenes $corner -format full_clock_expanded
}

# setup, hold, recovery and removal over every path group
foreach corner {slow fast} {
    puts [format "setup_slack_ns %s %.4f" $corner [sta::worst_slack -scene $corner -max]]
    puts [format "hold_slack_ns %s %.4f" $corner [sta::worst_slack -scene $corner -min]]
}
