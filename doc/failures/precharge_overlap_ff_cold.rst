Precharge overlap at the fast cold crossing
===========================================

Seen in
  ``make crossings`` and again by hand with the drawn core extracted (``signoff sim benches/crossings.toml edges
  --corner ff_cold``): mux on to precharge off 0.433 ns at ff, 1.32 V and 0 C against the project's 0.5 ns, while
  ff_hot gave 0.528 ns.

Cause
  The second delay of column control is a long-channel inverter whose falling edge times the overlap. Its
  current rises faster with the supply and the cold mobility than the rest of the path slows, so the delay is
  shortest at the fast, cold crossing, which the specification's corners do not cover.

Fix
  The inverter's nmos is 3.2 um long in place of 2.2 um. The same bench gave 0.556 ns at ff_cold, 0.691 ns at ff_hot
  and 1.040 ns at ss_cold (``signoff sim signoff/letvo.toml edges --corner C``), with the other three margins
  unchanged within 0.01 ns, since they follow the precharge's own gate.
