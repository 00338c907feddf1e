# Sign-off figures of the routed correlator

set figures $::env(REPORTS_DIR)/figures.rpt
set report [open $figures w]
close $report

proc section { figures title } {
  set report [open $figures a]
  puts $report "== $title"
  close $report
}

# Worst paths at each corner, on the final extraction
foreach corner {slow fast} {
  section $figures "setup $corner"
  report_checks -path_delay max -scenes $corner -digits 4 >> $figures
  section $figures "hold $corner"
  report_checks -path_delay min -scenes $corner -digits 4 >> $figures
}

# Power at the slow corner
section $figures "power slow"
report_power -scene slow -digits 6 >> $figures

# Die and core area
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
section $figures "area"
set report [open $figures a]
puts $report [format "die_um2 %.2f" [expr {double([$die dx]) * [$die dy] / $units / $units}]]
puts $report [format "core_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $units / $units}]]
close $report
