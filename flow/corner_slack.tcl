# worst setup and hold slack at each library corner, read by scripts/flow_bench.sh
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check flag} {setup -max hold -min} {
        puts $report "$check $corner [format %.4f [sta::worst_slack $flag -corner $corner]]"
    }
}
close $report
