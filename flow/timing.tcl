# ------------------------------------------------------------------------------
# timing.tcl  worst setup and hold path of one corner
# ------------------------------------------------------------------------------

set corner  $::env(FLOW_CORNER)
set liberty $::env(FLOW_LIBERTY)
set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT_DIR)/timing_$corner.rpt

# One corner for each session, because with several corners loaded the
# second one takes the input drive of the first one's buffer model.
define_corners $corner
read_liberty -corner $corner $liberty
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

close [open $report w]
foreach delay {max min} {
  set header [open $report a]
  puts $header "corner $corner path_delay $delay"
  puts $header "liberty [file tail $liberty]"
  close $header
  report_checks -path_delay $delay -digits 4 -format full >> $report
}
