Read current over the budget
============================

Seen in
  ``signoff sim signoff/letvo.toml column --corner tt`` on the schematic: read_current_ua about 31 uA against the
  limit of 25 uA, and a breakdown of the supply current by block from the same deck at tt.

Failure
  Column control drew about 19 uA of the total, the sense amplifier about 6 uA, the bitlines, precharge and mux
  about 6 uA and the latch with the dout buffer about 2 uA.

Cause
  Column control is built from kit standard cells sized for drive, not for a column: a buf_2 on the clock, two
  delay cells in the mux-to-sense-enable path, an and4 and an or3 that make the precharge and sense enable, and the
  en latch. Each toggles every cycle, and their internal nodes and inputs switch about 100 fF together.

Fix
  Column control was rewritten as hand-sized transistors: minimum gates, drivers sized to their loads, and two
  long-channel inverters for the delays, whose input gate is the only switched capacitance they add. The en latch
  became a transmission-gate latch with a weak keeper. On its own with the column's loads the block drew 18.0 uA
  before and 8.9 uA after at tt (a scratch deck of the control block, not kept), and it also lengthened the
  precharge overlap at the rising edge from 0.27 to 0.52 ns at ff_hot. ``signoff sim signoff/letvo.toml column
  --corner tt`` then gave read_current_ua = 22.6 with bit_errors = 0 and cal_cycles = 92, on the schematic, and
  22.7 once the column bench put its standby cycles between two reads.
