foreach name {LIBERTY ODB SPEF SDC REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "sta: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SPEF)

set report $::env(REPORT)
set stream [open $report w]
foreach library [get_libs *] {
  puts $stream "library [get_name $library]"
}
close $stream

report_parasitic_annotation -report_unannotated >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
