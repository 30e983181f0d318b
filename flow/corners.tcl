# the worst setup path at the slow corner and the worst hold path at the fast corner, on the
# parasitics that the final report reads
set corners $::env(REPORTS_DIR)/6_corners.rpt
report_checks -scenes slow -path_delay max -format full_clock_expanded > $corners
report_checks -scenes fast -path_delay min -format full_clock_expanded >> $corners
