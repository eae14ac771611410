# adc8: worst slack of each path group at each corner, on the final extraction (POST_FINAL_REPORT_TCL).
# report_worst_slack gives the worst over all corners only; flow_report.py reads this file.
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
set fileId [open $filename w]
close $fileId
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fileId [open $filename a]
    puts $fileId "\n=========================================================================="
    puts $fileId "corner $corner $check: report_checks -path_delay $delay -format slack_only"
    puts $fileId "--------------------------------------------------------------------------"
    close $fileId
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $filename
  }
}
