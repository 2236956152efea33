# worst slack at each corner, appended to the final report
# The stock report gives the worst over all corners only.

set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
foreach corner $::env(CORNERS) {
    puts $report "\n=========================================================================="
    puts $report "finish worst slack at corner $corner"
    puts $report "--------------------------------------------------------------------------"
    foreach side {max min} {
        set slack [sta::worst_slack -corner $corner -$side]
        if {abs($slack) > 1e6} {
            set slack unconstrained
        } else {
            set slack [format %.4f $slack]
        }
        puts $report "worst slack $side $slack"
    }
}
close $report
