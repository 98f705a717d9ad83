# SIGN-OFF TIMING OF THE ROUTED BLOCK
# Run by the flow's run target, so the Liberty views are those of config.mk. The project's
# own SDC is read back, so the derate and the clock groups are the ones judged.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# CONSTRAINT CHECK
check_setup -verbose > $::env(REPORTS_DIR)/check_setup.rpt

# WORST PATH OF EACH GROUP
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -scenes $corner -path_delay $delay -format json \
      > $::env(REPORTS_DIR)/timing_${corner}_${check}.json
  }
}
