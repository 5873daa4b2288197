source [file join [file dirname [info script]] load.tcl]

if {[catch {
  load_routed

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
