Code hold's clock gate drew current in reads
============================================

Seen in
  A probe deck of code hold alone at tt (1.2 V, 27 C), a calibration hand-over at 103 ns and then clk running at
  100 MHz: code hold drew 159 nA on average from 170 to 200 ns, with the code held and the logic's inputs low.

Failure
  After the hand-over nothing but the read path should toggle, and the read current has 2 uA of margin at most.

Cause
  The first cut latched awake while clk was low, as a clock-gating cell does, so that the last gated pulse after
  awake falls would be a whole one. The latch's clock inverter and its transmission gate and keeper toggled with clk
  in every read.

Fix
  The gate is a nand of clk and awake itself. The last gated pulse ends early when awake falls after the rising edge,
  but the only flop that changes at that edge is the one that clears awake, and its own output ends the pulse. With
  the nand the same probe gave 3.9 nA, and the column bench's read_current_column_ua at tt fell to the column's own
  figure plus that nand's input.
