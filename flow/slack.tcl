if {[catch {
  read_liberty $env(LETVO_LIBERTY)
  read_verilog $env(LETVO_NETLIST)
  link_design letvo_cal
  read_spef $env(LETVO_SPEF)
  read_sdc $env(LETVO_SDC)
  set_propagated_clock [all_clocks]

  puts "liberty [file tail $env(LETVO_LIBERTY)]"
  puts "setup"
  report_worst_slack -max -digits 4
  puts "hold"
  report_worst_slack -min -digits 4
  puts "end"
} message]} {
  puts stderr $message
  exit 1
}
