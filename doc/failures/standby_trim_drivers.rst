Standby current of the trim line drivers
========================================

Seen in
  The standby bench at ff_hot on the schematic (``signoff sim signoff/letvo.toml standby --corner ff_hot``), the
  calibrated column at code +31 with the clock stopped high and then low: 417.85 nA against the limit of 400 nA,
  after the capacitive trim landed with a kit buffer on each trim line sized with its bank (buf_1, buf_2, buf_4,
  buf_8 and buf_16 a side).

Cause
  Every line driver leaks whichever state its line holds, and a kit buffer's leakage grows with its drive. An
  operating point of the amplifier alone at ff_hot with code +31 drew 282 nA, almost all of it in the ten drivers
  (a buf_16 with its input high and one with it low together leak 137 nA, a pair of buf_1 11 nA). The current
  trim that came before had small drivers on its gates, so the earlier standby figure (199.5 nA) did not show it.

Fix
  Bits 1 to 4 get drivers of half their bank's units (buf_1, buf_1, buf_2, buf_4 and buf_8 a side), which keeps the
  line kick the same per unit for those bits. Standby fell to 291.45 nA at ff_hot (same bench), and the trim
  staircase at tt, ss_cold and ff_hot moved by less than 0.2 mV at code 31 (trim bench). The calibration logic's
  own leakage is still to be added from the flow's power report (logic_power_in_read_current in signoff/pending).
