# The net that clocks the most registers is the gate's output. Synthesis names it
# freely, so it is named gated_clk here, where the clock tree starts.
set counts {}
foreach pin [get_pins -of_objects [all_registers] -filter "is_clock"] {
  set net [get_full_name [get_nets -of_objects $pin]]
  dict incr counts $net
}
set root ""
set most 0
dict for {net count} $counts {
  if {$count > $most} {
    set root $net
    set most $count
  }
}
if {$root == ""} {
  error "no register clock net found"
}

set net [[ord::get_db_block] findNet $root]
set driver [$net getFirstOutput]
if {$driver == "NULL"} {
  error "net $root has no driving cell"
}
set master [[$driver getInst] getMaster]
if {[string match "*inv*" [$master getName]] || [string match "*buf*" [$master getName]]} {
  error "net $root is driven by [$master getName], which the clock repair would clone"
}
if {$root != "gated_clk"} {
  set old [[ord::get_db_block] findNet gated_clk]
  if {$old != "NULL"} {
    $old rename gated_clk_unused
  }
  $net rename gated_clk
}
puts "clock tree root gated_clk: $most registers, driven by [$master getName]"
