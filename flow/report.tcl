source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(TICK_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(TICK_TIMING_REPORT) w]
foreach corner $::env(CORNERS) {
  foreach {check limit} {setup max hold min} {
    set slack [sta::worst_slack -$limit -corner $corner]
    puts $report "${check}_${corner}_ns = [format %.4f $slack]"
  }
}
close $report
exit
