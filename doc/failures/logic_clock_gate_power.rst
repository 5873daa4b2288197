Calibration logic clock power over the read budget
===================================================

Seen in
  ``python3 -m letvo.flow run`` on the routed logic: the power report at typ_1p20V_25C with every net static but
  clk gave 4.39 uW, 3.66 uA, which on top of the column's 23.10 uA would miss the read_current row.

Failure
  Almost all of it was the clock pin of the gate's latch (sg13g2_dllrq_1), which toggled on every cycle after
  calibration. With the flow's default clock tree, seven buffers ahead of the gate added about 3.7 uA each.

Cause
  A latch-and-AND clock gate keeps its latch on the free-running clock. Its internal power per edge is far above
  that of a plain gate input.

Fix
  The gate's enable is now a flip-flop (stopped) taken at the falling edge of the gated clock, so it changes while
  clk is low and sees no clock once it is set. The gate is a NOR of the inverted clock and stopped, with both
  inverted clocks kept as nets of their own in the RTL so that synthesis does not fold the gate into an inverter.
  The flow's clock repair clones every inverter on a clock net next to its loads, which removed the gate's output net
  and stopped the clock tree builder with CTS-0056, so flow/pre_cts.tcl names the net that clocks the most registers
  gated_clk and checks that a gate drives it. For the power report the gate's arcs are cut, because OpenSTA gives
  every register clock pin behind a gate the clock's own activity. ``python3 -m letvo.flow run`` then gave 1.57 uA
  at typ_1p20V_25C, and the Icarus benches of the logic (logic_bench, logic_reset, tests/test_clock_gate.py) passed.
