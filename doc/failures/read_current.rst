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
  Still open. The next step is a hand-sized control block (one minimum inverter chain for the delay, nand or nor
  gates sized to their loads, no buffer on the clock), which is to take control below 8 uA. read_current stays in
  signoff/pending with its best figure until then.
