# the routed netlist with its parasitics and constraints, at the Liberty corner in LETVO_LIBERTY
proc load_routed {} {
  read_liberty $::env(LETVO_LIBERTY)
  read_verilog $::env(LETVO_NETLIST)
  link_design letvo_cal
  read_spef $::env(LETVO_SPEF)
  read_sdc $::env(LETVO_SDC)
  set_propagated_clock [all_clocks]
}
