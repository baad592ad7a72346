# worst setup and hold paths at each corner, after routing and extraction, read by flow/figures.py
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/6_${corner}_${check}.rpt
  }
}
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt

# delays of the routed block at the slow corner, for the gate-level reset test (flow/reset_pulses.sh)
write_sdf -scene slow -digits 4 $::env(RESULTS_DIR)/6_final_slow.sdf
