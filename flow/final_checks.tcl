# final_checks.tcl: the flow's POST_FINAL_REPORT_TCL. After the final report's extraction and
# timing (parasitics read, clocks propagated, the SDC's 5 % derate set), it writes each
# endpoint's worst path at each corner, setup and hold, and the timer's own check of the
# constraints, to reports/.../6_wisp_checks.rpt for flow/flow_report.py.
set rpt $::env(REPORTS_DIR)/6_wisp_checks.rpt
set f [open $rpt w]
puts $f "== check_setup"
close $f
check_setup -verbose >> $rpt
foreach corner {slow fast} {
  foreach delay {max min} {
    set f [open $rpt a]
    puts $f "== corner $corner $delay"
    close $f
    report_checks -path_delay $delay -corner $corner -format full \
      -group_path_count 10000 -endpoint_path_count 1 >> $rpt
  }
}
set f [open $rpt a]
puts $f "== end"
close $f
