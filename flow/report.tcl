# ------------------------------------------------------------------------------
# report.tcl    routed ctrl, worst slack at each corner
# ------------------------------------------------------------------------------

set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
if { [file exists $results/6_final.spef] } {
    read_spef $results/6_final.spef
} else {
    puts "report.tcl: no 6_final.spef, so wires are estimated"
    estimate_parasitics -placement
}
set_propagated_clock [all_clocks]

# ---- worst slack at each corner --------------------------------------------------
set report [open $::env(SLACK_REPORT) w]
foreach corner {slow fast} {
    puts $report "setup $corner [sta::worst_slack -max -corner $corner]"
    puts $report "hold $corner [sta::worst_slack -min -corner $corner]"
}
close $report
