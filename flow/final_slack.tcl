# ------------------------------------------------------------------------------
# final_slack.tcl  Endpoint slack at each corner after extraction
# ------------------------------------------------------------------------------

# Every endpoint is listed, so that an output left untimed shows as missing.
set slack_report $::env(REPORTS_DIR)/unaref_slack.rpt
file delete $slack_report

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set stream [open $slack_report a]
        puts $stream "corner $corner $delay"
        close $stream
        report_checks -path_delay $delay -scenes $corner -group_path_count 1000 \
            -endpoint_path_count 1 -format end -digits 4 >> $slack_report
    }
}
