# worst slack of each check at its own corner, in the layout of the flow's reports
set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $corner_report w]
foreach {check corner min_max} {setup slow -max hold fast -min setup fast -max hold slow -min} {
    puts $channel "\n=========================================================================="
    puts $channel "finish worst $check slack $corner"
    puts $channel "--------------------------------------------------------------------------"
    puts $channel [format "%.4f" [worst_slack $min_max -corner $corner]]
}
close $channel

report_checks -path_delay max -corner slow -format full_clock_expanded \
    -fields {slew cap input net fanout} >> $corner_report
report_checks -path_delay min -corner fast -format full_clock_expanded \
    -fields {slew cap input net fanout} >> $corner_report
