source [file join [file dirname [info script]] load.tcl]

# pins that still toggle once the gate is closed: clk up to the gate, through
# any buffer or inverter on the way
proc toggling_pins {} {
  set pins {}
  set nets [get_nets clk]
  while {[llength $nets] > 0} {
    set next {}
    foreach net $nets {
      foreach pin [get_pins -of_objects $net] {
        lappend pins $pin
        if {[get_property $pin direction] != "input"} {
          continue
        }
        set cell [get_lib_cells -of_objects [get_cells -of_objects $pin]]
        if {[get_property $cell is_buffer] || [get_property $cell is_inverter]} {
          set output [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == output"]
          lappend pins $output
          lappend next [get_nets -of_objects $output]
        }
      }
    }
    set nets $next
  }
  return $pins
}

if {[catch {
  load_routed

  # calibration done: the gate is closed, the registers hold and dout is ignored
  set toggling [toggling_pins]
  set static {}
  foreach pin [get_pins -hierarchical *] {
    if {[lsearch -exact $toggling $pin] < 0} {
      lappend static $pin
    }
  }
  set_power_activity -input -activity 0
  set_power_activity -pins $static -activity 0

  # Once done is set the gate holds its output low. Its arcs are cut, because
  # OpenSTA would otherwise give every register clock pin behind it the clock's
  # own activity. The tie cells hold their levels, so their nets get their own
  # duty in place of the default 0.5.
  set gate [get_cells -of_objects [get_pins -of_objects [get_nets gated_clk] -filter "direction == output"]]
  set_disable_timing $gate
  foreach {cell duty} {sg13g2_tiehi 1 sg13g2_tielo 0} {
    foreach tie [get_cells -quiet -filter "ref_name == $cell" *] {
      set_power_activity -pins [get_pins -of_objects [get_nets -of_objects [get_pins -of_objects $tie]]] -activity 0 -duty $duty
    }
  }

  puts "liberty [file tail $env(LETVO_LIBERTY)]"
  puts "supply_v $env(LETVO_SUPPLY)"
  puts "toggling_pins [llength $toggling]"
  report_power -digits 6
  puts "end"
} message]} {
  puts stderr $message
  exit 1
}
