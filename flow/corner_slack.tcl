# Worst paths at each corner

set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
set stream [open $filename w]
close $stream

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set stream [open $filename a]
    puts $stream "\n=========================================================================="
    puts $stream "finish corner $corner report_checks -path_delay $side"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 >> $filename
  }
}
