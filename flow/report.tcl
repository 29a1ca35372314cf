# ------------------------------------------------------------------------------
# report.tcl    routed ctrl, worst slack at each corner
# ------------------------------------------------------------------------------

set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
# The routed parasitics must be there; an estimate would time another design.
if { ![file exists $results/6_final.spef] } {
    puts stderr "report.tcl: no 6_final.spef in $results"
    exit 1
}
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ---- worst slack at each corner --------------------------------------------------
set report [open $::env(SLACK_REPORT) w]
foreach corner {slow fast} {
    puts $report "setup $corner [sta::worst_slack -max -corner $corner]"
    puts $report "hold $corner [sta::worst_slack -min -corner $corner]"
}
close $report
