# WORST PATHS BY CORNER
# The metrics hold only the worst slack over both corners, so each corner's worst setup and
# hold paths go to reports of their own.
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -digits 4 > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -digits 4 > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}
